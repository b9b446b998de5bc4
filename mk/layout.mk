# ------------------------------------------------------------------------------
# layout.mk  the drawn core and its picture
# ------------------------------------------------------------------------------
MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_LOG    := build/layout/ppp_core.log

.PHONY: layout layout-png

layout: build/layout/ppp_core.gds

# Magic goes on to its console after a script error, so stdin is closed; the run
# counts only if the log names the written GDS and holds no error.
build/layout/ppp_core.gds: layout/ppp_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ppp_core.tcl < /dev/null > $(LAYOUT_LOG) 2>&1
	@grep "^ppp_core:" $(LAYOUT_LOG) || true
	@if grep -q "^Error\|DRC errors [1-9]\|feedback [1-9]" $(LAYOUT_LOG) || ! grep -q "^ppp_core: wrote" $(LAYOUT_LOG); then \
	  grep -m5 "^Error" $(LAYOUT_LOG); rm -f $@; echo "layout: failed, see $(LAYOUT_LOG)"; exit 1; fi

layout-png: doc/ppp_core_layout.png

doc/ppp_core_layout.png: build/layout/ppp_core.gds python/plot_layout.py
	$(LAYOUT_PYTHON) python/plot_layout.py $< $@
