shred gain bench, -25 dBm tone, high mode then low mode
.include $ROOT/circuits/shred_top.sp
.include $ROOT/benches/gain.inc
.end
