SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lane.toml
CORNERS := tt ss ff

.PHONY: all test pytest signoff pending lane lane-ss lane-ff lane-long blocks review channel delay demux-margins clean

all: test

# CI
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# LANE
lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

lane-ss:
	$(SIGNOFF) sim $(CONFIG) lane --corner ss

lane-ff:
	$(SIGNOFF) sim $(CONFIG) lane --corner ff

# the whole lane at tt with no time budget, outside the sign-off tool (several CPU hours)
LEAF := retimer encoder mux4 predriver driver pad channel clock_receiver delay_line iq_divider strongarm rx_ladder demux
lane-long:
	mkdir -p build/lane-long
	printf '.lib %s tt\n.temp 27\n.param vdd=1.8\n.param vddq=0.6\n' \
	  "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" > build/lane-long/header.spice
	cat $(addprefix design/,$(addsuffix .sp,$(LEAF))) > build/lane-long/cells.spice
	$(PYTHON) -m pam4lane.lane --header build/lane-long/header.spice \
	  --netlist build/lane-long/cells.spice --dir build/lane-long

# BLOCK BENCHES
BENCHES := retimer encoder mux4 predriver driver pad clock_receiver delay_line delay_step iq_divider strongarm rx_ladder demux channel_ac channel_pulse

blocks:
	@for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# DESIGN REVIEW RUNS
review: channel delay demux-margins

channel:
	$(SIGNOFF) sim $(CONFIG) channel_ac --corner tt
	$(SIGNOFF) sim $(CONFIG) channel_pulse --corner tt
	$(PYTHON) -m pam4lane.channel --plot doc/channel_loss.png

design/channel.sp: scripts/make_channel.py
	$(PYTHON) scripts/make_channel.py --out $@

delay:
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) delay_line --corner $$corner | grep -E 'range_ps|step_ps|monotonic' || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) delay_step --corner $$corner || exit 1; \
	done

demux-margins:
	$(SIGNOFF) sim $(CONFIG) demux --corner ss
	$(SIGNOFF) sim $(CONFIG) demux --corner ff

clean:
	rm -rf build
