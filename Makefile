# Transmitter lane build

PYTHON ?= python3
CORNER ?= tt

.PHONY: all sizing channels lane powerup bringup test plots-channel plots-eye channel-check clean

all: sizing channels

sizing:
	$(PYTHON) scripts/sizing.py

channels:
	$(PYTHON) scripts/channel.py

# Whole transistor lane at one corner, PRBS7 through the long channel
lane: channels
	signoff sim signoff/lane.toml lane --corner $(CORNER) --out build/signoff/lane_$(CORNER)

# Power states and supply sequences of the whole lane at one corner
powerup: channels
	signoff sim signoff/lane.toml powerup --corner $(CORNER) --out build/signoff/powerup_$(CORNER)

# Behavioural bring-up, never part of sign-off
bringup: channels
	$(PYTHON) bringup/run.py --corner $(CORNER)

test: channels
	$(PYTHON) -m pytest -q tests

channel-check: channels
	$(PYTHON) scripts/channel.py check

plots-channel: channels
	$(PYTHON) scripts/plot_channel.py

plots-eye:
	$(PYTHON) scripts/plot_eye.py --corner $(CORNER) --csv build/signoff/lane_$(CORNER)/spec/lane/$(CORNER)/far_end.csv

clean:
	rm -rf build
