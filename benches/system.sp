shred system bench, power-up then mode low, high, low with a -10 dBm tone
.include $ROOT/circuits/shred_top.sp

* supply and reference ramp over 1 us
vdd vdd_board 0 pwl(0 0 1u {vdd})
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
iref vdd_board iref pwl(0 0 1u 50u)
rgnd vss ret 0.05
lgnd ret 0 0.05n

* mode rises at 1.3 us and falls at 1.55 us, 200 ps edges
vmode mode_source 0 pwl(0 0 1.3u 0 1.3002u {vdd} 1.55u {vdd} 1.5502u 0)
rmode mode_source mode 1k

* 0.2 V peak is -10 dBm available from 50 ohm
vs source 0 dc 0 sin(0 0.2 2.45e9)
rs source rfin 50
rl rfout 0 50

xdut rfin rfout mode iref vdd vss shred_top

.control
set num_threads=1
save v(rfout)
tran 12.7p 1.65u 0 12.7p uic
set wr_singlescale
set wr_vecnames
wrdata system.dat v(rfout)
.endc
.end
