# ENSPEX TX lane

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= tt

.PHONY: all venv build test check signoff lane lane-duty lane-jitter model model-plots logic emph-table loop-plots channel tables slips crossed clean

all: check

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/ready

# generated sources, rebuilt in place and compared with the committed copies
build: venv
	$(PY) channel/make_channel.py --no-plot
	git diff --exit-code -- channel/host_channel.spice

test: venv
	$(PY) -m pytest -q tests

# each planted slip of tests/slips applied to its own copy of the tree, with the unit tests that fail there
slips: venv
	$(PY) tests/slips/run_slips.py

signoff: build
	signoff run signoff/lane.toml

check: build test signoff

lane: venv
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# the lane with the 5 GHz clock at 52% duty, or with 3 ps rms of jitter (seed 2026); not in CI
lane-duty: venv
	LANE_C5_DUTY=0.52 signoff sim signoff/lane.toml lane --corner $(CORNER) --out build/sim/lane_duty_$(CORNER)

lane-jitter: venv
	LANE_C5_JITTER_PS=3 signoff sim signoff/lane.toml lane --corner $(CORNER) --out build/sim/lane_jitter_$(CORNER)

# the whole model: loop and drift as in CI, then the data-path fit, buffer comparison and eyes
model: venv
	MODEL_DATA_PATH=1 signoff sim signoff/lane.toml model --corner $(CORNER)

# after make model: the model's buffer and far-end eye plots in doc/plots
model-plots: venv
	$(PY) benches/model_plots.py build/signoff/lane.sim.model/spec/model/$(CORNER) --note "model bench, $(CORNER), schematic blocks"

logic: venv
	signoff sim signoff/lane.toml logic --corner tt

# each block's shortest bench at the three crossed corners (doc/crossed_corners.md); not in CI,
# CROSSED_JOBS runs at once, one ngspice thread each
CROSSED_BENCHES := pad rl stress_supply stress_enable swing_dac emph_dac replica replica_cmp swing cmos_tree cml_tree buffer_tt stress_stage4
CROSSINGS := ss_cold_fastpassives,ff_hot_lowsupply,ff_cold_slowpassives
CROSSED_JOBS ?= 4
crossed: venv
	signoff sim benches/crossed_corners.toml $(CROSSED_BENCHES) --corner $(CROSSINGS) -j $(CROSSED_JOBS) --out build/sim/crossed

# the boost table from buffer-bench runs of the candidate code pairs at tt
emph-table: venv
	EMPH_CANDIDATES=$(CURDIR)/benches/emph_candidates.csv signoff sim signoff/lane.toml buffer --corner tt
	$(PY) benches/emph_table.py build/signoff/lane.sim.buffer/spec/buffer/tt/candidates.csv

# training and drift traces of the real logic on the plant's default parameters
loop-plots: venv
	$(PY) doc/plots/make_loop_plots.py

channel: venv
	$(PY) channel/make_channel.py

tables: venv
	for corner in tt ss_hot ss_cold ff_cold; do TABLES_OUT=doc/tables signoff sim signoff/lane.toml tables --corner $$corner || exit 1; done

clean:
	rm -rf build
