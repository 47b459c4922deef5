# falbuck build and test
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test unit signoff clean
all: netlists
	signoff sim signoff/falbuck.toml valley_bb --corner tt

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem; several may run at once under make -j
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/logic/*)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o $(@D) -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	python3 -m falbuck.netcheck $@

unit:
	python3 -m unittest discover -s tests -t . -v

signoff: netlists
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: unit signoff

clean:
	rm -rf build
