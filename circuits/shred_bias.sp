* segment bias: replica of one segment at 1/15 scale, and the cascode gate

.subckt shred_bias IREF VREF CASC VDD VSS

* reference mirror
xmn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long, so mirror ratios hold over the drain voltages
xmn1 PG IREF VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of IREF feeds the pmos side
xmn2 DROP IREF VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=6 nf=2 ad=0.87 as=1.74 pd=7.58 ps=15.16 $ 3/4 of IREF, sinks the cascode diode and the level follower
xmp0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 12.5 uA per 5 um finger
xmp1 VREF PG VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=85 nf=17 ad=13.05 as=13.05 pd=95.22 ps=95.22 $ 17 fingers give the 213 uA replica current
xmp2 CASC PG VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ wide and weakly inverted, so it still sources near VDD at ss_cold

* segment replica
xm1r D1R VREF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ three 2 um fingers, 1/15 of M1
xm2r VREF CASC D1R VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two 10 um fingers, 1/15 of M2

* cascode gate
xm2c CASC CASC DROP VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2.35 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 $ M2 current density at 25 uA
xmx VDD VREF DROP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ weakly inverted follower, its Vgs tracks the segment threshold

* decoupling
xcc CASC VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF against the drain swing coupled through the cascode Cgd
xcr VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
.ends
