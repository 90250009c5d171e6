CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
RECORD := python3 -m trim.record
CONFIG := signoff/gmc_bpf.toml
REVIEWS := review-r3 review-r4 review-r5 review-r9 review-r10
CROSSINGS := crossings/gmc_bpf_crossings.toml
CROSSING_CORNERS := ss_cold_low_rc,ss_low_rc,ff_hot_low_vdd,ff_hot_high_rc

.PHONY: all trim test unit signoff pending trim-curve review-runs $(REVIEWS) crossings clean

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

# REVIEW RUNS OUTSIDE CI
# Each writes its record under doc/records, failures included, and fails if a run failed.
review-runs:
	@status=0; for target in $(REVIEWS); do $(MAKE) --no-print-directory $$target || status=1; done; exit $$status

review-r3:
	$(RECORD) doc/records/r3_ifcs_hd3.csv $(CONFIG) ifcs_hd3 --corners tt,ss_cold,ff_hot --target $@

review-r4:
	@status=0; \
	$(RECORD) doc/records/r4_tails.csv $(CONFIG) tails --corners tt --samples 10 --target $@ || status=1; \
	$(RECORD) doc/records/r4_vcm_offset.csv $(CONFIG) vcm_offset --corners tt --target $@ || status=1; \
	exit $$status

review-r5:
	$(RECORD) doc/records/r5_buffer_gain.csv $(CONFIG) buffer_gain --corners ss_cold --target $@

review-r9:
	$(RECORD) doc/records/r9_noise_shares.csv $(CONFIG) noise --corners tt,ss_cold,ff_hot --target $@

review-r10:
	$(RECORD) doc/records/r10_g1_sweep.csv $(CONFIG) g1_sweep --corners ss_cold,ff_hot --target $@

# CROSSINGS OUTSIDE CI
crossings:
	$(RECORD) doc/records/crossings.csv $(CROSSINGS) headroom startup@code=0,31@ramp=1u,100u trim trim@temp=27 \
		--corners $(CROSSING_CORNERS) --target $@

clean:
	rm -rf build
