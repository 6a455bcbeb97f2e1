* shunt termination with its DC block on the ground side, and one coupling, gate resistor and bias branch per segment

.subckt shred_input RFIN BIAS G1 G2 G3 G4 G5 B1 B2 B3 B4 B5 VSS

* termination, three 150 ohm in parallel
xrt1 RFIN T VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ wide body, head resistance kept small
xrt2 RFIN T VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
xrt3 RFIN T VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
xcblock T VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pF, 6.6 ohm at 2.45 GHz, so RFIN takes no DC; bottom plate on VSS, where its substrate capacitance is shorted

* segment branches
xcc1 RFIN P1 sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.7 pF, about 4x the gate load with its Miller part
xrg1 P1 G1 VSS sky130_fd_pr__res_high_po w=11.46 l=0.8 $ 60 ohm; with the gate capacitance it damps the gain near 7 GHz that the VSS bond feeds back, at about 0.35 dB of gain at the carrier
xrb1_1 BIAS B1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1 $ 20 kohm, low-mode BIAS load 4 x VBIAS/Rb1
xrb2_1 B1 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06 $ 10 kohm, isolates an off gate from its switch at RF and halves the turn-off time

xcc2 RFIN P2 sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
xrg2 P2 G2 VSS sky130_fd_pr__res_high_po w=11.46 l=0.8
xrb1_2 BIAS B2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
xrb2_2 B2 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06

xcc3 RFIN P3 sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
xrg3 P3 G3 VSS sky130_fd_pr__res_high_po w=11.46 l=0.8
xrb1_3 BIAS B3 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
xrb2_3 B3 G3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06

xcc4 RFIN P4 sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
xrg4 P4 G4 VSS sky130_fd_pr__res_high_po w=11.46 l=0.8
xrb1_4 BIAS B4 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
xrb2_4 B4 G4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06

xcc5 RFIN P5 sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
xrg5 P5 G5 VSS sky130_fd_pr__res_high_po w=11.46 l=0.8
xrb1_5 BIAS B5 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
xrb2_5 B5 G5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06

.ends
