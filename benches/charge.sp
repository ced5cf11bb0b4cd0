Charge: a 1400-electron step into IN through 10 fF, with the rated load at OUT
.param peak=1 ileak=0 mask=0 charge=1 recovery=0

* Step, release and run times
.param step_at=2u step_fall=1n release_at=50u
.param run_to={recovery > 0.5 ? 61u : (mask > 0.5 ? 12u : step_at + 5u * (peak + 1))}

* Control levels: MASK from the start, released at 50 us in the recovery run
.param peak1_level={peak >= 2 ? vdd : 0}
.param peak0_level={(peak == 1 || peak == 3) ? vdd : 0}
.param mask_start={(mask > 0.5 || recovery > 0.5) ? vdd : 0}
.param mask_end={mask > 0.5 ? vdd : 0}

* Supplies and controls
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vdd}
Vpeak1 peak1 0 {peak1_level}
Vpeak0 peak0 0 {peak0_level}
Vtpen tpen 0 0
Vmask mask 0 dc {mask_start} pwl(0 {mask_start} {release_at} {mask_start} {release_at + 10n} {mask_end})

* Channel, detector, leakage and rated load
XDUT in out 0 avdd 0 dvdd 0 peak1 peak0 tpen mask channel
Cdet in 0 2p
Ileak in 0 dc {ileak}
Cload out 0 5p
Rload out 0 1meg

* Charge step: 22.43 mV on 10 fF is 1400 electrons
Cbench bench in 10f
Vbench bench 0 dc {22.43m * charge} pwl(0 {22.43m * charge} {step_at} {22.43m * charge} {step_at + step_fall} 0)

* Flags that the control block reads
Vflagmask flagmask 0 {mask}
Vflagrecovery flagrecovery 0 {recovery}
Vflagrun flagrun 0 {run_to}
Vflagcharge flagcharge 0 {charge}
Vflagstep flagstep 0 {step_at}
Vflagcrossing flagcrossing 0 {step_at + step_fall / 2}
Vflagread flagread 0 {release_at + 10u}

* Starting levels of every channel net, because Newton from the bare ones can land on a false state
.nodeset v(in)=1.5
.include $ROOT/benches/levels.spice

.control
set numdgt=7

* Flags become variables, because vectors stay in their plot
op
let false_state = (abs(v(in) - 1.5) gt 0.1) + (abs(v(avdd) - v(xdut.vwell)) gt 0.1) + (abs(v(out) - 1) gt 0.2)
if false_state > 0
  let level = v(in)
  echo "Error: false operating point, IN at $&level V"
end
let flag = v(flagmask)
set masked = "$&flag"
let flag = v(flagrecovery)
set recovering = "$&flag"
let flag = v(flagrun)
set stop = "$&flag"
let flag = 1400 * v(flagcharge)
set electrons = "$&flag"
let flag = v(flagstep)
set step = "$&flag"
let flag = v(flagstep) - 10n
set quiet = "$&flag"
let flag = v(flagcrossing)
set crossing = "$&flag"
let flag = v(flagread)
set read = "$&flag"
set finest = 5n
if $recovering > 0.5
  set finest = 20n
end

* Run with the bench's leakage, MASK and charge
tran 10n $stop 0 $finest
let false_state = (abs(v(in)[0] - 1.5) gt 0.1) + (abs(v(avdd)[0] - v(xdut.vwell)[0]) gt 0.1) + (abs(v(out)[0] - 1) gt 0.2)
if false_state > 0
  let level = v(in)[0]
  echo "Error: false initial state of the transient, IN at $&level V"
end
meas tran baseline_v find v(out) at=$quiet
meas tran top max v(out) from=$step to=$stop
meas tran top_at max_at v(out) from=$step to=$stop

* Interpolate the crest where the slope crosses zero beside the greatest sample
let slope = deriv(v(out))
let early = top_at - 20n
let late = top_at + 20n
meas tran crest when slope=0 from=$&early to=$&late
let height = top - baseline_v

* Reference operating point: no leakage, MASK at 0
alter ileak dc = 0
alter vmask dc = 0
op
* Refuse a false state of the operating point, which Newton can reach from poor starting levels
let false_state = (abs(v(in) - 1.5) gt 0.1) + (abs(v(avdd) - v(xdut.vwell)) gt 0.1) + (abs(v(out) - 1) gt 0.2)
if false_state > 0
  let level = v(in)
  echo "Error: false operating point, IN at $&level V"
end
let flag = v(out)
set reference = "$&flag"
setplot tran1
let baseline_shift_v = abs(baseline_v - $reference)
echo "baseline_v = $&baseline_v"
echo "baseline_shift_v = $&baseline_shift_v"
if $recovering > 0.5
  meas tran released find v(out) at=$read
  let mask_recovery_v = abs(released - $reference)
  echo "mask_recovery_v = $&mask_recovery_v"
end
if $masked > 0.5
  let mask_baseline_shift_v = abs(baseline_v - $reference)
  echo "mask_baseline_shift_v = $&mask_baseline_shift_v"
  set closed = "$&height"

  * Unmasked run of the same charge for the feedthrough
  alterparam mask=0
  reset
  tran 10n $stop 0 $finest
  meas tran open_base find v(out) at=$quiet
  meas tran open_top max v(out) from=$step to=$stop
  let mask_feedthrough_pct = 100 * $closed / (open_top - open_base)
  echo "mask_feedthrough_pct = $&mask_feedthrough_pct"
end
if $masked < 0.5
  if $recovering < 0.5
    let peaking_us = 1e6 * (crest - $crossing)
    let gain_uv_per_e = 1e6 * height / $electrons
    echo "peaking_us = $&peaking_us"
    echo "gain_uv_per_e = $&gain_uv_per_e"
  end
end
.endc
.end
