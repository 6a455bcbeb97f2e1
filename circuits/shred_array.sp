* five equal segments at one current density; only the segment count sets the gain step
* junctions as drawn, every strip 0.29 um wide
* M1: 45 fingers of 2 um, 23 source and 23 drain strips, one end strip each
* M2: 30 fingers of 10 um, 16 source strips with both ends, 15 drain strips
* M3: one finger
* perimeters include the gate edges, because the kit's BSIM4 models keep the default perMod of 1
* each segment's M1 sources have their own pin, and shred_top joins them through the drawn source resistance

.subckt shred_array G1 G2 G3 G4 G5 B1 B2 B3 B4 B5 SW CASC OUT VSS S1 S2 S3 S4 S5

* segment 1, always on
xm1_1 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=90 nf=45 ad=13.34 as=13.34 pd=105.34 ps=105.34 $ 3.35 mA, 2 um fingers; 60 um gave 9 dB of gain at tt
xm2_1 OUT CASC D1 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ wide, so Vgs stays near 1.1 V and M1 keeps 0.28 V of headroom at 1.62 V
xm3_1 B1 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy switch, held off, equal parasitics on B1

* segments 2 to 5, switched by SW
xm1_2 D2 G2 S2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=90 nf=45 ad=13.34 as=13.34 pd=105.34 ps=105.34 $ equal to segment 1
xm2_2 OUT CASC D2 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ cascode stays biased when off, so OUT load is mode independent
xm3_2 B2 SW VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the DC of Rb1

xm1_3 D3 G3 S3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=90 nf=45 ad=13.34 as=13.34 pd=105.34 ps=105.34 $ equal to segment 1
xm2_3 OUT CASC D3 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ equal to segment 1
xm3_3 B3 SW VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the DC of Rb1

xm1_4 D4 G4 S4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=90 nf=45 ad=13.34 as=13.34 pd=105.34 ps=105.34 $ equal to segment 1
xm2_4 OUT CASC D4 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ equal to segment 1
xm3_4 B4 SW VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the DC of Rb1

xm1_5 D5 G5 S5 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=90 nf=45 ad=13.34 as=13.34 pd=105.34 ps=105.34 $ equal to segment 1
xm2_5 OUT CASC D5 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ equal to segment 1
xm3_5 B5 SW VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the DC of Rb1

.ends
