* supply, reference and package returns
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
.param iref_current = 50u
iref vdd_board iref {iref_current}
rgnd vss ret 0.05
lgnd ret 0 0.05n

* mode held high, then low in the second run, since the mode and system
* benches judge the edge between them
vmode mode_source 0 dc {vdd}
rmode mode_source mode 1k

* 35.57 mV peak is -25 dBm available from 50 ohm
vs source 0 dc 0 sin(0 35.57m 2.45e9)
rs source rfin 50
rl rfout 0 50

* detector off, as in manual mode
ren en 0 1k
rdet det 0 100k

xdut rfin rfout mode iref en det vdd vss shred_top

* each run starts from its own operating point, 25 steps a carrier period
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout)

tran 16.33p 10n 0 16.33p
wrdata gain_high.dat v(rfout)

alter vmode dc=0
tran 16.33p 10n 0 16.33p
wrdata gain_low.dat v(rfout)
.endc
