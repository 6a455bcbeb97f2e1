* shred top level, with the bias loop brought out for the stability bench

* source resistance of the drawn array, from the kit's Magic extraction rules (ngspice style, typical):
* licon on n diffusion 185 ohm, mcon 9.3 ohm, via 4.5 ohm, via2 3.41 ohm,
* met1 and met2 0.125 ohm/sq, met3 and met4 0.047 ohm/sq
* one segment, fingers to its pin: 23 strips of 6 licons 1.341, 5 mcons a strip 0.081, 7 vias a strip 0.028,
* 0.26 um met1 strips 0.053, met2 and met3 strap with 300 via2 0.031, 3 um met3 pin 0.066, total 1.60 ohm
* the li between a strip's licons and mcons is shorter than a square and is left out
.param r_segment=1.60
* the bus that joins S1 to S5 is not drawn, and is taken as 20 um of met4 under the row of pins,
* 0.063 ohm for each 27 um segment pitch, counted in the outer segment's own resistor
.param r_run=0.063
* then 30 um more of the same met4 from segment 1's pin to the VSS pad
* 10 um of bus cost 0.10 dB of step at tt in make ground, against a budget of 0.1 dB, so the bus is 20 um wide
.param r_shared=0.07
* the replica in shred_bias, fingers to its SR pin, the same way: 2 strips of 6 licons 15.42, 5 mcons a strip 0.93,
* 7 vias a strip 0.32, met1 strips 0.61, 24 via2 0.14, met2 and met3 strap 0.03, met3 pin tab 0.03, total 17.47 ohm
* its three fingers share two source strips, where a 1/15 copy of a segment would have 24 ohm, so the replica's
* drop is 1.5 mV under a segment's
.param r_replica=17.47

.subckt shred_open RFIN RFOUT MODE IREF EN DET LOOPA LOOPB VDD VSS
xinput RFIN BIAS G1 G2 G3 G4 G5 B1 B2 B3 B4 B5 VSS shred_input
xarray G1 G2 G3 G4 G5 B1 B2 B3 B4 B5 SW CASC OUT VSS S1 S2 S3 S4 S5 shred_array
rs1 S1 SRC {r_segment}
rs4 S4 SRC {r_segment + r_run}
rs5 S5 SRC {r_segment + r_run}
rs2 S2 SRC {r_segment + 2 * r_run}
rs3 S3 SRC {r_segment + 2 * r_run}
rshared SRC VSS {r_shared}
xwires G1 G2 G3 G4 G5 B1 B2 B3 B4 B5 OUT SW CASC BIAS VREF IDET VSS shred_wires
xmatch OUT RFOUT VDD VSS shred_match
xbias IREF VREF CASC IDET SR VDD SRC shred_bias $ the replica's ground meets the segments' at their common source
rsr SR SRC {r_replica}
xfvf VREF BIAS LOOPA LOOPB VDD VSS shred_fvf
xdriver MODE SW VDD VSS shred_driver
xdetect RFOUT MODE EN IDET DET VDD VSS shred_detect
.ends

.subckt shred_top RFIN RFOUT MODE IREF EN DET VDD VSS
xcore RFIN RFOUT MODE IREF EN DET LOOP LOOP VDD VSS shred_open
.ends
