# Concurrent dual-band LNA

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_BENCHES := sparam noise function

.PHONY: sim test pytest signoff

# run the main benches at typical and print their figures
sim:
	@for bench in $(MAIN_BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/dualband_lna.toml $$bench --corner tt | grep -E "^$$bench tt:" || exit 1; \
	done

# run the tests and the whole sign-off, then print what is still open
test: pytest signoff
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
