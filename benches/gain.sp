shred gain bench, -25 dBm tone, high and low mode each held from its own operating point
.include $ROOT/circuits/shred_top.sp
.include $ROOT/benches/gain.inc
.end
