shred s-parameter bench, both modes
.include $ROOT/circuits/shred_top.sp

* supply, reference and package returns
.param ground_henry = 0.05n
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
iref vdd_board iref 50u
rgnd vss ret 0.05
lgnd ret 0 {ground_henry}
vmode mode_source 0 {vdd}
rmode mode_source mode 1k

vs source 0 dc 0 ac 1
rs source rfin 50
rl rfout 0 50

xdut rfin rfout mode iref vdd vss shred_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfin) v(rfout)
ac lin 101 2e9 3e9
wrdata sparam_high.dat v(rfin) v(rfout)
alter vmode dc=0
ac lin 101 2e9 3e9
wrdata sparam_low.dat v(rfin) v(rfout)
.endc
.end
