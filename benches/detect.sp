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

* search ranges in dB about source_peak, 25 points a carrier cycle, 8 dB in 2^8 cells of 0.03 dB
* trip is RD - SD at the end of a probe that DET has just decided, about 20 mV at tt, and a decided probe's RD - SD
* less pull bounds it; both only steer the search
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
.csparam trip = 20m
.csparam pull = 2m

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
save v(rfout) v(det) i(vtap) i(vsupply) i(videt) v(xdut.rd) v(xdut.sd)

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

* threshold searches on a grid of 2^steps cells across each range
* each probe starts from the operating point with no carrier, and DET is read over the last 2 ns.
* After two bisection steps, each probe goes to the grid point where a line in power through two earlier
* probes reaches trip in RD - SD, so the bracket is the one bisection would end with, in fewer probes.
* The line takes probes with DET low where there are two, because a decision pulls RD - SD back.
* Two guided probes that leave more than half the bracket are followed by a bisection step.
let cells = 2 ^ steps
let pass = 0
while pass < 2
  if pass = 0
    set search = up
    alterparam mode_level = 0
    let first = up_low
    let unit = (up_high - up_low) / cells
  else
    set search = down
    alterparam mode_level = $&supply
    let first = down_low
    let unit = (down_high - down_low) / cells
  end
  let low = 0
  let high = cells
  let lows = 0
  let highs = 0
  let low_margin = 0
  let high_margin = 0
  let bottom = 0
  let bottom_margin = 0
  let last = 0
  let last_margin = 0
  let previous = 0
  let previous_margin = 0
  let mark = cells
  let misses = 0
  let index = 0
  while high - low > 1
    if index >= 3 * steps
      break
    end

    * next grid point
    let point = floor((low + high) / 2)
    let guided = 0
    if index >= 2
      if misses < 2
        let guided = 1
      end
    end
    if guided = 1
      let a = previous
      let b = last
      let margin_a = previous_margin
      let margin_b = last_margin
      if lows = 1
        let a = low
        let b = high
        let margin_a = low_margin
        let margin_b = high_margin
      end
      if lows > 1
        let a = bottom
        let b = low
        let margin_a = bottom_margin
        let margin_b = low_margin
      end
      let aim = trip
      if highs > 0
        if high_margin - pull < trip
          let aim = high_margin - pull
        end
      end
      if margin_b <> margin_a
        let power_a = 10 ^ ((first + a * unit) / 10)
        let power_b = 10 ^ ((first + b * unit) / 10)
        let target = power_a + (aim - margin_a) * (power_b - power_a) / (margin_b - margin_a)
        if target > 0
          let point = floor((10 * log10(target) - first) / unit + 0.5)
        end
      end
      if point < low + 1
        let point = low + 1
      end
      if point > high - 1
        let point = high - 1
      end
    end

    * probe
    let middle = first + point * unit
    let peak = reference * 10 ^ (middle / 20)
    alterparam amp = $&peak
    reset
    tran $&tstep $&probe 0 $&tstep
    let det_end = -1
    let rd_end = 0
    let sd_end = 0
    meas tran det_end avg v(det) from=$&window to=$&probe
    meas tran rd_end avg v(xdut.rd) from=$&window to=$&probe
    meas tran sd_end avg v(xdut.sd) from=$&window to=$&probe
    * RD and SD too, so that a probe record is missing if either net is
    wrdata {$search}_{$&index}.dat v(rfout) v(det) i(vtap) v(xdut.rd) v(xdut.sd)
    let probe_margin = rd_end - sd_end
    set margin = "$&probe_margin"
    set level = 0
    if det_end > half
      set level = 1
    end
    setplot const
    destroy all

    * bracket
    if $level = 1
      let high = point
      let high_margin = $margin
      let highs = highs + 1
    else
      let low = point
      let low_margin = $margin
      if lows = 0
        let bottom = point
        let bottom_margin = $margin
      end
      let lows = lows + 1
    end
    let previous = last
    let previous_margin = last_margin
    let last = point
    let last_margin = $margin
    if guided = 1
      let misses = misses + 1
    end
    if 2 * (high - low) <= mark
      let mark = high - low
      let misses = 0
    end
    if guided = 0
      let mark = high - low
      let misses = 0
    end
    echo $search probe $&index point $&point margin $margin level $level
    let index = index + 1
  end
  let result = reference * 10 ^ ((first + (low + high) * unit / 2) / 20)
  if pass = 0
    let up_peak = result
  else
    let down_peak = result
  end
  let pass = pass + 1
end

* steps of 2 dB across each threshold, at settle
* the step, burst and enable runs stop once DET has crossed half, because only its first crossing is read;
* a breakpoint must be set after reset, which drops it
let stop = settle + response
alterparam mode_level = 0
let peak = up_peak * 10 ^ (-1 / 20)
let jump = up_peak * (10 ^ (1 / 20) - 10 ^ (-1 / 20))
alterparam amp = $&peak
alterparam step_amp = $&jump
alterparam step_time = $&settle
reset
stop when v(det) > $&half
tran $&tstep $&stop 0 $&tstep
wrdata rise.dat v(det)
setplot const
delete all
alterparam mode_level = $&supply
let peak = down_peak * 10 ^ (1 / 20)
let jump = down_peak * (10 ^ (-1 / 20) - 10 ^ (1 / 20))
alterparam amp = $&peak
alterparam step_amp = $&jump
reset
stop when time > $&settle when v(det) < $&half
tran $&tstep $&stop 0 $&tstep
wrdata fall.dat v(det)
setplot const
delete all

* burst start 2 dB over P_up in low mode
alterparam mode_level = 0
alterparam amp = 0
let jump = up_peak * 10 ^ (2 / 20)
alterparam step_amp = $&jump
alterparam step_time = 20n
reset
stop when v(det) > $&half
tran $&tstep $&response 0 $&tstep
wrdata burst.dat v(det)
setplot const
delete all

* enable at 20 ns, with that carrier and with none
* at half the points a carrier cycle, because only the time at which DET rises is read here
let coarse = 2 * tstep
alterparam en_start = 0
alterparam step_time = 0
reset
stop when v(det) > $&half
tran $&coarse $&enable 0 $&coarse
wrdata enable.dat v(det)
delete all
alterparam step_amp = 0
reset
tran 0.5n $&enable
wrdata enable_idle.dat v(det)
.endc
.end
