shred overdrive bench, +5 dBm available into 50 ohm and 3:1 VSWR, high mode
.include $ROOT/circuits/shred_top.sp

* supply, reference and package returns
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
iref vdd_board iref 50u
rgnd vss ret 0.05
lgnd ret 0 0.05n

vmode mode_source 0 {vdd}
rmode mode_source mode 1k

* 1.1247 V peak is +5 dBm available from 50 ohm
vs source 0 dc 0 sin(0 1.1247 2.45e9)
rs source rfin 50

* load, set for each case in the control section
cload rfout load 1
rload load 0 50
lload rfout 0 1

* detector on, as in auto mode
ren vdd_board en 1k
rdet det 0 100k

xdut rfin rfout mode iref en det vdd vss shred_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* nets of every device the carrier drives, labelled in the array's top cell, and the detector's sensing device
set nets = ( vdd vss xdut.xcore.casc xdut.xcore.out xdut.xcore.sw xdut.xcore.xdetect.sg xdut.xcore.xdetect.sd )
foreach segment 1 2 3 4 5
  set nets = ( $nets xdut.xcore.g{$segment} xdut.xcore.xarray.d{$segment} xdut.xcore.s{$segment} xdut.xcore.b{$segment} )
end
save $nets

* loads: 50(1 + gamma)/(1 - gamma) at 2.45 GHz, gamma 0, then 0.5 at 0, 90, 180 and 270 degrees
* 1 F stands for a short and 1 H for an open, and lload keeps RFOUT's DC path
* the capacitive load is a series RC, because a shunt capacitor at RFOUT shorts the harmonics and
* put a 20 mV step-size error on the VDD peak at 12.7 ps steps
set resistance = ( 50 150 83.333 16.667 30 )
set inductance = ( 1 1 4.0601n 1 1 )
set capacitance = ( 1 1 1 1 1.6240p )
set index = 1
foreach load matched vswr0 vswr90 vswr180 vswr270
  alter rload = $resistance[$index]
  alter lload = $inductance[$index]
  alter cload = $capacitance[$index]

  * the least margin after 30 ns is within 5 mV of its value at 58 ns at tt
  tran 16.33p 31.7n 29.9n 16.33p
  wrdata overdrive_{$load}.dat $nets

  let next = $index + 1
  set index = $&next
end
.endc
.end
