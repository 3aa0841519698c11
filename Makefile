# kraal-hold

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/kraal_hold.toml
TT_BENCHES := func thd settle stab power noise startup

.PHONY: run check test signoff pending review

# whole circuit at the typical corner
run:
	@for bench in $(TT_BENCHES); do signoff sim $(MAIN) $$bench --corner tt || exit 1; done

check: test signoff pending

test:
	python3 -m pytest -q

# signoff exits 1 on SIGNOFF FAIL, which fails the target
signoff:
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# review runs, recorded in doc/review_runs.md
review:
	signoff sim $(MAIN) tg_sweep --corner ss_cold
	signoff sim $(MAIN) ota_gain --corner ss_hot
	signoff sim $(MAIN) ota_gain --corner ss_cold
	signoff sim $(MAIN) noise_split --corner ff_hot --schematic
