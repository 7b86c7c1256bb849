# Concurrent dual-band LNA

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_BENCHES := sparam noise function
LAYOUT_CELLS := $(filter-out place,$(basename $(notdir $(wildcard layout/*.tcl))))
LEAF_CELLS := $(filter-out dualband_top,$(LAYOUT_CELLS))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: sim test pytest signoff layout linearity crossings screening curves edges strong compression FORCE

# run the main benches at typical and print their figures
sim: layout
	@for bench in $(MAIN_BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/dualband_lna.toml $$bench --corner tt | grep -E "^$$bench tt:" || exit 1; \
	done

# draw every cell from its script
layout: $(LAYOUT_CELLS:%=build/gds/%.gds) build/gds/lna_rf_top.gds

# draw the top cell and then its twin from the leaves' GDS
build/gds/dualband_top.gds: $(LEAF_CELLS:%=build/gds/%.gds)
build/gds/lna_rf_top.gds: build/gds/dualband_top.gds
	@test -s $@ || { echo "no GDS written for lna_rf_top"; exit 1; }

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
LINEARITY_RUNS := $(LINEARITY_CORNERS:%=build/linearity/%.txt)

linearity: $(LINEARITY_RUNS)
	@cat $^

$(LINEARITY_RUNS): CONFIG := signoff/dualband_lna.toml
$(LINEARITY_RUNS): BENCHES := linearity

# each block's shortest bench and the two-tone at the crossings, outside CI
CROSSINGS := slow_cold_bcs slow_hot_bcs fast_hot_low fast_hot_high fast_cold_wcs
CROSSING_BENCHES := sparam noise zero_state startup detector sort_tones linearity power_down
CROSSING_RUNS := $(CROSSINGS:%=build/crossings/%.txt)

crossings: $(CROSSING_RUNS)
	@cat $^

$(CROSSING_RUNS): CONFIG := benches/crossings.toml
$(CROSSING_RUNS): BENCHES := $(CROSSING_BENCHES)

# a -30 dBm tone through each EN edge and each LG edge at every corner, outside CI
EDGE_CORNERS := tt slow_cold slow_hot fast_cold
EDGE_RUNS := $(EDGE_CORNERS:%=build/edges/%.txt)
GAIN_EDGE_RUNS := $(EDGE_CORNERS:%=build/gain_edges/%.txt)

edges: $(EDGE_RUNS) $(GAIN_EDGE_RUNS)
	@cat $^

$(EDGE_RUNS) $(GAIN_EDGE_RUNS): CONFIG := signoff/dualband_lna.toml
$(EDGE_RUNS) $(GAIN_EDGE_RUNS): BENCHES := edge_tones
$(GAIN_EDGE_RUNS): AT := --at gain_edges=1

# the compression bench with the low-gain intercept and the high-gain compression added, at
# every corner, outside CI
COMPRESSION_CORNERS := tt slow_cold slow_hot fast_cold
COMPRESSION_RUNS := $(COMPRESSION_CORNERS:%=build/compression/%.txt)

compression: $(COMPRESSION_RUNS)
	@cat $^

$(COMPRESSION_RUNS): CONFIG := signoff/dualband_lna.toml
$(COMPRESSION_RUNS): BENCHES := compression
$(COMPRESSION_RUNS): AT := --at full_runs=1

# the overstress bench with 0 dBm in high gain added, at every corner, outside CI
STRONG_CORNERS := tt slow_cold slow_hot fast_cold
STRONG_RUNS := $(STRONG_CORNERS:%=build/strong/%.txt)

strong: $(STRONG_RUNS)
	@cat $^

$(STRONG_RUNS): CONFIG := signoff/dualband_lna.toml
$(STRONG_RUNS): BENCHES := overstress
$(STRONG_RUNS): AT := --at hg_0dbm=1

# model parameters at the specification's and the sort corners, then dies drawn through the model
SCREENING_CORNERS := tt slow_cold slow_hot fast_cold sort_slow sort_fast
SCREENING_RUNS := $(SCREENING_CORNERS:%=build/screening/%.txt)

screening: $(SCREENING_RUNS)
	python3 -m model.screening 'build/signoff/screening_{corner}.sim.model/spec/model/{corner}/model_{corner}.json' \
		'build/screening/{corner}.txt' > build/screening/report.part
	@mv build/screening/report.part build/screening/report.txt
	@cat build/screening/report.txt

$(SCREENING_RUNS): CONFIG := benches/screening.toml
$(SCREENING_RUNS): BENCHES := model detector sort_tones gain_step

# datasheet sweeps at every corner and their plots, outside CI
CURVE_CORNERS := tt slow_cold slow_hot fast_cold
DETECTOR_CURVE_CORNERS := tt slow_hot
CURVE_RUNS := $(CURVE_CORNERS:%=build/curves/%.txt)

curves: $(CURVE_RUNS)
	@cat $^
	python3 doc/plot_curves.py

$(CURVE_RUNS): CONFIG := signoff/dualband_lna.toml
$(CURVE_RUNS): BENCHES = sparam_sweep noise_sweep \
	$(if $(filter $(basename $(@F)),$(DETECTOR_CURVE_CORNERS)),detector_sweep)

# run the benches at one corner from a configuration of its own, so corners can run in parallel
$(LINEARITY_RUNS) $(CROSSING_RUNS) $(SCREENING_RUNS) $(CURVE_RUNS) $(EDGE_RUNS) $(GAIN_EDGE_RUNS) $(STRONG_RUNS) $(COMPRESSION_RUNS): FORCE | layout
	@mkdir -p $(@D)
	@printf 'include = "%s"\n' $(CONFIG) > $(@D)/$(notdir $(@D))_$(basename $(@F)).toml
	@rm -f $@.part
	@corner=$(basename $(@F)); for bench in $(BENCHES); do \
		echo "== $$bench at $$corner"; \
		signoff sim $(@D)/$(notdir $(@D))_$$corner.toml $$bench --corner $$corner $(AT) > $(@D)/$$corner.$$bench.log 2>&1 \
			|| { cat $(@D)/$$corner.$$bench.log; exit 1; }; \
		grep -E "^$$bench $$corner[ :]" $(@D)/$$corner.$$bench.log >> $@.part \
			|| { cat $(@D)/$$corner.$$bench.log; echo "no figures from $$bench at $$corner"; exit 1; }; \
	done
	@mv $@.part $@

FORCE:
