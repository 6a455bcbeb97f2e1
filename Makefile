CONFIG := signoff/shred.toml
CORNER ?= tt
BENCHES := gain sparam idle bias startup system

.PHONY: all test signoff typical compress plots ground gds picture $(BENCHES) clean

all: test signoff

test:
	python3 -m pytest -q tests

signoff: gds
	signoff run $(CONFIG)

# every bench once at one corner, the main job at typical
typical: $(BENCHES)

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# output 1 dB compression in high mode, not part of CI
compress:
	mkdir -p build/plots
	for corner in tt ss_hot; do \
	  signoff sim $(CONFIG) compress --corner $$corner || exit 1; \
	  cp build/signoff/shred.sim.compress/spec/compress/$$corner/sweep.csv build/plots/sweep_$$corner.csv; \
	done

# datasheet plots in doc/, from the compression sweep and the sparam bench at tt
plots: compress
	signoff sim $(CONFIG) sparam --corner tt
	cp build/signoff/shred.sim.sparam/spec/sparam/tt/sparam_*.dat build/plots/
	PYTHONPATH=. python3 doc/plots.py

# S-parameters at tt against the inductance of the VSS return
ground:
	signoff sim $(CONFIG) sparam --corner tt --at ground_henry=0,0.05n,0.1n,0.2n

# drawn array, never committed
gds:
	python3 layout/shred_array.py

# picture of the drawn array in doc/
picture: gds
	python3 doc/array_picture.py

clean:
	rm -rf build .pytest_cache
