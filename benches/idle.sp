shred idle bench, no drive, each mode
.include $ROOT/circuits/shred_top.sp
.include $ROOT/benches/sense.sp

* supply, reference and package returns
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
.param iref_current = 50u
iref vdd_board iref {iref_current}
rgnd vss ret 0.05
lgnd ret 0 0.05n
vmode mode_source 0 {vdd}
rmode mode_source mode 1k

rs rfin 0 50
rl rfout 0 50

* detector on, as in auto mode
ren vdd_board en 1k
rdet det 0 100k

xdut rfin rfout mode iref en det vdd vss shred_top

.control
set num_threads=1

* headroom of the on segments, high mode, from the operating point
op
let casc_drop_v = v(vdd) - v(xdut.xcore.casc)
foreach segment 1 2 3 4 5
  let m1_margin = v(xsense.x{$segment}.drain) - v(xsense.x{$segment}.source) - @m.xsense.x{$segment}.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let m2_margin = v(xsense.x{$segment}.output) - v(xsense.x{$segment}.drain) - @m.xsense.x{$segment}.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  if $segment = 1
    let headroom_m1_v = m1_margin
    let headroom_m2_v = m2_margin
  end
  if m1_margin < headroom_m1_v
    let headroom_m1_v = m1_margin
  end
  if m2_margin < headroom_m2_v
    let headroom_m2_v = m2_margin
  end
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
