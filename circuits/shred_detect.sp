* output power detector: a square-law sensing device against a matched reference pair whose gates sit dV above and below its bias

.subckt shred_detect RFOUT MODE EN IDET DET VDD VSS

* logic inverses
xpe ENB EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne ENB EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpm MODEB MODE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm MODEB MODE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference string
* IDET enters at the top and leaves through xmd, so VB sits one string half above the diode
xpi IDET ENB TOP VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ IDET sets its own Vsg, so the switch needs no strong drive
xni TOP ENB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the string at VSS
xra1 TOP AH VSS sky130_fd_pr__res_high_po w=2.85 l=3.3 $ one unit of five, so dV_high is 0.8 of dV_low
xrb1 AH N1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.3 $ units of about 0.5 kohm put P_up near -10 dBm at tt with the 25 uA of IDET
xrb2 N1 N2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.3
xrb3 N2 N3 VSS sky130_fd_pr__res_high_po w=2.85 l=3.3
xrb4 N3 VB VSS sky130_fd_pr__res_high_po w=2.85 l=3.3
xrb5 VB N4 VSS sky130_fd_pr__res_high_po w=2.85 l=3.3
xrb6 N4 N5 VSS sky130_fd_pr__res_high_po w=2.85 l=3.3
xrb7 N5 N6 VSS sky130_fd_pr__res_high_po w=2.85 l=3.3
xrb8 N6 BH VSS sky130_fd_pr__res_high_po w=2.85 l=3.3
xra2 BH BOT VSS sky130_fd_pr__res_high_po w=2.85 l=3.3
xmd BOT BOT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=2 w=480 nf=48 ad=69.6 as=71.05 pd=493.92 ps=504.21 $ sets the density of the sensing side, about 6 uA for each 40 um at VB
xcb VB VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, keeps the carrier that leaks through xrg to 2 mV on the string; IDET charges it at enable

* tap selection
* lvt gates, because the taps sit near mid-supply, where a standard pair barely turns on at ss_cold and the pair gates recovered from each swing of RD in hundreds of ns
xnlp RP MODEB TOP VSS sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplp RP MODE TOP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhp RP MODE AH VSS sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphp RP MODEB AH VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlm RM MODEB BOT VSS sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplm RM MODE BOT VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhm RM MODE BH VSS sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphm RM MODEB BH VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tap and sensing device
* the thick oxide lets the tap pass 0.85 of RFOUT, so the gate stays inside 5.5 V at 2.6 V peak on RFOUT
xct1 RFOUT SG sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ eight 0.5 pF units against 0.7 pF at SG
xct2 RFOUT SG sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xct3 RFOUT SG sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xct4 RFOUT SG sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xct5 RFOUT SG sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xct6 RFOUT SG sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xct7 RFOUT SG sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xct8 RFOUT SG sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrg VB SG VSS sky130_fd_pr__res_high_po w=0.35 l=5.1 $ about 5 kohm, 24 ns with the tap, so SG follows VB after enable
xms SD SG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=2 w=160 nf=24 ad=23.2 as=24.65 pd=163.48 ps=174.26 $ 320 um2 against the pair's offset, long for the square law

* reference pair
xmrp RD RP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=2 w=80 nf=12 ad=11.6 as=13.5333 pd=83.48 ps=97.3933 $ half of xms each
xmrm RD RM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=2 w=80 nf=12 ad=11.6 as=13.5333 pd=83.48 ps=97.3933

* current comparison
* the mirror's gate capacitance at SD is the carrier filter
xmpd SD SD VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ lvt for headroom at ss_cold; 320 um2 at a Vov three times the sensing device's, so its mismatch reaches the input divided by three
xmpo RD SD VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xrc1 RD RC1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.95 $ about 65 kohm in six drawn pieces, so RD - SD reads the current difference linearly and settles in about 30 ns
xrc2 RC1 RC2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.95
xrc3 RC2 RC3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.95
xrc4 RC3 RC4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.95
xrc5 RC4 RC5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.95
xrc6 RC5 RC VSS sky130_fd_pr__res_high_po w=0.35 l=9.95
xnc RC EN SD VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens xrc while off, which would draw 30 uA
xpc RC ENB SD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision stage
* a 2 mV offset here is 33 nA through xrc, under 0.02 dB of threshold
xmt TAIL BOT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ a 24th of xmd, about 1 uA that follows IDET
xma OA SD TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, so the pair works with SD at 0.6 V
xmb CMP RD TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmla OA OA VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb CMP OA VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* parking
* RD parks low, so DET can only rise after enable once the pair has its bias
xpsd SD EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrd RD ENB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, held low while off
xpo1 NO ENB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo2 DET CMP NO VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno1 DET CMP VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xno2 DET ENB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
