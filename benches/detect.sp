shred detector bench, threshold searches, step response and enable
.param source_peak = 0.1
.param iref_current = 50u
.param search_steps = 8
.param probe_time = 90n
.param amp = 0
.param step_amp = 0
.param step_time = 1u
.param mode_level = 0
.param en_start = {vdd}
.param en_time = 20n

* bisection ranges in dB about source_peak, 25 points a carrier cycle, 8 dB in 8 steps for 0.03 dB
.csparam steps = {search_steps}
.csparam reference = {source_peak}
.csparam up_low = -4
.csparam up_high = 4
.csparam down_low = -6
.csparam down_high = 2
.csparam half = {vdd / 2}
.csparam supply = {vdd}
.csparam tstep = {1 / (25 * 2.45e9)}
.csparam probe = {probe_time}
.csparam settle = 160n
.csparam response = 120n
.csparam enable = 700n
.csparam decide = 2n

* supply, reference and package returns
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
iref vdd_board iref {iref_current}
rgnd vss ret 0.05
lgnd ret 0 0.05n

* the replica's source resistance as in shred_top
xbias iref vref casc idet_bias sr vdd vss shred_bias
rsr sr vss 17.47
videt idet_bias idet 0
vsupply vdd vdd_detect 0

ven en_source 0 pwl(0 {en_start} {en_time} {en_start} {en_time + 0.2n} {vdd})
ren en_source en 1k
vmode mode_source 0 {mode_level}
rmode mode_source mode 1k

* match output and 50 ohm load in parallel, with a phase-locked step of amplitude at step_time
vs source step sin(0 {amp} 2.45e9)
vstep step 0 sin(0 {step_amp} 2.45e9 {step_time})
rs source rfout 25
vtap rfout rfout_pin 0

xdut rfout_pin mode en idet det vdd_detect vss shred_detect

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save v(rfout) v(det) i(vtap) i(vsupply) i(videt)

* no carrier in each mode, then off
alterparam amp = 0
alterparam mode_level = 0
reset
tran 0.5n 200n
wrdata idle_low.dat v(det) i(vsupply) i(videt)
alterparam mode_level = $&supply
reset
tran 0.5n 200n
wrdata idle_high.dat v(det) i(vsupply) i(videt)
alterparam en_start = 0
alterparam en_time = 1
reset
tran 0.5n 200n
wrdata off.dat v(det) i(vsupply) i(videt)
alterparam en_start = $&supply
alterparam en_time = 20n
setplot const
destroy all
let window = probe - decide

* rising threshold in low mode
* each probe starts from the operating point with no carrier, and DET is read over the last 2 ns
alterparam mode_level = 0
let low = up_low
let high = up_high
let index = 0
while index < steps
  let middle = (low + high) / 2
  let peak = reference * 10 ^ (middle / 20)
  alterparam amp = $&peak
  reset
  tran $&tstep $&probe 0 $&tstep
  let det_end = -1
  meas tran det_end avg v(det) from=$&window to=$&probe
  wrdata up_{$&index}.dat v(rfout) v(det) i(vtap)
  if det_end > half
    setplot const
    let high = middle
  else
    setplot const
    let low = middle
  end
  destroy all
  let index = index + 1
end
let up_peak = reference * 10 ^ ((low + high) / 40)

* falling threshold in high mode
alterparam mode_level = $&supply
let low = down_low
let high = down_high
let index = 0
while index < steps
  let middle = (low + high) / 2
  let peak = reference * 10 ^ (middle / 20)
  alterparam amp = $&peak
  reset
  tran $&tstep $&probe 0 $&tstep
  let det_end = -1
  meas tran det_end avg v(det) from=$&window to=$&probe
  wrdata down_{$&index}.dat v(rfout) v(det) i(vtap)
  if det_end > half
    setplot const
    let high = middle
  else
    setplot const
    let low = middle
  end
  destroy all
  let index = index + 1
end
let down_peak = reference * 10 ^ ((low + high) / 40)

* steps of 2 dB across each threshold, at settle
let stop = settle + response
alterparam mode_level = 0
let peak = up_peak * 10 ^ (-1 / 20)
let jump = up_peak * (10 ^ (1 / 20) - 10 ^ (-1 / 20))
alterparam amp = $&peak
alterparam step_amp = $&jump
alterparam step_time = $&settle
reset
tran $&tstep $&stop 0 $&tstep
wrdata rise.dat v(det)
setplot const
alterparam mode_level = $&supply
let peak = down_peak * 10 ^ (1 / 20)
let jump = down_peak * (10 ^ (-1 / 20) - 10 ^ (1 / 20))
alterparam amp = $&peak
alterparam step_amp = $&jump
reset
tran $&tstep $&stop 0 $&tstep
wrdata fall.dat v(det)
setplot const

* burst start 2 dB over P_up in low mode
alterparam mode_level = 0
alterparam amp = 0
let jump = up_peak * 10 ^ (2 / 20)
alterparam step_amp = $&jump
alterparam step_time = 20n
reset
tran $&tstep $&response 0 $&tstep
wrdata burst.dat v(det)
setplot const

* enable at 20 ns, with that carrier and with none
* at half the points a carrier cycle, because only the time at which DET rises is read here
let coarse = 2 * tstep
alterparam en_start = 0
alterparam step_time = 0
reset
tran $&coarse $&enable 0 $&coarse
wrdata enable.dat v(det)
alterparam step_amp = 0
reset
tran 0.5n $&enable
wrdata enable_idle.dat v(det)
.endc
.end
