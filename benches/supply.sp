Supply: quiescent current from AVDD
.param peak=1 mask=0

* Supplies and controls
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vdd}
Vpeak1 peak1 0 {peak >= 2 ? vdd : 0}
Vpeak0 peak0 0 {(peak == 1 || peak == 3) ? vdd : 0}
Vtpen tpen 0 0
Vmask mask 0 {mask > 0.5 ? vdd : 0}

* Channel, detector and rated load
XDUT in out 0 avdd 0 dvdd 0 peak1 peak0 tpen mask channel
Cdet in 0 2p
Cload out 0 5p
Rload out 0 1meg

* Starting levels of every channel net, because Newton from the bare ones can land on a false state
.nodeset v(in)=1.5
.include $ROOT/benches/levels.spice

.control
set numdgt=7
op
* Refuse a false state of the operating point, which Newton can reach from poor starting levels
let false_state = (abs(v(in) - 1.5) gt 0.1) + (abs(v(avdd) - v(xdut.vwell)) gt 0.1) + (abs(v(out) - 1) gt 0.2)
if false_state > 0
  let level = v(in)
  echo "Error: false operating point, IN at $&level V"
end
let iavdd_ua = -1e6 * i(vavdd)
let idvdd_ua = -1e6 * i(vdvdd)
let vwell_drop_v = v(avdd) - v(xdut.vwell)
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "vwell_drop_v = $&vwell_drop_v"
.endc
.end
