* estimated loads of the undrawn connections between the drawn blocks

.subckt shred_wires G1 G2 G3 G4 G5 B1 B2 B3 B4 B5 OUT SW CASC BIAS VREF IDET VSS
cg1 G1 VSS 5f $ coupling capacitor to the array's gate pin, about 20 um of metal 3
cg2 G2 VSS 5f
cg3 G3 VSS 5f
cg4 G4 VSS 5f
cg5 G5 VSS 5f
cb1 B1 VSS 5f $ bias resistors to the switch drain pin
cb2 B2 VSS 5f
cb3 B3 VSS 5f
cb4 B4 VSS 5f
cb5 B5 VSS 5f
cout OUT VSS 50f $ array's drain bus to the coil and the series capacitor, about 40 um of wide metal 4
csw SW VSS 10f $ mode driver to the array
ccasc CASC VSS 10f $ bias block to the array
cbias BIAS VSS 10f $ buffer to the five Rb1 heads
cvref VREF VSS 5f $ replica to the buffer
cidet IDET VSS 5f $ bias block to the detector's string
.ends
