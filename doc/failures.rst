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

The step is 13.37 to 13.50 dB over the four corners, inside the specification's 14 ± 1.5 dB but under the 13.9 to 14.3 dB design target. Its spread over process, supply and temperature is only 0.13 dB, so the offset is structural. An AC probe of one segment at tt shows two causes. In high mode the four extra on gates load RFIN, so the gate swing is 2.5 % lower than in low mode. The cascode source node of an on segment also swings 1.42 times the gate voltage in high mode against 0.91 times in low mode, because the larger OUT swing reaches it through M2 and modulates M1's current through its output conductance. Together they cost about 0.5 dB. Three attempts are recorded. Centring the tank (2.6 and 2.7 nH) took away the part of the step that came from detuning low mode. A 400 um cascode gave 13.21 dB, because it added mode-dependent capacitance at OUT. A 0.18 um M1, for more output resistance, raised the step by only 0.08 dB and cost 0.8 dB of gain. All three were reverted. A segment drain held higher above M1's saturation voltage remains, but the CASC headroom at ss_cold (VDD − 0.127 V) allows it only in part.

Flipped voltage follower at 1.62 V
----------------------------------

A flipped voltage follower built from nfet_01v8 or pfet_01v8 followers does not fit. BIAS sits at 0.90 to 0.97 V, so an NMOS follower needs its gate near 1.8 V and a PMOS follower needs it below 0 V. A second cut with a native nfet_03v3_nvt follower under a native cascode did fit, but its gm/gds of 8 to 14 left the loop gain short. Its output impedance was 9 to 45 ohm (limit 10 ohm) and its phase margin 46 to 49 degrees at three corners. shred_fvf is therefore a two-stage amplifier in unity gain with a PMOS pass device, and its loop is opened at the pass gate. It meets the rows with 2.8 to 5.1 ohm and 60 to 70 degrees.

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
