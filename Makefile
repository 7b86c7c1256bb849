# Concurrent dual-band LNA

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_BENCHES := sparam noise function
LAYOUT_CELLS := $(filter-out place,$(basename $(notdir $(wildcard layout/*.tcl))))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: sim test pytest signoff layout linearity crossings FORCE

# run the main benches at typical and print their figures
sim: layout
	@for bench in $(MAIN_BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/dualband_lna.toml $$bench --corner tt | grep -E "^$$bench tt:" || exit 1; \
	done

# draw every leaf cell from its script
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/place.tcl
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

# two-tone intercept of the transistors at every corner, outside CI
LINEARITY_CORNERS := tt slow_cold slow_hot fast_cold

linearity: layout
	@mkdir -p build/linearity
	@for corner in $(LINEARITY_CORNERS); do \
		printf 'include = "signoff/dualband_lna.toml"\n' > build/linearity/$$corner.toml; \
	done
	@$(MAKE) --no-print-directory $(LINEARITY_CORNERS:%=build/linearity/%.txt)
	@cat $(LINEARITY_CORNERS:%=build/linearity/%.txt)

build/linearity/%.txt: FORCE
	@echo "== linearity at $*"
	@signoff sim build/linearity/$*.toml linearity --corner $* > build/linearity/$*.log 2>&1 || { cat build/linearity/$*.log; exit 1; }
	@grep -E "^linearity $*:" build/linearity/$*.log > $@ || { cat build/linearity/$*.log; echo "no figures at $*"; exit 1; }

# each block's shortest bench and the two-tone at the crossings, outside CI
CROSSINGS := slow_cold_bcs slow_hot_bcs fast_hot_low fast_cold_wcs
CROSSING_BENCHES := sparam noise zero_state startup detector sort_tones linearity

crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		printf 'include = "benches/crossings.toml"\n' > build/crossings/$$corner.toml; \
	done
	@$(MAKE) --no-print-directory $(CROSSINGS:%=build/crossings/%.txt)
	@cat $(CROSSINGS:%=build/crossings/%.txt)

build/crossings/%.txt: FORCE
	@rm -f $@.part
	@for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench at $*"; \
		signoff sim build/crossings/$*.toml $$bench --corner $* > build/crossings/$*.$$bench.log 2>&1 \
			|| { cat build/crossings/$*.$$bench.log; exit 1; }; \
		grep -E "^$$bench $*:" build/crossings/$*.$$bench.log >> $@.part \
			|| { cat build/crossings/$*.$$bench.log; echo "no figures from $$bench at $*"; exit 1; }; \
	done
	@mv $@.part $@

FORCE:
