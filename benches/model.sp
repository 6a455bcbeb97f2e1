shred model bench, one tone in one mode
.include $ROOT/circuits/shred_top.sp
.param source_peak = 0.0356
.param mode_level = {vdd}
.param detector_level = 0

* supply, reference and package returns
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
iref vdd_board iref 50u
rgnd vss ret 0.05
lgnd ret 0 0.05n

vmode mode_source 0 {mode_level}
rmode mode_source mode 1k

vs source 0 dc 0 sin(0 {source_peak} 2.45e9)
rs source rfin 50
rl rfout 0 50

* detector off, as in manual mode, unless a bench in auto mode sets detector_level
ven detector_source 0 {detector_level}
ren detector_source en 1k
rdet det 0 100k

xdut rfin rfout mode iref en det vdd vss shred_top

.control
set num_threads=1
save v(rfout) vdd#branch
* 25 points a carrier period, to the end of the window from START in shred/model.py
tran 16.33p 22n 0 16.33p

* current drawn from the board supply, IREF included
let supply = -vdd#branch

set wr_singlescale
set wr_vecnames
wrdata model.dat v(rfout) supply
.endc
.end
