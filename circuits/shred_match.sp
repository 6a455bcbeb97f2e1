* L-match to 50 ohm; the coil is a model because the kit has no spiral of this value

.subckt shred_match OUT RFOUT VDD VSS

* coil, Q 10 at 2.45 GHz
lcoil OUT C 2.7n $ tunes the high-mode drain node to 2.47 GHz
rcoilp OUT C 416 $ Q times omega L, the coil's RF loss
rcoils C VDD 0.3 $ DC resistance of the winding

* series arm and supply decoupling
xcser OUT RFOUT sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, lifts 50 ohm to about 70 ohm at the drain
xcdec VDD VSS sky130_fd_pr__cap_mim_m3_1 w=158 l=158 $ 50 pF, closes the coil current on chip and puts the supply bond resonance near 1 GHz
.ends
