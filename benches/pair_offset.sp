Pair offset: diode-connected pairs at equal drain currents
.param ibias = 10u

VDD vdd 0 {vdd}

* PMOS pair, sources and body on VDD
XP dp1 dp2 dp1 dp2 vdd vdd pair_p_w10_l4_u4_cross_d2_ntap
IP1 dp1 0 {ibias}
IP2 dp2 0 {ibias}

* NMOS pair, sources and body on ground
XN dn1 dn2 dn1 dn2 0 0 pair_n_w10_l4_u2_abba_d2_ptap
IN1 vdd dn1 {ibias}
IN2 vdd dn2 {ibias}

.control
op
let offset_p = 1000 * (v(dp1) - v(dp2))
let offset_n = 1000 * (v(dn1) - v(dn2))
echo "offset_p_mv = $&offset_p"
echo "offset_n_mv = $&offset_n"
.endc
.end
