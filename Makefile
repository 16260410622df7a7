# tidal-snap

PYTHON ?= python3
CONFIG := signoff/tidal_snap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test recon recon-five recon-five-to-three recon-five-seeds datasheet sensor-table sensor-table-runs bench timing leakage-sweep layout layout-plot signoff clean crossings margin-edge recon-seeds sequencer flow model-params model-records drx-bisection

# the tests that CI runs
test: layout
	$(PYTHON) -m pytest -q
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# whole column at one corner from the PWL timing, figures on the terminal
# CI runs the co-simulated recon benches instead (make bench BENCH=recon).
recon: layout
	signoff sim $(CONFIG) recon_pwl --corner $(CORNER) --samples 0

recon-five: layout
	signoff sim $(CONFIG) recon_five_pwl --corner $(CORNER) --samples 0

recon-five-to-three: layout
	signoff sim $(CONFIG) recon_five_to_three_pwl --corner $(CORNER) --samples 0

# any one bench: make bench BENCH=offset CORNER=fast
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# the generated PWL sources of both modes and the mode change, from their tables
timing:
	$(PYTHON) benches/frame_timing.py --all benches

leakage-sweep:
	$(PYTHON) benches/leakage_sweep.py

# drx and drx_five by bisection over PWL-driven runs at one corner, against their interpolation
drx-bisection:
	signoff sim benches/drx_bisection.toml drx_bisection --corner $(CORNER) --samples 0
	signoff sim benches/drx_bisection.toml drx_five_bisection --corner $(CORNER) --samples 0

# sequencer testbench in both modes, against their timing tables
sequencer:
	bash tb/run.sh

# sequencer through the stock ORFS flow into build/flow, with its slack and violations
flow:
	bash flow/run.sh

# recon over 30 mismatch seeds at tt, slow and fast, with all three blocks drawn and extracted
# (SEED_CORNERS=tt,slow runs some corners; SEED_COLLECT=--collect only remakes the record)
SEED_JOBS ?= 1
SEED_CORNERS ?= tt,slow,fast
SEED_COLLECT ?=
recon-seeds: layout
	$(PYTHON) benches/recon_seeds.py --netlist extraction --jobs $(SEED_JOBS) --corners $(SEED_CORNERS) $(SEED_COLLECT) \
		--max-error 5 --out build/recon_seeds_extracted --record doc/recon_seeds_extracted.md

# recon_five over 10 mismatch seeds at tt, slow and fast, 5% at most and no saturated pixel
recon-five-seeds: layout
	$(PYTHON) benches/recon_seeds.py --bench recon_five --seeds 10 --max-error 5 --netlist extraction \
		--config benches/recon_five_seeds.toml --jobs $(SEED_JOBS) --corners $(SEED_CORNERS) $(SEED_COLLECT) \
		--out build/recon_five_seeds --record doc/recon_five_seeds.md --target "make recon-five-seeds"

# the drawn blocks' GDS, each from its own script of the kit's PCells (make layout-pixel draws one)
BLOCKS := pixel column_bias sample_hold
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout: $(addprefix layout-,$(BLOCKS))

layout-%:
	$(KLAYOUT) -r layout/$*.py

# doc/BLOCK_layout.png from each built GDS
layout-plot: layout
	for block in $(BLOCKS); do $(KLAYOUT) -rd block=$$block -r layout/plot.py || exit 1; done

signoff: layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# once, outside CI: the crossings of the specification's ranges beyond the corners
CROSSINGS := ff_hot_low,ss_hot_low,ff_mos_wcs_passives,ss_mos_bcs_passives
crossings: layout
	signoff sim benches/crossings.toml droop droop_five sleep wakeup swing recon --corner $(CROSSINGS) --samples 0 -j 2

# once, outside CI: pixel 4 placed 1 mV short of its own trip point at check 3
margin-edge: layout
	signoff sim $(CONFIG) margin --corner slow --samples 0 --at edge_run=1 -j 1

# once, outside CI: the model's block runs at tt, slow and fast, into model/params/
model-params: layout
	signoff sim $(CONFIG) model_params --corner tt,slow,fast --samples 0 -j 2 --out build/model_params
	$(PYTHON) benches/model_records.py --collect build/model_params/spec/model_params

# the model's records of both modes in doc/model_records.md and its plots, from model/params/
model-records:
	$(PYTHON) benches/model_records.py

# the datasheet's figure table from the last whole signoff run (make test)
RUN ?= the last whole signoff run of this checkout
datasheet:
	$(PYTHON) benches/datasheet_figures.py --run "$(RUN)" \
		--config signoff/tidal_snap.toml=build/signoff/tidal_snap/spec/values.csv \
		--config signoff/pixel.toml=build/signoff/pixel/spec/values.csv \
		--config signoff/column_bias.toml=build/signoff/column_bias/spec/values.csv \
		--config signoff/sample_hold.toml=build/signoff/sample_hold/spec/values.csv

# the two bench runs at tt behind the datasheet's sensor table: read noise, and dark current at 27 and 85 C
sensor-table-runs: layout
	signoff sim $(CONFIG) noise --corner tt --samples 0 -j 1 --out build/sensor_table/noise
	signoff sim benches/sensor_table.toml dark_current --corner tt --at temp=27,85 --samples 0 -j 1 --out build/sensor_table/dark

# the datasheet's sensor table from model/params/tt.json and those two runs
SENSOR_NOISE ?= build/sensor_table/noise/spec/values.csv
SENSOR_NOISE_RUN ?= signoff sim signoff/tidal_snap.toml noise --corner tt --samples 0 -j 1 (make sensor-table-runs) of this checkout
SENSOR_DARK ?= build/sensor_table/dark/spec/values.csv
SENSOR_DARK_RUN ?= signoff sim benches/sensor_table.toml dark_current --corner tt --at temp=27,85 --samples 0 -j 1 (make sensor-table-runs) of this checkout
sensor-table:
	$(PYTHON) benches/sensor_table.py --params model/params/tt.json \
		--noise $(SENSOR_NOISE) --noise-run "$(SENSOR_NOISE_RUN)" \
		--dark $(SENSOR_DARK) --dark-run "$(SENSOR_DARK_RUN)"
