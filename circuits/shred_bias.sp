* segment bias: a 1/15 replica of one segment sets the gate level, and the cascode gate is held at VDD

.subckt shred_bias IREF VREF CASC IDET SR VDD VSS

* reference mirror
xmn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ long, so the ratios hold over drain voltage, and large, because IDET sets the detector's thresholds
xmn1 PG IREF VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ half of IREF feeds the pmos mirror
xmp0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 3.1 uA per 5 um finger
xmp1 VREF PG VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=380 nf=76 ad=55.1 as=56.55 pd=402.04 ps=412.62 $ 1/15 of a 3.35 mA segment plus about 10 uA for the level shift in shred_fvf
xmp2 IDET PG VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 25 uA into the detector's reference string, which charges its tap at enable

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
