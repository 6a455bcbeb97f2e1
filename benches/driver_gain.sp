shred driver bench, the gain bench around the extracted mode driver
* every block but the driver is schematic here
.include $ROOT/circuits/shred_array.sp
.include $ROOT/circuits/shred_input.sp
.include $ROOT/circuits/shred_bias.sp
.include $ROOT/circuits/shred_fvf.sp
.include $ROOT/circuits/shred_match.sp
.include $ROOT/circuits/shred_wires.sp
.include $ROOT/circuits/shred_detect.sp
.include $ROOT/circuits/shred_top.sp
.include $ROOT/benches/gain.inc
.end
