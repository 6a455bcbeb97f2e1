Design failures
===============

Each failure met while the circuit was brought up is kept here with its cause and fix. Figures come from schematic simulations at tt unless a corner is named. The first three were met in early runs of the RF blocks with an ideal stand-in for the bias blocks, before those existed.

Gain of the 60 um segment
-------------------------

With M1 at 60 um and 0.45 pF coupling, S21 in high mode was 8.9 dB at tt against a 12 dB target, so about 10.5 dB was left for ss_hot. At 3.2 mA the 60 um device gives 19.6 mS, and the coupling divider passed only 0.8 of RFIN to the gate. M1 was widened to 90 um (nf 45) with 0.7 pF coupling, which raised S21 by 2.1 dB at the same current.

Coil current returned through the ground bond
---------------------------------------------

The first benches fed VDD from an ideal source at board ground and returned VSS through 0.05 ohm and 0.05 nH. The coil's RF current then closed through the ideal supply and the ground bond, and the step fell to 13.3 dB. A real supply has its own bond, so every RF bench now feeds VDD through 0.05 ohm and 0.5 nH.

Supply bond resonance at the carrier
------------------------------------

With 20 pF of decoupling at the coil's supply end, a 0.2 nH supply bond resonated at 2.5 GHz. High-mode S21 dropped to 7.4 dB, S11 rose to −5 dB and the step grew to 15.7 dB. The decoupling was raised to 50 pF, which moves the resonance below 1.6 GHz for any bond of 0.2 nH or more. The step then moved by less than 0.2 dB for a supply bond of 0.2 to 1 nH.

Output tank tuned off the carrier
---------------------------------

The first L-match (2.4 nH, 2 pF) peaked at 2.68 GHz in high mode and 2.88 GHz in low mode, because the off cascodes load OUT with less capacitance than the on ones. The step read 13.8 dB only because low mode was detuned further, and high-mode gain was 11.35 dB. The coil was raised to 2.7 nH, which puts the high-mode peak at 2.47 GHz and gives 12.0 dB.

Gain step below its design target
---------------------------------

The step is 13.37 to 13.50 dB over the four corners, inside the specification's 14 ± 1.5 dB but under the 13.9 to 14.3 dB design target. Its spread over process, supply and temperature is only 0.13 dB, so the offset is structural. An AC probe of one segment at tt shows two causes. In high mode the four extra on gates load RFIN, so the gate swing is 2.5 % lower than in low mode. The cascode source node of an on segment also swings 1.42 times the gate voltage in high mode against 0.91 times in low mode, because the larger OUT swing reaches it through M2 and modulates M1's current through its output conductance. Together they cost about 0.5 dB. Three attempts are recorded. Centring the tank (2.6 and 2.7 nH) took away the part of the step that came from detuning low mode. A 400 um cascode gave 13.21 dB, because it added mode-dependent capacitance at OUT. A 0.18 um M1, for more output resistance, raised the step by only 0.08 dB and cost 0.8 dB of gain. All three were reverted. A segment drain held higher above M1's saturation voltage remains, but the CASC headroom at ss_cold (VDD − 0.127 V) allows it only in part. Holding CASC at VDD, for compression at 1.62 V, did that, and the cascode gate's larger decoupling keeps it still at the carrier. The step on the schematic rose to 13.72 to 13.75 dB at every corner, inside the 13.48 to 14.48 dB target, and it is 13.57 to 13.69 dB on the extracted array.

Flipped voltage follower at 1.62 V
----------------------------------

A flipped voltage follower built from nfet_01v8 or pfet_01v8 followers does not fit. BIAS sits at 0.90 to 0.97 V, so an NMOS follower needs its gate near 1.8 V and a PMOS follower needs it below 0 V. A second cut with a native nfet_03v3_nvt follower under a native cascode did fit, but its gm/gds of 8 to 14 left the loop gain short. Its output impedance was 9 to 45 ohm (limit 10 ohm) and its phase margin 46 to 49 degrees at three corners. A two-stage amplifier in unity gain with a PMOS pass device stood in its place and met the rows with 2.8 to 5.1 ohm and 60 to 70 degrees.

The third attempt is the folded flipped voltage follower now in shred_fvf. Its follower is a pfet_01v8_lvt with its well on BIAS, and its gate is set by matched copies of the follower branch fed from VREF. Three cuts failed on the way.

1. One diode level shifter, the folding cascode's gate on VREF and 2 pF of compensation gave 30 to 48 ohm, because the poles at the follower drain and at BIAS sat near 750 MHz. The offset reached −28 mV at ss_cold, because the follower drain sat well below its gate. The level shifter was rebuilt as an exact 1/40 copy of the follower branch, with its own sink, pull-up and cascode diode, which brought the offset under 1.3 mV.
2. With a single copy the output impedance was 9 to 16 ohm. The shunt gate's swing reached the cascode gate through its Cgd and moved the follower gate through the copy. A second copy now sets the cascode gate, and the follower current was raised by 25 %.
3. 2 pF of decoupling on the follower and cascode gates cost phase margin and slowed start-up to 1.3 us without lowering the output impedance. Both capacitors were removed and the compensation cut to 0.2 pF.

A 1/20 copy, tried to lower the offset spread, cost 8 degrees of phase margin for 1.4 mV less spread and was reverted. The buffer adds about 9 mV (sigma) of BIAS spread under mismatch, against 5 mV with the two-stage amplifier. The step does not move with it, because BIAS is common to every segment.

Dangling supply in the compression deck
---------------------------------------

A bulk edit that moved every bench's reference current to the board-side supply node also reached the compression deck, which had no such node. ngspice ran the deck without an error and the reference current flowed nowhere. The deck was given the same supply and package network as the other benches, and a unit test now fails when any node of that deck has a single connection.

Compression at both 1.62 V corners
----------------------------------

Run at every corner, the transistor sweep gave an output P1dB of +5.98 dBm at tt, +7.03 dBm at ff_cold, +4.70 dBm at ss_cold and +3.16 dBm at ss_hot. Both 1.62 V corners missed the specification's +5 dBm, where only ss_hot had been reported. The cause was M1 leaving saturation. CASC sat 0.13 V under VDD because its PMOS source ran in triode at 1.62 V, which left M1 only 0.18 V above its saturation voltage. The 5 pF on CASC also let the cascode's Cgd move the cascode gate at the carrier, which cost gain as well as swing. Three attempts are recorded, with figures at ss_hot from the sweep on the schematic.

1. CASC decoupling raised from 5 to 20 pF with the generator unchanged. P1dB rose to +4.89 dBm and gain to 10.39 dB, still short.
2. The CASC source device made four times wider, with 20 pF. CASC rose to VDD − 0.04 V at every corner, so the diode stack no longer set it. P1dB was +6.55 dBm and gain 10.70 dB.
3. The diode stack removed and CASC held at VDD through 2 kohm, with 20 pF. M1's idle margin is 0.29 V at both 1.62 V corners, P1dB is +6.98 dBm and gain 10.77 dB. This is the design as built, and it also raised the step from 13.4 to 13.7 dB at every corner.

A sweep with CASC forced by an ideal source (exploration only) confirmed the mechanism. At ss_hot, P1dB moved from +4.5 to +7.3 dBm as VDD − CASC fell from 0.2 to 0.03 V.

Source contact resistance of the drawn array
--------------------------------------------

Computed from the drawn geometry with the kit's extraction values, the path from one segment's source fingers to its pin is 1.60 ohm, and 1.34 ohm of it is the 138 diffusion contacts at 185 ohm each. Held as lumped resistors in shred_top, it cost about 0.47 dB of gain at tt. The replica in shred_bias had no such resistance, so each segment lost about 5 mV of Vgs against it, and the high-mode current fell by 4 % at tt and by up to 10 % at ss_cold on the extracted array. The replica now carries 15 times a segment's source resistance, and the segment current was raised from 3.2 to 3.35 mA, which brings extracted gain at ss_hot back to 10.5 dB within 31.7 mW at tt.

Replica off the drawn array at the process corners
--------------------------------------------------

After extraction, the array simulates as 2 um single-finger devices, while the replica was one device of three fingers. The kit's process corners shift a device by its whole width, so at ss_cold 45 single fingers carried 8 % less current than one 45-finger device at the same bias in a one-device ngspice run, and the 3-finger replica fell between the two. The replica is now drawn as single-finger devices like the extracted array, which recovered 4 % of segment current at ss_cold.

Latch-up spacing in the drawn array
-----------------------------------

With a tap ring alone, Magic's rule that every n diffusion lies within 15 um of a tap failed once the M1 and M2 rows grew. A p+ tap row now runs between the two transistor rows. The first DRC run also found contacts on the dummy fingers with no metal 1 over them, which were removed.

Shared source bus over its step budget
--------------------------------------

The undrawn bus that joins S1 to S5 and runs to the VSS pad was first taken as 10 um of metal 4, 0.14 ohm from segment 1's pin to the pad. `make ground` on the extracted array showed it cost 0.10 dB of step at tt against a budget of 0.1 dB. The bus is now 20 um wide, 0.07 ohm, which costs 0.05 dB.

Controller edges counted twice in the whole-circuit run
-------------------------------------------------------

The first system bench with shred_ctrl in d_cosim fed the clock through an analog-to-digital bridge with thresholds at 0.6 and 1.2 V. Between them the bridge reports an unknown state, and Verilog takes both 0 to unknown and unknown to 1 as rising edges, so every clock edge was counted twice. ready rose 1.06 us after reset instead of 2.06 us, inside the 2 us start-up limit, and 156 ns after a mode change instead of 312 ns. The bridges now have one threshold at 0.9 V, and the bench prints the time at which ready rises after reset.

Bias buffer at the hot, low-supply crossings
--------------------------------------------

The bias and start-up benches at the ten crossings that the locked corners leave out (extracted array, other blocks on the schematic) gave a high-mode output impedance of 13.3 ohm at ff_hot_low, 13.6 ohm at ff_hot_low_high_rc and 16.2 ohm at fs_hot_low, all at 1.62 V and 85 C. With IREF held at zero, BIAS ended at 0.84, 0.98 and 1.21 V at the same three crossings, so the array would have drawn current without its reference.

Both came from the lvt threshold, which falls to 0.06 V at fs_hot_low. The follower's drain sits at its gate level, so its Vsd is its Vsg, and the operating point there left it only 8 mV above its saturation voltage with a gm/gds of 3.2. The shunt's Vsg, which is the Vsd of the pull-up xmu, fell to 0.25 V, and xmu kept only 45 mV over its saturation voltage with 49 uS of output conductance, against 8 uS at tt. With its gate held at VDD by xmh, the shunt leaked 13.8 uA into the 100 kohm pulldown. VREF stayed at 0.06 to 0.12 V without IREF, and the reference mirror leaked under 0.2 nA into it, so shred_bias needed no change.

The follower and both copies now have their n-wells on VDD. The body effect lowers X by about 0.1 V, and the follower keeps 0.11 V over its saturation voltage at fs_hot_low, with a gm/gds of 6.6. The shunt is 0.5 um long instead of 0.35 um, which keeps xmu 0.19 V above its saturation voltage there, at 11 uS, and cuts the shunt leakage to 3.8 uA. With the wells on VDD, the follower's body transconductance still acts above the pole at its gate, which raised the loop crossover at tt from 255 to 411 MHz and left 50 to 59 degrees of phase margin in low mode. A 2.2 kohm resistor in series with the 0.2 pF compensation capacitor puts a zero near the crossover and gained 4 to 8 degrees at no cost in output impedance. A small detector grounds BIAS through a 3 kohm switch whenever VREF is below an NMOS threshold, and it draws under 0.1 uA in operation.

At the four locked corners and the ten crossings, the output impedance is now 2.4 to 7.3 ohm in high mode and 1.7 to 5.3 ohm in low mode. The phase margin is 57 to 79 degrees, settling is 1.06 to 1.16 us, and BIAS ends under 16 mV without IREF. BIAS moved by at most 0.3 mV at the locked corners, the gain and the step at tt and ss_hot moved by less than 0.01 dB, and the DC power at tt by 0.01 mW. At fs_hot_low, the offset of BIAS from VREF rose from 2.3 to 7.9 mV, close to the 10 mV at fs_cold_high. Before the change, the copy's pull-up ran in triode at that corner, and the low offset came from its lost current. The least saturation margin in the buffer is now xmn's at sf_cold_low, 0.11 V, down from 0.22 V.

Several variants were set aside. The body change alone gave 12.2 ohm at fs_hot_low, and the longer shunt alone gave 10.2 ohm at ff_hot_low_high_rc. With the body change, PMOS mirrors twice as wide gave 8.5 ohm at fs_hot_low, against 6.5 ohm for the longer shunt, and added drain capacitance at LOOPA. A 0.5 um follower lowered X to 0.07 V at sf_cold_low and gave 13.9 ohm there. Compensation of 0.3 pF with no resistor gave 53 degrees at ss_hot in low mode for 8.0 ohm at ff_hot_low_high_rc, and a 4.7 kohm resistor gave 4 to 8 degrees less than 2.2 kohm.

Output stage conditionally stable above 6 GHz
---------------------------------------------

The S-parameter bench, run on the extracted array from 0.1 to 10 GHz with both ports driven, gave a least Edwards–Sinsky factor of 0.871, 0.912, 0.840 and 0.876 at tt, ss_hot, ss_cold and ff_cold, every time in high mode at 10 GHz, and under 1 from 5.8 to 6.4 GHz upwards. Low mode stayed at 1.00 or more. At 10 GHz the output was nearly lossless (an S22 magnitude of 0.987), and the 0.05 nH VSS bond, which carries the output current, fed it back to the input (S12 −22.6 dB at 10 GHz against −36.5 dB at the carrier). With no bond inductance the factor was 0.998, and with 0.1 nH it was 0.783. Four attempts on schematic copies at tt did not clear it at an acceptable cost: 20 ohm gate resistors (0.891), a series 25 ohm and 0.5 pF at OUT (met, but 1.0 dB of gain), damping on the M1 drains (0.962, and 1.2 dB of gain) and a damping arm at RFIN (0.884, with S11 at −9.0 dB). The fix is a damping arm of 0.5 pF and 25 ohm from RFOUT to VSS in shred_match, which makes the output lossy above the carrier and takes about 7 % of the output at 2.45 GHz. The least factor is now 1.01 at every corner, at 0.1 GHz, where the 50 ohm ports alone set it, and S22 improved from −3.2 to −7.4 dB at tt.

Output match retuned for the detector's tap
-------------------------------------------

The detector's tap shows 0.65 pF at RFOUT and the damping arm 0.5 pF in series with 25 ohm. With both in place and the match unchanged (2.7 nH, 2 pF), the high-mode response peaked below 2.4 GHz. Restoring the drain load to 71 ohm with a 4.1 pF series capacitor and a 2.25 nH coil centred the response but gave 11.9 dB of gain at tt, because the smaller coil loses more. The match is now 2.35 nH with 2.5 pF, centred on 2.44 GHz, which presents about 110 ohm at the drain and gives 12.90 dB at tt against 12.78 dB before. The model's P1dB fell from +9.86 to +9.05 dBm at tt and from +7.11 to +6.77 dBm at ss_hot, because the arm takes its share of the output and the higher load line brings M2's knee closer.

Detector threshold probes at ss_cold
------------------------------------

In the first detector, the threshold search at ss_cold read P_up and P_dn about 2 dB high, and after a step to 1 dB under the P_dn it had found, DET had still not fallen 120 ns later. The reference pair's gates are switched between taps of the string by transmission gates, and the taps sit near 0.95 V. At ss_cold a standard NMOS and PMOS there barely turn on, so each swing of RD, coupled through the pair's gate–drain capacitance, moved the pair gates by 5 to 9 mV, and they took hundreds of nanoseconds to recover. The switches are now lvt devices, and the pair gates settle within 50 ns.

Detector mismatch
-----------------

The first detector had a threshold spread of 0.50 dB (P_up) and 0.68 dB (P_dn) standard deviation over 12 samples at tt, and at ss_hot one sample put P_dn at −14.18 dBm and another below −15 dBm. The decision was taken by a one-sixth copy of the mirror output and of the reference pair, whose small devices set most of the offset, and the lvt mirror was 60 um² a device. The decision is now taken by an lvt differential pair that reads RD against SD, where the 120 kohm between them turns the current difference into a voltage, so 2 mV of offset in that pair is only 17 nA. The mirror was made 160 um² at a Vov three times the sensing device's. A standard PMOS mirror, tried for its lower mismatch, left SD at 0.29 V at ss_cold and the decision pair without current, so the mirror stays lvt. The spread was then 0.44 and 0.51 dB at tt and 0.45 and 0.56 dB at ss_hot, with the worst sample 0.24 dB inside the P_dn row. The sensing device, the reference pair and the mirror were then doubled, with a tap of 4 pF for the same share of RFOUT at the larger gate. The spread fell only to 0.39 and 0.45 dB at tt, and the worst sample at ss_hot put P_dn at −14.00 dBm. P_up and P_dn of a sample moved together (hysteresis spread 0.08 dB), which points at the size of the offsets rather than at an offset in the comparison. Over the 12 samples the threshold followed IDET with a correlation of 0.76 and about 1.8 dB per dB of IDET, because IDET also sets the sensing side's bias. IDET came through a 4 um² NMOS and a 20 um² PMOS mirror in shred_bias. The reference mirror there is now 4 um long (32 and 16 um wide) and the PMOS mirror 2 um long, with every ratio kept, and the spread is 0.25 and 0.32 dB at tt and 0.31 and 0.41 dB at ss_hot, where the worst P_dn is −13.48 dBm. String units of four times the area changed nothing, so they were kept small. The bias rows moved by less than 0.1 ohm and 0.1 degree at tt.

The larger tap made the enable time exceed the bench's 480 ns window, because IDET charges the tap through the bias of the sensing gate. IDET was raised from 12.5 to 25 uA, with string units of half the resistance, and the enable time is back to 340 to 450 ns.

Detector fault outside the threshold search
-------------------------------------------

The first sign-off run with the planted detector fault (tap selection on the opposite phase of MODE) gave a hysteresis of about −1.9 dB at tt, ss_hot and ff_cold, but at ss_cold the faulted P_dn lay above the top of the search (−9 dBm), the bench failed there, and the sign-off tool did not count the fault as caught. The searches now span 8 dB in 8 steps (−14 to −6 dBm for P_up and −16 to −8 dBm for P_dn), which holds the faulted thresholds at every corner with a resolution of 0.03 dB.

Auto run calibrated with the detector off
-----------------------------------------

The auto bench sets its burst levels from one tone run in each mode at the same corner. With the detector off in those runs, the bursts came out 0.3 to 0.35 dB above their targets, because the sensing gate, biased in auto mode, loads RFOUT more than a parked one. The calibration runs now have the detector on.

Sign-off run over the CI budget
-------------------------------

The first sign-off run with auto mode took 37 minutes in CI on 8 cores. The sign-off tool starts the benches in the order of the rows, so the two auto runs, about 15 minutes each and last among the rows, ran alone at the end. The auto rows now come first among the project's own rows, the bursts start past their thresholds instead of stepping across them (1.7 us of carrier in place of 2.15 us), and the detector's enable test runs at half the time points. CI then took 26.7 and 28.3 minutes, but 37.1 minutes on a later commit that changed only documents, because the auto runs started 16 minutes in, behind the system and model runs of the locked rows, which the tool starts first. The 30-minute aim is therefore not met in every run.

Detector probe read two ways
----------------------------

In the second sign-off run one mismatch sample at tt failed its P_dn search with a bracket of 0.125 dB. At one probe DET was still rising through its last 2 ns. The deck took its decision from the time average of DET over that window (0.9002 V, high), while the post read the plain mean of the samples (0.8999 V, low), so the two disagreed on that probe and the post found a wider bracket. The post now takes the same time average.

Stability against the VSS return
--------------------------------

After the damping arm, `make ground` swept the VSS return inductance at tt and ss_cold. The least stability factor is 1.01 up to 0.075 nH, but 1.003 (tt) and 0.999 (ss_cold) at 0.09 nH, 0.995 and 0.990 at 0.1 nH and 0.90 and 0.89 at 0.2 nH, each time near 1.5 to 1.9 GHz in high mode, where the shared return closes a loop with the supply network's resonance. The earlier application note allowed 0.2 nH, which was set by the step alone. The return is now specified at 0.075 nH at most. A larger return would need damping of the supply decoupling as well, which was not tried.

Stability in a package
----------------------

Cause. With the package's VSS return of 0.25 nH and 0.05 ohm the least stability factor fell to 0.860 at tt, 0.915 at ss_hot, 0.851 at ss_cold and 0.779 at ff_cold, every time in high mode near 1.9 GHz (package bench on commit fe81076). The 2.5 pF series capacitor and the coil are in series resonance near 1.8 to 2 GHz, below the band. A reactive load on RFOUT completes that resonance through the VSS bond, whose voltage sits in series with every M1 source, and the stage's gain sustains it; above 6 GHz the bond couples the two ports directly (S12 about −10 dB at 9 GHz) and the stage still has gain. A resistor in that loop damps it whatever the load, while loss placed at RFOUT is shorted out by a short on RFOUT and does nothing. A VDD bond of 1.5 nH is worse than 0.5 nH above 6 GHz, because through the decoupling the VDD bond carries part of the VSS bond's RF current.

Attempts, each with the least μ at 0.25 nH over both modes, gain and P1dB at ss_hot and the step in the package:

1. Single levers at tt with a 0.5 nH VDD bond, schematic parts added to the extracted blocks, gain as S21 at 0.05 nH (no model run): gate resistors of 10, 100 and 300 ohm gave μ 0.863, 0.887 and 0.939 for 12.80, 12.19 and 10.53 dB (12.87 dB before); 100 ohm from RFOUT to VSS gave 0.865, a second damping arm of 1 pF and 25 ohm 0.864; 1, 2 and 4 ohm in series with the 50 pF decoupling gave 0.911, 0.957 and 0.973 for 12.48, 12.11 and 11.48 dB; 1000, 600 and 300 ohm across the coil gave 0.913, 0.939 and 0.982 for 12.23, 11.83 and 10.90 dB; 2 and 5 ohm in series with the 2.5 pF gave 0.937 and 0.986 (at 8.5 GHz) for 12.56 and 12.12 dB. The series resistor costs least gain for its damping, because the series branch carries only the load current at the carrier, while the coil and the decoupling carry about 1.6 times as much.
2. 4 ohm in series and a 0.81 pF damping arm: 1.012 at tt but 0.931 at ff_cold, where gm is highest, with S21 9.92 dB at ss_hot (no model run).
3. 6 ohm in series, a 0.98 pF and 18.75 ohm arm and 200 pF more decoupling, all in the output match: μ 1.0098 (ff_cold, 8.9 GHz), gain 9.77 dB, P1dB +5.22 dBm (model), step 12.94 to 13.06 dB. Met, but the larger arm took P1dB to 0.22 dB of its limit.
4. 5 ohm in series, a 0.66 pF arm, 50 ohm gate resistors and the 200 pF: μ 0.996 at ff_cold near 1.8 GHz, where the resistors are at their low corner; gain 9.94 dB, P1dB +5.86 dBm, step 12.90 to 13.05 dB. Gate resistors damp the coupling above 6 GHz at no cost in P1dB, because they act before the output, but they do little for the loop near 1.8 GHz.
5. 6.25 ohm in series, the 0.66 pF arm, 101 ohm gate resistors and the 200 pF: μ 1.0128 to 1.0134, at 0.1 GHz, where the 50 ohm ports alone set it; gain 9.54 dB, P1dB +5.76 dBm, step 12.75 to 12.95 dB.
6. The same with 118 ohm gate resistors drawn into the input network (a 0.5 um body failed Magic's DRC on resistor width, 0.8 um passed): μ at the same floor, gain 9.30 dB, P1dB +5.76 dBm, step 12.70 to 12.90 dB.

Fix. 6.25 ohm in series with the 2.5 pF (24 units of the termination's resistor in parallel), a 60 ohm gate resistor drawn in each coupling branch of the input network (one 11.46 by 0.8 um body), a damping arm of 0.73 pF and 25 ohm, and 200 pF more supply decoupling. Before the CI run, the package bench gave μ 1.0129 to 1.0134 at the four corners, the gain bench 9.51 dB and the model +5.62 dBm at ss_hot. The gain and P1dB at ss_hot keep 0.5 and 0.6 dB of margin, against 1.8 and 1.7 dB before. The step in the package is 0.5 to 0.7 dB under the step at 0.05 nH, so the design target of 0.2 dB is missed; the row of 12.5 to 15.5 dB is met. The design target of μ at or above 1 up to 0.5 nH is missed: `make ground` gives 1.013 up to 0.4 nH at tt and ss_cold, but 0.961 (tt) and 0.983 (ss_cold) at 0.5 nH with the 1.5 nH VDD bond, near 1.75 GHz.

Stability in the package with the detector on
---------------------------------------------

The package rows judge manual mode, with the detector parked. In auto mode, with the detector on (`make detector-on`, package bench), the least stability factor in the package is 1.0075 at tt, 1.0122 at ss_hot and 1.006 at ss_cold, but 0.973 at ff_cold near 7.2 GHz. With EN high the sensing device behind the 4 pF tap conducts, and the tap loads RFOUT differently above 6 GHz, where the VSS return couples the ports; which part of the detector takes the loss away was not isolated. A damping arm of 0.81 pF in place of 0.73 pF gave 0.987 at ff_cold, and 0.89 pF gave 1.001, each at about 0.1 dB more of gain and P1dB at ss_hot, where they keep only 0.5 and 0.6 dB. Not fixed; the miss stands as `auto_package_mu` in the pending list. A fix in the detector's tap path would move the thresholds and was not tried.

Auto bench in a folder with capitals
------------------------------------

In the first CI run of the package rows, made in a clone under a folder whose name held a capital letter, both auto runs failed with MODE never rising. The auto bench writes its decks itself and gave d_cosim the controller's absolute path, which ngspice lower-cases, so the controller could not be loaded and the logic outputs stayed at 0; the deck benches were unaffected, because the sign-off tool gives d_cosim a local name. The auto bench now links the compiled controller into each run folder and names the link, and it fails at once if the controller was not built. At tt it gives 2 changes and 0.366 us as before.

Input return loss of the drawn input network
--------------------------------------------

With the input network drawn and extracted, S11 at tt in high mode rose from −11.49 to −9.99 dB, just past the stretch limit of −10 dB, and high-mode gain fell by 0.14 dB. Each extracted capacitance was added in turn to the schematic in the S-parameter bench at tt: the DC block's bottom plate, 83 fF to the substrate across the termination, cost 0.85 dB of S11; 33 fF on RFIN (bus, straps and resistor heads) 0.35 dB; 11 fF on each gate node 0.4 dB and 0.15 dB of gain; the 30 fF of fringe across each Cc nothing. Two other changes were tried first. A termination of 1.20, 1.28 and 1.46 um body length gave −9.98, −9.99 and −9.97 dB, because the loss is reactive, and moved gain by −0.25 to +0.15 dB. A DC block of 50 and 60 um (5.0 and 7.2 pF) gave −9.00 and −9.64 dB. The DC block now sits on the ground side of the termination, which is the same series branch at the carrier, with its bottom plate on VSS, where its substrate capacitance is shorted. S11 is −10.68 dB at tt on the extraction.

Tap cut arrays out of step in the bias block
--------------------------------------------

The first DRC run of the drawn bias block failed on contact and via spacing where the tap strips overlapped the ring's tap, because each shape drew its own centred array of cuts and the two arrays landed off each other's pitch. The strips now end where the ring starts.

PMOS sources joined only through the well
-----------------------------------------

The first LVS run of the drawn bias block failed with a PMOS row that reached VDD only through the n-well, since each row's n-tap strip met the other row's only in the well. N-tap columns on li and metal 1 at both ends of the well now join them.

Compensation capacitor of the drawn buffer
------------------------------------------

The first DRC run of the drawn buffer failed capm.2b and capm.11, because the metal 3 pad that carries LOOPA up to metal 4 lay 1.0 um from the capacitor's bottom plate against 1.2 um (KLayout) and 1.34 um (Magic). It also failed m4.5, where the LOOPA bus ran 0.16 um over the top plate's edge instead of into it. The pad now sits 2.5 um from the capacitor, which is centred on the LOOPA bus.

Folded resistors longer than their schematic
--------------------------------------------

The detector's 65 kohm comparison resistor and the buffer's 100 kohm pull-down were drawn as straight pieces in series, six of 10.75 um and four of 24 um, with the schematic's total body length. Each piece brings its own pair of heads, so the kit's model gives 70.0 kohm for the six pieces against 65.1 kohm for one 64.5 um body, and 99.5 against 96.6 kohm for the pull-down. LVS does not compare resistor bodies, so neither check saw it. The schematics now list the pieces as drawn, and the detector's pieces are 9.95 um, which gives the 65 kohm of the single body.

Detector thresholds on the drawn detector
-----------------------------------------

The first full layout of the detector raised both thresholds by 0.65 to 0.8 dB over the schematic, put ss_cold at −8.35 and −10.26 dBm, and at ss_hot DET did not fall within the bench's 120 ns after the step down through P_dn. A transient with a carrier 2 dB over P_up showed DET rising 27.6 ns after the carrier on the schematic, 28.9 ns on the extraction with its wiring capacitors removed, and 56.7 ns with them. The comparison and decision nodes carried 132 fF (RD), 16 fF (OA) and 18 fF (CMP) of wiring, mostly from long logic tracks beside them. The resistors and the logic moved next to the straps that join the rows, each track now ends at its last via, RD and SD run apart with free slots beside RD, and CMP and DET take the outer tracks. RD now carries 81 fF, OA 7 fF and CMP 7 fF, DET rises 45.5 ns after the carrier, and the thresholds sit 0.28 to 0.69 dB above the schematic's, inside their rows. Part of the move is the tap, whose extracted wiring adds 182 fF across it and 120 fF from SG to other nets, so the sensing gate takes 0.831 of RFOUT against 0.847.

Planted faults lost in the drawn blocks
---------------------------------------

The first sign-off run with every block drawn caught only one of the four faults of the whole-circuit configuration. The three circuit faults patched only the schematics of the mode driver, the bias block and the detector, while the benches now simulate those blocks' extractions. The driver's extraction still held its third inverter, so the low-mode current did not move. The joined extractions of the bias block and the detector no longer matched their patched schematics, and the sign-off tool refused them, which is no catch. Each patch now makes the same slip in the block's layout script as in its schematic (the driver drawn with two stages, the cascode decoupling drawn at 22 um, the tap selection gates wired to the other phase of MODE), and the sign-off tool rebuilds the layouts and the joined netlists for each fault. Run alone on their patched copies, they gave a low-mode current of 408 % at tt, an output P1dB of +1.91 dBm at ss_hot and a hysteresis of −1.91 dB at tt.

Whole-circuit run time with every block drawn
---------------------------------------------

With the bias block, the buffer and the detector drawn, Magic's extraction lists 643 transistors for them, one for each finger, against 72 devices in their schematics. A gain run at tt then took 246 s of CPU against 81 s with only the array drawn, and the mode bench and the detector's threshold search slowed by the same factor, which would have put the whole-circuit configuration past CI's limit. Those three blocks now enter the whole circuit with each device's fingers joined into the schematic's multi-finger device, every extracted capacitor kept, and the gain run takes 120 s. The array keeps one device a finger, as its replica does. Joined, high-mode gain at tt reads 0.15 dB lower and the least stability factor 0.003 higher than finger by finger. CI took 58 min on 8 cores in the first run on the drawn blocks.

Detector fault past the enable window
-------------------------------------

In the second sign-off run on the drawn blocks the tap-selection fault turned the hysteresis negative at tt, ss_hot and ff_cold, but at ss_cold the faulted detector enabled in 499 ns, past the 480 ns that the bench's enable record allowed, so the bench failed there and the fault did not count as caught. The drawn detector itself enables in 470 ns at ss_cold, against 438 ns for its schematic, which left the window 10 ns of margin. The enable record is now 700 ns long. At ss_cold the faulted detector then gives a hysteresis of −1.97 dB, and the unfaulted one the same thresholds and enable time as before.

Auto run past the sign-off tool's time-out
------------------------------------------

In CI on commit 56d4d1a both auto rows failed: at tt and at ss_hot the auto run had not finished after the sign-off tool's 30 minutes (its time-out times the configuration's patience of 3), where the same run had taken 25.8 min in a clean clone on this machine. The run was one whole-circuit transient from reset with two bursts, 1.7 us of carrier at 17 to 22 steps a carrier period and about 18 ms a step. Lowering the step count was no help, because the carrier already ran at fewer than 25 points a period under the default truncation control. The bench now makes one run for each threshold crossing, at once: the up run from reset in auto, and the down run in manual high mode that enters auto at 1.5 us and holds high mode there without carrier until its burst. At tt the two take 15 and 11 min of CPU and the bench 17 min of wall time, with the same count of changes, the same rise delay and burst levels within 0.01 dB; the fall's delay reads 0.366 us against 0.347 us, because its burst now starts at another phase of the clock.

In the CI run on commit 1bd34ea the two auto runs of each corner, started at once, took 25.6 min of wall time against 25.8 min for the single run before, because the sign-off run had more runs going than the machine had cores, and the extra runs slowed the system bench past the same time-out at every corner. With more runs than cores, wall time follows the CPU time of the whole sign-off run, so the benches had to become cheaper, not more parallel (Sign-off run time).

Sign-off run time
-----------------

The CI run on commit 1bd34ea summed 7.9 hours of run time for the rows and 0.53 for the faults, read from the sign-off tool's run folders, against an aim of 4 hours in all. The largest parts were 52 gain runs (2.6 h), the detector's runs in both configurations (1.9 h), the two auto runs (0.85 h), the model with its fault (0.87 h), the mode bench (0.67 h) and the system runs, which passed the time-out. Each bench now simulates only what it judges (Testbenches in the README). Three attempts were recorded. First, the auto bench was split into two runs at once (commit 1bd34ea): CI took 80 min, summed 8.42 h and failed, because the auto runs took as long as before and the extra runs pushed the system bench past the time-out. Second, KLU in every configuration, the gain bench in two short runs from each mode's operating point, 25 points a cycle in the gain, model, mode and overdrive benches, the model's runs cut at the end of a 12-cycle window, the system run's tone only around its completions and the detector's searches steered by RD − SD (commit 203ae4d and the README commit after it): CI passed in 33 min with 4.31 h summed. Third, 12-cycle gain windows in 10 ns runs and the system tone from 25 ns before each completion (commit 66621b1): CI passed in 32 min with 4.28 h summed, against the aim of 30 min and 4 h; two later clean-clone runs with the same benches passed in 37 min with 5.08 h summed (commit c597aa0, every bench 10 to 35 % slower under its load) and in 32 min with 4.45 h (commit 5163ae6). The gain runs fell from 1996 to 1374 s, while the detector's and auto runs read 10 to 20 % longer under that run's load. What remains is the auto bench's up run of 15.6 min, which sets the wall time with the faults after it, and the detector's 1.6 h. On the present 8-core AMD EPYC the same benches passed CI in 7 to 8 min with 0.89 to 0.96 h summed (commits 7430867, a33d2d2 and c797035; in the run of c797035 no run took over 182 s), which meets the aim there; on the 2.00 GHz Xeon of commit fd6b5de they took 52 min and 6.45 h. Every configuration also solves with KLU instead of the default sparse solver, which gave the same waveforms to 1 nV and the same figures to the last printed digit, at 288 s of wall time for the mode bench at tt against 508 s under the same load, and 9 % less CPU time for the auto bench.

Low-mode gain read before the output had settled
------------------------------------------------

The gain bench used to read low mode from 100 ns, 70 ns after MODE fell in the same run. Held in low mode from its own operating point the output is flat within 0.0003 dB from 5 ns to 1.4 us, while after a mode edge it dips by about 0.02 dB and takes microseconds to come back, inside the mode bench's 0.05 dB band. The old bench therefore read low-mode gain 0.012 to 0.014 dB low. The two-run bench reads it from the settled operating point, so the step moved by −0.015 to +0.009 dB at the four corners and by up to −0.021 dB in the drawn blocks' configurations, where about 0.010 dB of it is the step from 32 to 25 points a cycle.

Detector search stop lost on reset
----------------------------------

In the faster detector bench, a `stop when` condition set before `reset` was dropped without a message, because reset reloads the circuit, and the step runs went on to their full length. The condition is now set after each reset, and a test checks the deck for it. A `stop when time > X` also puts a timestep breakpoint at X, which moves fall_ns by 0.07 to 0.48 ns.
