shred fvf bench, loop gain and output impedance of the bias buffer with the buffer extracted
* every block but the buffer is schematic here
.include $ROOT/circuits/shred_array.sp
.include $ROOT/circuits/shred_input.sp
.include $ROOT/circuits/shred_bias.sp
.include $ROOT/circuits/shred_driver.sp
.include $ROOT/circuits/shred_match.sp
.include $ROOT/circuits/shred_wires.sp
.include $ROOT/circuits/shred_detect.sp
.include $ROOT/circuits/shred_top.sp
.include $ROOT/benches/bias.inc
.end
