SHRED 2.45 GHz segmented transmit driver
========================================

SHRED is the transmit driver of a wireless microcontroller on SKY130. It takes a 2.45 GHz carrier from a 50 ohm source and drives a 50 ohm load in one of two modes. High mode gives about 12.8 dB of power gain at typical conditions, and low mode gives 13.6 dB less for a fifth of the core current. The step between the modes holds within 0.2 dB over process, supply, temperature and mismatch without a trim, so a power-control loop can calibrate it once and trust it.

Operation
---------

The core is five equal common-source segments that share one input network, one gate bias line and one output node. Each segment is an nfet_01v8 (M1, 90/0.15 um) under an nfet_g5v0d10v5 cascode (M2, 300/0.5 um). Segment 1 is always on. Segments 2 to 5 are switched together by MODE. Every on segment runs at the same current density in both modes, so gm is in proportion to the number of on segments and the step is 20·log10(5) = 13.98 dB into a fixed load. The step measures 13.55 to 13.75 dB over the corners and mismatch, because in high mode the four extra gates load RFIN a little more, and the larger output swing reaches each M1 drain through its cascode and modulates M1 through its output conductance.

The mode switch acts on the bias path only. Each gate is fed from RFIN by its own 0.7 pF coupling capacitor and biased from the BIAS line through two resistors in series (Rb1 20 kohm, Rb2 10 kohm). In low mode a small nfet_01v8 (M3) grounds the midpoint of the pair, so an off gate sits at 0 V DC while it still floats at the carrier. RFIN therefore sees the same network in both modes, and the input match does not move with the mode. The cascodes of all five segments stay biased in both modes, so the output node carries the same capacitance in both.

The bias line is set by a 1/15 replica of one segment, fed from the 50 uA reference IREF through PMOS mirrors, which puts 3.35 mA in each on segment. A folded flipped voltage follower (shred_fvf) copies the replica's gate voltage onto the BIAS line and holds its output impedance under 10 ohm up to 5 MHz, so a mode change does not pull the line. The common cascode gate CASC is held at VDD through 2 kohm with 20 pF of decoupling.

The output is an L-match: a 2.7 nH coil of Q 10 from the drain node to VDD and a 2 pF series capacitor to RFOUT, with 50 pF of supply decoupling at the coil's supply end. The coil is outside the core and is modelled as an inductor with its loss.

The mode controller shred_ctrl synchronises an asynchronous mode request to a 32 MHz clock, drives MODE, and reports with ready when the output has settled in the requested mode.

.. code-block:: text

                             VDD
                              |
                       coil (Q 10), series MIM
                              |
   RFIN --+-- shred_input --G1..G5, B1..B5--> shred_array --OUT--> shred_match --> RFOUT
          |   50 ohm behind 9.8 pF, Cc to       ^      ^    ^   |
          |   each gate, Rb1 and Rb2            |      SW   CASC S1..S5 -- VSS
          |                                     |      |    |
   IREF ----> shred_bias --VREF--> shred_fvf --BIAS    |    |
                         --CASC------------------------+----+
   mode_req --> shred_ctrl --MODE--> shred_driver --SW-+
   clk, rst_n       |
                    +--> ready

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - 2.45 GHz carrier from a 50 ohm source, DC-blocked inside by 9.8 pF in series with the termination
   * - RFOUT
     - output
     - into 50 ohm, DC-blocked inside by the 2 pF series capacitor
   * - IREF
     - input
     - 50 uA reference current sunk into the IP
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - return to the board, at most 0.2 nH (see Application notes)
   * - clk
     - input
     - 32 MHz controller clock, 1.8 V CMOS
   * - rst_n
     - input
     - asynchronous reset, active low; leaves low mode and ready low
   * - mode_req
     - input
     - mode request, asynchronous, 1 = high mode
   * - ready
     - output
     - high when MODE has followed the request and the output has settled
   * - MODE
     - internal
     - from shred_ctrl to the core, 1 = high mode; also a core port for use without the controller

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - Supply VDD (V)
     - 1.62
     - 1.80
     - 1.98
   * - Temperature (°C)
     - −40
     - 27
     - 85
   * - Reference current IREF (uA)
     - 
     - 50
     - 
   * - Carrier (GHz)
     - 
     - 2.45
     - 
   * - Source and load impedance (ohm)
     - 
     - 50
     - 
   * - Controller clock (MHz)
     - 
     - 32
     - 
   * - Output power, low mode (dBm)
     - −25
     - 
     - −10
   * - Output power, high mode (dBm)
     - −10
     - 
     - +5

Electrical characteristics
--------------------------

Least and greatest are taken over the four sign-off corners (tt: typical, 1.80 V, 27 °C; ss_hot: slow, 1.62 V, 85 °C, low resistors and capacitors; ss_cold: slow, 1.62 V, −40 °C, high resistors and capacitors; ff_cold: fast, 1.98 V, −40 °C, low resistors and capacitors), and typical is tt. Every figure comes from `signoff run signoff/shred.toml` on the released design, from the bench named in the last column. "Extracted" means the array as Magic extracts it from the drawn layout (capacitance only, with the computed source resistance), with the other blocks as schematic. "Model" means the Rapp model fitted in the same run to transistor sweeps on the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 26 20 8 8 8 6 12 12

   * - Parameter
     - Conditions
     - Least
     - Typical
     - Greatest
     - Unit
     - Limit
     - Source
   * - Power gain, high mode
     - −25 dBm available input
     - 10.62
     - 12.78
     - 13.75
     - dB
     - ≥ 9
     - extracted, gain bench
   * - Power gain, low mode
     - −25 dBm available input
     - −3.07
     - −0.86
     - 0.17
     - dB
     - 
     - extracted, gain bench
   * - Gain step
     - −25 dBm available input
     - 13.58
     - 13.64
     - 13.69
     - dB
     - 12.5 to 15.5
     - extracted, gain bench
   * - Gain step with mismatch
     - 12 samples a corner
     - 13.55
     - 
     - 13.75
     - dB
     - 12.5 to 15.5
     - extracted, gain bench
   * - Gain step, whole circuit with shred_ctrl
     - −10 dBm, from power-up
     - 13.62
     - 13.65
     - 13.68
     - dB
     - 12.5 to 15.5
     - extracted, system bench
   * - Output 1 dB compression, high mode
     - 
     - +7.11
     - +9.86
     - +11.04
     - dBm
     - ≥ +5
     - model, model bench
   * - Input 1 dB compression, high mode
     - available power
     - −4.03
     - −1.88
     - −1.70
     - dBm
     - 
     - model, model bench
   * - Saturated output, high mode
     - Rapp Asat
     - +11.1
     - +13.5
     - +15.3
     - dBm
     - 
     - model, model bench
   * - IMD3, high mode
     - two tones, 6 dB below input P1dB
     - −37.5
     - −37.5
     - −37.1
     - dBc
     - ≤ −30 (stretch)
     - model, model bench
   * - Average efficiency with mode switching
     - use profile
     - 1.64
     - 1.89
     - 2.24
     - %
     - 
     - model, model bench
   * - Average efficiency, high mode alone
     - use profile
     - 0.77
     - 0.89
     - 1.06
     - %
     - 
     - model, model bench
   * - Efficiency ratio
     - switching over high mode alone
     - 2.10
     - 2.12
     - 2.12
     - 
     - ≥ 1.8
     - model, model bench
   * - Model gain error, high mode
     - at the model's input P1dB
     - 0.002
     - 0.018
     - 0.018
     - dB
     - ≤ 0.5
     - model against extracted
   * - Model gain error, low mode
     - at −10 dBm output
     - 0.009
     - 0.009
     - 0.014
     - dB
     - ≤ 0.5
     - model against extracted
   * - Supply current, high mode
     - no drive
     - 16.48
     - 17.70
     - 18.54
     - mA
     - 
     - extracted, idle bench
   * - Supply current, low mode
     - no drive
     - 4.05
     - 4.27
     - 4.45
     - mA
     - 
     - extracted, idle bench
   * - Low-mode quiescent current
     - share of high mode
     - 24.0
     - 24.1
     - 24.6
     - %
     - ≤ 30
     - extracted, idle bench
   * - DC power, high mode
     - no drive
     - 26.7
     - 31.9
     - 36.7
     - mW
     - ≤ 35 at tt
     - extracted, idle bench
   * - Bias buffer output impedance
     - DC to 5 MHz, worse mode
     - 2.59
     - 4.28
     - 4.78
     - ohm
     - ≤ 10
     - schematic buffer, bias bench
   * - Bias buffer loop phase margin
     - worse mode
     - 57.1
     - 61.3
     - 62.5
     - deg
     - ≥ 45
     - schematic buffer, bias bench
   * - Bias buffer loop crossover
     - worse mode
     - 404
     - 487
     - 670
     - MHz
     - 
     - schematic buffer, bias bench
   * - Bias settling after a 1 us supply ramp
     - from the start of the ramp
     - 1.07
     - 1.10
     - 1.14
     - us
     - ≤ 2
     - extracted, startup bench
   * - BIAS without IREF
     - after the ramp
     - 0.000
     - 0.000
     - 0.000
     - V
     - 
     - extracted, startup bench
   * - Output settling after a mode change
     - within 0.05 dB, worse edge
     - 110
     - 144
     - 163
     - ns
     - ≤ 250 (project row)
     - extracted, mode bench
   * - Least idle Vds − Vdsat of M1
     - high mode
     - 0.27
     - 0.48
     - 0.70
     - V
     - ≥ 0.26 at ss_hot, ss_cold (project row)
     - extracted, idle bench

At tt the input S11 is −11.4 dB in high mode and −12.9 dB in low mode (extracted, sparam bench), and S21 is 12.78 dB in high mode. Over ten further crossings of process, supply, temperature and passives inside the operating conditions, every row above that has a limit holds (`make crossed`, README). The DC power limit of 35 mW applies at tt, and the power at 1.98 V reaches 36.7 mW at ff_cold.

Model of gain and compression
-----------------------------

Each mode is described by a memoryless Rapp AM-AM curve. With A the input amplitude (square root of the available input power),

.. math::

   A_\mathrm{out} = \frac{G_0 A}{\left(1 + (G_0 A / A_\mathrm{sat})^{2p}\right)^{1/(2p)}}

where G0 is the small-signal gain, Asat the saturated output amplitude and p the smoothness. The supply current of each mode is a monotone cubic through the simulated points in input power, held at its lowest point below it. The output 1 dB compression point follows from the curve in closed form, at the input amplitude

.. math::

   A_1 = \frac{A_\mathrm{sat}}{G_0}\left(10^{p/10} - 1\right)^{1/(2p)}

The model bench (`python3 -m shred.model`) fits both curves at each corner to a six-point amplitude sweep in each mode on the extracted array, with output power from an FFT of a settled 49-cycle window and supply current averaged over the same window. It then simulates a seventh level in each mode that the fit never used (high mode at the model's own input 1 dB point, low mode at the input that the model says gives −10 dBm) and reports the model's gain error there. The high-mode levels are −25, −12, −6, −3, 0 and +3 dBm of available input power, and the low-mode levels −25, −18, −13, −7, −3 and +1 dBm.

Average efficiency is average output power over average DC power over a use profile of 70 % of the time spread uniformly in output dBm from −25 to −10 dBm in low mode, and 30 % from −10 to +5 dBm in high mode. The ratio to the same profile served in high mode alone is the benefit of switching modes. For an ideal class-A stage with a 5 : 1 current step it is 1/(0.7·0.2 + 0.3) = 2.27.

IMD3 is taken with two equal tones whose average input power is 6 dB below the model's input 1 dB compression point, passed as a complex envelope through the high-mode curve. It is the level of one third-order product relative to one tone. The model has no AM-PM and no memory, so this figure is a lower bound on the real product.

.. list-table:: Fitted parameters, model bench of the sign-off run
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - G0, high mode (dB)
     - 12.74
     - 10.59
     - 13.43
     - 13.73
   * - G0, low mode (dB)
     - −0.86
     - −3.08
     - −0.21
     - 0.17
   * - Saturated output, high mode (dBm)
     - +13.54
     - +11.06
     - +12.27
     - +15.26
   * - Saturated output, low mode (dBm)
     - +5.14
     - −0.09
     - +1.49
     - +7.38
   * - p, high mode
     - 1.47
     - 1.41
     - 1.43
     - 1.35
   * - p, low mode
     - 0.92
     - 1.18
     - 1.11
     - 0.87
   * - Fit error, high mode, rms (dB)
     - 0.036
     - 0.017
     - 0.023
     - 0.010
   * - Fit error, low mode, rms (dB)
     - 0.005
     - 0.007
     - 0.005
     - 0.009
   * - Output P1dB, high mode (dBm)
     - +9.86
     - +7.11
     - +8.40
     - +11.04
   * - Step, model (dB)
     - 13.59
     - 13.67
     - 13.64
     - 13.56
   * - Supply current at −25 dBm, high mode (mA)
     - 17.71
     - 17.10
     - 16.49
     - 18.55
   * - Supply current at −25 dBm, low mode (mA)
     - 4.27
     - 4.19
     - 4.06
     - 4.45
   * - Held-out low-mode input (dBm)
     - −8.95
     - −6.67
     - −9.58
     - −10.01

The low-mode curve is used only up to −10 dBm out, and its saturation is extrapolated beyond the highest simulated low-mode output (−1.2 dBm at tt), so psat_low is a fitted parameter rather than a measured output. No simulated point showed gain expansion before compression.

Mode controller
---------------

shred_ctrl (`rtl/shred_ctrl.sv`) runs from a 32 MHz clock. mode_req is asynchronous and passes through a two-flop synchroniser. On the clock edge at which the synchronised request differs from MODE, MODE takes the request and ready falls. ready rises again 10 clock edges later (312 ns), after the output has settled in the new mode. A request is complete when MODE equals the request and ready is high. After reset is released, ready stays low until the 66th clock edge, 2.03 to 2.06 us later depending on the phase of the release, which covers the 2 us start-up limit of the bias when reset is released no earlier than the start of the supply ramp. A request taken during the start-up count keeps ready low for the longer of the two counts.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Timing
     - Clock cycles
     - Time at 32 MHz
   * - mode_req to MODE
     - 2 to 3
     - 63 to 94 ns
   * - MODE change to ready high
     - 10
     - 312 ns
   * - Reset release to ready high
     - 65 to 66
     - 2.03 to 2.06 us

Reset is asynchronous and active low, and leaves MODE low (low mode) and ready low. A request that returns to its old level within one clock cycle may be missed, as with any synchroniser. The radio must wait for completion before it starts a burst in the new mode.

.. code-block:: text

   clk       _|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_
   mode_req  ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾
   MODE      _____________/‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾
   ready     ‾‾‾‾‾‾‾‾‾‾‾‾‾\______ ... ____/‾‾‾‾
                          |<-- 10 edges -->|

The controller's bench compares it with a cycle model for about 4000 cycles of requests at random phases, back to back, during both counts and across resets, and finds 0 mismatches. A reset test from unknown inputs finds 0 unknown outputs. Through the stock OpenROAD flow for sky130hd it maps to 11 flip-flops on a 70 × 70 um die and routes with no violation. With 5 % early and late derates, its worst setup slack is 3.84 ns at the slow library (ss, 1.60 V, 100 °C) and its worst hold slack 0.16 ns at the fast library (ff, 1.95 V, −40 °C), from the logic and flow benches of the sign-off run.

Auto mode
---------

In auto mode the output power detector shred_detect reads RFOUT, and shred_ctrl sets MODE from its output DET. The rule is one comparison with a threshold that MODE chooses. In low mode DET is 1 when RFOUT is above P_up (−10 dBm), and in high mode DET is 1 when RFOUT is above P_dn (−12 dBm). MODE therefore rises when the output passes P_up in low mode and falls when it drops under P_dn in high mode. After a rise the output is one step higher, far above P_dn, and after a fall one step lower, far under P_up, so the rule has no limit cycle. The radio's power-control loop should move its drive by the calibrated step when the mode changes, and it can read the mode from MODE.

The detector compares average currents. A capacitive tap of 4 pF passes 0.85 of RFOUT to the gate of a thick-oxide sensing device (nfet_g5v0d10v5, 160/2 um), and a reference pair of half its width each has its gates ΔV above and below the sensing gate's bias. In a square-law device the sensing device and the pair carry the same average current when the gate amplitude is √2·ΔV, whatever the device's k and bias, so the threshold is set by ΔV and the tap ratio. ΔV is IDET, 25 uA mirrored from IREF in shred_bias, through a string of ten equal res_high_po units, and MODE selects five units (low mode) or four units (high mode) on each side, so P_dn lies 1.94 dB under P_up. An lvt PMOS mirror compares the two currents, 60 kohm between its two sides turns their difference into a voltage, and a differential pair and the output gate turn that into DET. The mirror's gate capacitance filters the carrier. With EN low, IDET is cut, the string and both sides are parked and DET is held at 0.

.. list-table:: Auto-mode ports
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Description
   * - auto_en
     - input (shred_ctrl)
     - asynchronous, 1 = auto mode; mode_req is then ignored
   * - tx_on
     - input (shred_ctrl)
     - asynchronous, high while a burst is on; det is sampled only then
   * - det_en
     - internal
     - from shred_ctrl to EN of shred_detect, the synchronised auto_en
   * - DET
     - internal
     - from shred_detect to det of shred_ctrl, 1 = output above the threshold of the present mode

shred_ctrl passes auto_en, tx_on and det through two-flop synchronisers. In auto it samples det only while tx_on is high, ready is high and no hold count runs, and it takes a new value of det only after 4 equal samples in a row (125 ns). It holds off for 4 cycles (125 ns) after tx_on rises and for 16 cycles (500 ns) after auto_en rises. Each of those events, and each mode change, clears the debounce. Between bursts the mode holds, so a burst starts in the mode of the last one, and a change of auto_en never changes the mode by itself. A change taken in auto lowers ready for the settle count like a manual one.

@@AUTO_TABLES@@

Mode change and start-up
------------------------

After a falling MODE edge the output tone is within 0.05 dB of its low-mode amplitude after 32 to 48 ns, set by the gate switches discharging the bias midpoints. After a rising edge the gates of segments 2 to 5 charge through Rb1 and Rb2, and the tone is within 0.05 dB of its high-mode amplitude after 110 to 163 ns. The controller's settle count of 312 ns covers the slowest corner by a factor of 1.9.

.. list-table:: Mode change and start-up, extracted array, mode, startup and system benches of the sign-off run
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Settling after MODE falls, 0.05 dB (ns)
     - 38
     - 32
     - 48
     - 37
   * - Settling after MODE rises, 0.05 dB (ns)
     - 144
     - 110
     - 163
     - 118
   * - Bias settled after a 1 us ramp, 1 % (us)
     - 1.10
     - 1.07
     - 1.14
     - 1.07
   * - BIAS with IREF held at zero (mV)
     - 0.02
     - 0.10
     - 0.00
     - 0.00
   * - ready after reset release, whole circuit (us from the start of the ramp)
     - 2.166
     - 2.166
     - 2.166
     - 2.166
   * - Gain step, whole circuit with the controller (dB)
     - 13.65
     - 13.68
     - 13.65
     - 13.62

The start-up bench ramps VDD and IREF together over 1 us and measures from the start of the ramp until BIAS and CASC stay within 1 % of their final values. In the whole-circuit run, reset is released 113 ns after the start of the supply ramp. Without IREF, a detector in the buffer grounds the bias line, so the array draws no current.

Application notes
-----------------

Ground return
~~~~~~~~~~~~~

All five segments return their current through the VSS connection, while low mode returns only one segment's, so a shared impedance there moves the step. On the extracted array at tt, S21 high minus S21 low is 13.50, 13.65, 13.76 and 13.89 dB for a VSS return inductance of 0, 0.05, 0.1 and 0.2 nH, and 13.70, 13.66, 13.63, 13.52, 13.34 and 13.01 dB for a shared source resistance of 0, 0.05, 0.1, 0.25, 0.5 and 1 ohm (`make ground` on commit 251b418, before the bias buffer's last change, which moved the step by less than 0.01 dB). The return should be kept at or under 0.2 nH and 0.1 ohm. The benches carry 0.05 ohm and 0.05 nH.

Reference current
~~~~~~~~~~~~~~~~~

IREF must be a 50 uA current sunk into the IP from the chip's reference. The segment current follows it in proportion. Without IREF, BIAS stays low and the array draws no current (see bias_no_iref_v below).

Supply decoupling
~~~~~~~~~~~~~~~~~

The coil's RF current closes through the 50 pF MIM capacitor at its supply end, which puts the supply bond resonance near 1 GHz for a 0.5 nH bond. The benches feed VDD through 0.05 ohm and 0.5 nH. A longer bond should get more on-chip decoupling.

Output network
~~~~~~~~~~~~~~

The coil is not part of the core. The figures assume 2.7 nH with a Q of 10 at 2.45 GHz and 0.3 ohm of winding resistance.

Not covered
-----------

Only the array is drawn and extracted. The bias blocks, the input network, the mode driver and the output match are simulated as schematics, and the controller is routed on its own. The output coil is an inductor with a parallel loss resistor, because the kit has no simulated spiral of this value. IMD3 is a model figure without AM-PM. No noise analysis was run, and the specification sets no noise limit. Input S11 is judged at tt only.

Plots
-----

.. image:: model.png

.. image:: step.png

.. image:: bias.png

.. image:: sparam.png

.. image:: shred_array.png

The plots come from the run folders of the sign-off run (`make plots`, generator `doc/plots.py`). The drawn array is 145.7 × 30.0 um inside its tap ring, with the segments in the order 2, 4, 1, 5, 3 so that segment 1 sits at the centroid (`make picture`, generator `doc/array_picture.py`).
