shred bias bench, the gain bench around the extracted bias block
* every block but the bias block is schematic here
.include $ROOT/circuits/shred_array.sp
.include $ROOT/circuits/shred_input.sp
.include $ROOT/circuits/shred_fvf.sp
.include $ROOT/circuits/shred_driver.sp
.include $ROOT/circuits/shred_match.sp
.include $ROOT/circuits/shred_wires.sp
.include $ROOT/circuits/shred_detect.sp
.include $ROOT/circuits/shred_top.sp
.include $ROOT/benches/gain.inc
.end
