shred mode change bench, -25 dBm tone, mode falls at 10 ns and rises at 210 ns
.include $ROOT/circuits/shred_top.sp

* supply, reference and package returns
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
iref vdd_board iref 50u
rgnd vss ret 0.05
lgnd ret 0 0.05n

* 200 ps edges through the driver's source resistance
vmode mode_source 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 210n 0 210.2n {vdd})
rmode mode_source mode 1k

* 35.57 mV peak is -25 dBm available from 50 ohm
vs source 0 dc 0 sin(0 35.57m 2.45e9)
rs source rfin 50
rl rfout 0 50

* detector off, as in manual mode
ren en 0 1k
rdet det 0 100k

xdut rfin rfout mode iref en det vdd vss shred_top

.control
set num_threads=1
save v(rfout)
tran 16.33p 410n 0 16.33p
set wr_singlescale
set wr_vecnames
wrdata mode.dat v(rfout)
.endc
.end
