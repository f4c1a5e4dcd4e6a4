# review runs of the design review: benches of signoff/review.toml, run by signoff sim outside CI
REVIEW_CONFIG := signoff/review.toml
REVIEW_CORNERS := tt,ss_1p08V_0C,ff_1p32V_70C
# LCBC is largest against the ramp current with ff transistors and wcs passives
LCBC_CORNERS := $(REVIEW_CORNERS),ff_1p32V_70C_wcs
# the reviews run on the schematics, since most of them probe inside the core's cells; three runs at a time
REVIEW_SIM = $(SIGNOFF) sim $(REVIEW_CONFIG) --schematic --samples 0 -j 3
REVIEW_TARGETS := review-core review-ramp review-mim review-enable review-leak review-leakoff review-restart review-monitor review-jitter crossings

# A review whose runs fail or miss a bound exits non-zero, so every target runs and the failed ones
# are named at the end. Each target clears its own folder first, so that its writer never reads the
# runs of an earlier call.
.PHONY: review
review:
	@failed=""; for target in $(REVIEW_TARGETS); do \
		$(MAKE) --no-print-directory $$target || failed="$$failed $$target"; \
	done; \
	test -z "$$failed" || { echo "review targets that failed:$$failed"; exit 1; }
