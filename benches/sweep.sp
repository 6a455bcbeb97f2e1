shred output compression sweep, high mode
.include $ROOT/circuits/shred_top.sp
.include $ROOT/benches/sense.sp
.param source_peak = 0.0356

* supply, reference and package returns
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
iref vdd_board iref 50u
rgnd vss ret 0.05
lgnd ret 0 0.05n

vmode mode_source 0 {vdd}
rmode mode_source mode 1k

vs source 0 dc 0 sin(0 {source_peak} 2.45e9)
rs source rfin 50
rl rfout 0 50

* detector off, as in manual mode
ren en 0 1k
rdet det 0 100k

xdut rfin rfout mode iref en det vdd vss shred_top

.control
set num_threads=1
save v(rfout)
foreach segment 1 2 3 4 5
  save v(xsense.x{$segment}.drain) v(xsense.x{$segment}.source) v(xsense.x{$segment}.output)
  save @m.xsense.x{$segment}.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xsense.x{$segment}.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
end
tran 12.7p 30n 0 12.7p

* vds - vdsat of each segment's m1 and m2
foreach segment 1 2 3 4 5
  let m1_margin_{$segment} = v(xsense.x{$segment}.drain) - v(xsense.x{$segment}.source) - @m.xsense.x{$segment}.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let m2_margin_{$segment} = v(xsense.x{$segment}.output) - v(xsense.x{$segment}.drain) - @m.xsense.x{$segment}.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
end

set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(rfout) m1_margin_1 m1_margin_2 m1_margin_3 m1_margin_4 m1_margin_5 m2_margin_1 m2_margin_2 m2_margin_3 m2_margin_4 m2_margin_5
.endc
.end
