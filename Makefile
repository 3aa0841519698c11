# kraal-hold

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/kraal_hold.toml
TT_BENCHES := func thd settle stab power noise startup

.PHONY: run check test signoff pending review layout extract layout-png

# whole circuit at the typical corner
run:
	@for bench in $(TT_BENCHES); do signoff sim $(MAIN) $$bench --corner tt || exit 1; done

check: test signoff pending

test:
	python3 -m pytest -q

# signoff exits 1 on SIGNOFF FAIL, which fails the target
signoff: layout extract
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

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# drawn core
layout: build/gds/sh_core.gds

build/gds/sh_core.gds: layout/sh_core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/sh_core.tcl </dev/null
	test -s $@

# extraction with merged fingers, which every whole-circuit bench simulates
extract: build/extracted/sh_core.spice

build/extracted/sh_core.spice: build/gds/sh_core.gds layout/extract.tcl scripts/fingers.py
	rm -f $@ build/extracted/sh_core.magic.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl </dev/null
	grep -q '^.subckt sh_core ' build/extracted/sh_core.magic.spice
	python3 scripts/fingers.py build/extracted/sh_core.magic.spice $@

# picture of the drawn core for the docs
layout-png: build/gds/sh_core.gds
	$(PYTHON_EXE) scripts/layout_png.py
