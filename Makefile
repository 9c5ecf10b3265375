# ------------------------------------------------------------------------
# Makefile        netlists, layouts, sign-off and tests
# ------------------------------------------------------------------------

SHELL   := /bin/bash
PEMRING := tclsh bin/pemring
CELLS   := rtwo_cell
BUFFERS := twostage foldedcascode

.PHONY: test unit setup netlists layouts extract check-ring check-fingers check-loads check-form compare-core signoff signoff-buffer clean

# ---------------------------------------------------------------- tests

test: setup
	tclsh tests/all.tcl

unit: setup
	tclsh tests/all.tcl -unit

# scikit-rf is the second implementation of the line model, for the tests only
setup:
	python3 -c 'import skrf' 2>/dev/null || python3 -m pip install -q scikit-rf

# ---------------------------------------------------------------- views

netlists: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: designs/%.json lib/pemring/*.tcl
	$(PEMRING) netlist $* -o $@

layouts: $(CELLS:%=build/gds/%.gds) build/gds/rtwo_core.gds

build/gds/%.gds: designs/%.json klayout/%.py klayout/*.py
	$(PEMRING) layout $*

# The core also writes its sectioned copy and the ring's record
build/gds/rtwo_core.gds: designs/rtwo.json designs/rtwo_cell.json klayout/*.py
	$(PEMRING) layout rtwo

# The core's own extraction, from its layout, cut layout and ring record
extract: build/pex/rtwo_core.spice

build/pex/rtwo_core.spice: build/gds/rtwo_core.gds cells/rtwo_core.spice lib/pemring/*.tcl
	$(PEMRING) extract rtwo

# The ring read back from the core's GDS and held to the design point
check-ring: build/gds/rtwo_core.gds
	$(PEMRING) check ring

# The tap bench at typ on the collapsed netlist and with the fingers apart
check-fingers: build/pex/rtwo_core.spice
	$(PEMRING) check fingers

# The committed varactor sized again on the loads of the extraction just
# made, which must leave the segment within 1 %
check-loads: build/pex/rtwo_core.spice
	$(PEMRING) check loads

# The cell probe of the sizing in its post-layout form against the same
# probe on signoff's extraction of rtwo_cell, after a signoff run
check-form:
	$(PEMRING) check form

# The predicted f_mid against the extracted core's, from signoff's run
compare-core:
	$(PEMRING) compare core

# ---------------------------------------------------------------- sign-off

# The verdict is kept apart, because signoff exits 0 on an open run too;
# its KLayout deck waits on the project's KLayout lock
signoff: netlists layouts extract
	mkdir -p build/signoff
	flock /tmp/pemring-klayout.lock signoff run signoff/rtwo.toml 2>&1 | tee build/signoff/rtwo.last; test $${PIPESTATUS[0]} -eq 0

# The buffer is signed off on its schematic, so this target runs no KLayout
signoff-buffer:
	mkdir -p build/signoff
	for topology in $(BUFFERS); do \
	    signoff run signoff/tune_buffer.toml -D topology=$$topology 2>&1 | tee build/signoff/tune_buffer-$$topology.last; \
	    test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done

clean:
	rm -rf build
