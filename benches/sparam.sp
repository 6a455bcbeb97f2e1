shred s-parameter bench, both modes, each port driven in turn
.include $ROOT/circuits/shred_top.sp

* supply, reference and package returns
.param ground_henry = 0.05n
.param detector_level = 0
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
iref vdd_board iref 50u
rgnd vss ret 0.05
lgnd ret 0 {ground_henry}
vmode mode_source 0 {vdd}
rmode mode_source mode 1k

* ports, 50 ohm each
vs source 0 dc 0 ac 1
rs source rfin 50
vl load 0 dc 0 ac 0
rl rfout load 50

* detector off, as in manual mode, unless detector_level is set
ven detector_source 0 {detector_level}
ren detector_source en 1k
rdet det 0 100k

xdut rfin rfout mode iref en det vdd vss shred_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfin) v(rfout)

* 25 MHz steps put 2.400 and 2.450 GHz on the grid, and 2.4835 GHz interpolates within 0.002 dB
* port 2 is driven first, so the plot that wrdata writes from is port 1's
foreach mode high low
  alter vs acmag=0
  alter vl acmag=1
  ac lin 397 0.1e9 10e9
  set reverse = $curplot

  alter vs acmag=1
  alter vl acmag=0
  ac lin 397 0.1e9 10e9
  let rfin_reverse = {$reverse}.v(rfin)
  let rfout_reverse = {$reverse}.v(rfout)
  wrdata sparam_{$mode}.dat v(rfin) v(rfout) rfin_reverse rfout_reverse

  * low mode next
  alter vmode dc=0
end
.endc
.end
