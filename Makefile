CONFIG := signoff/shred.toml
CORNER ?= tt
BENCHES := gain sparam idle bias startup system

.PHONY: all test signoff typical compress $(BENCHES) clean

all: test signoff

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# every bench once at one corner, the main job at typical
typical: $(BENCHES)

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# output 1 dB compression in high mode, not part of CI
compress:
	signoff sim $(CONFIG) compress --corner tt
	signoff sim $(CONFIG) compress --corner ss_hot

clean:
	rm -rf build .pytest_cache
