# lortherm-pwm: netlists, logic, benches and sign-off

CELLS := bias sense mux amp trimdac schmitt drivers core
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/lortherm-pwm.toml
PYTHON ?= python3

.PHONY: all cells logic typ corners mc noise crossings powerup test test-time pytest signoff pex model datasheet clean

all: cells logic layout

include mk/logic.mk
include mk/layout.mk

cells: $(CELL_NETLISTS)

logic: cosim gates

# xschem needs a ~/.xschem folder, and runs started in the same second can drop their
# netlist, so the cells are netlisted one after another.
# cells/ joins the symbol path so that the core finds its leaves' symbols.
XSCHEM_NETLIST = xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath cells)' \
	-o $(abspath build/cells) $< > build/cells/$*.log 2>&1

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM_NETLIST)
	@grep -q '^.subckt $* ' $@ || { cat build/cells/$*.log; echo "no .subckt $* in $@"; exit 1; }

# The core is hierarchical: its netlist must hold its three leaves too.
build/cells/core.spice: build/cells/%.spice: cells/%.sch cells/mux.sch cells/amp.sch cells/trimdac.sch \
		cells/mux.sym cells/amp.sym cells/trimdac.sym
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM_NETLIST)
	@for sub in core mux amp trimdac; do \
		grep -q "^.subckt $$sub " $@ || { cat build/cells/$*.log; echo "no .subckt $$sub in $@"; exit 1; }; \
	done

typ: all
	$(PYTHON) -m benches.report $(CONFIG)

corners: all
	signoff sim $(CONFIG) corners

mc: all
	signoff sim $(CONFIG) offset --corner tt --samples 30

noise: all
	$(PYTHON) -m benches.report --noise $(CONFIG)

# once per design change, outside CI: the short benches at the crossings of the ranges
CROSSINGS := ss_hot ff_cold_low ff_hot_low ff_wcs ss_bcs sf_27 sf_125 fs_27 fs_125
crossings: all
	@for corner in $(CROSSINGS); do \
		for bench in trim offset slope; do \
			signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; \
		done; \
	done

# once per design change, outside CI: power-up from 0 V to done against a settled start
# Every corner runs even after a missed one, and the target fails at the end.
powerup: all
	@status=0; for corner in tt slow fast; do \
		signoff sim benches/powerup.toml powerup --corner $$corner --out build/signoff/powerup-$$corner || status=1; \
	done; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

test: logic-test pytest latchup signoff

# CPU time of make test, user plus system of every process it waited for. Run it in a fresh
# clone with ../shared beside it, as CI runs; the report goes to build/test-time.txt.
test-time:
	@mkdir -p build
	-/usr/bin/time -v -o build/test-time.txt $(MAKE) test
	@grep -E 'Exit status|Elapsed' build/test-time.txt
	@awk -F': ' '/User time|System time/ {cpu += $$2} END {printf "CPU time, user plus system: %.1f min\n", cpu / 60}' \
		build/test-time.txt

# the core's DRC, LVS, extraction and trim row, then calibration and noise on its extraction
pex: all
	signoff run signoff/core.toml
	$(PYTHON) -m benches.report $(CONFIG) --pex

# the model bench at every corner, then the model's 5 C sweeps and offset draws (build/model/)
model: all
	$(PYTHON) -m benches.model_records

# after make test and make model; the plots need matplotlib
datasheet:
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
