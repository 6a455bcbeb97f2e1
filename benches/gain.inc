* supply, reference and package returns
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
.param iref_current = 50u
iref vdd_board iref {iref_current}
rgnd vss ret 0.05
lgnd ret 0 0.05n

* mode falls at 30 ns, 200 ps edge
vmode mode_source 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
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
tran 12.7p 120n 0 12.7p
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(rfout)
.endc
