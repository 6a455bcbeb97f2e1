* SW is the complement of MODE, buffered for four switch gates

.subckt shred_driver MODE SW VDD VSS
xp1 N1 MODE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input load for MODE
xn1 N1 MODE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of two
xn2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 SW N2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 $ four 1 um switch gates and their wire
xn3 SW N2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
