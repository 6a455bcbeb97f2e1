Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and a second time later, by reading it and working concrete cases through it. Each fault below was shown with a failing case. The table keeps the case, its severity, the fix and the bench or run that covers it now. No limit was eased for any fix.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 30 um g5v0d10v5 cascode needs 2.0 to 2.4 V of Vgs at 3.2 mA, so CASC would sit above VDD and M1 would fall into triode.
     - high
     - M2 is 300 um wide. CASC is generated near VDD and holds M1's drain at 0.3 to 0.4 V.
     - idle bench (VDD − CASC and the least Vds − Vdsat of M1 and M2 are printed), gain bench
   * - 2
     - M1 at 24 um is velocity saturated at 3.2 mA and gives 10 to 12.5 mS, so the power gain falls to 6 to 8.6 dB.
     - high
     - M1 is 90 um per segment (60 um still gave only 9 dB at tt), with 0.7 pF coupling.
     - gain bench, row gain_high
   * - 3
     - A gate switch on the RF path loads RFIN through four coupling capacitors in low mode and raises the step by 0.8 to 1.4 dB.
     - high
     - The switch grounds the midpoint of Rb1 and Rb2, so an off gate floats at RF and RFIN sees the same branches in both modes.
     - gain bench and sparam bench, both modes; rows step and step_mismatch
   * - 4
     - The buffer loop closed inside the bias block, so its phase margin could not be measured on the real circuit.
     - medium
     - The buffer is its own block (shred_fvf) with the loop brought out as LOOPA and LOOPB, joined in shred_top.
     - bias bench (Tian probe), row bias_pm
   * - 5
     - P1dB was budgeted at ss_cold with a series coil resistance, which hid the headroom loss at ss_hot.
     - high
     - Headroom is budgeted at ss_hot. The coil is an inductor with a parallel loss resistor of Q·ωL and a small series resistance.
     - compression sweep (make compress) at tt and ss_hot; row p1db once the model is built

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 1
     - Impedance in the shared VSS return degenerates the total gm, which is five times larger in high mode, and no bench contains it.
     - high
     - Every RF bench returns VSS through 0.05 ohm and 0.05 nH and feeds VDD through 0.05 ohm and 0.5 nH. The supply decoupling was raised to 50 pF, because 20 pF resonated with the supply bond near the carrier. At tt the small-signal step is 13.24 dB with no return inductance and 13.69 dB with 0.2 nH (make ground), so the port table allows at most 0.2 nH.
     - gain, sparam, idle, system and bias benches
   * - 2
     - ready stays high for two or three cycles after a mode request, so the radio can start a burst in the old mode.
     - high
     - Not built yet. The mode controller must drop ready on the same clock edge that takes the request, and completion is mode equal to the request with ready asserted.
     - pending (shred_ctrl)
   * - 3
     - RFIN is said to be DC-blocked, but the 50 ohm termination went straight to VSS.
     - medium
     - The termination sits behind a 9.8 pF MIM capacitor, so RFIN carries no DC.
     - sparam bench (S11 in both modes)
   * - 4
     - ready can rise 250 ns after reset while the bias is still settling after power-up.
     - medium
     - Not built yet. The controller must hold ready low after reset for a count that covers the 2 us start-up limit.
     - pending (shred_ctrl); startup bench measures the bias settling from the start of the ramp
   * - 5
     - Nothing puts the extracted array back into the benches that judge acceptance.
     - high
     - Not built yet. When the array is drawn, shred_top and the model take the netlist extracted in the same run, and shred_wires is dropped only then.
     - pending (layout of shred_array)
