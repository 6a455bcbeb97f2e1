# SHRED

SHRED is a 2.45 GHz segmented transmit driver for a wireless microcontroller on SKY130. Five equal common-source segments share one input network, one gate bias line and one output node. Segment 1 is always on, and segments 2 to 5 are switched together by MODE. Every on segment runs at the same current density in both modes, so the gain step between high and low mode is set by the count of on segments, 20·log10(5) = 13.98 dB, and holds over process, supply and temperature without a trim.

The mode switch acts on the bias path only. Each gate is fed from RFIN by its own coupling capacitor and biased through two resistors in series, and the gate switch grounds their midpoint. An off gate therefore sits at 0 V DC but still floats at the carrier, so RFIN sees the same network in both modes. All cascodes stay biased in both modes, and their common gate (CASC) is held at VDD.

```
                          VDD
                           |
    shred_match: coil (Q 10) to VDD, series MIM and 6.25 ohm, damping arm to VSS, 250 pF
                           |
RFIN --+-- shred_input --G1..G5, B1..B5--> shred_array --OUT--> shred_match --+--> RFOUT
       |   50 ohm behind 9.8 pF, Cc and      ^      ^    ^   |                |
       |   60 ohm to each gate, Rb1, Rb2     |      SW   CASC S1..S5 -- source resistance -- VSS
       |                                     |      |    |                    | tap
IREF ----> shred_bias --VREF--> shred_fvf --BIAS    |    |                    v
                      --CASC------------------------+----+             shred_detect --DET--+
                      --IDET---------------------------------------------> ^    ^          |
mode_req, auto_en, tx_on --> shred_ctrl --MODE--> shred_driver --SW-+     MODE  EN          |
clk, rst_n                   ^    |  +--det_en-----------------------------------+          |
                             |    +--> ready                                                |
                             +--det---------------------------------------------------------+
```

The mode controller shred_ctrl synchronises an asynchronous mode request to a 32 MHz clock, drives MODE and raises ready once the output has settled in the requested mode. In auto mode the output power detector shred_detect chooses the mode instead: it compares the carrier at RFOUT with a threshold that MODE selects (P_up = −10 dBm in low mode, P_dn = −12 dBm in high mode), and shred_ctrl takes its output DET, debounced and only while a burst is on, as the request. The datasheet, `doc/datasheet.rst`, describes the IP for its users: operation, ports, operating conditions, electrical characteristics over the corners, auto mode, the controller's timing and the application notes.

## Results

Every block but the output match is drawn. Every transistor figure marked extracted comes from the whole circuit with all six drawn blocks as Magic extracts them (capacitance only), in the same run: the array, the input network and the mode driver one device a finger, and the bias block, the buffer and the detector with each device's fingers joined as in the schematic (Layout). The detector's rows come from the detector and shred_bias alone, driven at RFOUT from 25 ohm (the match and the load in parallel), and the whole circuit meets the detector in the auto run. The model's figures come from the Python model fitted in the same run to transistor sweeps on the extracted circuit. The run is `.ci/run` on a clean clone of commit c36d4d1 with an empty HOME, in which every configuration ended in SIGNOFF PASS and every planted fault made its row fail. The sign-off tool labels the rows "met on the schematic" because the output match and the wire estimates stay schematic netlists. The limits are the specification's, or the project's own where a row says so. Only a last line of SIGNOFF PASS is a sign-off.

| Figure | Limit | Source | Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| Power gain, high mode (dB) | at least 9 | extracted | gain | 11.17 | 9.51 | 11.46 | 12.48 |
| Power gain, low mode (dB) |  | extracted | gain | −2.14 | −3.86 | −1.90 | −0.73 |
| Gain step (dB) | 12.5 to 15.5 | extracted | gain | 13.31 | 13.37 | 13.35 | 13.21 |
| Gain step with mismatch, 12 samples, least to greatest (dB) | 12.5 to 15.5 | extracted | gain | 13.26 to 13.40 | 13.33 to 13.44 | 13.30 to 13.45 | 13.15 to 13.32 |
| Whole circuit with shred_ctrl, gain step (dB) | 12.5 to 15.5 | extracted | system | 13.31 | 13.35 | 13.37 | 13.21 |
| Whole circuit, gain step from the first low window (dB) |  | extracted | system | 13.30 | 13.34 | 13.36 | 13.20 |
| Low-mode quiescent current, detector on (% of high mode) | at most 30 | extracted | idle | 24.5 | 24.8 | 25.1 | 24.4 |
| DC power, high mode, no drive, detector on (mW) | at most 35 at tt | extracted | idle | 31.8 | 28.0 | 27.4 | 36.2 |
| Least idle Vds − Vdsat of M1, high mode (V) | at least 0.26 at ss_hot and ss_cold (project row m1_margin) | extracted | idle | 0.483 | 0.267 | 0.272 | 0.702 |
| Bias settled after a 1 us ramp (us) | at most 2 | extracted | startup | 1.11 | 1.07 | 1.15 | 1.07 |
| BIAS with IREF held at zero (mV) |  | extracted | startup | 0.02 | 0.10 | 0.00 | 0.00 |
| Bias buffer output impedance, DC to 5 MHz, worse mode (ohm) | at most 10 | extracted | bias | 4.86 | 5.45 | 2.89 | 3.85 |
| Bias buffer loop phase margin, worse mode (deg) | at least 45 | extracted | bias | 63.9 | 60.2 | 61.8 | 63.7 |
| Output settling after a mode change, worse edge (ns) | at most 250 (project row mode_settle) | extracted | mode | 150 | 115 | 167 | 124 |
| Output P1dB, high mode (dBm) | at least +5 | model | model | +7.36 | +5.62 | +6.38 | +8.07 |
| Average efficiency ratio, switching over high mode alone | at least 1.8 | model | model | 2.12 | 2.11 | 2.10 | 2.12 |
| Model against transistors, gain, high mode (dB) | at most 0.5 | model | model | 0.001 | 0.024 | 0.024 | 0.003 |
| Model against transistors, gain, low mode (dB) | at most 0.5 | model | model | 0.006 | 0.006 | 0.008 | 0.010 |
| IMD3 at 6 dB below compression (dBc, stretch) | at most −30 | model | model | −37.8 | −37.8 | −38.0 | −37.2 |
| Input S11, worse mode (dB, stretch) | at most −10 at tt | extracted | sparam | −10.7 |  |  |  |
| Input S11 at the other corners (dB, printed) |  | extracted | sparam |  | −10.3 | −10.8 | −10.0 |
| Least Edwards–Sinsky μ, 0.1 to 10 GHz, worse mode | at least 1 (project row stability_mu) | extracted | sparam | 1.013 | 1.013 | 1.013 | 1.013 |
| Least μ in the package, 0.1 to 10 GHz, both modes and both VDD bonds | at least 1 (project row stability_package_mu) | extracted | package | 1.013 | 1.013 | 1.013 | 1.013 |
| RF amplitude at RFOUT 500 ns after each mode edge, no drive, package (dBm) | at most −60 (project row ring_package_dbm) | extracted | ring | −184 | −185 | −184 | −182 |
| S21 step at 2.45 GHz in the package, bond further from 14 dB (dB) | 12.5 to 15.5 (project row step_package_db) | extracted | package | 12.86 | 13.00 | 12.83 | 12.87 |
| S21 step in the package, 0.5 nH VDD bond (dB) |  | extracted | package | 13.03 | 13.15 | 13.02 | 13.03 |
| S21 step in the package, 1.5 nH VDD bond (dB) |  | extracted | package | 12.86 | 13.00 | 12.83 | 12.87 |
| Output S22, worse mode (dB) |  | extracted | sparam | −13.7 | −13.3 | −13.6 | −13.8 |
| Reverse S12, worse mode (dB) |  | extracted | sparam | −37.1 | −37.0 | −37.9 | −36.4 |
| S21 high at 2.400 GHz (dB) |  | extracted | sparam | 11.29 | 9.56 | 11.62 | 12.52 |
| S21 high at 2.4835 GHz (dB) |  | extracted | sparam | 11.12 | 9.47 | 11.39 | 12.45 |
| S21 step at 2.400 GHz (dB) |  | extracted | sparam | 13.31 | 13.37 | 13.35 | 13.22 |
| S21 step at 2.4835 GHz (dB) |  | extracted | sparam | 13.31 | 13.37 | 13.35 | 13.21 |
| Least margin to the kit's voltage limits, +5 dBm into 50 ohm and 3 : 1 VSWR (V) | at least 0 (project row overdrive_margin_v) | extracted | overdrive | 0.666 | 0.657 | 0.571 | 0.735 |
| On-chip VDD peak in overdrive (V) |  | extracted | overdrive | 1.836 | 1.649 | 1.654 | 2.023 |
| Detector P_up, DET rises in low mode (dBm) | −12 to −8 (project row detect_up_dbm) | extracted | detect | −9.22 | −10.16 | −8.64 | −10.53 |
| P_up with mismatch, 12 samples (dBm) | −12 to −8 | extracted | detect | −9.37 to −8.75 | −10.38 to −9.57 |  |  |
| Detector P_dn, DET falls in high mode (dBm) | −14 to −10 (project row detect_down_dbm) | extracted | detect | −11.12 | −11.98 | −10.61 | −12.43 |
| P_dn with mismatch, 12 samples (dBm) | −14 to −10 | extracted | detect | −11.28 to −10.47 | −12.26 to −11.20 |  |  |
| Hysteresis P_up − P_dn (dB) | 1 to 3 (project row detect_hyst_db) | extracted | detect | 1.91 | 1.81 | 1.97 | 1.91 |
| Hysteresis with mismatch, 12 samples (dB) | 1 to 3 | extracted | detect | 1.72 to 2.00 | 1.62 to 1.94 |  |  |
| DET with no carrier, worse mode, every sample too | 0 (project row det_idle) | extracted | detect | 0 | 0 | 0 | 0 |
| Detector current, EN high (uA) |  | extracted | detect | 87.5 | 68.4 | 110.0 | 94.6 |
| Detector current, EN low (nA) |  | extracted | detect | 1.58 | 4.21 | 0.03 | 0.39 |
| DET after a step from 1 dB under to 1 dB over P_up (ns) |  | extracted | detect | 35 | 41 | 28 | 34 |
| DET after a step from 1 dB over to 1 dB under P_dn (ns) |  | extracted | detect | 47 | 81 | 61 | 37 |
| DET after a burst starts 2 dB over P_up (ns) |  | extracted | detect | 36 | 42 | 36 | 33 |
| DET after EN rises, carrier 2 dB over P_up (ns) |  | extracted | detect | 405 | 374 | 470 | 375 |
| Tap capacitance at RFOUT (fF) |  | extracted | detect | 748 | 720 | 769 | 742 |
| Auto run, MODE changes | exactly 2 (project row auto_function) | extracted | auto | 2 | 2 |  |  |
| Auto run, MODE after the later crossing (us) | at most 1 (project row auto_delay) | extracted | auto | 0.366 | 0.366 |  |  |
| Low-mode compression at P_up + 2 dB (dB) |  | model | model | 0.35 | 0.51 | 0.50 | 0.26 |
| Efficiency ratio, high mode from −14 dBm (P_dn at its row's lower limit) |  | model | model | 1.63 | 1.63 | 1.63 | 1.64 |
| Efficiency ratio, low mode up to −8 dBm (P_up at its row's upper limit) |  | model | model | 2.26 | 2.26 | 2.24 | 2.27 |

The auto run is simulated at tt and ss_hot in CI, and `make auto-corners` runs all four; its two other corners were not run on the drawn blocks. At tt and ss_hot MODE rose 0.366 us after the start of the burst over P_up and fell 0.366 us after the start of the burst under P_dn. The DC power at ss_hot, ss_cold and ff_cold is printed but not bounded, because the specification bounds it at tt only. In the whole-circuit run, ready first rises at 2.166 us, on the 66th clock edge after the release of reset, and then 312 ns after each mode change, at every corner. The buffer's phase margin is least in low mode, and its output impedance is highest in high mode.

The step sits 0.6 to 0.8 dB under 13.98 dB and spreads by 0.16 dB over the four corners, because in high mode the four extra gates load RFIN and the larger output swing reaches M1's drain through the cascode (design failures document). The high-mode gain at ss_hot, 9.51 dB against 9 dB, the model's P1dB at ss_hot, +5.62 dBm against +5 dBm, M1's idle margin at ss_hot, 0.267 V against 0.26 V, the step in the package at ss_cold, 12.83 dB against 12.5 dB, and the detector's thresholds at ss_cold, P_up 0.64 dB and P_dn 0.61 dB under the upper ends of their rows, are the rows with the least margin. The stability fix cost 1.3 dB of gain and 1.0 dB of P1dB at ss_hot (design failures document). The drawn detector reads both thresholds 0.3 to 0.6 dB higher than its schematic (design failures document), and its worst mismatch sample at tt puts P_dn 0.47 dB inside its row. The least stability factor, 1.013 at every corner with the benches' return and in the package, lies at 0.1 GHz, where the 50 ohm ports set it. The ring-down figures, −182 to −185 dBm, are the simulator's floor: no edge leaves a tone behind.

With the thresholds at the limits of their rows, the model's average efficiency ratio is 1.63 when high mode serves every level from −14 dBm up, under the 1.8 that the specification's row holds for a switch at −10 dBm, and 2.26 when low mode serves every level up to −8 dBm. With hysteresis, the levels between P_dn and P_up are served in the mode that the output came from, so the ratio in auto mode lies between two such figures for the thresholds as built. Both are printed and bound nothing.

![Model over the transistor points](doc/model.png)
![Gain step at each corner](doc/step.png)
![Bias buffer](doc/bias.png)
![S-parameters and stability at tt](doc/sparam.png)
![Auto run at tt](doc/auto.png)

The plots are made by `make plots` (generator `doc/plots.py`) from the run folders of the sign-off run above. The picture of the drawn blocks is under Layout.

## Set-up

On a fresh machine with the tools listed under Tools, this draws the blocks, joins the fingers of the extracted bias blocks and detector, builds the controller for d_cosim and runs every bench once at typical:

    python3 -m pip install -r requirements.txt && make typical

and this passes the tests:

    python3 -m pip install -r requirements.txt && python3 -m pytest -q tests

Only a last line of SIGNOFF PASS from `signoff run` is signed off.

## Drawn blocks

Each drawn block's configuration, `signoff/CELL.toml`, runs DRC in KLayout and Magic, LVS and extraction on the block alone and its one row on its extraction, with the other blocks as schematic. The locked rows come from the specification's limits files; the detector's rows are the project's own. All six ended in SIGNOFF PASS in the CI run above.

| Configuration | Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| shred_array | array_step (dB) | 12.5 to 15.5 | 13.32 | 13.38 | 13.37 | 13.23 |
| shred_input | input_step (dB) | 12.5 to 15.5 | 13.28 | 13.35 | 13.25 | 13.31 |
| shred_bias | bias_gain (dB) | at least 9 | 11.34 | 9.63 | 11.87 | 12.40 |
| shred_fvf | fvf_pm (deg) | at least 45 | 64.9 | 61.0 | 62.6 | 64.9 |
| shred_driver | driver_step (dB) | 12.5 to 15.5 | 13.30 | 13.37 | 13.28 | 13.33 |
| shred_detect | detect_up_dbm (dBm) | −12 to −8 | −9.20 | −10.12 | −8.63 | −10.51 |
| shred_detect | detect_down_dbm (dBm) | −14 to −10 | −11.08 | −11.93 | −10.57 | −12.42 |

## Crossed corners

The locked corners pair slow process with low supply and fast process with high supply. `make crossed` runs the idle, sparam, bias, startup, mode and model benches, which are the shortest benches of each analog block plus the stability factor, the mode change and the model, at ten crossings inside the specification's ranges (`benches/crossed.toml`): slow and cold at high supply, fast and hot at low supply, the NMOS and PMOS split corners, and the kit's passives taken against the transistors. `make crossed` now runs the package bench as well. The figures below come from `make crossed` on commit 5e562b7, the design of the sign-off run above, all six drawn blocks extracted, detector on in the idle bench.

| Crossing | Process | VDD (V) | °C | res, cap | S21 high (dB) | S21 step (dB) | S11 (dB) | Least μ | Least μ, package | Step, package (dB) | Iq low (%) | DC power (mW) | M1 margin (V) | Zout (ohm) | PM (deg) | Start-up (us) | BIAS, no IREF (mV) | Mode settle (ns) | P1dB, model (dBm) | Efficiency ratio | Model error high (dB) | Model error low (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | −40 | high | 12.05 | 13.37 | −10.9 | 1.013 | 1.013 | 12.83 | 24.9 | 34.9 | 0.577 | 2.83 | 62.3 | 1.15 | 0.0 | 168 | +8.09 | 2.11 | 0.005 | 0.018 |
| ss_cold_low_rc | ss | 1.62 | −40 | low | 11.28 | 13.37 | −10.3 | 1.014 | 1.014 | 13.03 | 25.3 | 27.3 | 0.272 | 2.75 | 60.7 | 1.07 | 0.0 | 116 | +6.83 | 2.10 | 0.034 | 0.006 |
| ss_hot_high_rc | ss | 1.62 | 85 | high | 9.70 | 13.33 | −10.8 | 1.013 | 1.013 | 12.80 | 24.6 | 28.0 | 0.267 | 5.72 | 63.6 | 1.16 | 0.1 | 164 | +5.09 | 2.12 | 0.019 | 0.006 |
| ff_hot_low | ff | 1.62 | 85 | low | 10.59 | 13.22 | −10.3 | 1.013 | 1.013 | 12.85 | 24.4 | 28.5 | 0.392 | 7.53 | 64.8 | 1.08 | 4.6 | 128 | +6.22 | 2.12 | 0.014 | 0.001 |
| ff_hot_low_high_rc | ff | 1.62 | 85 | high | 10.78 | 13.20 | −10.7 | 1.012 | 1.012 | 12.66 | 24.2 | 28.5 | 0.392 | 7.84 | 68.5 | 1.17 | 4.7 | 173 | +5.86 | 2.12 | 0.011 | 0.002 |
| ff_cold_high_rc | ff | 1.98 | −40 | high | 12.75 | 13.21 | −10.9 | 1.013 | 1.013 | 12.67 | 24.3 | 36.3 | 0.702 | 4.05 | 66.2 | 1.16 | 0.0 | 172 | +7.62 | 2.13 | 0.021 | 0.021 |
| sf_cold_low | sf | 1.62 | −40 | high | 11.93 | 13.29 | −10.9 | 1.013 | 1.013 | 12.80 | 24.6 | 26.7 | 0.435 | 4.21 | 68.0 | 1.16 | 0.0 | 170 | +6.80 | 2.11 | 0.004 | 0.014 |
| fs_hot_low | fs | 1.62 | 85 | low | 9.81 | 13.29 | −10.4 | 1.013 | 1.013 | 12.88 | 24.8 | 28.6 | 0.226 | 6.99 | 63.8 | 1.08 | 15.9 | 120 | +5.16 | 2.11 | 0.017 | 0.007 |
| sf_hot_high | sf | 1.98 | 85 | low | 10.82 | 13.31 | −10.3 | 1.013 | 1.013 | 12.97 | 24.1 | 36.4 | 0.735 | 6.28 | 62.6 | 1.08 | 0.0 | 123 | no fit | no fit | no fit | no fit |
| fs_cold_high | fs | 1.98 | −40 | high | 12.27 | 13.30 | −10.9 | 1.013 | 1.013 | 12.73 | 24.9 | 36.3 | 0.536 | 3.14 | 65.2 | 1.15 | 0.0 | 170 | +8.26 | 2.11 | 0.005 | 0.016 |

Every row of the specification whose limit applies at every corner holds at every crossing where it was measured, and so do the stability factor with the benches' return and in the package, and the step in the package. The model's P1dB is least at ss_hot_high_rc, +5.09 dBm, and at fs_hot_low, +5.16 dBm, against +5 dBm. At sf_hot_high the model bench gave no figures: its low-mode sweep compresses by 0.98 dB up to +1 dBm of input there, short of the 1 dB that its fit needs, so P1dB, the efficiency ratio and the model errors were not measured at that crossing; the miss stands in `signoff/pending` as crossed_model_fit. The rows bounded at tt only do not apply at the crossings: DC power exceeds 35 mW at the 1.98 V crossings, and `make crossed` reports p_dc_high as missed there. M1's idle margin at fs_hot_low, 0.226 V, is under the 0.26 V of the project row m1_margin, which holds at ss_hot and ss_cold. Before the bias buffer was mended, its output impedance was 13.3, 13.6 and 16.2 ohm at ff_hot_low, ff_hot_low_high_rc and fs_hot_low, and BIAS rose to 0.84, 0.98 and 1.21 V there without IREF (design failures document).

The controller was also timed at crossed libraries with the flow's timing script, the library swapped and the same 5 % derates, on the routed database of a flow run whose settle count was 8 instead of 10 (the same registers): worst setup slack 3.69 ns at ss, −40 °C, 1.60 V, and worst hold slack 0.23 ns at ff, 100 °C, 1.65 V. These runs were made on the earlier controller without auto mode, are not part of any make target and were not repeated.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 2.45 GHz, 50 ohm, DC-blocked inside by a 9.8 pF MIM capacitor in series with the termination |
| RFOUT | output | into 50 ohm, DC-blocked inside |
| MODE | input | 1.8 V CMOS, 1 = high mode (five segments on), driven by shred_ctrl |
| EN | input | 1.8 V CMOS, 1 = detector on, driven by det_en of shred_ctrl |
| DET | output | 1.8 V CMOS, 1 = RFOUT above the threshold of the present mode, read by det of shred_ctrl |
| IREF | input | 50 uA reference current sunk into the IP, 45 to 55 uA (see IREF range) |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | return to the board; unconditionally stable with 0.25 nH and 0.05 ohm (several downbonds to an exposed pad), judged by the package rows; the other benches carry 0.05 ohm and 0.05 nH |
| clk | input (shred_ctrl) | 32 MHz |
| rst_n | input (shred_ctrl) | asynchronous reset, active low |
| mode_req | input (shred_ctrl) | asynchronous mode request, 1 = high mode |
| ready | output (shred_ctrl) | high when MODE equals the request and the output has settled |
| auto_en | input (shred_ctrl) | asynchronous, 1 = auto mode, in which DET chooses the mode and mode_req is ignored |
| tx_on | input (shred_ctrl) | asynchronous, high while a burst is on; det is sampled only then |

Every RF testbench but two feeds VDD through 0.05 ohm and 0.5 nH and returns VSS through 0.05 ohm and 0.05 nH. The package and ring benches take a package one can buy: VSS through 0.25 nH and 0.05 ohm, VDD through 0.05 ohm and 0.5 nH or 1.5 nH, and both 50 ohm ports referenced to the board's ground. The 250 pF decoupling at the coil's supply end puts the supply bond resonance at 0.45 GHz with 0.5 nH and 0.26 GHz with 1.5 nH.

## Blocks

Every block but the output match and the wire estimates is drawn by its own klayout.db script in `layout/`, which share the drawing primitives of `layout/draw.py` (boxes, cut arrays, via stacks, labels, transistor fingers, the MIM capacitor and the res_high_po resistor).

| Block | Schematic, layout | Contents |
|---|---|---|
| shred_array | `circuits/shred_array.sp`, `layout/shred_array.py` | five segments: M1 nfet_01v8 90/0.15 um (45 fingers), cascode M2 nfet_g5v0d10v5 300/0.5 um (30 fingers), gate switch M3 nfet_01v8 1/0.15 um; segment 1's switch is a dummy held off; each segment's M1 sources on their own pin S1 to S5 |
| shred_input | `circuits/shred_input.sp`, `layout/shred_input.py` | 50 ohm res_high_po termination in series with a 9.8 pF DC block to VSS, and per segment 0.7 pF coupling, a 60 ohm res_high_po gate resistor, Rb1 20 kohm and Rb2 10 kohm |
| shred_bias | `circuits/shred_bias.sp`, `layout/shred_bias.py` | IREF mirrors (4 um NMOS and 2 um PMOS devices, because IDET sets the detector's thresholds), a 1/15 replica of one segment (single-finger devices) that sets VREF at 3.35 mA a segment, the 25 uA IDET output for the detector, CASC held at VDD through 2 kohm with 20 pF; the replica's sources leave on SR |
| shred_fvf | `circuits/shred_fvf.sp`, `layout/shred_fvf.py` | bias line buffer, a folded flipped voltage follower: pfet_01v8_lvt follower and level-shift copies with their wells on VDD, 0.5 um pfet_01v8_lvt shunt, folding cascode, 0.2 pF compensation with a 2.2 kohm zero resistor, and a detector that grounds BIAS while VREF is absent; loop opened at the shunt gate (LOOPA, LOOPB) |
| shred_driver | `circuits/shred_driver.sp`, `layout/shred_driver.py` | three inverters, SW = not MODE |
| shred_detect | `circuits/shred_detect.sp`, `layout/shred_detect.py` | output power detector: 4 pF tap from RFOUT to a thick-oxide sensing device 160/2 um, reference pair 80/2 um each at ±ΔV from a ten-unit res_high_po string fed by IDET, taps chosen by MODE through lvt transmission gates, lvt PMOS mirror with 65 kohm between its sides, lvt differential pair and the output gate to DET; EN low parks it |
| shred_match | `circuits/shred_match.sp` | 2.35 nH coil of Q 10 (inductor, 362 ohm parallel loss, 0.3 ohm winding), 2.5 pF series MIM with 6.25 ohm in series (24 res_high_po units), a damping arm of 0.73 pF and 25 ohm (six units) from RFOUT to VSS, 50 + 200 pF supply decoupling; not drawn, because the kit has no spiral of this value |
| shred_wires | `circuits/shred_wires.sp` | estimated capacitance of the undrawn connections between the drawn blocks |
| shred_top | `circuits/shred_top.sp` | the blocks wired together, with the array's and the replica's source resistance as lumped resistors; `shred_open` has the bias loop open for the stability bench |
| shred_ctrl | `rtl/shred_ctrl.sv` | mode controller: two-flop synchronisers on mode_req, auto_en, tx_on and det, mode register, a 7-bit count that holds ready low for 66 cycles after reset and 10 cycles after each mode change, the det debounce and the hold counts of auto mode |

## Layout

`make gds` runs every `layout/shred_*.py` and writes `build/gds/CELL.gds` (never committed). Each block has a substrate tap ring on VSS, and every PMOS well has its n-tap on VDD. Every port is a pin on metal in the block's top cell, and the inner nets that a bench reads are labelled on metal too: the M1 drains D1 to D5 of the array, and SG, SD and RD of the detector, which the overdrive bench probes and whose RD − SD steers the detector bench's threshold searches.

| Block | Size (um) | Matching drawn |
|---|---|---|
| shred_array | 145.7 × 30.0 | segments in one row in the order 2, 4, 1, 5, 3, so segment 1 sits at the centroid, each in the same orientation with the same routing; two dummy fingers on VSS at each end of both rows; a tap row between the M1 and M2 rows |
| shred_input | 192.9 × 128.1 | the five Cc in one row at the array's segment pitch and order, with a dummy Cc at each end, each with the same strap to its G pin and the same tab to the RFIN bus; Rb1 and Rb2 alike, vertical, with level heads; the three termination resistors side by side between two dummies |
| shred_bias | 119.2 × 157.5 | the replica drawn as the array's fingers (2/0.15 and 10/0.5 um, same orientation and strips, two dummy fingers at each end); the NMOS mirror in one row of 4/4 um fingers, drains in the order A B A A B A; the PMOS mirror in two rows of 5/2 um fingers in one well, with the 40 um devices at the centres and ends of a symmetric pattern |
| shred_fvf | 79.7 × 83.3 | the follower and its two level-shift copies from one 5/0.35 um finger, the copies common-centroid inside the follower's two rows; the sinks in 2.5/0.5 um fingers and the pull-ups in 2.5/1 um fingers, each group in two mirrored rows with dummies at the ends; LOOPA and LOOPB on separate pins |
| shred_driver | 7.4 × 8.2 | none |
| shred_detect | 177.4 × 107.9 | the sensing device and the reference pair in one row of 2 um thick-oxide units, A S B S A S B S ... and its mirror image, so all three share one centroid; the ten string units in one row with a dummy at each end; the eight tap capacitors and the string's decoupling as nine equal 16 um units in one row; the PMOS mirror interdigitated by unit |

`make picture` draws `doc/layout.png` from the GDS files (generator `doc/layout_picture.py`).

![Drawn blocks](doc/layout.png)

Extraction is capacitance only, so source resistance is computed from the drawn geometry and the kit's extraction values (licon on n diffusion 185 ohm, mcon 9.3 ohm, via 4.5 ohm, via2 3.41 ohm, metal 1 and 2 0.125 ohm/sq, metal 3 and 4 0.047 ohm/sq) and held in shred_top as lumped resistors.

| Path | Resistance (ohm) | Source |
|---|---|---|
| One segment, source fingers to its pin Sk | 1.60 | drawn: 138 diffusion contacts at 185 ohm give 1.34 |
| Joining bus, per segment pitch, added to the outer segments | 0.063 | undrawn, taken as 20 um of metal 4 |
| Shared, from segment 1's pin to the VSS pad (r_shared) | 0.07 | undrawn, 30 um more of the same bus |
| Replica, source fingers to SR (r_replica) | 17.47 | drawn: two strips of six contacts give 15.42 |

The replica's three fingers share two source strips, so it carries 17.47 ohm where a 1/15 copy of a segment would carry 24 ohm. Its source drop is then 1.5 mV under a segment's, which leaves each segment about 1 % under its intended current. Its ground meets the segments' at their common source.

Magic lists every transistor finger as its own device. The sign-off configurations of the drawn blocks simulate that netlist. The whole-circuit configuration simulates it for the array and the input network and driver, but for shred_bias, shred_fvf and shred_detect it takes Magic's netlist with each device's fingers joined into the schematic's multi-finger device (`make joined`, `python3 -m shred.fingers`), which keeps every extracted capacitor and each device's drawn width and junctions. With one device a finger the three blocks hold 643 transistors, against 72 joined, and a gain run at tt took 246 s against 120 s. The replica keeps its single fingers, as the array does. The two forms do not simulate alike, and the Results section gives both at tt.

The planted layout fault `tests/faults/array_source_strips_short.patch` stops the metal over the M1 sources at the diffusion, so no source reaches its pin. LVS in `signoff/shred_array.toml` catches it.

## Mode controller

`rtl/shred_ctrl.sv` is synthesisable SystemVerilog. mode_req passes through a two-flop synchroniser. On the clock edge at which the synchronised request differs from MODE, MODE takes the request and ready falls, so a request is complete when MODE equals the request and ready is high. ready rises again 10 edges (312 ns) later, against at most 162 ns for the output to settle within 0.05 dB after a mode change on the extracted core (mode bench). After reset is released, ready stays low until the 66th clock edge, 2.03 to 2.06 us later depending on the phase of the release, which covers the 2 us start-up limit of the bias when reset is released no earlier than the start of the supply ramp. A change during the start-up count keeps the longer wait, and the edge that takes it does not count, so each such change delays ready by one edge. Reset is asynchronous and active low, and leaves MODE, ready and det_en low.

In auto mode (auto_en high) the request is the detector's DET instead of mode_req. auto_en, tx_on and det each pass their own two-flop synchroniser, and det_en, which enables the detector, is the synchronised auto_en.

| Rule | Behaviour |
|---|---|
| Request | synchronised mode_req with auto_en low; the debounced det with auto_en high, when mode_req is ignored |
| Debounce | det counts only after 4 equal samples in a row (125 ns) |
| Sampling | only while tx_on is high, ready is high and no hold count runs |
| Hold after tx_on rises | 4 cycles (125 ns), against 42 ns for DET to settle on a burst (detect bench, burst_ns, ss_hot, drawn detector) |
| Hold after auto_en rises | 16 cycles (500 ns), against 470 ns for the detector to enable with the carrier 2 dB over P_up (detect bench, enable_ns, ss_cold, drawn detector). Near P_dn in high mode the enable takes longer than the hold. |
| Debounce cleared by | a mode change, tx_on rising, auto_en rising |
| Between bursts | the mode holds, because det is not sampled while tx_on is low |
| auto_en rising | asks for no change: in manual mode the debounced value follows the request |
| auto_en falling | mode_req is the request again, and a difference is an ordinary change |

With auto_en low the controller's outputs equal those of the manual-only controller cycle for cycle. In a steady burst, a change of det reaches MODE on the 7th clock edge after it, at most 219 ns later.

`tests/logic/shred_ctrl_tb.sv` runs the controller against a cycle model written apart from the RTL, for 40,004 cycles of a 31.25 ns clock from a fixed seed. Requests, det, tx_on and auto_en change at random phases away from the clock edges, back to back, during the settle, hold and start-up counts and as short pulses, and reset is asserted at random phases in the middle of sequences, in manual and in auto. The bench compares the outputs on every falling edge, counts an unknown output as an error, and also fails if any of its cases occurs fewer than 10 times: changes in start-up, in settle and while ready, ready rising, resets, auto changes, det pulses shorter than the debounce, det changing during a settle count, gaps held in high mode, tx_on rising during a pending debounce, resets in auto, and auto_en rising and falling in each mode. `tests/logic/shred_ctrl_reset.sv` starts with every input unknown and counts every sample at which mode, ready or det_en is unknown, in reset without a clock, in reset with the clock running and after release. `python3 -m shred.logic` runs both in Icarus and prints errors and reset_unknowns.

`python3 -m shred.flow` (`make flow`, and the bench flow in `signoff/shred.toml`) takes the controller through the stock OpenROAD-flow-scripts flow for sky130hd in `$FLOW_HOME`, with the settings in `flow/config.mk` and the constraints in `flow/shred_ctrl.sdc`, to a routed GDS. Everything it writes stays in `build/flow`, or in the run folder when signoff runs it. Yosys reads the SystemVerilog with its own frontend. The controller maps to 28 flip-flops on a 70 × 70 um die with a 50 × 50 um core, wide enough for VDD and VSS straps of the stock power grid on metal 4 and metal 5.

The flow repairs timing at the slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C) libraries together. The port delays count from the mean clock arrival at the registers (the sign-off tool's `sdc.tcl`), so the flow skips its own repair after clock tree synthesis and repairs in `flow/post_cts.tcl` once the constraints are read again against the built tree. The script then times the final database with the flow's extracted SPEF in one OpenROAD session for each corner, with 5 % early and late derates, and prints the worst slack over both corners and the detailed router's final violation count. The reset is released by a synchroniser outside the block, so its release has a clocked budget and is timed by recovery and removal checks. mode_req, auto_en, tx_on and det each have a 5 ns bound to the first synchroniser stage and no hold check.

| Figure | slow | fast | printed |
|---|---|---|---|
| Setup slack, recovery included (ns) | 3.76 | 4.56 | 3.76 |
| Hold slack, removal included (ns) | 0.47 | 0.17 | 0.17 |
| Routing violations | | | 0 |

These come from the flow bench of the sign-off run above. Both setup figures are the 5 ns bound on an asynchronous input to its first synchroniser stage, and the clocked paths keep more than 24 ns. The flow's hold repair puts a delay cell on rst_n to meet removal at the fast corner. A flow run takes about a minute.

## Testbenches

Each bench is a plain ngspice deck in `benches/`. The Python package `shred/` reads what a deck writes and prints the figures (FFT of settled windows for gain, scikit-rf for S-parameters).

| Bench | Analysis | Figures |
|---|---|---|
| gain | two transients in one session, each from its own mode's operating point with MODE held, −25 dBm tone, 10 ns at 25 points a carrier cycle, a 12-cycle window from 5 ns, FFT | gain_high_db, gain_low_db, step_db |
| sparam | AC 0.1 to 10 GHz in both modes, each port driven in turn, 397 points | s11_db, s21_high_db, s21_step_db, stability_mu (least Edwards–Sinsky factor, worse mode), s22_db, s12_db, S21 high and the step at 2.400 and 2.4835 GHz |
| package | the same AC runs in the package, for each VDD bond (0.5 and 1.5 nH) and each mode from its own operating point | stability_mu (least over both modes and bonds, 0.1 to 10 GHz) and its frequency, step_db (the bond whose step lies further from 14 dB), and for each bond and mode μ, S21 and the step |
| ring | transient in the package with no drive and both ports in 50 ohm, MODE falls at 10 ns and rises at 520 ns, steps of at most 50 ps to 1025.5 ns, once for each VDD bond | ring_dbm (worst of both edges and bonds) and each: half the peak-to-peak of RFOUT in the 5 ns from 500 ns after each edge, a fitted line taken off, as a tone's power into 50 ohm |
| idle | transient with no drive in each mode, operating point for headroom | p_dc_high_mw, iq_ratio_pct, headroom_m1_v; also casc_drop_v and headroom_m2_v |
| bias | AC, Tian probe between LOOPA and LOOPB, Zout with the loop closed, both modes | zout_ohm, loop_pm_deg |
| startup | transient, VDD and IREF ramp in 1 us, then the VDD ramp alone | settle_us, bias_no_iref_v |
| mode | transient, −25 dBm tone, MODE falls at 10 ns and rises at 210 ns, 25 points a carrier cycle, amplitude of every carrier period | settle_ns, settle_fall_ns, settle_rise_ns |
| system | transient from a supply ramp with shred_ctrl in d_cosim (Icarus), requests low, high, low, a −10 dBm tone from 25 ns before each expected completion to 25 ns after it, 49-cycle windows from each completion | step_db, gain_high_db, gain_low_db, gain_low_first_db, ready_*_us |
| model | command, six levels in each mode and one held-out level in each, 22 ns transients at 25 points a carrier cycle, a 12-cycle window centred at 19.5 ns, fit and evaluation | p1db_dbm, eff_ratio, gain_error_high_db, gain_error_low_db, imd3_dbc, the fitted parameters, compression_low_up_db (low mode at P_up + 2 dB), eff_ratio_auto_early and eff_ratio_auto_late (mode boundary at −14 and −8 dBm) |
| overdrive | transient, high mode, +5 dBm available, RFOUT into 50 ohm and into 3 : 1 VSWR at 0, 90, 180 and 270 degrees, 4 carrier cycles after 30 ns each, 25 points a carrier cycle | overdrive_margin_v (least over every load, device and terminal pair), the least for each load, vdd_peak_v |
| detect | command, one ngspice session on shred_detect and shred_bias with RFOUT driven from 25 ohm: no carrier in each mode and with EN low, a search of each threshold on a 256-point grid over 8 dB with 90 ns probes (two bisection steps, then probes steered by RD − SD towards the grid cell that bisection ends on), steps from 1 dB under to 1 dB over each threshold, a burst start and the enable, each stopped once DET crosses half | up_dbm, down_dbm, hyst_db, det_idle, idd_on_ua, idd_off_ua, rise_ns, fall_ns, burst_ns, enable_ns, enable_idle_ns, tap_ff |
| auto | command, two runs at once, each a calibration tone in its mode with the detector on and then the whole circuit with shred_ctrl in d_cosim: the up run in auto from reset with a burst 2 dB over P_up in low mode, the down run in manual high mode, auto from 1.5 us and a burst 2 dB under P_dn | changes (both runs), delay_up_us, delay_down_us, delay_us, the burst levels at RFOUT |
| gain in each drawn block's configuration | the gain bench (`benches/gain.inc`) around the drawn block, every other block schematic: `benches/array.sp`, `input_gain.sp`, `bias_gain.sp`, `driver_gain.sp` | step_db, gain_high_db |
| bias in `signoff/shred_fvf.toml` | the bias bench (`benches/bias.inc`) around the drawn buffer, `benches/fvf_bias.sp` | loop_pm_deg, zout_ohm |
| detect in `signoff/shred_detect.toml` | the detect bench on the drawn detector, one device a finger, with shred_bias schematic (`--include`) | up_dbm, down_dbm |
| compress | command, 15 input levels in high mode (make target only) | p1db_dbm, p1db_input_dbm, gain_small_db, m1_margin_p1db_v, m2_margin_p1db_v |
| logic | command, Icarus: self-checking bench around a cycle model, and a reset test | errors, reset_unknowns |
| flow | command, the mode controller through the digital flow to a routed GDS | setup_slack_ns, hold_slack_ns, route_violations |

### Sign-off run time

Each bench simulates only what it judges, and every configuration solves with KLU. The changes, with each bench's figures before and after at the corners named, from `signoff sim signoff/shred.toml BENCH --corner C --samples 0` before and after each change on the extracted blocks:

| Bench | Change | Figures before → after | One run before → after |
|---|---|---|---|
| every bench | KLU in place of ngspice's default sparse solver (`[spice] options`) | the same to the last printed digit in the mode, sparam, idle, bias, startup and gain benches at tt, waveforms within 1 nV | mode at tt 508 → 288 s of wall time under the same load; auto 28.1 → 25.5 min of CPU |
| gain | two 10 ns runs in one session, each from its own mode's operating point with MODE held, 25 points a cycle, a 12-cycle window from 5 ns; was one 120 ns run at 32 points a cycle, MODE falling at 30 ns, 49-cycle windows from 10 and 100 ns | step_db 13.5501 → 13.5384, 13.5906 → 13.5830, 13.6007 → 13.5856, 13.4468 → 13.4556 dB at tt, ss_hot, ss_cold, ff_cold; gain_high_db within 0.012 dB and gain_low_db within 0.008 dB; the first two mismatch samples at tt within 0.014 dB; the block configurations' step within 0.021 dB (design failures document: the old low window was not settled) | 155 → 36 s of ngspice time at tt with 25-cycle windows and 15.3 ns runs, without KLU; 16.5 s with KLU and 12-cycle windows, which moved every figure by at most 0.0013 dB at the four corners |
| mode | 25 points a carrier cycle | settle_ns 149.39 → 149.39 ns at tt, 114.69 → 114.69 ns at ss_hot; settle_fall_ns 31.02 → 31.02 and 31.43 → 29.39 ns | 25,100 points a run in place of 32,300 |
| overdrive | 25 points a carrier cycle | overdrive_margin_v 0.6381 → 0.6376 V at tt, 0.6350 → 0.6353 V at ss_hot; vdd_peak_v within 0.3 mV | 0.78 of the points |
| model | 22 ns runs at 25 points a cycle and a 12-cycle window centred at 19.5 ns, where the old 49-cycle window from 9.5 ns was centred; was 30 ns at 32 points | p1db_dbm 8.7212 → 8.7056 and 6.6540 → 6.6486 dBm at tt and ss_hot; imd3_dbc −38.186 → −38.169 and −37.952 → −37.950; eff_ratio within 0.0005; model errors within 0.003 dB; the printed low-mode saturation level psat_low_dbm, extrapolated far above the fitted points, moved 0.088 dB at ss_hot and bounds nothing | 589 → 359 s of CPU a corner |
| system | the tone only from 25 ns before each expected completion to 25 ns after it, with a check of the tone and of the output's settling in each window; was a tone from 2 us to the end | step_db 13.5587 → 13.5543 dB at tt, 13.5718 → 13.5700 dB at ss_hot; every gain within 0.01 dB; ready times within 7 ps | 1368 → 383 s of CPU at tt with the tone from 40 ns before, 188 s of wall time with KLU and 25 ns |
| detect | threshold searches steered by RD − SD to the grid cell that bisection ends on; the step, burst and enable runs stop at DET's crossing | thresholds and hysteresis unchanged to the last digit at tt and ss_hot in both configurations, and within the 0.01 dB printed before at ss_cold and ff_cold in the whole circuit's; fall_ns within 0.48 ns; the other figures unchanged | 140 → 87 s of CPU at tt (joined detector), 477 → 297 s (one device a finger) |
| auto | one run for each threshold crossing, the two at once; was one run with two bursts | changes 2 → 2, delay_up_us 0.366 → 0.366, delay_down_us 0.347 → 0.366 at tt (the burst now starts at another phase of the clock); burst levels within 0.01 dB | at tt, 28.1 min of CPU and 16.8 min of wall time run alone, 25.5 and 15.6 min with KLU; the single run took 25.8 min of wall time in CI |

`.ci/run` prints, after the verdicts, the sum of the runs' times for each bench, rows and faults apart, read from the sign-off tool's run folders (`python3 -m shred.runtime`), and its own wall time. A run's time is its wall time from the tool's command file to its last log, under the load of the whole sign-off run, which starts more runs than the machine has cores, so the sums move with the load by 10 to 20 % from run to run. Before is the CI run on a clean clone of commit 1bd34ea, in which the system runs passed the tool's 30-minute time-out (their sum is cut there) and `.ci/run` took 80 min. After is the CI run of commit 66621b1, which took 32 min on 8 cores.

| Configuration | Bench | Runs | Rows before (s) | Rows after (s) | Faults before (s) | Faults after (s) |
|---|---|---|---|---|---|---|
| shred | auto | 2 | 3052 | 2188 |  |  |
| shred | bias | 4 | 130 | 95 |  |  |
| shred | detect | 32 | 3801 | 3560 | 510 | 325 |
| shred | flow | 1 | 175 | 148 |  |  |
| shred | gain | 52 | 9526 | 1374 |  |  |
| shred | idle | 8 | 84 | 63 | 70 | 52 |
| shred | logic | 2 | 2 | 3 | 1 | 2 |
| shred | mode | 4 | 2396 | 1627 |  |  |
| shred | model | 8 | 1810 | 1005 | 1310 | 466 |
| shred | overdrive | 4 | 978 | 655 |  |  |
| shred | sparam | 4 | 74 | 62 |  |  |
| shred | startup | 4 | 164 | 128 |  |  |
| shred | system | 4 | 1810 | 1306 |  |  |
| shred_array | array | 4 | 924 | 121 |  |  |
| shred_bias | gain | 4 | 368 | 62 |  |  |
| shred_detect | detect | 4 | 2638 | 2031 |  |  |
| shred_driver | gain | 4 | 172 | 25 |  |  |
| shred_fvf | bias | 4 | 143 | 61 |  |  |
| shred_input | gain | 4 | 182 | 40 |  |  |
| all | | | 7.90 h | 4.04 h | 0.53 h | 0.23 h |

The sum is 4.28 h against the aim of 4 h, and the wall time 32 min against 30. Two later CI runs on clean clones, with the same benches, summed 5.08 h (c597aa0: rows 4.83 h, faults 0.25 h) in 37 min, every bench 10 to 35 % longer under that run's load, and 4.45 h (5163ae6: rows 4.22 h, faults 0.23 h) in 32 min. The longest single run is the auto bench's up run, 15.6 min alone at tt, which starts about 9 min into the sign-off run; with the faults after the rows it sets the wall time. The detector's runs in both configurations are the largest part of the sum (1.6 h).

The package rows added two benches. In the CI run on a clean clone of commit c36d4d1, which took 31 min on 8 cores and summed 4.27 h (rows 4.01 h, faults 0.26 h), the package bench took 166 s for its 8 runs and 92 s for the planted fault's, and the ring bench 1898 s for its 4 runs, 0.60 h in all, most of it the ring bench's 1 us transients at 50 ps steps. The other benches summed 3.67 h, against 4.45 h in the run of 5163ae6 with the same benches; the difference is the load of each run (the detector's runs alone took 2058 s against 3466 s), not a change of bench. The first CI run of the package rows, on commit 5e562b7, ran beside `make crossed` on the same machine and summed 6.97 h in 55 min; its auto runs failed (design failures document, Auto bench in a folder with capitals). A further CI run on a clean clone of commit fd6b5de, whose design and benches are those of c36d4d1 (it changed only this file, the datasheet, the plots and the pending list), printed the same figures and SIGNOFF PASS in every configuration, but took 52 min and summed 6.45 h (rows 5.89 h, faults 0.57 h): with nothing else running on the machine, which reported an Intel Xeon at 2.00 GHz, every bench took 1.3 to 2.3 times as long as in the run of c36d4d1 (ring 2726 s, package 212 s and 182 s, auto 2980 s, the detector's runs 3464 s).

On the present machine, which reports an 8-core AMD EPYC, the same benches ran in the clean-clone CI runs of 7430867, a33d2d2 and c797035 in 7, 7 and 8 min of wall time, summing 0.94, 0.89 and 0.96 h (c797035: rows 0.86 h, faults 0.10 h), with the same figures and SIGNOFF PASS in every configuration. In the run of c797035 the longest single run was the auto bench at tt, 182 s, then the auto bench at ss_hot, 177 s, and the drawn detector's bench at ss_cold, 135 s, read from the run folders as `python3 -m shred.runtime` reads them. That meets the aim of 30 min, the 3 h of summed runs and the 8 min for one run that keep CI inside its limit on a 2-core machine, so ci_time is no longer in `signoff/pending`. On the 2.00 GHz Xeon of the fd6b5de run the same benches would not: 52 min and 6.45 h.

The idle and compress benches read Vds − Vdsat from sense copies of each segment's M1 and M2 (`benches/sense.sp`), placed in the testbench and not in the IP. Voltage-controlled sources copy the real devices' gate, drain, source and body voltages onto the copies and draw no current from the DUT. The copies therefore have the same operating point, and they can still be read when the extracted array has renumbered its devices, because they probe only the nets labelled in the array's top cell (G1 to G5, D1 to D5, S1 to S5, CASC, OUT and VSS). On the schematic, their Vdsat equals that of the real devices to rounding, in the operating point at every corner and in transient at tt and ss_hot. Under mismatch, each copy takes its own draw and differs from its device by about 1 mV. A net missing from the DUT leaves a floating node, and the run fails.

The compress bench takes the least Vds − Vdsat of each device over the settled 49-cycle window at every input level. The margin of each segment is interpolated linearly in input dBm between the two levels around the 1 dB point, with the same fraction as the power, and the least over the segments is printed.

The system bench clocks shred_ctrl at 32 MHz with 1 ns edges through 100 ohm, releases rst_n at 113 ns and changes mode_req at 2.206 and 2.637 us, each through 1 kohm. The bridges into the controller switch at 0.9 V, and its outputs drive MODE through 1 kohm with 0.2 ns edges. The measurement windows start where ready rises with MODE equal to the request, and the bench fails unless it finds completions in the order low, high, low, each holding through its 49 carrier cycles. The deck computes each completion from the clock (ready rises on the 66th edge after the release of reset, and 10 edges after each mode change, which the controller takes on the third edge after its request) and turns the tone on 25 ns before it and off 25 ns after it, on whole carrier periods, so the mode changes happen with no drive, in the state the controller leaves the circuit. The post script fails unless the source runs at its full peak from 25 ns before each window to its end and the output's first and last 12 periods in the window agree within 0.01 dB, so a completion that moved by one clock edge fails the bench. The run takes steps of at most 1 ns with trtol=1, so the steps shrink only while the tone runs.

The mode bench takes the amplitude of the output tone in every carrier period after each mode edge and reports the time after which it stays within 0.05 dB of its mean over the last 20 ns before the next edge.

The detect bench searches each threshold on a grid of 256 points over 8 dB (0.031 dB a step). The first two probes halve the range, and each later probe goes to the grid point where a straight line through two earlier probes, in RD − SD against linear power, predicts the comparator trips; two guided probes in a row that do not halve the bracket give way to a bisection step. The search ends on the grid step where bisection would end, with both its ends probed, so the thresholds are those of the 8-step bisection it replaced. The step, burst and enable runs stop at DET's first crossing of half, the only point they read, and the detector's RD and SD must stay labelled nets. The bench takes each probe's power from the fundamental at RFOUT over its last 40 carrier cycles, and DET's state from its time average over the last 2 ns. A threshold is the midpoint between the highest probe with DET low and the lowest with DET high, and the bench fails if the probes are not monotone in power, if the bracket is wider than 0.05 dB or if the threshold lies outside the search. Each probe starts from the operating point with no carrier, so a threshold reads high wherever the comparison has not settled in 90 ns. The step tests settle within 36 ns at every corner.

The auto bench makes one run for each threshold crossing, and the two run at once. The up run is in auto from reset, and its burst starts at 2.3 us, after ready, with RFOUT 2 dB over P_up in low mode. The down run starts in manual with mode_req high, so MODE is high from reset, raises auto_en at 1.5 us and holds high mode in auto with no carrier until its burst starts at 2.3 us with RFOUT 2 dB under P_dn; a controller that sampled DET between bursts would fall there. Each run ends at 3.15 us, once ready has risen after its change and more than four samples have been taken in the new mode. Every MODE edge counts, from reset in the up run and from auto_en in the down run, so a false change or a limit cycle shows in the count, whose row asks for exactly 2. The drive of each burst comes from a model-bench tone run in its mode at the same corner with the detector on. The delays count from the start of each burst, where its output crosses the threshold. Until commit 56d4d1a the bench was one run from reset, a burst over P_up from 2.3 to 3.15 us, a gap and a burst under P_dn from 3.35 to 4.2 us; at tt it took 25.8 min and gave 2 changes and delays of 0.366 and 0.347 us (clean-clone CI run of 049e7d7), and in CI on 56d4d1a it passed the tool's 30-minute time-out at both corners. The two runs give 2 changes and 0.366 and 0.366 us at tt (`signoff sim signoff/shred.toml auto --corner tt --samples 0`); the fall's delay differs by 19 ns because its burst now starts at another phase of the 32 MHz clock (1.05 us, 33.6 periods, earlier), and every burst level agrees within 0.01 dB.

The detector has no feedback loop and no self-biased node, because its bias is IDET into a diode. Its start-up is its enable, which the detect bench times with a carrier 2 dB over P_up (enable_ns) and without one, where DET must stay low throughout (enable_idle_ns is 0 at every corner and sample).

The overdrive bench limits thin-oxide devices to 1.98 V across any two terminals and the g5v0d10v5 devices to 5.5 V from gate to any terminal and 10.5 V from drain to source or body. The devices are the five M1, M2 and M3 and the detector's sensing device. Devices that see only the supply are left out, because VDD itself is 1.98 V at ff_cold.

## Planted faults

Each planted fault is a patch that the sign-off tool applies to a copy of the project, after which the named row must fail. Each patch begins by saying that it is a deliberate test bug. A fault in a drawn block changes its layout script and its schematic alike, and the sign-off tool runs `make gds joined` in the copy before it simulates the row.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/driver_even_stages.patch` | the mode driver loses its last inverter, so SW follows MODE | row iq_ratio (`signoff/shred.toml`): 408, 404, 399 and 410 % at tt, ss_hot, ss_cold and ff_cold |
| `tests/faults/casc_decoupling_small.patch` | the CASC decoupling drawn at the 1 pF size of the VREF capacitor instead of 20 pF, so the cascode gates follow the drain swing through Cgd | model row p1db: +1.14 dBm at ss_hot and +2.27 dBm at ss_cold in the sign-off run (+5.82 at tt, +8.64 at ff_cold) |
| `tests/faults/ctrl_sync_bypass.patch` | the request synchroniser bypassed, so MODE takes mode_req directly | row logic_bench (1273 errors in manual mode) |
| `tests/faults/array_source_strips_short.patch` | the metal over the M1 sources stops at the diffusion | LVS in `signoff/shred_array.toml` |
| `tests/faults/series_damping_shorted.patch` | the series damping resistor of the output match strapped over with metal, which shorts it | row stability_package_mu (package bench): 0.905, 0.948, 0.894 and 0.852 at tt, ss_hot, ss_cold and ff_cold, near 1.75 to 1.9 GHz |
| `tests/faults/detect_taps_swapped.patch` | the detector's tap selection wired to the opposite phase of MODE, so low mode takes the inner taps | row detect_hyst_db: −1.91, −1.81, −1.97 and −1.91 dB at tt, ss_hot, ss_cold and ff_cold |

Three other slips were tried as the fault on a model figure and left the model's P1dB above +5 dBm, so none was kept: a replica with four fingers instead of three (+6.3 dBm at ss_hot, transistor sweep), a replica cascode of one finger instead of two (+6.6 dBm) and a 1 pF series output capacitor instead of 2 pF (+6.4 dBm).

## Tools

The project needs ngspice 45 (with the ivlng library for d_cosim), Icarus Verilog 13 (iverilog and vvp), Magic, netgen and KLayout, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every row. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

`.ci/run` installs the packages, runs the tests, draws the blocks (`make gds`), writes the joined extractions (`make joined`), compiles the controller and runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. The whole circuit runs in `signoff/shred.toml`, each drawn block on its own in `signoff/CELL.toml`. The make targets below run longer sweeps that CI does not run, and their results are recorded in this file.

| Target | Runs |
|---|---|
| `make compress` | the 15-level transistor compression sweep at all four corners (`VIEW=schematic` for the schematic) |
| `make schematic` | the gain bench on the schematic at all four corners |
| `make mismatch` | the gain bench over 200 mismatch samples at tt, writing the least, greatest and standard deviation of the step to `build/mismatch.txt` |
| `make ground` | the S-parameters against the VSS return inductance and the shared source resistance |
| `make crossed` | the idle, sparam, bias, startup, mode and model benches at the ten crossings of `benches/crossed.toml` |
| `make auto-corners` | the auto run at all four corners, where CI runs tt and ss_hot |
| `make iref` | the gain and idle benches at tt with IREF at 45 and 55 uA |
| `make logic`, `make flow` | the controller's bench and its flow on their own |
| `make plots`, `make picture` | the plots in `doc/` from the last `make signoff`, and the picture of the drawn blocks |

## Open items

Every row of the specification is built and met, every row of the project's own for auto mode, stability in the benches and in the package, and overdrive is met where it runs, every drawn block's configuration ends in SIGNOFF PASS, and the six planted faults are caught. `signoff/pending` holds four rows of the project's own: `crossed_m1_margin` and `crossed_model_fit`, for the crossings above, `auto_package_mu`, stability in the package with the detector on, and `shred_macro`, the top assembly of the drawn blocks, which is not built yet. What the runs do not cover is written here plainly.

- The drawn blocks are not yet placed and joined into one macro, so the connections between them are the estimates of shred_wires, the shared source bus is a computed resistance, and the controller is routed on its own.
- The whole-circuit configuration simulates the bias block, the buffer and the detector with each device's fingers joined, and the array, input network and driver finger by finger (Layout). The two forms differ by 0.15 dB of high-mode gain at tt.
- The coil of the output match is an inductor with a parallel loss resistor for Q 10, because the kit has no simulated spiral of this value.
- The detector bench drives RFOUT from 25 ohm with the detector and shred_bias alone. The whole circuit meets the detector only in the auto run, at tt and ss_hot in CI and at every corner in `make auto-corners`, which was not run on the drawn blocks.
- The benches feed an ideal IREF, so the thresholds carry the kit's res_high_po corner. The datasheet also gives them for an IREF made as a voltage over a res_high_po, from an earlier run on the schematic detector.
- With the thresholds at the limits of their rows the model's efficiency ratio is 1.63 when high mode serves everything from −14 dBm, under the 1.8 of the specification's row for a switch at −10 dBm. It is a printed figure.
- The IP is unconditionally stable in the package (VSS 0.25 nH and 0.05 ohm, VDD 0.5 or 1.5 nH) in manual mode at every corner. With the detector on, as in auto mode, the least stability factor there is 0.973 at ff_cold near 7.2 GHz (`make detector-on`, design failures document); it stands in `signoff/pending` as auto_package_mu. `make ground` keeps μ at 1.013 up to a 0.4 nH return at tt and ss_cold, and the step at 12.71 dB or more up to 0.3 nH, so the datasheet asks for a return of at most 0.3 nH; the design target of 0.5 nH is missed (0.961 at tt with the 1.5 nH VDD bond).
- The package rows and the ring-down take the detector off; the detector's own rows are judged with RFOUT driven from a source, not in the package, and the whole-circuit threshold ramp in the package that the plan asks for is not built.
- IMD3 comes from the AM-AM model alone, with no AM-PM and no two-tone transistor run, so it is a lower bound on the real product.
- Input S11 is judged at tt only, as the specification asks. It is −10.7 dB there on the drawn input network, and −10.0 dB at ff_cold.
- CI's time depends on the machine. On the present 8-core AMD EPYC the clean-clone run of c797035 took 8 min and summed 0.96 h, its longest run 182 s (Sign-off run time). On the 2.00 GHz Xeon of the fd6b5de run the same benches took 52 min and summed 6.45 h, over the aim of 30 min, and a 2-core machine of that speed would pass CI's limit of 120 min.
- No noise analysis was run. The specification sets no noise limit.
- The DC power in high mode is 36.2 mW at ff_cold, over 35 mW, which the specification bounds at tt only.
- At the crossing fs_hot_low, M1's idle margin is 0.226 V, under the 0.26 V that the project row m1_margin holds at ss_hot and ss_cold, and the model's P1dB there is +5.16 dBm; at ss_hot_high_rc it is +5.09 dBm. At sf_hot_high the model bench's fit finds too little low-mode compression and gives no P1dB. Both stand in `signoff/pending` (crossed_m1_margin, crossed_model_fit) and come from `make crossed` (Crossed corners above).
