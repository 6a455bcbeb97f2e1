shred ring-down bench in the package, no drive: RFOUT 500 ns after each mode edge, both supply bonds
.include $ROOT/circuits/shred_top.sp

* package as in the package bench: VSS 0.25 nH and 0.05 ohm, VDD 0.05 ohm and 0.5 nH or 1.5 nH
.param ground_henry = 0.25n
.param vdd_henry = 0.5n
vdd vdd_board 0 {vdd}
rvdd vdd_board vdd_pad 0.05
lvdd vdd_pad vdd {vdd_henry}
iref vdd_board iref 50u
rgnd vss ret 0.05
lgnd ret 0 {ground_henry}

* high mode, MODE falls at 10 ns and rises at 520 ns, 200 ps edges; each edge is the only kick
vmode mode_source 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 520n 0 520.2n {vdd})
rmode mode_source mode 1k

* both ports terminated in 50 ohm to the board, no drive
rs rfin 0 50
rl rfout 0 50

* detector off, as in manual mode
ren en 0 1k
rdet det 0 100k

xdut rfin rfout mode iref en det vdd vss shred_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout)

* 50 ps steps at most, 8 points a cycle of a loop at 2.5 GHz; the trapezoidal rule keeps a growing
* mode growing at any step, and the window 500 ns after each edge is 5 ns long
foreach bond 0.5n 1.5n
  alterparam vdd_henry = $bond
  reset
  tran 50p 1025.5n 0 50p
  wrdata ring_{$bond}.dat v(rfout)
end
.endc
.end
