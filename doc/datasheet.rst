SHRED 2.45 GHz segmented transmit driver
========================================

SHRED is the transmit driver of a wireless microcontroller on SKY130. It takes a 2.45 GHz carrier from a 50 ohm source and drives a 50 ohm load in one of two modes. High mode gives about 11.2 dB of power gain at typical conditions, and low mode gives 13.3 dB less for a fifth of the core current. The step between the modes holds within 0.30 dB over process, supply, temperature and mismatch without a trim, so a power-control loop can calibrate it once and trust it. In auto mode an on-chip detector chooses the mode from the output power.

Operation
---------

The core is five equal common-source segments that share one input network, one gate bias line and one output node. Each segment is an nfet_01v8 (M1, 90/0.15 um) under an nfet_g5v0d10v5 cascode (M2, 300/0.5 um). Segment 1 is always on. Segments 2 to 5 are switched together by MODE. Every on segment runs at the same current density in both modes, so gm is in proportion to the number of on segments and the step is 20·log10(5) = 13.98 dB into a fixed load. The step measures 13.15 to 13.45 dB over the corners and mismatch, because in high mode the four extra gates load RFIN a little more, and the larger output swing reaches each M1 drain through its cascode and modulates M1 through its output conductance.

The mode switch acts on the bias path only. Each gate is fed from RFIN by its own 0.7 pF coupling capacitor through a 60 ohm gate resistor and biased from the BIAS line through two resistors in series (Rb1 20 kohm, Rb2 10 kohm). In low mode a small nfet_01v8 (M3) grounds the midpoint of the pair, so an off gate sits at 0 V DC while it still floats at the carrier. RFIN therefore sees the same network in both modes, and the input match does not move with the mode. The cascodes of all five segments stay biased in both modes, so the output node carries the same capacitance in both.

The bias line is set by a 1/15 replica of one segment, fed from the 50 uA reference IREF through PMOS mirrors, which puts 3.35 mA in each on segment. A folded flipped voltage follower (shred_fvf) copies the replica's gate voltage onto the BIAS line and holds its output impedance under 10 ohm up to 5 MHz, so a mode change does not pull the line. The common cascode gate CASC is held at VDD through 2 kohm with 20 pF of decoupling.

The output is an L-match: a 2.35 nH coil of Q 10 from the drain node to VDD and a 2.5 pF series capacitor to RFOUT, with 250 pF of supply decoupling at the coil's supply end. The IP is unconditionally stable in a package whose VSS return is 0.25 nH (Application notes). Below the band the series capacitor and the coil are in series resonance near 1.8 GHz, and a reactive load on RFOUT closes that resonance through the VSS return, whose voltage sits in series with every source; 6.25 ohm in series with the capacitor damps it, and takes about 11 % of the output at the carrier. Above 6 GHz the return couples the two ports directly; the gate resistors and a damping arm of 0.73 pF and 25 ohm from RFOUT to VSS keep the stage lossy there. The match is tuned with the detector's tap (0.65 pF at RFOUT) and the damping arm in place. The coil is outside the core and is modelled as an inductor with its loss.

The mode controller shred_ctrl synchronises an asynchronous mode request to a 32 MHz clock, drives MODE, and reports with ready when the output has settled in the requested mode. In auto mode an output power detector chooses the mode instead (see Auto mode).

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
   auto_en, tx_on   |  ^  +--det_en--> shred_detect <--tap-- RFOUT
   clk, rst_n       |  +------------------ DET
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
     - into 50 ohm, DC-blocked inside by the 2.5 pF series capacitor
   * - IREF
     - input
     - 50 uA reference current sunk into the IP
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - return to the board; unconditionally stable with 0.25 nH and 0.05 ohm (see Application notes)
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
   * - auto_en
     - input
     - asynchronous, 1 = auto mode, in which the detector chooses the mode and mode_req is ignored; change it only while tx_on is low
   * - tx_on
     - input
     - asynchronous, high while a burst is on; in auto mode the detector is read only then
   * - MODE
     - internal
     - from shred_ctrl to the core, 1 = high mode; also a core port for use without the controller
   * - EN, DET
     - internal
     - detector enable from det_en of shred_ctrl, and the detector's output to det of shred_ctrl; also core ports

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
     - 45
     - 50
     - 55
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

Least and greatest are taken over the four sign-off corners (tt: typical, 1.80 V, 27 °C; ss_hot: slow, 1.62 V, 85 °C, low resistors and capacitors; ss_cold: slow, 1.62 V, −40 °C, high resistors and capacitors; ff_cold: fast, 1.98 V, −40 °C, low resistors and capacitors), and typical is tt. Every figure in this table comes from `signoff run signoff/shred.toml` in the CI run named in the README, from the bench named in the last column. "Extracted" means the whole circuit with the array, the input network, the bias block, the buffer, the driver and the detector as Magic extracts them from their drawn layouts (capacitance only, with the computed source resistance), the fingers of the bias block, buffer and detector joined as in their schematics, and the output match as schematic. "Model" means the Rapp model fitted in the same run to transistor sweeps on that circuit.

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
     - 9.51
     - 11.17
     - 12.48
     - dB
     - ≥ 9
     - extracted, gain bench
   * - Power gain, low mode
     - −25 dBm available input
     - −3.86
     - −2.14
     - −0.73
     - dB
     - 
     - extracted, gain bench
   * - Gain step
     - −25 dBm available input
     - 13.21
     - 13.31
     - 13.37
     - dB
     - 12.5 to 15.5
     - extracted, gain bench
   * - Gain step with mismatch
     - 12 samples a corner
     - 13.15
     - 
     - 13.45
     - dB
     - 12.5 to 15.5
     - extracted, gain bench
   * - Gain step, whole circuit with shred_ctrl
     - −10 dBm, from power-up
     - 13.21
     - 13.31
     - 13.37
     - dB
     - 12.5 to 15.5
     - extracted, system bench
   * - Output 1 dB compression, high mode
     - 
     - +5.62
     - +7.36
     - +8.07
     - dBm
     - ≥ +5
     - model, model bench
   * - Input 1 dB compression, high mode
     - available power
     - −4.03
     - −2.78
     - −2.78
     - dBm
     - 
     - model, model bench
   * - Saturated output, high mode
     - Rapp Asat
     - +8.9
     - +10.6
     - +12.1
     - dBm
     - 
     - model, model bench
   * - IMD3, high mode
     - two tones, 6 dB below input P1dB
     - −38.0
     - −37.8
     - −37.2
     - dBc
     - ≤ −30 (stretch)
     - model, model bench
   * - Average efficiency with mode switching
     - use profile
     - 1.68
     - 1.90
     - 2.19
     - %
     - 
     - model, model bench
   * - Average efficiency, high mode alone
     - use profile
     - 0.79
     - 0.90
     - 1.05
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
     - 0.001
     - 0.001
     - 0.024
     - dB
     - ≤ 0.5
     - model against extracted
   * - Model gain error, low mode
     - at −10 dBm output
     - 0.006
     - 0.006
     - 0.010
     - dB
     - ≤ 0.5
     - model against extracted
   * - Supply current, high mode
     - no drive, detector on
     - 16.89
     - 17.67
     - 18.30
     - mA
     - 
     - extracted, idle bench
   * - Supply current, low mode
     - no drive, detector on
     - 4.24
     - 4.34
     - 4.47
     - mA
     - 
     - extracted, idle bench
   * - Low-mode quiescent current
     - share of high mode
     - 24.4
     - 24.5
     - 25.1
     - %
     - ≤ 30
     - extracted, idle bench
   * - DC power, high mode
     - no drive, detector on
     - 27.4
     - 31.8
     - 36.2
     - mW
     - ≤ 35 at tt
     - extracted, idle bench
   * - Input S11, worse mode
     - 2.45 GHz
     - −10.9
     - −10.8
     - −10.2
     - dB
     - ≤ −10 at tt (stretch)
     - extracted, sparam bench
   * - Output S22, worse mode
     - 2.45 GHz
     - −13.8
     - −13.7
     - −13.3
     - dB
     - 
     - extracted, sparam bench
   * - Reverse S12, worse mode
     - 2.45 GHz
     - −37.9
     - −37.1
     - −36.4
     - dB
     - 
     - extracted, sparam bench
   * - Stability factor μ, least
     - 0.1 to 10 GHz, worse mode
     - 1.013
     - 1.013
     - 1.013
     - 
     - ≥ 1 (project row)
     - extracted, sparam bench
   * - Stability factor μ in the package, least
     - VSS 0.25 nH, VDD 0.5 and 1.5 nH, both modes, 0.1 to 10 GHz
     - 1.013
     - 1.013
     - 1.013
     - 
     - ≥ 1 (project row)
     - extracted, package bench
   * - RF amplitude after a mode edge in the package
     - 500 ns after each edge, no drive, both VDD bonds
     - −185
     - −184
     - −182
     - dBm
     - ≤ −60 (project row)
     - extracted, ring bench
   * - Gain step in the package
     - S21 at 2.45 GHz, the VDD bond further from 14 dB
     - 12.83
     - 12.86
     - 13.00
     - dB
     - 12.5 to 15.5 (project row)
     - extracted, package bench
   * - Voltage margin in overdrive, least
     - +5 dBm available, 50 ohm and 3 : 1 VSWR at four phases
     - 0.571
     - 0.666
     - 0.735
     - V
     - ≥ 0 (project row)
     - extracted, overdrive bench
   * - On-chip VDD peak in overdrive
     - same
     - 1.649
     - 1.836
     - 2.023
     - V
     - 
     - extracted, overdrive bench
   * - Bias buffer output impedance
     - DC to 5 MHz, worse mode
     - 2.89
     - 4.86
     - 5.45
     - ohm
     - ≤ 10
     - extracted, bias bench
   * - Bias buffer loop phase margin
     - worse mode
     - 60.2
     - 63.9
     - 63.9
     - deg
     - ≥ 45
     - extracted, bias bench
   * - Bias buffer loop crossover
     - worse mode
     - 299
     - 347
     - 488
     - MHz
     - 
     - extracted, bias bench
   * - Bias settling after a 1 us supply ramp
     - from the start of the ramp
     - 1.07
     - 1.11
     - 1.15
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
     - 115
     - 150
     - 167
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

At tt the input S11 is −10.8 dB in high mode and −11.7 dB in low mode, and S21 is 11.20 dB in high mode, 11.29 dB at 2.400 GHz and 11.12 dB at 2.4835 GHz (extracted, sparam bench). The least stability factor lies at 0.1 GHz, where the 50 ohm ports set it, with the benches' return and in the package. With the benches' return it is at least 1.100 above 1 GHz; in the package it is at least 1.024 above 1 GHz, at ff_cold near 7.5 GHz with the 1.5 nH VDD bond, from the S-parameter files of the same run. The ring-down figures are the simulator's floor. The DC power limit of 35 mW applies at tt, and the power at 1.98 V reaches 36.2 mW at ff_cold. Over ten further crossings of process, supply, temperature and passives inside the operating conditions (`make crossed`, README), every row above whose limit applies at every corner held where it was measured, and so did the stability factor with the benches' return and in the package; the least P1dB was +5.09 dBm (ss_hot_high_rc), and at sf_hot_high the model bench found too little low-mode compression for its fit and gave no P1dB. The detector's figures are under Auto mode.

Model of gain and compression
-----------------------------

Each mode is described by a memoryless Rapp AM-AM curve. With A the input amplitude (square root of the available input power),

.. math::

   A_\mathrm{out} = \frac{G_0 A}{\left(1 + (G_0 A / A_\mathrm{sat})^{2p}\right)^{1/(2p)}}

where G0 is the small-signal gain, Asat the saturated output amplitude and p the smoothness. The supply current of each mode is a monotone cubic through the simulated points in input power, held at its lowest point below it. The output 1 dB compression point follows from the curve in closed form, at the input amplitude

.. math::

   A_1 = \frac{A_\mathrm{sat}}{G_0}\left(10^{p/10} - 1\right)^{1/(2p)}

The model bench (`python3 -m shred.model`) fits both curves at each corner to a six-point amplitude sweep in each mode on the extracted array, with output power from an FFT of a 12-cycle window centred 19.5 ns into a 22 ns run, at 25 points a carrier cycle, and supply current averaged over the same window. It then simulates a seventh level in each mode that the fit never used (high mode at the model's own input 1 dB point, low mode at the input that the model says gives −10 dBm) and reports the model's gain error there. The high-mode levels are −25, −12, −6, −3, 0 and +3 dBm of available input power, and the low-mode levels −25, −18, −13, −7, −3 and +1 dBm.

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
     - 11.14
     - 9.48
     - 11.42
     - 12.49
   * - G0, low mode (dB)
     - −2.13
     - −3.87
     - −1.90
     - −0.71
   * - Saturated output, high mode (dBm)
     - +10.62
     - +8.87
     - +9.44
     - +12.09
   * - Saturated output, low mode (dBm)
     - +4.44
     - −0.23
     - +0.46
     - +6.76
   * - p, high mode
     - 1.58
     - 1.58
     - 1.64
     - 1.40
   * - p, low mode
     - 0.92
     - 1.16
     - 1.10
     - 0.87
   * - Fit error, high mode, rms (dB)
     - 0.018
     - 0.019
     - 0.028
     - 0.023
   * - Fit error, low mode, rms (dB)
     - 0.004
     - 0.006
     - 0.006
     - 0.006
   * - Output P1dB, high mode (dBm)
     - +7.36
     - +5.62
     - +6.38
     - +8.07
   * - Step, model (dB)
     - 13.27
     - 13.35
     - 13.32
     - 13.20
   * - Supply current at −25 dBm, high mode (mA)
     - 17.59
     - 17.22
     - 16.80
     - 18.21
   * - Supply current at −25 dBm, low mode (mA)
     - 4.25
     - 4.22
     - 4.13
     - 4.38
   * - Held-out low-mode input (dBm)
     - −7.65
     - −5.84
     - −7.81
     - −9.11
   * - Low-mode compression at P_up + 2 dB (dB)
     - 0.35
     - 0.51
     - 0.50
     - 0.26
   * - Efficiency ratio, high mode from −14 dBm
     - 1.63
     - 1.63
     - 1.63
     - 1.64
   * - Efficiency ratio, low mode up to −8 dBm
     - 2.26
     - 2.26
     - 2.24
     - 2.27

The low-mode curve is used up to −6 dBm out (the compression at P_up + 2 dB with P_up at its row limit), and its saturation is extrapolated beyond the highest simulated low-mode output (−2.4 dBm at tt, −4.4 dBm at ss_hot, from the fitted curve at the +1 dBm level, whose rms fit error is under 0.01 dB), so psat_low is a fitted parameter rather than a measured output. No simulated point showed gain expansion before compression.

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
   * - det to MODE in a steady burst, auto mode
     - 7
     - at most 219 ns
   * - Hold after tx_on rises, auto mode
     - 4
     - 125 ns
   * - Hold after auto_en rises, auto mode
     - 16
     - 500 ns

Reset is asynchronous and active low, and leaves MODE low (low mode) and ready low. A request that returns to its old level within one clock cycle may be missed, as with any synchroniser. The radio must wait for completion before it starts a burst in the new mode.

.. code-block:: text

   clk       _|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_
   mode_req  ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾
   MODE      _____________/‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾
   ready     ‾‾‾‾‾‾‾‾‾‾‾‾‾\______ ... ____/‾‾‾‾
                          |<-- 10 edges -->|

The controller's bench compares it with a cycle model for 40,004 cycles of requests, det, tx_on and auto_en changes at random phases, back to back, during every count and across resets, in manual and in auto, and finds 0 mismatches. A reset test from unknown inputs finds 0 unknown outputs. Through the stock OpenROAD flow for sky130hd it maps to 28 flip-flops on a 70 × 70 um die and routes with no violation. With 5 % early and late derates, its worst setup slack is 3.76 ns at the slow library (ss, 1.60 V, 100 °C) and its worst hold slack 0.17 ns at the fast library (ff, 1.95 V, −40 °C), from the logic and flow benches of the sign-off run.

Auto mode
---------

In auto mode the output power detector shred_detect reads RFOUT, and shred_ctrl sets MODE from its output DET. The rule is one comparison with a threshold that MODE chooses. In low mode DET is 1 when RFOUT is above P_up (−10 dBm), and in high mode DET is 1 when RFOUT is above P_dn (−12 dBm). MODE therefore rises when the output passes P_up in low mode and falls when it drops under P_dn in high mode. After a rise the output is one step higher, far above P_dn, and after a fall one step lower, far under P_up, so the rule has no limit cycle. The radio's power-control loop should move its drive by the calibrated step when the mode changes, and it can read the mode from MODE.

The detector compares average currents. A capacitive tap of 4 pF passes 0.85 of RFOUT to the gate of a thick-oxide sensing device (nfet_g5v0d10v5, 160/2 um), and a reference pair of half its width each has its gates ΔV above and below the sensing gate's bias. In a square-law device the sensing device and the pair carry the same average current when the gate amplitude is √2·ΔV, whatever the device's k and bias, so the threshold is set by ΔV and the tap ratio. ΔV is IDET, 25 uA mirrored from IREF in shred_bias, through a string of ten equal res_high_po units, and MODE selects five units (low mode) or four units (high mode) on each side, so P_dn lies 1.94 dB under P_up. An lvt PMOS mirror compares the two currents, 60 kohm between its two sides turns their difference into a voltage, and a differential pair and the output gate turn that into DET. The mirror's gate capacitance filters the carrier. With EN low, IDET is cut, the string and both sides are parked and DET is held at 0. The detector has no feedback loop and no self-biased node: its bias is IDET into a diode, so it has one operating point, and its start-up is its enable, which the detect bench times with and without a carrier (enable_ns and enable_idle_ns below).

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

shred_ctrl passes auto_en, tx_on and det through two-flop synchronisers. In auto it samples det only while tx_on is high, ready is high and no hold count runs, and it takes a new value of det only after 4 equal samples in a row (125 ns). It holds off for 4 cycles (125 ns) after tx_on rises and for 16 cycles (500 ns) after auto_en rises. Each of those events, and each mode change, clears the debounce. Between bursts the mode holds, so a burst starts in the mode of the last one, and a change of auto_en while tx_on is low never changes the mode by itself. If auto_en rises during a burst in high mode with RFOUT just over P_dn, the mode can fall, because near a threshold DET settles after the 16-cycle hold. Change auto_en only between bursts. A change taken in auto lowers ready for the settle count like a manual one.

The thresholds are set by ΔV, so they follow IDET·R of the kit's res_high_po. On the drawn detector at tt P_up is −9.22 dBm and P_dn −11.12 dBm. With the ideal 50 uA IREF of the benches, both sit 0.9 to 1.3 dB lower at ss_hot and ff_cold, where the resistors are low, and 0.5 dB higher at ss_cold. Mismatch moves P_up and P_dn together, because its largest part is the scale of IDET, so the hysteresis stays within 1.62 to 2.00 dB in every sample. The drawn detector reads both thresholds 0.3 to 0.6 dB higher than its schematic, from the tap's wiring and the slower settling of its comparison nodes. With no carrier DET is 0 in both modes at every corner and in every sample, and it never rises when the detector is enabled without a carrier (enable_idle_ns is 0 throughout).

.. list-table:: Detector, extracted with shred_bias, detect bench of the sign-off run
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - P_up, DET rises in low mode (dBm)
     - −9.22
     - −10.16
     - −8.64
     - −10.53
   * - P_dn, DET falls in high mode (dBm)
     - −11.12
     - −11.98
     - −10.61
     - −12.43
   * - Hysteresis P_up − P_dn (dB)
     - 1.91
     - 1.81
     - 1.97
     - 1.91
   * - DET with no carrier, worse mode
     - 0
     - 0
     - 0
     - 0
   * - Current, EN high (uA)
     - 87.5
     - 68.4
     - 110.0
     - 94.6
   * - Current, EN low (nA)
     - 1.58
     - 4.21
     - 0.03
     - 0.39
   * - DET after a step from 1 dB under to 1 dB over P_up (ns)
     - 35
     - 41
     - 28
     - 34
   * - DET after a step from 1 dB over to 1 dB under P_dn (ns)
     - 48
     - 82
     - 61
     - 37
   * - DET after a burst starts 2 dB over P_up (ns)
     - 36
     - 42
     - 36
     - 33
   * - DET after EN rises, carrier 2 dB over P_up (ns)
     - 405
     - 374
     - 470
     - 375
   * - Tap capacitance at RFOUT (fF)
     - 748
     - 720
     - 769
     - 742

.. list-table:: Detector with mismatch, 12 samples, least to greatest, detect bench of the sign-off run
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss_hot
   * - P_up (dBm)
     - −9.37 to −8.75
     - −10.38 to −9.57
   * - P_dn (dBm)
     - −11.28 to −10.47
     - −12.26 to −11.20
   * - Hysteresis (dB)
     - 1.72 to 2.00
     - 1.62 to 1.94
   * - DET with no carrier
     - 0 to 0
     - 0 to 0
   * - DET after EN rises (ns)
     - 393 to 412
     - 362 to 379

Where the chip makes IREF as a voltage over a res_high_po, IREF follows the resistor's corner and the resistor term cancels. The table gives the thresholds for an IREF of 1 V over a res_high_po of 0.35 × 19.1 um, which is 50 uA at tt and 58.66, 46.68 and 58.25 uA at ss_hot, ss_cold and ff_cold (detect bench, `make detector-iref` on commit 522207e). The corner spread falls from 1.7 dB to 0.4 dB.

.. list-table:: Thresholds with IREF made as a voltage over a res_high_po, schematic detector, detect bench
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - IREF (uA)
     - 50
     - 58.66
     - 46.68
     - 58.25
   * - P_up (dBm)
     - −9.57
     - −9.31
     - −9.71
     - −9.45
   * - P_dn (dBm)
     - −11.51
     - −11.28
     - −11.65
     - −11.42
   * - Hysteresis (dB)
     - 1.94
     - 1.97
     - 1.94
     - 1.97

The whole circuit runs auto mode in the auto bench, with shred_ctrl in d_cosim, in two runs. In the first, auto_en is high from reset, and a burst starts in low mode with RFOUT 2 dB over P_up. In the second, mode_req is high, auto_en rises at 1.5 us, high mode holds with no carrier for 0.8 us, and a burst starts with RFOUT 2 dB under P_dn. Each burst lasts until ready has risen after its change and more than four samples have been taken in the new mode, so a second change would show.

.. list-table:: Whole circuit in auto mode, every drawn block extracted, auto bench of the sign-off run (make auto-corners runs ss_cold and ff_cold, not run on the drawn blocks)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - MODE changes in auto, both runs
     - 2
     - 2
     - not run
     - not run
   * - MODE rises after the burst over P_up starts (us)
     - 0.366
     - 0.366
     - not run
     - not run
   * - MODE falls after the burst under P_dn starts (us)
     - 0.366
     - 0.366
     - not run
     - not run
   * - RFOUT before the rise, low mode (dBm)
     - −8.13
     - −8.28
     - not run
     - not run
   * - RFOUT at the end of the burst over P_up, high mode (dBm)
     - +5.03
     - +4.77
     - not run
     - not run
   * - RFOUT before the fall, high mode (dBm)
     - −14.04
     - −14.03
     - not run
     - not run
   * - RFOUT at the end of the burst under P_dn, low mode (dBm)
     - −27.39
     - −27.43
     - not run
     - not run

The delays are set by the controller: the two-flop synchroniser on tx_on, the 4-cycle hold, the two-flop synchroniser on det and 4 equal samples, and they are the same at every corner because DET settles within 43 ns. They are well inside the 1 us of the project's row auto_delay.

With the detector enabled, its biased sensing gate loads RFOUT differently from a parked one, and the gain rises a little in both modes. With EN high, S21 in high mode at 2.45 GHz is 11.29, 9.66, 11.55 and 12.65 dB at tt, ss_hot, ss_cold and ff_cold, 0.05 to 0.15 dB more than with the detector off, and the step is 13.29, 13.35, 13.35 and 13.18 dB, within 0.03 dB of its value with the detector off. The least stability factor is then 1.012, 1.012, 1.013 and 1.013 with the benches' return, but in the package 1.008, 1.012, 1.006 and 0.973, the last near 7.2 GHz, and the step in the package is 12.74 to 12.90 dB (`make detector-on` on the design of the sign-off run). Auto mode in the package is therefore not unconditionally stable at ff_cold (design failures document). A power-control loop that was calibrated in manual mode should allow for the 0.15 dB in auto mode.

The model gives the low-mode compression at P_up + 2 dB, the highest level that low mode serves before auto switches (0.26 to 0.51 dB over the corners, 0.40 to 0.91 dB with P_up at the upper limit of its row, −8 dBm). With the thresholds at the limits of their rows, the average efficiency ratio is 1.63 when high mode serves every level from −14 dBm and 2.26 when low mode serves every level up to −8 dBm. With hysteresis the levels between P_dn and P_up are served in the mode the output came from, so in auto the ratio lies between two such figures for the thresholds as built.


Mode change and start-up
------------------------

After a falling MODE edge the output tone is within 0.05 dB of its low-mode amplitude after 29 to 40 ns, set by the gate switches discharging the bias midpoints. After a rising edge the gates of segments 2 to 5 charge through Rb1 and Rb2, and the tone is within 0.05 dB of its high-mode amplitude after 115 to 167 ns. The controller's settle count of 312 ns covers the slowest corner by a factor of 1.9.

.. list-table:: Mode change and start-up, extracted array, mode, startup and system benches of the sign-off run
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Settling after MODE falls, 0.05 dB (ns)
     - 31
     - 29
     - 40
     - 36
   * - Settling after MODE rises, 0.05 dB (ns)
     - 150
     - 115
     - 167
     - 124
   * - Bias settled after a 1 us ramp, 1 % (us)
     - 1.11
     - 1.07
     - 1.15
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
     - 13.31
     - 13.35
     - 13.37
     - 13.21

The start-up bench ramps VDD and IREF together over 1 us and measures from the start of the ramp until BIAS and CASC stay within 1 % of their final values. In the whole-circuit run, reset is released 113 ns after the start of the supply ramp. Without IREF, a detector in the buffer grounds the bias line, so the array draws no current.

Application notes
-----------------

Ground return
~~~~~~~~~~~~~

All five segments return their current through the VSS connection, while low mode returns only one segment's, so a shared impedance there moves the step, and the output current through it feeds back to the input. The IP is designed for a package one can have: VSS through several downbonds to an exposed pad, taken as 0.25 nH and 0.05 ohm, and VDD through 0.05 ohm and 0.5 to 1.5 nH. There it is unconditionally stable at every corner with both VDD bonds (rows stability_package_mu and ring_package_dbm, Electrical characteristics). Against the VSS return at tt and ss_cold, the least stability factor from 0.1 to 10 GHz stays at 1.013, where the 50 ohm ports set it at 0.1 GHz, from 0 to 0.4 nH with both VDD bonds, and at 0.5 nH falls to 0.961 (tt) and 0.983 (ss_cold) near 1.75 GHz with the 1.5 nH bond. The step falls with the return, most with the longer VDD bond: at ss_cold from 13.47 dB with no return to 12.83 dB at 0.25 nH, 12.71 dB at 0.3 nH and 12.48 dB at 0.4 nH (`make ground`, Characterisation runs). The VSS return must therefore stay at or under 0.3 nH and 0.1 ohm; the package rows judge 0.25 nH at every corner. The other benches carry 0.05 ohm and 0.05 nH.

Reference current
~~~~~~~~~~~~~~~~~

IREF must be a 50 uA current sunk into the IP from the chip's reference, within 45 to 55 uA. The segment current follows it in proportion, and so does the detector's reference offset. Without IREF, BIAS stays low and the array draws no current.

.. list-table:: At the ends of the IREF range, tt, extracted blocks, gain and idle benches (make iref on commit 5e562b7; 50 uA from the sign-off run)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - IREF (uA)
     - Gain, high mode (dB)
     - Gain, low mode (dB)
     - Step (dB)
     - DC power, high mode (mW)
     - Low-mode current (%)
     - M1 idle margin (V)
   * - 45
     - 10.85
     - −2.49
     - 13.34
     - 28.7
     - 24.6
     - 0.501
   * - 50
     - 11.17
     - −2.14
     - 13.31
     - 31.8
     - 24.5
     - 0.483
   * - 55
     - 11.44
     - −1.84
     - 13.28
     - 34.9
     - 24.5
     - 0.465

At 55 uA the DC power with the detector on is 34.9 mW, under the 35 mW that applies at 50 uA.

Supply decoupling
~~~~~~~~~~~~~~~~~

The coil's RF current closes through 250 pF of MIM capacitance at its supply end (50 and 200 pF), which puts the supply bond resonance at 0.45 GHz for a 0.5 nH bond and 0.26 GHz for 1.5 nH. Through it the VDD bond carries part of the VSS return's RF current above those frequencies, which helps stability most with the shorter bond. The benches feed VDD through 0.05 ohm and 0.5 nH, and the package rows also through 1.5 nH.

Output network
~~~~~~~~~~~~~~

The coil is not part of the core. The figures assume 2.35 nH with a Q of 10 at 2.45 GHz and 0.3 ohm of winding resistance, with the series capacitor and its 6.25 ohm, the damping arm and the detector's tap on chip. The coil's loss is part of the damping of the resonance below the band, so the stability figures hold for a Q of 10; other coils were not run. Any further capacitance at RFOUT retunes the match by about 2 dB/pF of high-mode gain.

Characterisation runs
---------------------

The runs below are longer sweeps and comparisons made outside the sign-off run. Each names the run that gave it.

IREF range
~~~~~~~~~~

``make iref`` runs the gain and idle benches at tt with IREF at the ends of the datasheet's range, all drawn blocks extracted, detector on in idle.

.. list-table::
   :header-rows: 1

   * - IREF (uA)
     - Gain, high mode (dB)
     - Gain, low mode (dB)
     - Step (dB)
     - DC power, high mode (mW)
     - Low-mode current (%)
     - M1 idle margin (V)
   * - 45
     - 10.85
     - −2.49
     - 13.34
     - 28.7
     - 24.6
     - 0.501
   * - 50 (sign-off run)
     - 11.17
     - −2.14
     - 13.31
     - 31.8
     - 24.5
     - 0.483
   * - 55
     - 11.44
     - −1.84
     - 13.28
     - 34.9
     - 24.5
     - 0.465


The step moves by 0.06 dB over the range. At 55 uA the DC power with the detector on is 34.9 mW, under the 35 mW that the specification sets at typical conditions (50 uA). The figures come from ``make iref`` on commit 5e562b7; before the detector and the bias blocks were drawn (commit 522207e) they were 35.4 mW at 55 uA.

Drawn against schematic
~~~~~~~~~~~~~~~~~~~~~~~

This comparison and the compression sweep below precede the stability change (commit 5e562b7: series damping, gate resistors, larger damping arm and decoupling), which lowered the high-mode gain by 1.3 to 2.0 dB and the model's P1dB by 1.0 to 1.5 dB at the four corners (sign-off run in the README); they were not rerun.

Every row of ``signoff/shred.toml`` at every corner, on the schematic of every block and on the six drawn blocks extracted. The schematic figures come from ``signoff sim signoff/shred.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --schematic`` on commit 4d2fd1e, and for the buffer and the detector on commit e3976ca, whose folded resistors are listed as drawn (the buffer's pull-down 99.5 instead of 96.6 kohm, the detector's unchanged). Mismatch was not run on the schematic. The extracted figures come from the sign-off run of commits 049e7d7 and 8f0ad17 (CI on clean clones), where a row bounded at fewer corners gives the bench's printed figure at the others (in parentheses).

.. list-table::
   :header-rows: 1

   * - Row
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Power gain, high mode (dB)
     - schematic
     - 12.75
     - 10.63
     - 13.65
     - 13.40
   * - 
     - extracted
     - 12.86
     - 10.78
     - 13.49
     - 13.77
   * - Gain step (dB)
     - schematic
     - 13.60
     - 13.67
     - 13.55
     - 13.67
   * - 
     - extracted
     - 13.55
     - 13.59
     - 13.60
     - 13.45
   * - Low-mode quiescent current (%)
     - schematic
     - 24.5
     - 24.6
     - 24.8
     - 24.7
   * - 
     - extracted
     - 24.5
     - 24.8
     - 25.1
     - 24.4
   * - DC power, high mode (mW)
     - schematic
     - 31.8
     - 29.1
     - 28.8
     - 34.3
   * - 
     - extracted
     - 31.8
     - (28.0)
     - (27.4)
     - (36.2)
   * - Whole circuit, gain step (dB)
     - schematic
     - 13.62
     - 13.63
     - 13.54
     - 13.74
   * - 
     - extracted
     - 13.56
     - 13.57
     - 13.60
     - 13.49
   * - Bias settled (us)
     - schematic
     - 1.104
     - 1.067
     - 1.141
     - 1.069
   * - 
     - extracted
     - 1.112
     - 1.073
     - 1.151
     - 1.075
   * - Buffer output impedance (ohm)
     - schematic
     - 3.92
     - 4.39
     - 2.30
     - 3.08
   * - 
     - extracted
     - 4.86
     - 5.45
     - 2.89
     - 3.85
   * - Buffer phase margin (deg)
     - schematic
     - 59.9
     - 55.9
     - 56.5
     - 60.8
   * - 
     - extracted
     - 64.0
     - 60.2
     - 61.5
     - 63.7
   * - Output P1dB (dBm, model)
     - schematic
     - +9.13
     - +6.61
     - +7.93
     - +10.33
   * - 
     - extracted
     - +8.72
     - +6.65
     - +7.79
     - +9.61
   * - Efficiency ratio (model)
     - schematic
     - 2.117
     - 2.117
     - 2.112
     - 2.110
   * - 
     - extracted
     - 2.119
     - 2.112
     - 2.104
     - 2.123
   * - Model error, high mode (dB)
     - schematic
     - 0.024
     - 0.023
     - 0.038
     - 0.017
   * - 
     - extracted
     - 0.005
     - 0.026
     - 0.033
     - 0.020
   * - Model error, low mode (dB)
     - schematic
     - 0.009
     - 0.010
     - 0.012
     - 0.016
   * - 
     - extracted
     - 0.008
     - 0.012
     - 0.010
     - 0.012
   * - IMD3 (dBc, model, stretch)
     - schematic
     - −38.5
     - −37.8
     - −38.2
     - −38.3
   * - 
     - extracted
     - −38.2
     - −38.0
     - −38.2
     - −37.8
   * - Input S11 (dB, stretch at tt)
     - schematic
     - −11.9
     - −11.3
     - −12.2
     - −10.8
   * - 
     - extracted
     - −10.7
     - (−10.3)
     - (−10.8)
     - (−10.0)
   * - Auto run, MODE changes
     - schematic
     - 2
     - 2
     -  
     -  
   * - 
     - extracted
     - 2
     - 2
     -  
     -  
   * - Auto run, delay (us)
     - schematic
     - 0.366
     - 0.366
     -  
     -  
   * - 
     - extracted
     - 0.366
     - 0.366
     -  
     -  
   * - M1 idle margin (V)
     - schematic
     - 0.483
     - 0.262
     - 0.268
     - 0.707
   * - 
     - extracted
     - (0.483)
     - 0.267
     - 0.272
     - (0.702)
   * - Mode settling (ns)
     - schematic
     - 143
     - 107
     - 160
     - 118
   * - 
     - extracted
     - 149
     - 115
     - 166
     - 124
   * - P_up (dBm)
     - schematic
     - −9.57
     - −10.68
     - −9.12
     - −10.79
   * - 
     - extracted
     - −9.22
     - −10.16
     - −8.64
     - −10.53
   * - P_dn (dBm)
     - schematic
     - −11.51
     - −12.62
     - −11.09
     - −12.73
   * - 
     - extracted
     - −11.12
     - −11.98
     - −10.61
     - −12.43
   * - Hysteresis (dB)
     - schematic
     - 1.94
     - 1.94
     - 1.97
     - 1.94
   * - 
     - extracted
     - 1.91
     - 1.81
     - 1.97
     - 1.91
   * - DET with no carrier
     - schematic
     - 0
     - 0
     - 0
     - 0
   * - 
     - extracted
     - 0
     - 0
     - 0
     - 0
   * - Least μ, 0.1 to 10 GHz
     - schematic
     - 1.012
     - 1.013
     - 1.011
     - 1.013
   * - 
     - extracted
     - 1.011
     - 1.012
     - 1.011
     - 1.012
   * - Overdrive margin (V)
     - schematic
     - 0.616
     - 0.615
     - 0.514
     - 0.681
   * - 
     - extracted
     - 0.638
     - 0.635
     - 0.537
     - 0.705


The drawn input network costs 0.8 to 1.5 dB of S11, mostly its wiring on RFIN and on the gate nodes. The drawn buffer has 1 to 1.5 ohm more output impedance and 4 to 5 degrees more phase margin than its schematic, because its wiring lowers the loop's crossover from 474 to 347 MHz at tt. The drawn detector's thresholds sit 0.3 to 0.6 dB higher (design failures document). High-mode gain reads 0.11 to 0.37 dB higher at tt, ss_hot and ff_cold and 0.16 dB lower at ss_cold, and the step moves by −0.22 to +0.05 dB.

With the bias block, the buffer and the detector as Magic lists them, one device a finger, the same benches at tt (``signoff sim signoff/shred.toml BENCH --corner tt --samples 0`` on the circuits of commit 049e7d7 before ``make joined`` existed) gave high-mode gain 13.01 dB, step 13.54 dB, S11 −10.72 dB, μ 1.008 (at 10 GHz in high mode), buffer phase margin 64.0 degrees and output impedance 4.86 ohm, M1 margin 0.483 V, overdrive margin 0.638 V, P_up −9.20 dBm and P_dn −11.08 dBm. Gain is 0.15 dB higher and μ 0.003 lower than with the fingers joined, and the other figures agree within 0.05 dB, 0.1 degree, 0.01 ohm or 1 mV. Each drawn block's own configuration judges its row on the netlist as Magic lists it.

Compression
~~~~~~~~~~~

From ``make compress`` before the stability change of commit 5e562b7, not rerun (Drawn against schematic).

.. list-table::
   :header-rows: 1

   * - At the 1 dB point (`make compress`, extracted)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Output power (dBm)
     - +9.53
     - +6.97
     - +8.16
     - +10.48
   * - Available input power (dBm)
     - −2.24
     - −2.64
     - −4.29
     - −2.27
   * - Small-signal gain at −25 dBm (dB)
     - 12.77
     - 10.61
     - 13.45
     - 13.74
   * - Least Vds − Vdsat of M1 over a carrier cycle (V)
     - 0.156
     - 0.019
     - 0.054
     - 0.358
   * - Least Vds − Vdsat of M2 over a carrier cycle (V)
     - 0.017
     - 0.163
     - 0.212
     - −0.035


At the 1.62 V corners M1 is closest to its saturation edge at the 1 dB point, while at tt and ff_cold M2 reaches its knee first. Holding CASC at VDD moved the balance from M1 alone, which had limited P1dB to +3.2 dBm at ss_hot and +4.7 dBm at ss_cold on the earlier schematic, to both devices.

Mismatch and ground
~~~~~~~~~~~~~~~~~~~

With 200 fixed-seed mismatch samples at tt on the extracted array (``make mismatch JOBS=4``, commit 251b418), the step lies between 13.54 and 13.73 dB, with a standard deviation of 0.038 dB. This run was not repeated after the stability change, where the 12 samples of the sign-off run give 13.26 to 13.40 dB at tt and 13.15 to 13.45 dB over the four corners.

The step moves with the impedance shared by all segments, and the stability factor with the VSS return. ``make ground`` runs the package bench on the extracted blocks of the design in the README's sign-off run, with the VSS return from 0 to 0.5 nH and its 0.05 ohm, each VDD bond (0.5 and 1.5 nH), both modes, and prints the least stability factor over both bonds and modes and the S21 step at 2.45 GHz for each bond. It then runs the S-parameter bench against the shared source resistance at tt.

.. list-table::
   :header-rows: 1

   * - VSS return (nH)
     - 0
     - 0.05
     - 0.1
     - 0.15
     - 0.2
     - 0.25
     - 0.3
     - 0.4
     - 0.5
   * - Least μ at tt
     - 1.013
     - 1.013
     - 1.013
     - 1.013
     - 1.013
     - 1.013
     - 1.013
     - 1.013
     - 0.961
   * - Step, 0.5 nH VDD bond (dB) at tt
     - 13.40
     - 13.31
     - 13.23
     - 13.15
     - 13.09
     - 13.03
     - 12.98
     - 12.88
     - 12.81
   * - Step, 1.5 nH VDD bond (dB) at tt
     - 13.40
     - 13.29
     - 13.18
     - 13.07
     - 12.96
     - 12.86
     - 12.75
     - 12.55
     - 12.36
   * - Least μ at ss_cold
     - 1.013
     - 1.013
     - 1.013
     - 1.013
     - 1.013
     - 1.013
     - 1.013
     - 1.013
     - 0.983
   * - Step, 0.5 nH VDD bond (dB) at ss_cold
     - 13.46
     - 13.35
     - 13.25
     - 13.16
     - 13.09
     - 13.02
     - 12.95
     - 12.85
     - 12.76
   * - Step, 1.5 nH VDD bond (dB) at ss_cold
     - 13.46
     - 13.34
     - 13.21
     - 13.08
     - 12.95
     - 12.83
     - 12.71
     - 12.48
     - 12.27

Up to 0.4 nH the least factor lies at 0.1 GHz, where the 50 ohm ports set it. At 0.5 nH with the 1.5 nH bond it falls below 1 near 1.75 GHz in high mode, where the series capacitor and the coil resonate below the band. Against the shared source resistance at tt the step is 13.35, 13.32, 13.29, 13.21, 13.08 and 12.82 dB for 0, 0.05, 0.1, 0.25, 0.5 and 1 ohm, and the stability factor does not move. The design's 0.07 ohm therefore costs 0.04 dB, within the 0.1 dB budget. Both sweeps ran on commit 5e562b7 (the design of the sign-off run), with the output match schematic with the other blocks extracted.

Not covered
-----------

Every block but the output match is drawn and extracted, block by block. The blocks are not yet placed and joined in one macro, so the connections between them are estimates, and the controller is routed on its own. The auto run is simulated at tt and ss_hot in every sign-off run and at the other two corners by `make auto-corners`. The output coil is an inductor with a parallel loss resistor, because the kit has no simulated spiral of this value. IMD3 is a model figure without AM-PM. No noise analysis was run, and the specification sets no noise limit. Input S11 is judged at tt only. Stability in the package is judged in manual mode; with the detector on, as in auto mode, the least stability factor there is 0.973 at ff_cold near 7.2 GHz (`make detector-on`), so auto mode in the package is not unconditionally stable at that corner. The auto run and the detector's rows use the benches' 0.05 nH return, not the package. The ring-down row reads a settling tail only with both ports in 50 ohm. At the crossing sf_hot_high the model bench gave no P1dB (README, Crossed corners).

Plots
-----

.. image:: model.png

.. image:: step.png

.. image:: bias.png

.. image:: sparam.png

.. image:: auto.png

.. image:: layout.png

The plots come from the run folders of the sign-off run (`make plots`, generator `doc/plots.py`). The picture of the drawn blocks comes from their GDS files (`make picture`, generator `doc/layout_picture.py`). In the array the segments lie in the order 2, 4, 1, 5, 3, so that segment 1 sits at the centroid.
