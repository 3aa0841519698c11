# kraal-hold

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/kraal_hold.toml
BOOT := signoff/kraal_hold_boot.toml
TT_BENCHES := offset func thd settle stab model power noise startup holdiso
BOOT_BENCHES := func model power startup holdiso

.PHONY: run check test signoff pending review layout extract layout-png crossings datasheet model-sweep boot-decks

# Whole circuit at the typical corner in both input modes, the benches side by side on the machine's
# cores. Each bench has its own run folder and ngspice runs one thread, so the target takes about as
# long as its longest bench. Logs go to build/run/CONFIG.BENCH.log and are printed in order at the end.
run: layout extract
	@rm -rf build/run; mkdir -p build/run; \
	{ printf '$(MAIN) %s\n' $(TT_BENCHES); printf '$(BOOT) %s\n' $(BOOT_BENCHES); } | \
	xargs -P $$(nproc) -L 1 sh -c \
	  'name=$$(basename $$0 .toml).$$1; signoff sim $$0 $$1 --corner tt > build/run/$$name.log 2>&1; echo $$? > build/run/$$name.status'; \
	failed=""; \
	for name in $(addprefix kraal_hold.,$(TT_BENCHES)) $(addprefix kraal_hold_boot.,$(BOOT_BENCHES)); do \
	  echo "== $$name"; cat build/run/$$name.log; \
	  if [ "$$(cat build/run/$$name.status)" != 0 ]; then failed="$$failed $$name"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "make run failed:$$failed"; exit 1; fi

# the bootstrapped mode's decks, written from the transmission-gate mode's
boot-decks:
	python3 scripts/boot_decks.py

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
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do signoff sim $(MAIN) cm_kick --corner $$corner || exit 1; done
	for corner in ss_cold ss_hot ff_cold; do signoff sim $(MAIN) thd_split --corner $$corner || exit 1; done
	for corner in ss_cold ss_hot ff_cold; do signoff sim $(BOOT) thd_split --corner $$corner || exit 1; done

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Drawn leaves, each from its own script in layout/, which sources the shared helpers
LEAVES := sh_core sh_input sh_input_boot

layout: $(LEAVES:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/common.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl </dev/null
	test -s $@

# extraction with merged fingers, which every whole-circuit bench simulates
extract: $(LEAVES:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds layout/extract.tcl kraalhold/fingers.py kraalhold/netlist.py
	rm -f $@ build/extracted/$*.magic.spice
	CELL=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl </dev/null
	grep -q '^.subckt $* ' build/extracted/$*.magic.spice
	python3 -m kraalhold.fingers build/extracted/$*.magic.spice $@

# pictures of the drawn leaves for the docs
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LEAVES)

# Crossings of the ranges, outside CI. Every bench runs at every crossing even after a failure,
# and the target fails at the end if any run did: signoff sim exits 1 on a missed row as well as
# on a run that breaks, so the list gives each exit code. Logs go to build/crossings/BENCH.CORNER.log.
CROSSINGS_CONFIG := review/crossings.toml
CROSSINGS := ff_lv_hot ss_lowrc_hot ss_lowrc_cold ff_highrc_cold tt_lv tt_hv
CROSSING_BENCHES := func startup settle stab holdiso noise thd

crossings:
	@mkdir -p build/crossings; failed=""; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    log=build/crossings/$$bench.$$corner.log; \
	    echo "== $$bench at $$corner"; \
	    echo "commit $$(git rev-parse HEAD)" > $$log; \
	    echo "command signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner" >> $$log; \
	    start=$$(date +%s); \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner >> $$log 2>&1; status=$$?; \
	    echo "exit $$status after $$(( $$(date +%s) - start )) s" >> $$log; \
	    tail -n +3 $$log; \
	    if [ $$status -ne 0 ]; then failed="$$failed $$bench@$$corner:$$status"; fi; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi

# Datasheet plots, outside CI: each run's files are copied to build/datasheet/BENCH.CORNER before
# the next run, because signoff sim empties a bench's run folder when it is called again.
# The runs are sequential and the target stops at the first one that fails.
DATASHEET_RUNS := thd:tt thd:ss_cold settle:ff_hot settle:ss_cold stab:ff_cold noise:ff_hot

datasheet: layout extract model-sweep
	@rm -rf build/datasheet; mkdir -p build/datasheet; \
	for run in $(DATASHEET_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; folder=build/datasheet/$$bench.$$corner; \
	  mkdir -p $$folder; \
	  echo "== $$bench at $$corner"; \
	  { echo "commit $$(git rev-parse HEAD)"; \
	    if git diff --quiet HEAD; then echo "tree clean"; else echo "tree modified"; fi; \
	    echo "command signoff sim $(MAIN) $$bench --corner $$corner"; } > $$folder/source.txt; \
	  signoff sim $(MAIN) $$bench --corner $$corner > $$folder/sim.log 2>&1; status=$$?; \
	  cat $$folder/sim.log; \
	  if [ $$status -ne 0 ]; then echo "datasheet: $$bench at $$corner exited $$status"; exit 1; fi; \
	  cp build/signoff/kraal_hold.sim.$$bench/spec/$$bench/$$corner/*.txt $$folder/; \
	done
	PYTHONPATH=. python3 scripts/datasheet_plots.py --runs build/datasheet --out doc/datasheet

# THD of the Python model over input frequency and amplitude at its worst corner, outside CI.
# signoff sim exits 1 there because the stretch row sfdr_model is missed, so the target goes on
# to the sweep, which fails by itself when the run left no parameter file.
SWEEP_CORNER := ss_cold
SWEEP_PARAMETERS := build/signoff/kraal_hold.sim.model/spec/model/$(SWEEP_CORNER)/parameters.txt

model-sweep: layout extract
	-signoff sim $(MAIN) model --corner $(SWEEP_CORNER)
	python3 -m kraalhold.model $(SWEEP_PARAMETERS) --corner $(SWEEP_CORNER) --out build/model/thd_sweep.csv
