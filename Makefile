CONFIG := signoff/shred.toml
CORNER ?= tt
BENCHES := gain sparam package ring idle bias startup mode system model detect overdrive auto
CORNERS := tt ss_hot ss_cold ff_cold
SAMPLES := 200
JOBS ?= 2

.PHONY: all test signoff typical joined compress schematic mismatch plots ground iref auto-corners detector-on detector-iref gds picture logic flow ctrl crossed $(BENCHES) clean

all: test signoff

test:
	python3 -m pytest -q tests

signoff: gds ctrl joined
	signoff run $(CONFIG)

# every bench once at one corner, the main job at typical
typical: gds ctrl joined $(BENCHES)

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# output 1 dB compression in high mode at every corner, not part of CI
# on the extracted array, or on the schematic with VIEW=schematic
VIEW ?= extracted
compress:
	mkdir -p build/plots
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) compress --corner $$corner -j 1 $(if $(filter schematic,$(VIEW)),--schematic) || exit 1; \
	  cp build/signoff/shred.sim.compress/spec/compress/$$corner/sweep.csv build/plots/sweep_$(VIEW)_$$corner.csv || exit 1; \
	done

# gain and step at every corner on the schematic, for the cost of layout, not part of CI
schematic:
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) gain --corner $$corner --samples 0 --schematic || exit 1; \
	done

# gain step over fixed-seed mismatch samples at tt, not part of CI
mismatch:
	mkdir -p build
	rm -f build/mismatch.txt
	signoff sim $(CONFIG) gain --corner tt --samples $(SAMPLES) -j $(JOBS)
	awk -F, -v expected=$(SAMPLES) '$$1 == "step_mismatch" { n++; sum += $$3; squares += $$3 * $$3; \
	    if (n == 1 || $$3 < least) least = $$3; if (n == 1 || $$3 > greatest) greatest = $$3 } \
	  END { if (n != expected) { print "step_db: " n + 0 " of " expected " samples gave a value" > "/dev/stderr"; exit 1 } \
	    printf "samples = %d\nstep_least_db = %.4f\nstep_greatest_db = %.4f\nstep_sigma_db = %.4f\n", \
	      n, least, greatest, sqrt((squares - sum * sum / n) / (n - 1)) }' \
	  build/signoff/shred.sim.gain/spec/values.csv > build/mismatch.part
	mv build/mismatch.part build/mismatch.txt
	cat build/mismatch.txt

# datasheet plots in doc/, from the run folders of the last make signoff
plots:
	PYTHONPATH=. python3 doc/plots.py

# stability and step in the package against the VSS return inductance from 0 to 0.5 nH, both VDD bonds (tt, ss_cold),
# and S-parameters against the shared source resistance (tt), not part of CI;
# a sweep point outside a row's limit is printed as missed and the next sweep still runs
ground: gds ctrl joined
	rm -rf build/ground build/ground_shared
	-signoff sim $(CONFIG) package --corner tt,ss_cold --samples 0 -j $(JOBS) --out build/ground \
	  --at ground_henry=0,0.05n,0.1n,0.15n,0.2n,0.25n,0.3n,0.4n,0.5n
	-signoff sim $(CONFIG) sparam --corner tt --samples 0 --out build/ground_shared --at r_shared=0,0.05,0.1,0.25,0.5,1

# the auto run at all four corners, where CI runs tt and ss_hot
auto-corners: gds ctrl joined
	signoff sim $(CONFIG) auto --corner tt,ss_hot,ss_cold,ff_cold -j $(JOBS) --out build/auto

# S-parameters and stability with the detector on, as in auto mode, at the benches' return and in the package, not part of CI
detector-on: gds ctrl joined
	rm -rf build/detector_on
	signoff sim $(CONFIG) sparam package --samples 0 --corner tt,ss_hot,ss_cold,ff_cold --at detector_level=1.62 -j $(JOBS) --out build/detector_on

# detector thresholds with IREF made as 1 V over a res_high_po (w 0.35, l 19.1), which gives 50 uA at tt
# and 58.66, 46.68 and 58.25 uA at ss_hot, ss_cold and ff_cold with the kit's resistor corners, not part of CI
detector-iref: gds ctrl joined
	signoff sim $(CONFIG) detect --corner tt --samples 0 --out build/detector_iref/tt
	signoff sim $(CONFIG) detect --corner ss_hot --samples 0 --at iref_current=58.66u --out build/detector_iref/ss_hot
	signoff sim $(CONFIG) detect --corner ss_cold --samples 0 --at iref_current=46.68u --out build/detector_iref/ss_cold
	signoff sim $(CONFIG) detect --corner ff_cold --samples 0 --at iref_current=58.25u --out build/detector_iref/ff_cold

# gain and idle at tt at the ends of the datasheet's IREF range, not part of CI
iref: gds ctrl joined
	signoff sim $(CONFIG) gain idle --corner tt --at iref_current=45u,55u --samples 0 -j $(JOBS) --out build/iref

# mode controller bench and reset test in Icarus
logic:
	python3 -m shred.logic

# the shortest benches, the mode change, the model and the package at the crossings of benches/crossed.toml, not part of CI
CROSSINGS := ss_cold_high,ss_cold_low_rc,ss_hot_high_rc,ff_hot_low,ff_hot_low_high_rc,ff_cold_high_rc,sf_cold_low,fs_hot_low,sf_hot_high,fs_cold_high
crossed: gds ctrl joined
	signoff sim benches/crossed.toml idle sparam package bias startup mode model --corner $(CROSSINGS) -j $(JOBS) --out build/crossed

# drawn blocks, never committed
gds:
	for script in layout/shred_*.py; do python3 $$script || exit 1; done

# Magic's extraction of the bias blocks and the detector with each device's fingers joined as in its
# schematic, which the whole-circuit configuration simulates
JOINED := shred_bias shred_fvf shred_detect
joined: gds
	for cell in $(JOINED); do \
	  signoff extract signoff/$$cell.toml $$cell > /dev/null || exit 1; \
	  python3 -m shred.fingers build/extracted/$$cell.spice circuits/$$cell.sp -o build/joined/$$cell.spice || exit 1; \
	done

# the mode controller compiled for d_cosim in the system bench
ctrl:
	mkdir -p build/ctrl
	iverilog -g2012 -o build/ctrl/shred_ctrl rtl/shred_ctrl.sv

# picture of the drawn blocks in doc/
picture: gds
	python3 doc/layout_picture.py

# mode controller through the stock digital flow to a routed GDS in build/flow, timed at the slow and fast corners
flow:
	python3 -m shred.flow

clean:
	rm -rf build .pytest_cache
