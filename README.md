# SHRED

SHRED is a 2.45 GHz segmented transmit driver for a wireless microcontroller on SKY130. Five equal common-source segments share one input network, one gate bias line and one output node. Segment 1 is always on, and segments 2 to 5 are switched together by MODE. Every on segment runs at the same current density in both modes, so the gain step between high and low mode is set by the count of on segments, 20·log10(5) = 13.98 dB, and holds over process, supply and temperature without a trim.

The mode switch acts on the bias path only. Each gate is fed from RFIN by its own coupling capacitor and biased through two resistors in series, and the gate switch grounds their midpoint. An off gate therefore sits at 0 V DC but still floats at the carrier, so RFIN sees the same network in both modes. All cascodes stay biased in both modes, and their common gate (CASC) is held at VDD.

```
                          VDD
                           |
                    shred_match: coil (Q 10) to VDD, series MIM to RFOUT
                           |
RFIN --+-- shred_input --G1..G5, B1..B5--> shred_array --OUT--> shred_match --> RFOUT
       |   50 ohm behind 9.8 pF, Cc to       ^      ^    ^   |
       |   each gate, Rb1 and Rb2            |      SW   CASC S1..S5 -- source resistance -- VSS
       |                                     |      |    |
IREF ----> shred_bias --VREF--> shred_fvf --BIAS    |    |
                      --CASC------------------------+----+
mode_req --> shred_ctrl --MODE--> shred_driver --SW-+
clk, rst_n       +--> ready
```

The mode controller shred_ctrl synchronises an asynchronous mode request to a 32 MHz clock, drives MODE and raises ready once the output has settled in the requested mode. The datasheet, `doc/datasheet.rst`, describes the IP for its users: operation, ports, operating conditions, electrical characteristics over the corners, the controller's timing and the application notes.

## Results

The array (shred_array) is drawn, and every transistor figure below comes from its netlist as Magic extracts it (capacitance only) in the same run, with the other blocks as schematic. The bias buffer's figures are those of its schematic loaded by the extracted array, and the model's figures come from the Python model fitted in the same run to transistor sweeps on the extracted array. The run is `signoff run signoff/shred.toml` on the design as committed here, and it ends in SIGNOFF PASS, with every row met and the three planted faults of that configuration caught. The sign-off tool labels these rows "met on the schematic" because the other blocks are still schematic netlists. The limits are the specification's. Only a last line of SIGNOFF PASS is a sign-off. `signoff run signoff/shred_array.toml` also ends in SIGNOFF PASS: DRC in KLayout and Magic, LVS, extraction, row array_step at 13.64, 13.69, 13.65 and 13.58 dB at tt, ss_hot, ss_cold and ff_cold, and the planted layout fault.

| Figure | Limit | Source | Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| Power gain, high mode (dB) | at least 9 | extracted | gain | 12.78 | 10.62 | 13.46 | 13.75 |
| Power gain, low mode (dB) |  | extracted | gain | −0.86 | −3.07 | −0.19 | 0.17 |
| Gain step (dB) | 12.5 to 15.5 | extracted | gain | 13.64 | 13.69 | 13.65 | 13.58 |
| Gain step with mismatch, 12 samples, least to greatest (dB) | 12.5 to 15.5 | extracted | gain | 13.62 to 13.70 | 13.67 to 13.75 | 13.62 to 13.71 | 13.55 to 13.65 |
| Whole circuit with shred_ctrl, gain step (dB) | 12.5 to 15.5 | extracted | system | 13.65 | 13.68 | 13.65 | 13.62 |
| Whole circuit, gain step from the first low window (dB) |  | extracted | system | 13.65 | 13.67 | 13.65 | 13.62 |
| Low-mode quiescent current (% of high mode) | at most 30 | extracted | idle | 24.1 | 24.5 | 24.6 | 24.0 |
| DC power, high mode, no drive (mW) | at most 35 at tt | extracted | idle | 31.9 | 27.7 | 26.7 | 36.7 |
| Least idle Vds − Vdsat of M1, high mode (V) | at least 0.26 at ss_hot and ss_cold (project row m1_margin) | extracted | idle | 0.482 | 0.268 | 0.275 | 0.699 |
| Bias settled after a 1 us ramp (us) | at most 2 | extracted | startup | 1.10 | 1.07 | 1.14 | 1.07 |
| BIAS with IREF held at zero (V) |  | extracted | startup | 0.000 | 0.000 | 0.000 | 0.000 |
| Bias buffer output impedance, DC to 5 MHz, worse mode (ohm) | at most 10 | schematic buffer | bias | 4.28 | 4.78 | 2.59 | 3.44 |
| Bias buffer loop phase margin, worse mode (deg) | at least 45 | schematic buffer | bias | 61.3 | 57.1 | 57.8 | 62.5 |
| Output settling after a mode change, worse edge (ns) | at most 250 (project row mode_settle) | extracted | mode | 144 | 110 | 163 | 118 |
| Output P1dB, high mode (dBm) | at least +5 | model | model | +9.86 | +7.11 | +8.40 | +11.04 |
| Average efficiency ratio, switching over high mode alone | at least 1.8 | model | model | 2.12 | 2.11 | 2.10 | 2.12 |
| Model against transistors, gain, high mode (dB) | at most 0.5 | model | model | 0.018 | 0.016 | 0.012 | 0.002 |
| Model against transistors, gain, low mode (dB) | at most 0.5 | model | model | 0.009 | 0.009 | 0.009 | 0.014 |
| IMD3 at 6 dB below compression (dBc, stretch) | at most −30 | model | model | −37.5 | −37.3 | −37.3 | −37.1 |
| Input S11, worse mode (dB, stretch) | at most −10 at tt | extracted | sparam | −11.4 |  |  |  |

| Figure | Limit | Source | Result |
|---|---|---|---|
| Controller bench, mismatches against the cycle model | 0 | Icarus | 0 |
| Controller outputs unknown after reset | 0 | Icarus | 0 |
| Controller setup slack, slow and fast, 5 % derate (ns) | at least 0 | OpenROAD flow, routed | 3.84 |
| Controller hold slack, slow and fast, 5 % derate (ns) | at least 0 | OpenROAD flow, routed | 0.162 |
| Controller routing violations | 0 | OpenROAD flow | 0 |

The DC power at ss_hot, ss_cold and ff_cold is printed but not bounded, because the specification bounds it at tt only. In the whole-circuit run, ready first rises at 2.166 us, on the 66th clock edge after the release of reset, and then 312 ns after each mode change, at every corner. The buffer's phase margin is least in low mode, and its output impedance is highest in high mode.

The step sits 0.29 to 0.40 dB under 13.98 dB and spreads by 0.11 dB over the four corners, because in high mode the four extra gates load RFIN and the larger output swing reaches M1's drain through the cascode (design failures document). The model's P1dB at ss_hot, +7.11 dBm, is the row with the least margin, 2.1 dB.

![Model over the transistor points](doc/model.png)
![Gain step at each corner](doc/step.png)
![Bias buffer](doc/bias.png)
![S-parameters at tt](doc/sparam.png)
![Drawn array](doc/shred_array.png)

The plots are made by `make plots` (generator `doc/plots.py`) from the run folders of the sign-off run above, and the array picture by `make picture` (generator `doc/array_picture.py`).

### Cost of layout

The figures in this part and the next two come from runs on commit 251b418, before the bias buffer's wells were moved to VDD. That change moved BIAS by at most 0.3 mV and the gain and step by less than 0.01 dB at the locked corners, so these runs were not repeated.

The schematic figures come from `make schematic` and `make compress VIEW=schematic`, which simulate circuits/shred_array.sp in place of the extraction, with the same lumped source resistors and the same estimates for the undrawn connections. The extracted gain and step come from the sign-off run of that commit, and the extracted P1dB from `make compress`, the transistor sweep, whose 2 dB steps put the 1 dB point 0.1 to 0.3 dB below the model's.

| Figure | View | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Power gain, high mode (dB) | schematic | 12.67 | 10.59 | 13.49 | 13.49 |
| | extracted | 12.78 | 10.61 | 13.45 | 13.74 |
| Gain step (dB) | schematic | 13.73 | 13.73 | 13.73 | 13.72 |
| | extracted | 13.64 | 13.69 | 13.64 | 13.57 |
| Output P1dB, high mode (dBm) | schematic | +9.3 | +6.8 | +8.0 | +10.1 |
| | extracted | +9.5 | +7.0 | +8.2 | +10.5 |

The drawn wiring costs 0.04 to 0.15 dB of step. The extraction (`signoff extract signoff/shred.toml shred_array`) holds 248 fF of wiring capacitance on OUT, 68 fF on each cascode source node D1 to D5 and 173 fF on CASC, which the schematic does not carry, and the undrawn estimate on OUT fell from 150 to 50 fF when the array was drawn. The extracted gain at ff_cold reads higher than the schematic's, because the kit's process corners shift a device by its whole width and the extraction lists every 2 um finger as its own device.

### Compression

| At the 1 dB point (`make compress`, extracted) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Output power (dBm) | +9.53 | +6.97 | +8.16 | +10.48 |
| Available input power (dBm) | −2.24 | −2.64 | −4.29 | −2.27 |
| Small-signal gain at −25 dBm (dB) | 12.77 | 10.61 | 13.45 | 13.74 |
| Least Vds − Vdsat of M1 over a carrier cycle (V) | 0.156 | 0.019 | 0.054 | 0.358 |
| Least Vds − Vdsat of M2 over a carrier cycle (V) | 0.017 | 0.163 | 0.212 | −0.035 |

At the 1.62 V corners M1 is closest to its saturation edge at the 1 dB point, while at tt and ff_cold M2 reaches its knee first. Holding CASC at VDD moved the balance from M1 alone, which had limited P1dB to +3.2 dBm at ss_hot and +4.7 dBm at ss_cold on the earlier schematic, to both devices.

### Mismatch and ground

With 200 fixed-seed mismatch samples at tt on the extracted array (`make mismatch JOBS=4`), the step lies between 13.54 and 13.73 dB, with a standard deviation of 0.038 dB.

The step moves with the impedance shared by all segments. `make ground` runs the S-parameters at tt on the extracted array and prints S21 high minus S21 low (s21_step_db). Against the VSS return inductance it is 13.50, 13.65, 13.76 and 13.89 dB for 0, 0.05, 0.1 and 0.2 nH. Against the shared source resistance it is 13.70, 13.66, 13.63, 13.52, 13.34 and 13.01 dB for 0, 0.05, 0.1, 0.25, 0.5 and 1 ohm. The design's 0.07 ohm therefore costs 0.05 dB, within the 0.1 dB budget, and 0.25 ohm would cost 0.18 dB.

### Crossed corners

The locked corners pair slow process with low supply and fast process with high supply. `make crossed` runs the idle, sparam, bias, startup, mode and model benches, which are the shortest benches of each analog block plus the mode change and the model, at ten crossings inside the specification's ranges (`benches/crossed.toml`): slow and cold at high supply, fast and hot at low supply, the NMOS and PMOS split corners, and the kit's passives taken against the transistors. The figures below come from `make crossed` on the design as committed here, extracted array, other blocks schematic.

| Crossing | Process | VDD (V) | °C | res, cap | S21 high (dB) | S21 step (dB) | S11 (dB) | Iq low (%) | DC power (mW) | M1 margin (V) | Zout (ohm) | PM (deg) | Start-up (us) | BIAS, no IREF (V) | Mode settle (ns) | P1dB, model (dBm) | Efficiency ratio | Model error high (dB) | Model error low (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | −40 | high | 14.09 | 13.68 | −11.5 | 24.3 | 35.0 | 0.576 | 2.46 | 58.4 | 1.14 | 0.000 | 164 | +10.86 | 2.11 | 0.004 | 0.025 |
| ss_cold_low_rc | ss | 1.62 | −40 | low | 12.33 | 13.70 | −10.7 | 24.9 | 26.7 | 0.275 | 2.43 | 57.6 | 1.06 | 0.000 | 110 | +8.57 | 2.09 | 0.020 | 0.010 |
| ss_hot_high_rc | ss | 1.62 | 85 | high | 11.73 | 13.65 | −11.4 | 24.2 | 27.7 | 0.268 | 5.07 | 59.7 | 1.15 | 0.000 | 161 | +7.02 | 2.12 | 0.014 | 0.012 |
| ff_hot_low | ff | 1.62 | 85 | low | 11.79 | 13.59 | −10.8 | 24.1 | 28.5 | 0.391 | 6.94 | 62.7 | 1.08 | 0.005 | 122 | +8.47 | 2.12 | 0.025 | 0.002 |
| ff_hot_low_high_rc | ff | 1.62 | 85 | high | 12.92 | 13.56 | −11.2 | 23.8 | 28.5 | 0.391 | 7.27 | 65.5 | 1.16 | 0.005 | 171 | +8.49 | 2.13 | 0.018 | 0.004 |
| ff_cold_high_rc | ff | 1.98 | −40 | high | 14.91 | 13.58 | −11.4 | 23.7 | 36.7 | 0.699 | 3.65 | 62.8 | 1.15 | 0.000 | 169 | +10.83 | 2.13 | 0.004 | 0.028 |
| sf_cold_low | sf | 1.62 | −40 | high | 13.89 | 13.64 | −11.4 | 24.1 | 26.4 | 0.436 | 3.93 | 64.6 | 1.15 | 0.000 | 167 | +9.59 | 2.12 | 0.007 | 0.016 |
| fs_hot_low | fs | 1.62 | 85 | low | 10.95 | 13.63 | −10.9 | 24.5 | 28.1 | 0.228 | 6.46 | 60.9 | 1.07 | 0.016 | 115 | +6.50 | 2.11 | 0.011 | 0.006 |
| sf_hot_high | sf | 1.98 | 85 | low | 12.03 | 13.65 | −10.8 | 23.8 | 37.1 | 0.730 | 5.42 | 60.9 | 1.07 | 0.000 | 116 | +9.95 | 2.13 | 0.002 | 0.008 |
| fs_cold_high | fs | 1.98 | −40 | high | 14.40 | 13.63 | −11.5 | 24.3 | 36.2 | 0.535 | 2.77 | 61.1 | 1.14 | 0.000 | 167 | +11.04 | 2.11 | 0.001 | 0.023 |

Before the bias buffer was mended, its output impedance was 13.3, 13.6 and 16.2 ohm at ff_hot_low, ff_hot_low_high_rc and fs_hot_low, and BIAS rose to 0.84, 0.98 and 1.21 V there without IREF. The design failures document gives the cause and the fix. Every row of the specification now holds at every crossing. The rows bounded at tt only do not apply there: DC power exceeds 35 mW at the 1.98 V crossings. M1's idle margin at fs_hot_low, 0.228 V, is under the 0.26 V of the project row m1_margin, which holds at ss_hot and ss_cold, while the P1dB that the row guards is +6.50 dBm there.

The controller was also timed at crossed libraries with the flow's timing script, the library swapped and the same 5 % derates, on the routed database of a flow run whose settle count was 8 instead of 10 (the same registers): worst setup slack 3.69 ns at ss, −40 °C, 1.60 V, and worst hold slack 0.23 ns at ff, 100 °C, 1.65 V. These runs are not part of any make target.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 2.45 GHz, 50 ohm, DC-blocked inside by a 9.8 pF MIM capacitor in series with the termination |
| RFOUT | output | into 50 ohm, DC-blocked inside |
| MODE | input | 1.8 V CMOS, 1 = high mode (five segments on), driven by shred_ctrl |
| IREF | input | 50 uA reference current sunk into the IP |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | return inductance to the board at most 0.2 nH; the benches carry 0.05 ohm and 0.05 nH |
| clk | input (shred_ctrl) | 32 MHz |
| rst_n | input (shred_ctrl) | asynchronous reset, active low |
| mode_req | input (shred_ctrl) | asynchronous mode request, 1 = high mode |
| ready | output (shred_ctrl) | high when MODE equals the request and the output has settled |

Every RF testbench feeds VDD through 0.05 ohm and 0.5 nH and returns VSS through 0.05 ohm and 0.05 nH. The 50 pF decoupling at the coil's supply end keeps the supply bond resonance well below the band.

## Blocks

| Block | File | Contents |
|---|---|---|
| shred_array | `circuits/shred_array.sp`, drawn by `layout/shred_array.py` | five segments: M1 nfet_01v8 90/0.15 um (45 fingers), cascode M2 nfet_g5v0d10v5 300/0.5 um (30 fingers), gate switch M3 nfet_01v8 1/0.15 um; segment 1's switch is a dummy held off; each segment's M1 sources on their own pin S1 to S5 |
| shred_input | `circuits/shred_input.sp` | 50 ohm res_high_po termination behind 9.8 pF, 0.7 pF coupling, Rb1 20 kohm and Rb2 10 kohm per segment |
| shred_bias | `circuits/shred_bias.sp` | IREF mirrors, a 1/15 replica of one segment (single-finger devices with a matched source resistance) that sets VREF at 3.35 mA a segment, CASC held at VDD through 2 kohm with 20 pF |
| shred_fvf | `circuits/shred_fvf.sp` | bias line buffer, a folded flipped voltage follower: pfet_01v8_lvt follower and level-shift copies with their wells on VDD, 0.5 um pfet_01v8_lvt shunt, folding cascode, 0.2 pF compensation with a 2.2 kohm zero resistor, and a detector that grounds BIAS while VREF is absent; loop opened at the shunt gate (LOOPA, LOOPB) |
| shred_driver | `circuits/shred_driver.sp` | three inverters, SW = not MODE |
| shred_match | `circuits/shred_match.sp` | 2.7 nH coil of Q 10 (inductor, 416 ohm parallel loss, 0.3 ohm winding), 2 pF series MIM, 50 pF supply decoupling |
| shred_wires | `circuits/shred_wires.sp` | estimated capacitance of the undrawn connections between the array and its neighbours |
| shred_top | `circuits/shred_top.sp` | the blocks wired together, with the array's source resistance as lumped resistors; `shred_open` has the bias loop open for the stability bench |
| shred_ctrl | `rtl/shred_ctrl.sv` | mode controller: two-flop request synchroniser, mode register, a 7-bit count that holds ready low for 66 cycles after reset and 10 cycles after each mode change |

## Layout

`layout/shred_array.py` draws the array with klayout.db into `build/gds/shred_array.gds` (`make gds`, never committed). The array is 145.7 × 30.0 um inside its tap ring. The segments lie in one row in the order 2, 4, 1, 5, 3, so segment 1 sits at the centroid, each in the same orientation with the same routing, and both transistor rows end in two dummy fingers on VSS. A p+ tap ring surrounds the array, and a tap row between the M1 and M2 rows keeps every diffusion within the kit's latch-up distance of a tap. OUT is a 4 um metal 4 bus over equal drain straps (the kit rates metal 4 at 6.8 mA/um DC). Every port is labelled on metal in the top cell, and so are the M1 drains D1 to D5, which the benches probe after extraction.

Extraction is capacitance only, so the source resistance is computed from the drawn geometry and the kit's extraction values and held in shred_top.

| Path | Resistance (ohm) | Source |
|---|---|---|
| One segment, source fingers to its pin Sk | 1.60 | drawn: 138 diffusion contacts at 185 ohm give 1.34 |
| Joining bus, per segment pitch, added to the outer segments | 0.063 | undrawn, taken as 20 um of metal 4 |
| Shared, from segment 1's pin to the VSS pad (r_shared) | 0.07 | undrawn, 30 um more of the same bus |

The replica in shred_bias carries 15 times a segment's source resistance, and its ground meets the segments' at their common source, so the segments' DC source drop does not shift their current.

The planted layout fault `tests/faults/array_source_strips_short.patch` stops the metal over the M1 sources at the diffusion, so no source reaches its pin. LVS in `signoff/shred_array.toml` catches it.
## Mode controller

`rtl/shred_ctrl.sv` is synthesisable SystemVerilog. mode_req passes through a two-flop synchroniser. On the clock edge at which the synchronised request differs from MODE, MODE takes the request and ready falls, so a request is complete when MODE equals the request and ready is high. ready rises again 10 edges (312 ns) later, against at most 163 ns for the output to settle within 0.05 dB after a mode change on the extracted core (mode bench). After reset is released, ready stays low until the 66th clock edge, 2.03 to 2.06 us later depending on the phase of the release, which covers the 2 us start-up limit of the bias when reset is released no earlier than the start of the supply ramp. A change during the start-up count keeps the longer wait, and the edge that takes it does not count, so each such change delays ready by one edge. Reset is asynchronous and active low, and leaves MODE, ready and det_en low.

In auto mode (auto_en high) the request is the detector's DET instead of mode_req. auto_en, tx_on and det each pass their own two-flop synchroniser, and det_en, which enables the detector, is the synchronised auto_en.

| Rule | Behaviour |
|---|---|
| Request | synchronised mode_req with auto_en low; the debounced det with auto_en high, when mode_req is ignored |
| Debounce | det counts only after 4 equal samples in a row (125 ns) |
| Sampling | only while tx_on is high, ready is high and no hold count runs |
| Hold after tx_on rises | 4 cycles (125 ns), against 31 ns for DET to settle on a burst (detect bench, burst_ns, ss_hot) |
| Hold after auto_en rises | 16 cycles (500 ns), against 452 ns for the detector to enable (detect bench, enable_ns, ss_cold) |
| Debounce cleared by | a mode change, tx_on rising, auto_en rising |
| Between bursts | the mode holds, because det is not sampled while tx_on is low |
| auto_en rising | asks for no change: in manual mode the debounced value follows the request |
| auto_en falling | mode_req is the request again, and a difference is an ordinary change |

With auto_en low the controller's outputs equal those of the manual-only controller cycle for cycle. In a steady burst, a change of det reaches MODE on the 7th edge (211 ns).

`tests/logic/shred_ctrl_tb.sv` runs the controller against a cycle model written apart from the RTL, for 40,004 cycles of a 31.25 ns clock from a fixed seed. Requests, det, tx_on and auto_en change at random phases away from the clock edges, back to back, during the settle, hold and start-up counts and as short pulses, and reset is asserted at random phases in the middle of sequences, in manual and in auto. The bench compares the outputs on every falling edge, counts an unknown output as an error, and also fails if any of its cases occurs fewer than 10 times: changes in start-up, in settle and while ready, ready rising, resets, auto changes, det pulses shorter than the debounce, det changing during a settle count, gaps held in high mode, tx_on rising during a pending debounce, resets in auto, and auto_en rising and falling in each mode. `tests/logic/shred_ctrl_reset.sv` starts with every input unknown and counts every sample at which mode, ready or det_en is unknown, in reset without a clock, in reset with the clock running and after release. `python3 -m shred.logic` runs both in Icarus and prints errors and reset_unknowns.

`python3 -m shred.flow` (`make flow`, and the bench flow in `signoff/shred.toml`) takes the controller through the stock OpenROAD-flow-scripts flow for sky130hd in `$FLOW_HOME`, with the settings in `flow/config.mk` and the constraints in `flow/shred_ctrl.sdc`, to a routed GDS. Everything it writes stays in `build/flow`, or in the run folder when signoff runs it. Yosys reads the SystemVerilog with its own frontend. The controller maps to 11 flip-flops on a 70 × 70 um die with a 50 × 50 um core, wide enough for VDD and VSS straps of the stock power grid on metal 4 and metal 5.

The flow repairs timing at the slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C) libraries together. The port delays count from the mean clock arrival at the registers (the sign-off tool's `sdc.tcl`), so the flow skips its own repair after clock tree synthesis and repairs in `flow/post_cts.tcl` once the constraints are read again against the built tree. The script then times the final database with the flow's extracted SPEF in one OpenROAD session for each corner, with 5 % early and late derates, and prints the worst slack over both corners and the detailed router's final violation count. The reset is released by a synchroniser outside the block, so its release has a clocked budget and is timed by recovery and removal checks. mode_req has a 5 ns bound to the first synchroniser stage and no hold check.

| Figure | slow | fast | printed |
|---|---|---|---|
| Setup slack, recovery included (ns) | 3.84 | 4.60 | 3.84 |
| Hold slack, removal included (ns) | 0.64 | 0.16 | 0.16 |
| Routing violations | | | 0 |

These come from the flow bench of the sign-off run above. Both setup figures are the 5 ns bound on mode_req to the first synchroniser stage, and the clocked paths keep more than 24 ns. The flow's hold repair puts a delay cell on rst_n to meet removal at the fast corner. A flow run takes about a minute.

## Testbenches

Each bench is a plain ngspice deck in `benches/`. The Python package `shred/` reads what a deck writes and prints the figures (FFT of settled windows for gain, scikit-rf for S-parameters).

| Bench | Analysis | Figures | CPU at tt, extracted |
|---|---|---|---|
| gain | transient, −25 dBm tone, high mode then low mode, two 49-cycle windows, FFT | gain_high_db, gain_low_db, step_db | 40 s |
| sparam | AC 2 to 3 GHz in both modes | s11_db, s21_high_db, s21_step_db | 1.4 s |
| idle | transient with no drive in each mode, operating point for headroom | p_dc_high_mw, iq_ratio_pct, headroom_m1_v; also casc_drop_v and headroom_m2_v | 6 s |
| bias | AC, Tian probe between LOOPA and LOOPB, Zout with the loop closed, both modes | zout_ohm, loop_pm_deg | 3.6 s |
| startup | transient, VDD and IREF ramp in 1 us, then the VDD ramp alone | settle_us, bias_no_iref_v | 9.8 s |
| mode | transient, −25 dBm tone, MODE falls at 10 ns and rises at 210 ns, amplitude of every carrier period | settle_ns, settle_fall_ns, settle_rise_ns | 175 s |
| system | transient from a supply ramp with shred_ctrl in d_cosim (Icarus), requests low, high, low, −10 dBm tone from 2 us, 49-cycle windows from each completion | step_db, gain_high_db, gain_low_db, gain_low_first_db, ready_*_us | 512 s |
| model | command, six levels in each mode and one held-out level in each, fit and evaluation | p1db_dbm, eff_ratio, gain_error_high_db, gain_error_low_db, imd3_dbc and the fitted parameters | 190 to 300 s (14 runs) |
| array | the gain bench in `signoff/shred_array.toml` | step_db | 40 s |
| compress | command, 15 input levels in high mode (make target only) | p1db_dbm, p1db_input_dbm, gain_small_db, m1_margin_p1db_v, m2_margin_p1db_v | about 20 s a level |
| logic | command, Icarus: self-checking bench around a cycle model, and a reset test | errors, reset_unknowns | under 5 s |
| flow | command, the mode controller through the digital flow to a routed GDS | setup_slack_ns, hold_slack_ns, route_violations | about 60 s wall time |

The CPU times are ngspice user time for one run of each deck as the sign-off tool writes it, on this project's machine, from `signoff sim` at tt (model: its four corners). The extracted array lists every finger as its own device, which makes a transient about 20 times slower than on the schematic.

The idle and compress benches read Vds − Vdsat from sense copies of each segment's M1 and M2 (`benches/sense.sp`), placed in the testbench and not in the IP. Voltage-controlled sources copy the real devices' gate, drain, source and body voltages onto the copies and draw no current from the DUT. The copies therefore have the same operating point, and they can still be read when the extracted array has renumbered its devices, because they probe only the nets labelled in the array's top cell (G1 to G5, D1 to D5, S1 to S5, CASC, OUT and VSS). On the schematic, their Vdsat equals that of the real devices to rounding, in the operating point at every corner and in transient at tt and ss_hot. Under mismatch, each copy takes its own draw and differs from its device by about 1 mV. A net missing from the DUT leaves a floating node, and the run fails.

The compress bench takes the least Vds − Vdsat of each device over the settled 49-cycle window at every input level. The margin of each segment is interpolated linearly in input dBm between the two levels around the 1 dB point, with the same fraction as the power, and the least over the segments is printed.

The system bench clocks shred_ctrl at 32 MHz with 1 ns edges through 100 ohm, releases rst_n at 113 ns and changes mode_req at 2.206 and 2.637 us, each through 1 kohm. The bridges into the controller switch at 0.9 V, and its outputs drive MODE through 1 kohm with 0.2 ns edges. The measurement windows start where ready rises with MODE equal to the request, and the bench fails unless it finds completions in the order low, high, low, each holding through its 49 carrier cycles. The tone starts at 2 us and the run takes steps of at most 1 ns with trtol=1, so the steps shrink only while the tone runs. On the gain bench this gave a step within 0.002 dB of a run at 12.7 ps steps.

The mode bench takes the amplitude of the output tone in every carrier period after each mode edge and reports the time after which it stays within 0.05 dB of its mean over the last 20 ns before the next edge.

## Planted faults

Each planted fault is a patch that the sign-off tool applies to a copy of the project, after which the named row must fail. Each patch begins by saying that it is a deliberate test bug.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/driver_even_stages.patch` | the mode driver loses its last inverter, so SW follows MODE | row iq_ratio (`signoff/shred.toml`) |
| `tests/faults/casc_decoupling_small.patch` | the CASC decoupling drawn at the 1 pF size of the VREF capacitor instead of 20 pF, so the cascode gates follow the drain swing through Cgd | model row p1db: +2.66 dBm at ss_hot and +4.20 dBm at ss_cold in the sign-off run (+7.44 at tt, +10.46 at ff_cold) |
| `tests/faults/ctrl_sync_bypass.patch` | the request synchroniser bypassed, so MODE takes mode_req directly | row logic_bench (686 errors) |
| `tests/faults/array_source_strips_short.patch` | the metal over the M1 sources stops at the diffusion | LVS in `signoff/shred_array.toml` |

Three other slips were tried as the fault on a model figure and left the model's P1dB above +5 dBm, so none was kept: a replica with four fingers instead of three (+6.3 dBm at ss_hot, transistor sweep), a replica cascode of one finger instead of two (+6.6 dBm) and a 1 pF series output capacitor instead of 2 pF (+6.4 dBm).

## Tools

The project needs ngspice 45 (with the ivlng library for d_cosim), Icarus Verilog 13 (iverilog and vvp), Magic, netgen and KLayout, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every row. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

On a fresh machine, this draws the array, builds the controller for d_cosim and runs every bench once at typical:

    python3 -m pip install -r requirements.txt && make typical

and this passes the tests:

    python3 -m pip install -r requirements.txt && python3 -m pytest -q tests

`.ci/run` installs the packages, runs the tests, draws the array, compiles the controller and runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. The make targets below run longer sweeps that CI does not run, and their results are recorded in this file.

| Target | Runs |
|---|---|
| `make compress` | the 15-level transistor compression sweep at all four corners (`VIEW=schematic` for the schematic) |
| `make schematic` | the gain bench on the schematic at all four corners |
| `make mismatch` | the gain bench over 200 mismatch samples at tt, writing the least, greatest and standard deviation of the step to `build/mismatch.txt` |
| `make ground` | the S-parameters against the VSS return inductance and the shared source resistance |
| `make crossed` | the idle, sparam, bias, startup, mode and model benches at the ten crossings of `benches/crossed.toml` |
| `make logic`, `make flow` | the controller's bench and its flow on their own |
| `make plots`, `make picture` | the plots in `doc/` from the last `make signoff`, and the picture of the drawn array |

## Open items

Every row of the specification is built and met, and the four planted faults are caught. `signoff/pending` holds one row of the project's own, `crossed_m1_margin`, for the crossing below. What the runs do not cover is written here plainly.

- Only shred_array is drawn. The bias blocks, the input network, the driver and the output match are schematic, and the controller is routed on its own, not placed beside the analog core.
- The coil of the output match is an inductor with a parallel loss resistor for Q 10, because the kit has no simulated spiral of this value.
- IMD3 comes from the AM-AM model alone, with no AM-PM and no two-tone transistor run, so it is a lower bound on the real product.
- Input S11 is judged at tt only, as the specification asks. The crossings give −10.7 to −11.5 dB.
- No noise analysis was run. The specification sets no noise limit.
- The DC power in high mode is 36.7 mW at ff_cold and up to 37.1 mW at the 1.98 V crossings, over 35 mW, which the specification bounds at tt only.
- At the crossing fs_hot_low, M1's idle margin is 0.228 V, under the 0.26 V that the project row m1_margin holds at ss_hot and ss_cold. The model's P1dB there is +6.50 dBm, so the row that the margin guards is met. The case stays listed in `signoff/pending` as crossed_m1_margin.
