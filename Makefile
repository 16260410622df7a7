# tidal-snap

PYTHON ?= python3
CONFIG := signoff/tidal_snap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test recon bench timing leakage-sweep recon-seeds signoff clean

# the tests that CI runs
test:
	$(PYTHON) -m pytest -q
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# whole column at one corner, figures on the terminal
recon:
	signoff sim $(CONFIG) recon --corner $(CORNER) --samples 0

# any one bench: make bench BENCH=offset CORNER=fast
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

timing: benches/frame_timing.spice

benches/frame_timing.spice: benches/frame_timing.py benches/frame_timing.toml
	$(PYTHON) benches/frame_timing.py

leakage-sweep:
	$(PYTHON) benches/leakage_sweep.py

# recon over 30 mismatch seeds at tt, slow and fast, recorded in doc/recon_seeds.md
recon-seeds:
	$(PYTHON) benches/recon_seeds.py

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
