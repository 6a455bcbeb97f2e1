SHRED 2.45 GHz segmented transmit driver
========================================

SHRED is the transmit driver of a wireless microcontroller on SKY130. It takes a 2.45 GHz carrier from a 50 ohm source and drives a 50 ohm load in one of two modes. High mode gives about 12.8 dB of power gain at typical conditions, and low mode gives 13.6 dB less for a fifth of the core current. The step between the modes holds within 0.2 dB over process, supply, temperature and mismatch without a trim, so a power-control loop can calibrate it once and trust it.

Operation
---------

The core is five equal common-source segments that share one input network, one gate bias line and one output node. Each segment is an nfet_01v8 (M1, 90/0.15 um) under an nfet_g5v0d10v5 cascode (M2, 300/0.5 um). Segment 1 is always on. Segments 2 to 5 are switched together by MODE. Every on segment runs at the same current density in both modes, so gm is in proportion to the number of on segments and the step is 20·log10(5) = 13.98 dB into a fixed load. The step measures 13.6 to 13.7 dB, because the shared output network and source impedance take a little more of the low mode's signal than of the high mode's.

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

@CHARACTERISTICS@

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

@MODEL@

Mode controller
---------------

shred_ctrl (`rtl/shred_ctrl.sv`) runs from a 32 MHz clock. mode_req is asynchronous and passes through a two-flop synchroniser. On the clock edge at which the synchronised request differs from MODE, MODE takes the request and ready falls. ready rises again 10 clock edges later (312 ns), after the output has settled in the new mode. A request is complete when MODE equals the request and ready is high. After reset is released, ready stays low for 66 clock edges (2.06 us), which covers the 2 us start-up limit of the bias when reset is released no earlier than the start of the supply ramp. A request taken during the start-up count keeps ready low for the longer of the two counts.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Timing
     - Clock edges
     - Time at 32 MHz
   * - mode_req to MODE
     - 2 to 3
     - 63 to 94 ns
   * - MODE change to ready high
     - 10
     - 312 ns
   * - Reset release to ready high
     - 66
     - 2.06 us

Reset is asynchronous and active low, and leaves MODE low (low mode) and ready low. A request that returns to its old level within one clock cycle may be missed, as with any synchroniser. The radio must wait for completion before it starts a burst in the new mode.

.. code-block:: text

   clk       _|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_
   mode_req  ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾
   MODE      _____________/‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾
   ready     ‾‾‾‾‾‾‾‾‾‾‾‾‾\______ ... ____/‾‾‾‾
                          |<-- 10 edges -->|

@CONTROLLER@

Mode change and start-up
------------------------

After a falling MODE edge the output tone is within 0.05 dB of its low-mode amplitude after 36 to 51 ns, set by the gate switches discharging the bias midpoints. After a rising edge the gates of segments 2 to 5 charge through Rb1 and Rb2, and the tone is within 0.05 dB of its high-mode amplitude after 110 to 163 ns. The controller's settle count of 312 ns covers the slowest corner by a factor of 1.9.

@MODECHANGE@

Application notes
-----------------

Ground return
~~~~~~~~~~~~~

All five segments return their current through the VSS connection, while low mode returns only one segment's, so a shared impedance there moves the step. On the extracted array at tt, S21 high minus S21 low is 13.50, 13.65, 13.76 and 13.89 dB for a VSS return inductance of 0, 0.05, 0.1 and 0.2 nH, and 13.70, 13.66, 13.63, 13.52, 13.34 and 13.01 dB for a shared source resistance of 0, 0.05, 0.1, 0.25, 0.5 and 1 ohm (`make ground`). The return should be kept at or under 0.2 nH and 0.1 ohm. The benches carry 0.05 ohm and 0.05 nH.

Reference current
~~~~~~~~~~~~~~~~~

IREF must be a 50 uA current sunk into the IP from the chip's reference. The segment current follows it in proportion. Without IREF, BIAS stays low and the array draws no current (see bias_no_iref_v below).

Supply decoupling
~~~~~~~~~~~~~~~~~

The coil's RF current closes through the 50 pF MIM capacitor at its supply end, which puts the supply bond resonance near 1 GHz for a 0.5 nH bond. The benches feed VDD through 0.05 ohm and 0.5 nH. A longer bond should get more on-chip decoupling.

Output network
~~~~~~~~~~~~~~

The coil is not part of the core. The figures assume 2.7 nH with a Q of 10 at 2.45 GHz and 0.3 ohm of winding resistance.

@OPEN@
