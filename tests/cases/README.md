# Test cases

The ngspice data files here are generated from the decks beside them and are committed with those decks. `tone.dat` comes from `ngspice -b tone.sp`, `sparam_high.dat` and `sparam_low.dat` come from `ngspice -b divider.sp`, and `sparam_twoport_25.dat` and `sparam_twoport_100.dat` come from `ngspice -b sparam_twoport.sp`, which drives the same divider from each port in turn.

`flow_slow.rpt` and `flow_fast.rpt` are cut from the timing reports that `python3 -m shred.flow` writes, keeping the header lines, two paths and the worst slacks. `route_clean.log` is the end of the detailed router's log from the same run. `route_short.log` and `route_short.rpt` come from the same router on an earlier placement of the design, stopped after its first iteration, with one short left.

The three model bench records are synthetic, each 1.5 carrier periods of a 0.5 V tone: `model_short.dat` is whole but ends before the settled window, `model_garbled.dat` holds a token that is not a number, and `model_cut.dat` stops in the middle of its last line.

The two detector records are written by hand, each a short DET waveform: `detect_garbled.dat` holds a token that is not a number, and `detect_cut.dat` stops in the middle of its last line.
