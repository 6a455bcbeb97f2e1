Design failures
===============

Each failure met while the circuit was brought up is kept here with its cause and fix. Figures come from schematic simulations at tt unless a corner is named.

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

The first L-match (2.4 nH, 2 pF) peaked at 2.68 GHz in high mode and 2.88 GHz in low mode, because the off cascodes load OUT with less capacitance than the on ones. The step read 13.8 dB only because low mode was detuned further. The coil was raised to 2.6 nH, which brings the high-mode peak to 2.54 GHz.
