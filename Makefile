CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all trim test unit signoff pending trim-curve clean

all: trim

# TRIM AT ONE CORNER
trim:
	signoff sim signoff/gmc_bpf.toml trim --corner $(CORNER)

# CI
test: unit signoff pending

unit:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# RECORDS OUTSIDE CI
trim-curve:
	for corner in tt ss_cold ff_hot; do signoff sim signoff/gmc_bpf.toml curve --corner $$corner || exit 1; done

clean:
	rm -rf build
