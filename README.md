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
MODE ----> shred_driver --SW------------------------+
```

## Results

The array (shred_array) is drawn, and every figure below comes from its netlist as Magic extracts it (capacitance only) in the same run, with the other blocks as schematic, unless another source is named. The run is `signoff run signoff/shred.toml` on the design as committed here. The sign-off tool labels these rows "met on the schematic" because the other blocks are still schematic netlists. The limits are the specification's. Only a last line of SIGNOFF PASS is a sign-off. This run ends in SIGNOFF OPEN, because the rows listed in `signoff/pending` are not built yet. `signoff run signoff/shred_array.toml` ends in SIGNOFF PASS (DRC in KLayout and Magic, LVS, extraction and row array_step).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Power gain, high mode (dB) | at least 9 | 12.78 | 10.61 | 13.45 | 13.74 |
| Gain step (dB) | 12.5 to 15.5 | 13.64 | 13.69 | 13.64 | 13.57 |
| Gain step with mismatch, 12 samples a corner, least to greatest (dB) | 12.5 to 15.5 | 13.61 to 13.70 | 13.67 to 13.75 | 13.61 to 13.71 | 13.54 to 13.65 |
| Gain step, array bench of `signoff/shred_array.toml` (dB) | 12.5 to 15.5 | 13.64 | 13.69 | 13.64 | 13.57 |
| Low-mode quiescent current (% of high mode) | at most 30 | 24.2 | 24.5 | 24.6 | 24.0 |
| DC power, high mode, no drive (mW) | at most 35 at tt | 31.8 |  |  |  |
| Whole circuit from power-up, gain step (dB) | 12.5 to 15.5 | 13.63 | 13.66 | 13.58 | 13.57 |
| Bias settled after a 1 us ramp (us) | at most 2 | 1.10 | 1.07 | 1.14 | 1.07 |
| Bias buffer output impedance, DC to 5 MHz, worse mode (ohm) | at most 10 | 4.35 | 4.84 | 2.49 | 3.53 |
| Bias buffer loop phase margin, worse mode (deg) | at least 45 | 70.5 | 68.6 | 64.6 | 73.5 |
| Input S11, worse mode (dB, stretch) | at most −10 at tt | −11.4 | not run | not run | not run |
| Least idle Vds − Vdsat of M1, high mode (V) | at least 0.26 at ss_hot and ss_cold (project row m1_margin) | 0.48 | 0.27 | 0.28 | 0.70 |
| Output P1dB, high mode (dBm), transistor sweep `make compress` | at least +5 (judged on the model, not built yet) | +9.5 | +7.0 | +8.2 | +10.5 |

The DC power at the other corners, which no row bounds, is 27.7, 26.7 and 36.7 mW at ss_hot, ss_cold and ff_cold. In the same run, the buffer's output impedance in low mode is 2.99, 3.24, 1.81 and 2.29 ohm and its phase margin in low mode 71.9, 70.5, 65.4 and 75.6 degrees. With IREF held at zero, BIAS ends at 0.040, 0.056, 0.000 and 0.017 V, well below a segment threshold, so the array draws no current without a reference. The idle bench also prints the cascode headroom: VDD − CASC is 0 V at every corner, and the least Vds − Vdsat of M2 is 0.98, 0.94, 1.07 and 1.03 V.

The step sits 0.29 to 0.41 dB under 13.98 dB and spreads by 0.12 dB over the four corners. The design failures document explains the offset. The compression row is judged on the model, which is not built yet, and stays pending with the transistor figures as its best figures.

### Cost of layout

The schematic figures come from `make schematic` and `make compress VIEW=schematic`, which simulate circuits/shred_array.sp in place of the extraction, with the same lumped source resistors and the same estimates for the undrawn connections. The extracted gain and step come from the sign-off run above, and the extracted P1dB from `make compress`.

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

![Compression in high mode](doc/compression.png)
![S-parameters at tt](doc/sparam.png)
![Drawn array](doc/shred_array.png)

The plots are made by `make plots` (generator `doc/plots.py`) from extracted runs, and the array picture by `make picture` (generator `doc/array_picture.py`).

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 2.45 GHz, 50 ohm, DC-blocked inside by a 9.8 pF MIM capacitor in series with the termination |
| RFOUT | output | into 50 ohm, DC-blocked inside |
| MODE | input | 1.8 V CMOS, 1 = high mode (five segments on) |
| IREF | input | 50 uA reference current sunk into the IP |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | return inductance to the board at most 0.2 nH; the benches carry 0.05 ohm and 0.05 nH |

Every RF testbench feeds VDD through 0.05 ohm and 0.5 nH and returns VSS through 0.05 ohm and 0.05 nH. The 50 pF decoupling at the coil's supply end keeps the supply bond resonance well below the band.

## Blocks

| Block | File | Contents |
|---|---|---|
| shred_array | `circuits/shred_array.sp`, drawn by `layout/shred_array.py` | five segments: M1 nfet_01v8 90/0.15 um (45 fingers), cascode M2 nfet_g5v0d10v5 300/0.5 um (30 fingers), gate switch M3 nfet_01v8 1/0.15 um; segment 1's switch is a dummy held off; each segment's M1 sources on their own pin S1 to S5 |
| shred_input | `circuits/shred_input.sp` | 50 ohm res_high_po termination behind 9.8 pF, 0.7 pF coupling, Rb1 20 kohm and Rb2 10 kohm per segment |
| shred_bias | `circuits/shred_bias.sp` | IREF mirrors, a 1/15 replica of one segment (single-finger devices with a matched source resistance) that sets VREF at 3.35 mA a segment, CASC held at VDD through 2 kohm with 20 pF |
| shred_fvf | `circuits/shred_fvf.sp` | bias line buffer, a folded flipped voltage follower: pfet_01v8_lvt follower with its well on VDD, pfet_01v8_lvt shunt, folding cascode, level shift from two 1/40 copies of the follower branch, a switch that grounds BIAS while VREF is absent; loop opened at the shunt gate (LOOPA, LOOPB) |
| shred_driver | `circuits/shred_driver.sp` | three inverters, SW = not MODE |
| shred_match | `circuits/shred_match.sp` | 2.7 nH coil of Q 10 (inductor, 416 ohm parallel loss, 0.3 ohm winding), 2 pF series MIM, 50 pF supply decoupling |
| shred_wires | `circuits/shred_wires.sp` | estimated capacitance of the undrawn connections between the array and its neighbours |
| shred_top | `circuits/shred_top.sp` | the blocks wired together, with the array's source resistance as lumped resistors; `shred_open` has the bias loop open for the stability bench |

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

## Mode controller layout

`python3 -m shred.flow` (`make flow`, and the bench flow in `signoff/shred.toml`) takes `rtl/shred_ctrl.sv` through the stock OpenROAD-flow-scripts flow for sky130hd in `$FLOW_HOME`, with the settings in `flow/config.mk` and the constraints in `flow/shred_ctrl.sdc`, to a routed GDS. Everything it writes stays in `build/flow`, or in the run folder when signoff runs it. Yosys reads the SystemVerilog with its own frontend, the flow's default; yosys-slang gives the same logic (equiv_induct). The controller maps to 11 flip-flops on a 70 × 70 um die with a 50 × 50 um core, wide enough for VDD and VSS straps of the stock power grid on metal 4 and metal 5. A run takes about a minute on three cores.

The flow repairs timing at the slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C) libraries together. The port delays count from the mean clock arrival at the registers (the sign-off tool's `sdc.tcl`), so the flow skips its own repair after clock tree synthesis and repairs in `flow/post_cts.tcl` once the constraints are read again against the built tree. The script then times the final database with the flow's extracted SPEF in one OpenROAD session for each corner, with 5 % early and late derates, and prints the worst slack over both corners and the detailed router's final violation count.

| Figure | slow | fast | printed |
|---|---|---|---|
| Setup slack, recovery included (ns) | 3.83 | 4.59 | 3.83 |
| Hold slack, removal included (ns) | 0.64 | 0.16 | 0.16 |
| Routing violations | | | 0 |

Both setup figures are the 5 ns bound on mode_req to the first synchroniser stage; the clocked paths keep more than 24 ns. The reset is released by a synchroniser outside the block, so its release has a clocked budget and meets recovery and removal; the flow's hold repair puts a delay cell on rst_n to meet removal. mode_req has the bound and no hold check.

## Testbenches

Each bench is a plain ngspice deck in `benches/`. The Python package `shred/` reads what a deck writes and prints the figures (FFT of settled windows for gain, scikit-rf for S-parameters).

| Bench | Analysis | Figures | CPU at tt, extracted |
|---|---|---|---|
| gain | transient, −25 dBm tone, high mode then low mode, two 49-cycle windows, FFT | gain_high_db, gain_low_db, step_db | 40 s |
| sparam | AC 2 to 3 GHz in both modes | s11_db, s21_high_db, s21_step_db | 1.4 s |
| idle | transient with no drive in each mode, operating point for headroom | p_dc_high_mw, iq_ratio_pct, headroom_m1_v; also casc_drop_v and headroom_m2_v | 6 s |
| bias | AC, Tian probe between LOOPA and LOOPB, Zout with the loop closed, both modes | zout_ohm, loop_pm_deg | 3.6 s |
| startup | transient, VDD and IREF ramp in 1 us, then the VDD ramp alone | settle_us, bias_no_iref_v | 9.8 s |
| system | transient from a supply ramp, MODE low, high, low, −10 dBm tone | step_db, gain_high_db | about 650 s |
| array | the gain bench in `signoff/shred_array.toml` | step_db | 40 s |
| compress | command, 15 input levels in high mode (make target only) | p1db_dbm, p1db_input_dbm, gain_small_db, m1_margin_p1db_v, m2_margin_p1db_v | about 20 s a level |
| flow | command, the mode controller through the digital flow to a routed GDS | setup_slack_ns, hold_slack_ns, route_violations | about 60 s wall time |

The CPU times are ngspice user time for one run of each deck as the sign-off tool writes it, on this project's machine. The extracted array lists every finger as its own device, which makes a transient about 20 times slower than on the schematic.

The idle and compress benches read Vds − Vdsat from sense copies of each segment's M1 and M2 (`benches/sense.sp`), placed in the testbench and not in the IP. Voltage-controlled sources copy the real devices' gate, drain, source and body voltages onto the copies and draw no current from the DUT. The copies therefore have the same operating point, and they can still be read when the extracted array has renumbered its devices, because they probe only the nets labelled in the array's top cell (G1 to G5, D1 to D5, S1 to S5, CASC, OUT and VSS). On the schematic, their Vdsat equals that of the real devices to rounding, in the operating point at every corner and in transient at tt and ss_hot. Under mismatch, each copy takes its own draw and differs from its device by about 1 mV. A net missing from the DUT leaves a floating node, and the run fails.

The compress bench takes the least Vds − Vdsat of each device over the settled 49-cycle window at every input level. The margin of each segment is interpolated linearly in input dBm between the two levels around the 1 dB point, with the same fraction as the power, and the least over the segments is printed.

## Tools

The project needs ngspice 45, Magic, netgen and KLayout, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every row. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

On a fresh machine, this draws the array and runs every bench once at typical:

    python3 -m pip install -r requirements.txt && make typical

and this passes the tests:

    python3 -m pip install -r requirements.txt && python3 -m pytest -q tests

`.ci/run` installs the packages, runs the tests, draws the array and runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. `make compress` runs the compression sweep at all four corners, `make schematic` the gain bench on the schematic at all four corners, `make mismatch` the gain bench over 200 mismatch samples at tt (writing the least, greatest and standard deviation of the step to `build/mismatch.txt`), and `make ground` the S-parameters against the VSS return inductance and the shared source resistance. CI runs none of them.

## Open items

`signoff/pending` lists what is not built or not met: the model of gain and compression with its rows, the mode controller with its bench and flow, and the faults that wait for those parts. The mode controller must drop ready on the same clock edge that takes a new request, and must hold ready low after reset for a count that covers the 2 us start-up limit.
