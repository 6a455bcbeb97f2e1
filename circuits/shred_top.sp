* shred top level, with the bias loop brought out for the stability bench

.subckt shred_open RFIN RFOUT MODE IREF LOOPA LOOPB VDD VSS
xinput RFIN BIAS G1 G2 G3 G4 G5 B1 B2 B3 B4 B5 VSS shred_input
xarray G1 G2 G3 G4 G5 B1 B2 B3 B4 B5 SW CASC OUT VSS shred_array
xwires G1 G2 G3 G4 G5 B1 B2 B3 B4 B5 OUT SW CASC VSS shred_wires
xmatch OUT RFOUT VDD VSS shred_match
xbias IREF VREF CASC VDD VSS shred_bias
xfvf VREF BIAS LOOPA LOOPB VDD VSS shred_fvf
xdriver MODE SW VDD VSS shred_driver
.ends

.subckt shred_top RFIN RFOUT MODE IREF VDD VSS
xcore RFIN RFOUT MODE IREF LOOP LOOP VDD VSS shred_open
.ends
