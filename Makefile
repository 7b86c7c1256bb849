# Concurrent dual-band LNA

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_BENCHES := sparam noise function
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: sim test pytest signoff layout

# run the main benches at typical and print their figures
sim: layout
	@for bench in $(MAIN_BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/dualband_lna.toml $$bench --corner tt | grep -E "^$$bench tt:" || exit 1; \
	done

# draw every leaf cell from its script
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@echo "== drawing $*"
	@cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 \
		|| { cat $*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "no GDS written for $*"; exit 1; }
	@if grep -q rppd layout/$*.tcl; then python3 layout/mark_resistors.py $@; fi

# run the tests and the whole sign-off, then print what is still open
test: layout pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	@echo "== measurement tests"
	python3 -m pytest -v tests

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
