* L-match to 50 ohm; the coil is a model because the kit has no spiral of this value

.subckt shred_match OUT RFOUT VDD VSS

* coil, Q 10 at 2.45 GHz
lcoil OUT C 2.35n $ centres the high-mode response on 2.44 GHz with the detector's tap and the damping arm on RFOUT
rcoilp OUT C 362 $ Q times omega L, the coil's RF loss
rcoils C VDD 0.3 $ DC resistance of the winding

* series arm
* xcser and the coil are in series resonance near 1.8 GHz, where a reactive load on RFOUT closes a loop
* through the VSS bond that the stage's gain sustains; xrser is the loss in that loop, and at the carrier
* it takes 6.25 / 56 of the output
xcser OUT SER sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 $ 2.5 pF, which with the shunt load on RFOUT lifts 50 ohm to about 110 ohm at the drain
xrser SER RFOUT VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 m=24 $ 24 units of the termination's 150 ohm in parallel, 6.25 ohm; 5 ohm left 0.996 at ff_cold, where res is low

* supply decoupling
xcdec VDD VSS sky130_fd_pr__cap_mim_m3_1 w=158 l=158 $ 50 pF, closes the coil current on chip
xcdec2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=316 l=316 $ 200 pF more, so the VDD bond shares the VSS bond's RF current above 0.5 GHz

* output damping
* keeps RFOUT lossy above 5 GHz, where the VSS bond couples the ports; with the gate resistors it holds
* the stability factor at or above 1 up to 10 GHz in the package, and takes about 10 % of the output at the carrier
xcsn RFOUT SN sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.73 pF; 0.52 pF left 0.99 near 7 GHz at ff_cold with a 1.5 nH VDD bond and 100 ohm gate resistors
xrsn1 SN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ six 150 ohm units of the termination in parallel, 25 ohm
xrsn2 SN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn3 SN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn4 SN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn5 SN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn6 SN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
.ends
