shred bias buffer, loop gain and output impedance in both modes

.include $ROOT/circuits/shred_top.sp
.include $ROOT/benches/bias.inc
.end
