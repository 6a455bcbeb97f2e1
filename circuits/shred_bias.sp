* segment bias: a 1/15 replica of one segment sets the gate level, and the cascode gate is held at VDD

.subckt shred_bias IREF VREF CASC IDET SR VDD VSS

* reference mirror
xmn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long, so the ratios hold over drain voltage
xmn1 PG IREF VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of IREF feeds the pmos mirror
xmp0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 6.25 uA per 5 um finger, weakly inverted
xmp1 VREF PG VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=190 nf=38 ad=27.55 as=29 pd=201.02 ps=211.6 $ 1/15 of a 3.35 mA segment plus about 10 uA for the level shift in shred_fvf
xmp2 IDET PG VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 12.5 uA into the detector's reference string

* segment replica
* the replica's sources leave on SR, and shred_top returns them through the copy's source resistance
* one-finger devices, because the kit's corner shifts follow a device's whole width and the drawn array extracts finger by finger
xm1r1 D1R VREF SR VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three 2 um fingers, 1/15 of M1
xm1r2 D1R VREF SR VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1r3 D1R VREF SR VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2r1 VREF CASC D1R VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two 10 um fingers, 1/15 of M2
xm2r2 VREF CASC D1R VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gate
* CASC sits at VDD, so M1 keeps about 0.29 V above its saturation voltage at 1.62 V
xrcasc VDD CASC VSS sky130_fd_pr__res_high_po w=0.35 l=1.85 $ about 2 kohm, keeps supply bond noise off the cascode gates, 40 ns with xcc

* decoupling
xcc CASC VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF; 5 pF let the cascode Cgd move CASC at the carrier and cost 0.5 dB of gain at ss_hot
xcr VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
.ends
