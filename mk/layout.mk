# Drawn core: Magic Tcl script, then a GDS for the deck and the picture

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout latchup symbols layout-png

layout: build/layout/core.gds

# Magic carries on after a Tcl error, so the old views are removed first and the log is read.
build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/core.tcl) < /dev/null > core.log 2>&1 \
		|| { tail -30 core.log; exit 1; }
	@! grep -q '^Error' build/layout/core.log || { grep -A3 '^Error' build/layout/core.log; exit 1; }
	@test -s build/layout/core.gds && test -s build/layout/core.mag || { tail -30 build/layout/core.log; echo "no layout written"; exit 1; }

# Each part of the core's N+ diffusion within 20 um of a substrate tie (rule LU.b). The kit
# deck that signoff runs judges each diffusion shape whole, so it passes a shape with one end
# near a tie.
latchup: build/layout/core.gds
	$(PYTHON) -m benches.latchup build/layout/core.gds

# Symbols of the core's leaves, written by xschem from each schematic's pins. xschem
# saves the schematic it reads and will not overwrite a symbol in batch mode, so it
# works on a copy in an empty folder.
symbols:
	@mkdir -p $(HOME)/.xschem
	for cell in mux amp trimdac; do \
		rm -rf build/symbols && mkdir -p build/symbols && cp cells/$$cell.sch build/symbols/ && \
		(cd build/symbols && xschem -n -q -x --rcfile $(XSCHEMRC) \
			--command 'xschem make_symbol; xschem exit closewindow' $$cell.sch > /dev/null 2>&1) && \
		cp build/symbols/$$cell.sym cells/ || exit 1; \
	done

layout-png: build/layout/core.gds
	$(PYTHON_EXE) doc/layout_png.py build/layout/core.gds doc/core_layout.png
