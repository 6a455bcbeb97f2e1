* bias line buffer

.subckt shred_fvf VREF BIAS LOOPA LOOPB VDD VSS

* input stage
xmt TAIL VREF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two M1 fingers, so the tail tracks the segment current
xmi1 D1 BIAS TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ wide for a low Vgs, the tail keeps 0.2 V at ss_cold
xmi2 LOOPA VREF TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to xmi1
xmm1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, its threshold leaves the pair drain headroom
xmm2 LOOPA D1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmm1

* output stage
xmp BIAS LOOPB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4x the mirror, sources the sink and the low mode load
xmk BIAS VREF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ three M1 fingers, keeps the pass device on in high mode

* compensation
xcc LOOPA CZ sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
xrz CZ BIAS VSS sky130_fd_pr__res_high_po w=0.35 l=1 $ zero resistor
xco BIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
.ends
