* estimated wire loads of the undrawn array, to be dropped once its layout is extracted

.subckt shred_wires G1 G2 G3 G4 G5 B1 B2 B3 B4 B5 OUT SW CASC VSS
cg1 G1 VSS 15f $ gate strap, about 60 um of metal 1 and 2
cg2 G2 VSS 15f
cg3 G3 VSS 15f
cg4 G4 VSS 15f
cg5 G5 VSS 15f
cb1 B1 VSS 5f $ short stub from Rb1 and Rb2 to the switch
cb2 B2 VSS 5f
cb3 B3 VSS 5f
cb4 B4 VSS 5f
cb5 B5 VSS 5f
cout OUT VSS 150f $ wide drain bus along the row, to the coil
csw SW VSS 30f $ one line along the row
ccasc CASC VSS 60f $ cascode gate bus along the row
.ends
