# Transmitter lane build

PYTHON ?= python3
CORNER ?= tt
JOBS ?= 6

.PHONY: all sizing channels layout plots-layout ladder calref calkick cal-corners lane powerup bringup test plots-channel plots-eye plots-training logic cases channel-check clean

all: sizing channels ladder layout

sizing:
	$(PYTHON) scripts/sizing.py

channels:
	$(PYTHON) scripts/channel.py

# Output stage layout and its extraction with the HBTs' thermal parameters
layout:
	$(PYTHON) layout/drv_out.py
	signoff extract signoff/drv_out.toml drv_out -D heated=""
	$(PYTHON) layout/heat.py build/extracted/drv_out.spice build/extracted/drv_out_heated.spice

plots-layout: layout
	$(PYTHON) scripts/plot_layout.py

# Calibration ladder netlist, generated
ladder:
	$(PYTHON) scripts/ladder.py

# Calibration bandgap and ladder at one corner
calref: ladder
	signoff sim signoff/lane.toml calref --corner $(CORNER) --out build/signoff/calref_$(CORNER)

# Comparator kickback behind the real ladder at one corner
calkick: ladder
	signoff sim signoff/lane.toml calkick --corner $(CORNER) --out build/signoff/calkick_$(CORNER)

# Calibration over six mismatch samples at the slow and fast corners, each sample held to the rows
# termination_mismatch and rlm_mismatch (about an hour of CPU, so not part of CI)
cal-corners: ladder layout
	signoff sim signoff/lane.toml cal --corner slow,fast --samples 6 -j $(JOBS) --out build/signoff/cal_corners

# Whole transistor lane at one corner, PRBS7 through the long channel
lane: channels layout
	signoff sim signoff/lane.toml lane --corner $(CORNER) --out build/signoff/lane_$(CORNER)

# Power states and supply sequences of the whole lane at one corner
powerup: channels layout
	signoff sim signoff/lane.toml powerup --corner $(CORNER) --out build/signoff/powerup_$(CORNER)

# Behavioural bring-up, never part of sign-off
bringup: channels
	$(PYTHON) bringup/run.py --corner $(CORNER)

test: channels layout
	$(PYTHON) -m pytest -q tests

channel-check: channels
	$(PYTHON) scripts/channel.py check

plots-channel: channels
	$(PYTHON) scripts/plot_channel.py

plots-eye:
	$(PYTHON) scripts/plot_eye.py --corner $(CORNER) --csv build/signoff/lane_$(CORNER)/spec/lane/$(CORNER)/far_end.csv

# Logic bench and its cases, no corners
logic:
	signoff sim signoff/lane.toml logic --corner tt --out build/signoff/logic

cases:
	$(PYTHON) scripts/make_cases.py

plots-training:
	$(PYTHON) scripts/plot_training.py

# Model bathtub at the slow corner, from a model bench run there. signoff sim exits non-zero while
# the rows that wait for the extracted driver stay unprinted, so its status is ignored here and the
# plot script fails on its own when the run left no pulse responses.
plots-bathtub: channels layout
	-signoff sim signoff/lane.toml model --corner slow --out build/signoff/model_slow
	$(PYTHON) scripts/plot_bathtub.py --corner slow

# Reflection bench at one corner, and doc/plots/tdr.png from that run
.PHONY: tdr plots-tdr
tdr: channels layout
	signoff sim signoff/lane.toml tdr --corner $(CORNER) --out build/signoff/tdr_$(CORNER)

plots-tdr:
	$(PYTHON) scripts/plot_tdr.py --corner $(CORNER) --csv build/signoff/tdr_$(CORNER)/spec/tdr/$(CORNER)/reflections.csv

# Logic through the stock OpenROAD flow, work in build/flow
NUM_CORES ?= $(shell nproc)

.PHONY: flow plots-flow

flow:
	NUM_CORES=$(NUM_CORES) $(PYTHON) flow/run.py

plots-flow:
	$(PYTHON) scripts/plot_flow.py

clean:
	rm -rf build

# Shortest bench of each block at the crossed corners of sweeps/crossed.toml, outside CI, one folder a
# corner, and the driver at slow_cold_high alone because its bench takes 9 to 19 minutes a corner.
# signoff sim exits non-zero on a missed row, so every run goes on and build/crossed/summary.md gathers
# the tables of rows met and missed.
CROSSED_CORNERS ?= fast_hot_low slow_cold_high fast_devices_slow_rc slow_devices_fast_rc
CROSSED_BENCHES ?= retimer mux4 calref calfront calkick model
CROSSED_JOBS ?= 2

.PHONY: crossed
crossed: ladder layout
	mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do \
		signoff sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $$corner -j $(CROSSED_JOBS) \
			--out build/crossed/$$corner > build/crossed/$$corner.log 2>&1; \
		echo "$$corner: signoff sim exit $$?"; \
	done
	-signoff sim sweeps/crossed.toml driver --corner slow_cold_high --out build/crossed/driver_slow_cold_high \
		> build/crossed/driver_slow_cold_high.log 2>&1
	for folder in $(CROSSED_CORNERS) driver_slow_cold_high; do \
		printf '\n## %s\n\n' $$folder; \
		grep -v 'not measured' build/crossed/$$folder/spec/table.md; \
	done > build/crossed/summary.md
