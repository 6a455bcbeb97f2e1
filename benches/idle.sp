shred idle bench, no drive, each mode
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

rs rfin 0 50
rl rfout 0 50

xdut rfin rfout mode iref vdd vss shred_top

.control
set num_threads=1

* headroom of the on segments, high mode, from the operating point
op
let casc_drop_v = v(vdd)-v(xdut.xcore.casc)
let headroom_m1_v = 10
let headroom_m2_v = 10
let margin = v(xdut.xcore.xarray.d1)-v(xdut.xcore.s1)-@m.xdut.xcore.xarray.xm1_1.msky130_fd_pr__nfet_01v8[vdsat]
if margin < headroom_m1_v
  let headroom_m1_v = margin
end
let margin = v(xdut.xcore.out)-v(xdut.xcore.xarray.d1)-@m.xdut.xcore.xarray.xm2_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
if margin < headroom_m2_v
  let headroom_m2_v = margin
end
let margin = v(xdut.xcore.xarray.d2)-v(xdut.xcore.s2)-@m.xdut.xcore.xarray.xm1_2.msky130_fd_pr__nfet_01v8[vdsat]
if margin < headroom_m1_v
  let headroom_m1_v = margin
end
let margin = v(xdut.xcore.out)-v(xdut.xcore.xarray.d2)-@m.xdut.xcore.xarray.xm2_2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
if margin < headroom_m2_v
  let headroom_m2_v = margin
end
let margin = v(xdut.xcore.xarray.d3)-v(xdut.xcore.s3)-@m.xdut.xcore.xarray.xm1_3.msky130_fd_pr__nfet_01v8[vdsat]
if margin < headroom_m1_v
  let headroom_m1_v = margin
end
let margin = v(xdut.xcore.out)-v(xdut.xcore.xarray.d3)-@m.xdut.xcore.xarray.xm2_3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
if margin < headroom_m2_v
  let headroom_m2_v = margin
end
let margin = v(xdut.xcore.xarray.d4)-v(xdut.xcore.s4)-@m.xdut.xcore.xarray.xm1_4.msky130_fd_pr__nfet_01v8[vdsat]
if margin < headroom_m1_v
  let headroom_m1_v = margin
end
let margin = v(xdut.xcore.out)-v(xdut.xcore.xarray.d4)-@m.xdut.xcore.xarray.xm2_4.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
if margin < headroom_m2_v
  let headroom_m2_v = margin
end
let margin = v(xdut.xcore.xarray.d5)-v(xdut.xcore.s5)-@m.xdut.xcore.xarray.xm1_5.msky130_fd_pr__nfet_01v8[vdsat]
if margin < headroom_m1_v
  let headroom_m1_v = margin
end
let margin = v(xdut.xcore.out)-v(xdut.xcore.xarray.d5)-@m.xdut.xcore.xarray.xm2_5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
if margin < headroom_m2_v
  let headroom_m2_v = margin
end
echo "casc_drop_v = $&casc_drop_v"
echo "headroom_m1_v = $&headroom_m1_v"
echo "headroom_m2_v = $&headroom_m2_v"

save vdd#branch v(vdd_board)

* high mode
tran 200p 60n
meas tran i_high avg vdd#branch from=30n to=60n
meas tran v_supply avg v(vdd_board) from=30n to=60n
let p_dc_high_mw = -v_supply*i_high*1e3
echo "p_dc_high_mw = $&p_dc_high_mw"
set i_high = "$&i_high"

* low mode
alter vmode dc=0
tran 200p 60n
meas tran i_low avg vdd#branch from=30n to=60n
let iq_ratio_pct = 100*i_low/$i_high
let i_high_ma = -$i_high*1e3
let i_low_ma = -i_low*1e3
echo "iq_ratio_pct = $&iq_ratio_pct"
echo "i_high_ma = $&i_high_ma"
echo "i_low_ma = $&i_low_ma"
.endc
.end
