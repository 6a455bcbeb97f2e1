* L-match to 50 ohm; the coil is a model because the kit has no spiral of this value

.subckt shred_match OUT RFOUT VDD VSS

* coil, Q 10 at 2.45 GHz
lcoil OUT C 2.35n $ centres the high-mode response on 2.44 GHz with the detector's tap and the damping arm on RFOUT
rcoilp OUT C 362 $ Q times omega L, the coil's RF loss
rcoils C VDD 0.3 $ DC resistance of the winding

* series arm and supply decoupling
xcser OUT RFOUT sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 $ 2.5 pF, which with the shunt load on RFOUT lifts 50 ohm to about 110 ohm at the drain
xcdec VDD VSS sky130_fd_pr__cap_mim_m3_1 w=158 l=158 $ 50 pF, closes the coil current on chip and puts the supply bond resonance near 1 GHz

* output damping
* costs 7 % of the output at the carrier, but keeps RFOUT lossy above 5 GHz, where the VSS bond closes a loop around the stage
xcsn RFOUT SN sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
xrsn1 SN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ six 150 ohm units of the termination in parallel, 25 ohm
xrsn2 SN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn3 SN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn4 SN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn5 SN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn6 SN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
.ends
