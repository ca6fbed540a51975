# mosilo build, sign-off and tests

PDK_ROOT ?= /opt/pdk
PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := mosilo_bias mosilo_ea mosilo_pass mosilo_divider
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT

.PHONY: all netlists layout signoff unit test plots clean

all: netlists

netlists: $(NETLISTS)

# netlist one leaf
# xschem keeps only the last --tcl option, so both settings share one. It can exit 10 after a good
# netlist, so the run is judged by its status and the .subckt line together.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist: $*"
	@rm -f $@
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $< > build/xschem/$*.log 2>&1; status=$$?; \
	  if [ $$status -ne 0 ] && [ $$status -ne 10 ]; then cat build/xschem/$*.log; echo "xschem failed on $<"; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt line for $* in $@"; exit 1; }

# draw the amplifier's layout
# Magic ends a script that fails with status 0, so the run is judged by its last line and the GDS.
layout: build/layout/mosilo_ea.gds

build/layout/mosilo_ea.gds: layout/mosilo_ea.tcl
	@mkdir -p build/layout
	@rm -f build/layout/*.mag $@
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mosilo_ea.tcl \
	  < /dev/null > magic.log 2>&1; status=$$?; grep '^layout' magic.log; \
	  if [ $$status -ne 0 ] || [ "$$(grep '^layout' magic.log | tail -1)" != "layout: done" ]; then \
	    grep -i error magic.log; rm -f mosilo_ea.gds; echo "layout failed; see build/layout/magic.log"; exit 1; fi
	@test -s $@

# run every sign-off configuration
signoff: netlists layout
	@for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  signoff run $$config || exit 1; \
	done

# draw the datasheet plots into doc/ from the last sign-off run at tt; the layout plot needs $(PYTHON_EXE)
plots: layout
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) scripts/plot_datasheet.py

# test the benches' own measurements
unit:
	$(PYTHON) -m pytest -q tests

test: unit signoff

clean:
	rm -rf build
