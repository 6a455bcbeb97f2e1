* sense copies of the array's M1 and M2, for benches that place shred_top as xdut
* VCVSs copy each real device's terminal voltages onto its copy and draw nothing from the DUT, so the copy's
* operating point can still be read after extraction renumbers the array. The copies must equal the devices
* in shred_array. Under mismatch each copy takes its own draw, so its Vdsat is then about 1 mV off the real one.

* one segment
.subckt shred_sense_segment G D S CASC OUT VSS
egate gate 0 G 0 1
edrain drain 0 D 0 1
esource source 0 S 0 1
ecascode cascode 0 CASC 0 1
eoutput output 0 OUT 0 1
ebody body 0 VSS 0 1
xm1 drain gate source body sky130_fd_pr__nfet_01v8 l=0.15 w=90 nf=45 ad=13.34 as=13.34 pd=105.34 ps=105.34
xm2 output cascode drain body sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
.ends

* five segments
.subckt shred_sense G1 G2 G3 G4 G5 D1 D2 D3 D4 D5 S1 S2 S3 S4 S5 CASC OUT VSS
x1 G1 D1 S1 CASC OUT VSS shred_sense_segment
x2 G2 D2 S2 CASC OUT VSS shred_sense_segment
x3 G3 D3 S3 CASC OUT VSS shred_sense_segment
x4 G4 D4 S4 CASC OUT VSS shred_sense_segment
x5 G5 D5 S5 CASC OUT VSS shred_sense_segment
.ends

* probes on nets labelled in the array's top cell
* A net name that the DUT lacks becomes a floating node here, and the operating point then fails on it.
* M1 sources on the third line
xsense xdut.xcore.g1 xdut.xcore.g2 xdut.xcore.g3 xdut.xcore.g4 xdut.xcore.g5
+ xdut.xcore.xarray.d1 xdut.xcore.xarray.d2 xdut.xcore.xarray.d3 xdut.xcore.xarray.d4 xdut.xcore.xarray.d5
+ xdut.xcore.s1 xdut.xcore.s2 xdut.xcore.s3 xdut.xcore.s4 xdut.xcore.s5
+ xdut.xcore.casc xdut.xcore.out vss shred_sense
