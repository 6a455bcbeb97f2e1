shred bias start-up after a 1 us supply and reference ramp, high mode

.include $ROOT/circuits/shred_top.sp

* supply and reference ramp over 1 us, package returns
vdd vdd_board 0 pwl(0 0 1u {vdd})
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd 0.5n
iref vdd_board iref pwl(0 0 1u 50u)
rgnd vss ret 0.05
lgnd ret 0 0.05n

rmode vdd mode 1k
rin rfin 0 50
rout rfout 0 50

* detector off, as in manual mode
ren en 0 1k
rdet det 0 100k

xdut rfin rfout mode iref en det vdd vss shred_top

.save v(xdut.xcore.bias) v(xdut.xcore.casc)

.control
set num_threads=1
tran 1n 4u 0 4n

set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xdut.xcore.bias) v(xdut.xcore.casc)

* the same ramp without the reference, where BIAS must stay under 0.1 V so that the array draws no current
alter @iref[pwl] = [ 0 0 1u 0 ]
tran 1n 4u 0 4n
let bias_end = v(xdut.xcore.bias)[length(v(xdut.xcore.bias)) - 1]
echo "bias_no_iref_v = $&bias_end"

.endc

.end
