SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lane.toml
CORNERS := tt ss ff
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all test pytest signoff pending layout layout-png lane lane-ss lane-ff lane-long lane-options blocks crossed review channel delay drift demux-margins \
  registers calibration logic model model-corners rtl-synth clean

all: test

# CI
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn driver first, then the lane, whose benches simulate its extracted netlist
signoff: layout
	$(SIGNOFF) run signoff/driver.toml
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# LAYOUT
# The driver's GDS from its Magic script (the run fails unless the script reached its end), and
# its extracted netlist with each leg's parallel fingers as one instance, which the benches use.
layout: build/layout/driver.gds build/layout/driver.spice

build/layout/driver.spice: build/layout/driver.gds layout/extract.tcl layout/merge.py design/driver.sp
	mkdir -p build/layout/extract
	$(MAGIC) layout/extract.tcl > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	@grep -q '^driver_extracted = ' build/layout/extract.log || { echo "layout: Magic stopped before the end of layout/extract.tcl" >&2; exit 1; }
	$(PYTHON) layout/merge.py build/layout/driver_extracted.spice design/driver.sp $@

build/layout/driver.gds: layout/driver.tcl
	mkdir -p $(@D)
	$(MAGIC) layout/driver.tcl > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@grep -E '^driver_(bbox_um|drc_count)' build/layout/magic.log
	@grep -q '^driver_drc_count = ' build/layout/magic.log || { echo "layout: Magic stopped before the end of layout/driver.tcl" >&2; \
	  grep -iE 'error|invalid' build/layout/magic.log >&2; rm -f $@; exit 1; }

# the committed picture of the layout, drawn by the same script from the GDS
layout-png:
	mkdir -p build/layout
	DRIVER_PNG=$(CURDIR)/doc/driver_layout.png $(MAGIC) layout/driver.tcl > build/layout/magic.log 2>&1
	@grep -E '^driver_png' build/layout/magic.log

# LANE
lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

lane-ss:
	$(SIGNOFF) sim $(CONFIG) lane --corner ss

lane-ff:
	$(SIGNOFF) sim $(CONFIG) lane --corner ff

# the lane at tt outside the sign-off tool, with no time budget
LEAF := retimer encoder mux4 predriver driver pad channel clock_receiver delay_line iq_divider reset_retimer strongarm rx_ladder demux

build/tt/header.spice:
	mkdir -p $(@D)
	printf '.lib %s tt\n.temp 27\n.param vdd=1.8\n.param vddq=0.6\n' \
	  "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" > $@

build/tt/cells.spice: $(addprefix design/,$(addsuffix .sp,$(LEAF)))
	mkdir -p $(@D)
	cat $^ > $@

lane-long: build/tt/header.spice build/tt/cells.spice
	mkdir -p build/lane-long
	$(PYTHON) -m pam4lane.lane --header build/tt/header.spice --netlist build/tt/cells.spice --dir build/lane-long

# one short run with the lane's solver options and one as the lane first landed: same bits, eyes within 2 mV
lane-options: build/tt/header.spice build/tt/cells.spice
	mkdir -p build/lane-options
	set -o pipefail; $(PYTHON) -m pam4lane.lane --compare-options --header build/tt/header.spice --netlist build/tt/cells.spice \
	  --dir build/lane-options | tee build/lane-options/result.txt

# BLOCK BENCHES
BENCHES := retimer encoder mux4 predriver driver pad clock_receiver delay_line delay_step iq_divider reset_retimer strongarm rx_ladder demux channel_ac channel_pulse clock_path

blocks:
	@for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# shortest bench of every block at each crossed corner, two runs side by side, figures in build/crossed
crossed:
	$(PYTHON) scripts/crossed.py --signoff $(SIGNOFF)

# DESIGN REVIEW RUNS
review: channel delay drift demux-margins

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

# clock path delay at codes 0, 64 and 127 over temperature, at each process corner
drift:
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) clock_path --corner $$corner --at temp=-40,27,125 || exit 1; \
	done

demux-margins:
	$(SIGNOFF) sim $(CONFIG) demux --corner ss
	$(SIGNOFF) sim $(CONFIG) demux --corner ff

# REGISTERS, LOGIC, CALIBRATION LIBRARY AND MODEL
registers: calibration/d2d_regs.h doc/registers.md

calibration/d2d_regs.h: rtl/registers.rdl
	$(MAKE) -C calibration regs

doc/registers.md: rtl/registers.rdl
	peakrdl markdown $< -o $@

calibration:
	$(MAKE) -C calibration

logic:
	$(SIGNOFF) sim $(CONFIG) logic

model:
	$(SIGNOFF) sim $(CONFIG) model --corner tt

model-corners:
	@for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) model --corner $$corner || exit 1; done

# synthesis check of the logic with the generic cell library, no latch allowed
rtl-synth:
	mkdir -p build/rtl-synth
	set -o pipefail; TMPDIR=/tmp yosys -q -p "read_slang $(wildcard rtl/*.sv) --top d2d_logic; synth -top d2d_logic; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_*; tee -o build/rtl-synth/stat.txt stat" | tee build/rtl-synth/yosys.log
	@awk '/^ *[0-9]+ +cells$$/ {print "rtl_synth_cells = " $$1; found = 1; exit} END {if (!found) {print "rtl-synth: no cell count in the statistics" > "/dev/stderr"; exit 1}}' build/rtl-synth/stat.txt

clean:
	rm -rf build calibration/build
