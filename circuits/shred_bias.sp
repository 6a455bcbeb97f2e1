* segment bias: a 1/15 replica of one segment sets the gate level, and a diode stack sets the cascode gate

.subckt shred_bias IREF VREF CASC VDD VSS

* reference mirror
xmn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long, so the ratios hold over drain voltage
xmn1 PG IREF VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of IREF feeds the pmos mirror
xmn2 DROP IREF VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 75 uA, the cascode diode current plus about 25 uA for the follower
xmp0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 6.25 uA per 5 um finger, weakly inverted
xmp1 VREF PG VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=180 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02 $ 1/15 of a segment plus about 10 uA for the level shift in shred_fvf
xmp2 CASC PG VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 50 uA, wide so it still sources with 0.12 V across it at ss_cold

* segment replica
xm1r D1R VREF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ three 2 um fingers, 1/15 of M1
xm2r VREF CASC D1R VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two 10 um fingers, 1/15 of M2

* cascode gate
* DROP sits one follower Vgs below the segment gate level, which moves with the nmos corner in the same direction as the cascode Vgs
xm2c CASC CASC DROP VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 10 % above the M2 current density
xmx VDD VREF DROP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=180 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ weakly inverted, sized for a segment drain of 0.30 to 0.39 V over the corners

* decoupling
xcc CASC VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF against drain swing coupled through the cascode Cgd
xcr VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
.ends
