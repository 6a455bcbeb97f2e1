* bias line buffer, a folded flipped voltage follower with its loop opened at the shunt gate

.subckt shred_fvf VREF BIAS LOOPA LOOPB VDD VSS

* bias rails
xmb PB VREF VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 12 uA, so every current below follows the segment density
xmpd PB PB VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 2.5/1 fingers, the unit of every pull-up
xmpn NB PB VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xmnd NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ unit finger 2.5/0.5, Vdsat under 0.1 V

* level shift
* FG is the gate of a 1/40 copy of the follower branch, and the copy carries the same pull-up and sink ratios, so the follower restores BIAS to VREF
xml1 FG FG VREF VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two 5 um fingers, about 5 uA drawn from VREF
xms1 FG NB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=7.5 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmc1 R1 R1 FG VSS sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmu1 R1 PB VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cascode gate
* a second copy sets CG one cascode Vgs above its own FG level, so X sits at FG and the follower and xml1 see the same Vsd
* it is kept apart from FG because the shunt gate swing reaches CG through the cascode Cgd
xml2 R2 R2 VREF VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xms2 R2 NB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=7.5 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmc2 CG CG R2 VSS sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmu2 CG PB VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* follower and folding cascode
* FG and CG have no decoupling, because a capacitor there cost phase margin and did not lower the output impedance
* the follower and both copies have their n-wells on VDD, so the body effect lifts their threshold, and with it the follower's Vsd, by about 0.1 V
* with the well on its source the follower left saturation at 85 C and 1.62 V, where the lvt threshold falls to 0.06 V
xmf X FG BIAS VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=400 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78 $ 40 times xml1, about 210 uA at 3.0 mS
xmn X NB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=120 ad=43.5 as=44.225 pd=334.8 ps=340.38 $ 120 unit fingers, follower plus pull-up current
xmc LOOPA CG X VSS sky130_fd_pr__nfet_01v8_lvt l=0.25 w=100 nf=40 ad=14.5 as=15.225 pd=111.6 ps=117.18 $ short, for a high pole at X
xmu LOOPA PB VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=100 nf=40 ad=14.5 as=15.225 pd=111.6 ps=117.18 $ about 135 uA, 0.58 V of headroom at ff_cold
xmh LOOPA VREF VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the shunt off while VREF is low, at most 0.1 uA in operation
xcc LOOPA LC sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, sets the dominant pole with the shunt gate
xrc LC VDD VSS sky130_fd_pr__res_high_po w=0.35 l=1.2 $ about 2.2 kohm, a zero near the crossover for phase margin

* shunt
xms BIAS LOOPB VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ lvt, so its gate stays about 0.45 V above X at ss_cold in low mode; 0.5 um keeps xmu saturated at 85 C
xrd1 BIAS RD1 VSS sky130_fd_pr__res_high_po w=0.35 l=24 $ about 100 kohm in four drawn pieces, holds BIAS low without a reference
xrd2 RD1 RD2 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xrd3 RD2 RD3 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xrd4 RD3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24

* reference detect
* the lvt shunt still leaks up to 4 uA with its gate at VDD at 85 C, which would hold BIAS near 0.3 V on xrd alone, so xmk grounds BIAS whenever VREF is absent
xmkp OFF VREF VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, under 0.1 uA in operation
xmkn OFF VREF VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk BIAS OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 kohm on
.ends
