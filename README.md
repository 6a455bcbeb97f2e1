# SHRED

SHRED is a 2.45 GHz segmented transmit driver for a wireless microcontroller on SKY130. Five equal common-source segments share one input network, one gate bias line and one output node. Segment 1 is always on, and segments 2 to 5 are switched together by MODE. Every on segment runs at the same current density in both modes, so the gain step between high and low mode is set by the count of on segments, 20·log10(5) = 13.98 dB, and holds over process, supply and temperature without a trim.

The mode switch acts on the bias path only. Each gate is fed from RFIN by its own coupling capacitor and biased through two resistors in series, and the gate switch grounds their midpoint. An off gate therefore sits at 0 V DC but still floats at the carrier, so RFIN sees the same network in both modes. All cascodes stay biased in both modes.

```
                          VDD
                           |
                    shred_match: coil (Q 10) to VDD, series MIM to RFOUT
                           |
RFIN --+-- shred_input --G1..G5, B1..B5--> shred_array --OUT--> shred_match --> RFOUT
       |   50 ohm behind 9.8 pF, Cc to       ^      ^    ^
       |   each gate, Rb1 and Rb2            |      SW   CASC
       |                                     |      |    |
IREF ----> shred_bias --VREF--> shred_fvf --BIAS    |    |
                      --CASC------------------------+----+
MODE ----> shred_driver --SW------------------------+
```

## Results

Every figure below comes from the schematic (no block is drawn yet), in the run `signoff run signoff/shred.toml` of the commit that holds this file, unless another run is named. The limits are the specification's. Only a last line of SIGNOFF PASS is a sign-off. This run ends in SIGNOFF OPEN, because the rows listed in `signoff/pending` are not built yet.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Power gain, high mode (dB) | at least 9 | 12.05 | 9.93 | 13.03 | 12.61 | schematic, gain bench |
| Gain step (dB) | 12.5 to 15.5 | 13.41 | 13.37 | 13.46 | 13.31 | schematic, gain bench |
| Gain step with mismatch, 12 samples a corner (dB) | 12.5 to 15.5 | 13.23 to 13.51 over all 48 samples | | | | schematic, gain bench |
| Low-mode quiescent current (% of high mode) | at most 30 | 24.6 | 24.7 | 24.9 | 24.9 | schematic, idle bench |
| DC power, high mode, no drive (mW) | at most 35 at tt | 30.3 | | | | schematic, idle bench |
| Whole circuit from power-up, gain step (dB) | 12.5 to 15.5 | 13.33 | 13.23 | 13.26 | 13.26 | schematic, system bench |
| Bias settled after a 1 us ramp (us) | at most 2 | 0.99 | 1.00 | 1.05 | 0.97 | schematic, startup bench |
| Bias buffer output impedance, DC to 5 MHz (ohm) | at most 10 | 4.28 | 5.16 | 2.68 | 2.96 | schematic, bias bench |
| Bias buffer loop phase margin (deg) | at least 45 | 70.5 | 68.8 | 64.9 | 72.9 | schematic, bias bench |
| Input S11, worse mode (dB, stretch) | at most −10 | −11.1 | | | | schematic, sparam bench |
| Output P1dB, high mode (dBm) | at least +5 (model) | +6.1 | +3.2 | | | schematic, `make compress`; the model is not built yet |

The idle bench also prints the cascode headroom, which no row holds. In the same run, VDD − CASC is 0.30, 0.13, 0.12 and 0.54 V at tt, ss_hot, ss_cold and ff_cold, the least Vds − Vdsat of M1 over the on segments is 0.24, 0.18, 0.19 and 0.26 V, and that of M2 is at least 1.04 V.

The startup bench also repeats the ramp with IREF held at zero and prints BIAS at its end (bias_no_iref_v). It must stay under 0.1 V, well below a segment threshold, so that the array draws no current without a reference. In the same run it is 0.040, 0.057, 0.000 and 0.016 V.

The step spreads by only 0.15 dB over the four corners, but it sits about 0.6 dB under 13.98 dB at every corner. The design failures document explains the offset. The compression row is judged on the model, which is not built yet. The transistor sweep at ss_hot misses the +5 dBm limit by 1.8 dB.

![Compression in high mode](doc/compression.png)
![S-parameters at tt](doc/sparam.png)

The plots are made by `make plots` (generator `doc/plots.py`) from schematic runs.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 2.45 GHz, 50 ohm, DC-blocked inside by a 9.8 pF MIM capacitor in series with the termination |
| RFOUT | output | into 50 ohm, DC-blocked inside |
| MODE | input | 1.8 V CMOS, 1 = high mode (five segments on) |
| IREF | input | 50 uA reference current sunk into the IP |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | return inductance to the board at most 0.2 nH |

Every RF testbench feeds VDD through 0.05 ohm and 0.5 nH and returns VSS through 0.05 ohm and 0.05 nH. The step moves with the VSS return. In `make ground` (the sparam bench at tt, schematic), S21 high minus S21 low is 13.24 dB with no return inductance, 13.40 dB with 0.05 nH, 13.52 dB with 0.1 nH and 13.69 dB with 0.2 nH. The return is therefore held to 0.2 nH, the largest value simulated. The 50 pF decoupling at the coil's supply end keeps the supply bond resonance well below the band.

## Blocks

| Block | File | Contents |
|---|---|---|
| shred_array | `circuits/shred_array.sp` | five segments: M1 nfet_01v8 90/0.15 um (nf 45), cascode M2 nfet_g5v0d10v5 300/0.5 um (nf 30), gate switch M3 nfet_01v8 1/0.15 um; segment 1's switch is a dummy held off |
| shred_input | `circuits/shred_input.sp` | 50 ohm res_high_po termination behind 9.8 pF, 0.7 pF coupling, Rb1 20 kohm and Rb2 10 kohm per segment |
| shred_bias | `circuits/shred_bias.sp` | IREF mirrors, a 1/15 replica of one segment that sets VREF, the CASC generator, decoupling |
| shred_fvf | `circuits/shred_fvf.sp` | bias line buffer, a folded flipped voltage follower with a PMOS shunt, loop brought out as LOOPA and LOOPB |
| shred_driver | `circuits/shred_driver.sp` | three inverters, SW = not MODE |
| shred_match | `circuits/shred_match.sp` | 2.7 nH coil of Q 10 (inductor, 416 ohm parallel loss, 0.3 ohm winding), 2 pF series MIM, 50 pF supply decoupling |
| shred_wires | `circuits/shred_wires.sp` | estimated wire capacitances of the undrawn array |
| shred_top | `circuits/shred_top.sp` | the blocks wired together; `shred_open` has the bias loop open for the stability bench |

The bias buffer is a folded flipped voltage follower. Its follower is a pfet_01v8_lvt with its n-well on BIAS, and its gate comes from a diode-connected copy at 1/40 of its size whose source sits on VREF. The copy carries the same pull-up and sink ratios as the follower branch, so BIAS equals VREF within 1.5 mV at every corner and follows the replica if the segment density moves. The follower current is folded through an nfet_01v8_lvt cascode into the gate of a pfet_01v8_lvt shunt, which sources the line current in both modes. A second copy sets the cascode gate, so that the follower and its copy see the same Vsd. The fold lets the shunt gate sit anywhere between the cascode's saturation and VDD, while the follower's drain stays at its gate level. A plain follower would need both on one node, and no shunt device kept that node inside the follower's range from ss_cold to ff_cold.

Every current in the buffer is derived from VREF, and about 11 uA of it is drawn from the replica node, which the replica mirror supplies. A long PMOS holds the shunt off while VREF is low, and a 100 kohm resistor then pulls BIAS to ground.

## Testbenches

Each bench is a plain ngspice deck in `benches/`. The Python package `shred/` reads what a deck writes and prints the figures (FFT of settled windows for gain, scikit-rf for S-parameters).

| Bench | Analysis | Figures | CPU at tt |
|---|---|---|---|
| gain | transient, −25 dBm tone, high mode then low mode, two 49-cycle windows, FFT | gain_high_db, gain_low_db, step_db | 3.1 s |
| sparam | AC 2 to 3 GHz in both modes | s11_db, s21_high_db | 0.5 s |
| idle | transient with no drive in each mode, operating point for headroom | p_dc_high_mw, iq_ratio_pct; also VDD − CASC and the least Vds − Vdsat of M1 and M2 | 0.7 s |
| bias | AC, Tian probe between LOOPA and LOOPB, Zout with the loop closed, both modes | zout_ohm, loop_pm_deg | 0.4 s |
| startup | transient, VDD and IREF ramp in 1 us, then the VDD ramp alone | settle_us, bias_no_iref_v | 1.0 s |
| system | transient from a supply ramp, MODE low, high, low, −10 dBm tone | step_db, gain_high_db | 43 s |
| compress | command, 15 input levels in high mode (make target only) | p1db_dbm | about 25 s |

The CPU times are ngspice user time for one run of each deck as the sign-off tool writes it, on this project's machine.

## Tools

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every row. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

On a fresh machine, this runs every bench once at typical:

    python3 -m pip install -r requirements.txt && make typical

and this passes the tests:

    python3 -m pip install -r requirements.txt && python3 -m pytest -q tests

`.ci/run` installs the packages, runs the tests and `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. `make compress` runs the compression sweep at tt and ss_hot, and `make ground` the S-parameters against the VSS return inductance. CI runs neither.

## Open items

`signoff/pending` lists what is not built or not met: the model of gain and compression, the mode controller with its bench and flow, the layout of the array, and the faults that wait for those parts. The mode controller must drop ready on the same clock edge that takes a new request, and must hold ready low after reset for a count that covers the 2 us start-up limit. When the array is drawn, shred_top and the model will take its netlist extracted in the same run, and shred_wires will be dropped only then.
