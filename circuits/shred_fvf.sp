* bias line buffer: a two-stage amplifier in unity gain with a pmos pass device, loop opened at the pass gate

.subckt shred_fvf VREF BIAS LOOPA LOOPB VDD VSS

* input stage
xmt TAIL VREF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4.9 nf=2 ad=0.7105 as=1.421 pd=5.48 ps=10.96 $ gate on VREF, so the tail follows the segment current, about 145 uA
xmi1 D1 BIAS TAIL VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weakly inverted for a low Vgs, the tail keeps 0.2 V at ss_cold
xmi2 LOOPA VREF TAIL VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to xmi1
xmm1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ long for a stage gain near 80, narrow to keep the mirror pole above 1 GHz
xmm2 LOOPA D1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ matched to xmm1

* holds the pass device off until VREF is up, so the line stays low while the reference is missing
xmh LOOPA VREF VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, tens of nA in normal operation

* output stage
* the pass device is shorter than the mirror for a lower gate capacitance, which leaves about 5 mV of systematic offset
xmp BIAS LOOPB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ near weak inversion at 0.36 mA, gm about 4.8 mS
xmk BIAS VREF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ keeps the pass device at 0.36 mA in high mode, where the line takes no current

* compensation
xcc LOOPB CZ sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ 0.26 pF across the pass device
xrz CZ BIAS VSS sky130_fd_pr__res_high_po w=0.35 l=0.2 $ about 1.2 kohm, mostly head resistance
xco BIAS VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, kept small because the output pole limits the phase margin
.ends
