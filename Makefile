SIGNOFF ?= signoff
PYTHON ?= python3
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := negres mirror dnl df osc loop startup flag powerdown jitter
DRAWN := lvmirror dac amp peakdet comparator squarer
# drawn cells whose own configuration simulates the merged netlist, through its var merged
OWN_MERGED := amp peakdet comparator squarer
CROSSINGS := ff_hot_1v6 ff_hot_1v98 ss_cold_1v98 tt_hot_1v6 ss_passives_low ff_passives_high
CROSSING_BENCHES := mirror dnl negres loop startup df flag

.PHONY: all results test cases layout png flow_png signoff crossings long margin supply-split curves model-params model-unseen model-growth clean

all: results

# typical benches while working, then their results table
# (a bench without rows, the jitter estimate, prints its figures instead of an empty table)
results: layout
	@mkdir -p build/results
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/luano.toml $$bench --corner tt > build/results/$$bench.txt 2>&1 \
			|| { cat build/results/$$bench.txt; exit 1; }; done
	@for bench in $(BENCHES); do \
		if grep -q '^row' build/results/$$bench.txt; then cat build/signoff/luano.sim.$$bench/spec/table.md; \
		else grep "^$$bench " build/results/$$bench.txt | tr ',' '\n'; fi; echo; done

# the project's own tests, then every configuration whole, then the open list
test: cases signoff

cases:
	$(PYTHON) tests/run_cases.py
	$(PYTHON) tests/merge_fingers_test.py
	$(PYTHON) tests/long_compare_test.py
	$(PYTHON) tests/flow_figures_test.py
	$(PYTHON) tests/logic_test.py
	$(PYTHON) tests/model_test.py
	$(PYTHON) tests/powerdown_test.py
	$(PYTHON) tests/margin_test.py

# drawn cells from their magic scripts, and their extracted netlists with the fingers merged
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/extracted/%_merged.spice)

# magic stays at its prompt after a script error, so stdin is closed and the gds is checked
build/layout/%.gds: layout/%.tcl layout/rows.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# a configuration that simulates the merged netlist is extracted with that path left empty,
# because the file does not exist yet
build/extracted/%_merged.spice: build/layout/%.gds layout/merge_fingers.py signoff/%.toml cells/%.spice
	$(SIGNOFF) extract $(if $(filter $*,$(OWN_MERGED)),-D merged=) signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# pictures of the drawn cells in doc/
png: layout
	$(KLAYOUT_PYTHON) layout/png.py $(DRAWN)

# picture of the routed trim block, from the flow bench's last build
flow_png:
	test -f build/flow/results/sky130hd/trim/base/6_final.gds || $(PYTHON) flow/run_flow.py
	$(KLAYOUT_PYTHON) flow/png.py

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# each block's shortest bench at the crossings that no locked corner covers, outside CI
crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
			$$( [ $$bench = flag ] && echo --at code=0,16,31 ) \
			> build/crossings/$$bench.$$corner.txt 2>&1; \
		grep '^row' build/crossings/$$bench.$$corner.txt; \
	done; done

# the df amplitude against the amplitude that a 1600-cycle oscillator run settles to, at tt,
# outside CI
long: layout
	@mkdir -p build/long
	$(SIGNOFF) sim signoff/luano.toml df --corner tt > build/long/df.tt.txt 2>&1
	$(SIGNOFF) sim long/long.toml osc_long --corner tt > build/long/osc_long.tt.txt 2>&1
	$(PYTHON) long/compare.py build/long/df.tt.txt build/long/osc_long.tt.txt

# the steady amplitude at codes 0 to 6 when slow, hot and cold and at tt, beside the flag's
# thresholds at code 0 over 30 mismatch samples when slow, and the smallest MARGIN; outside CI.
# the low codes miss the amplitude row by design, so sim's status is left to margin.py, which
# refuses a run without its figures
margin: layout
	@mkdir -p build/margin
	@for corner in ss_hot ss_cold tt; do \
		$(SIGNOFF) sim signoff/luano.toml df --corner $$corner --at code=0,1,2,3,4,5,6 -j 4 \
			> build/margin/df_$$corner.txt 2>&1; done
	@for corner in ss_hot ss_cold; do \
		$(SIGNOFF) sim signoff/luano.toml flag --corner $$corner --at code=0 --samples 30 -j 4 \
			> build/margin/flag_$$corner.txt 2>&1; done
	$(PYTHON) long/margin.py --df build/margin/df_*.txt --flag build/margin/flag_*.txt

# the datasheet's supply split by block at tt, each cell on its own supply with xi driven at
# the df bench's steady amplitude; outside CI
supply-split: layout
	@mkdir -p build/long
	$(SIGNOFF) sim long/long.toml supply_split --corner tt > build/long/supply_split.tt.txt 2>&1
	@grep '^supply_split' build/long/supply_split.tt.txt

# the datasheet's curves from a whole run (RUN, by default the last make test here) and from
# the r(a) sweep and mirror output runs at tt; needs matplotlib
RUN ?= build/signoff/luano
curves: layout
	@mkdir -p build/curves
	$(SIGNOFF) sim signoff/luano.toml df --corner tt --at rsweep=1 > build/curves/df_sweep.tt.txt 2>&1
	cp build/signoff/luano.sim.df/spec/df/tt_rsweep_1.0/run.log build/curves/df_sweep.log
	$(SIGNOFF) sim long/long.toml mirror_iv --corner tt > build/curves/mirror_iv.tt.txt 2>&1
	cp build/signoff/long.sim.mirror_iv/spec/mirror_iv/tt/run.log build/curves/mirror_iv.log
	$(PYTHON) doc/curves.py $(RUN) build/curves doc

# the model's typical parameter file, read by the logic bench: the model bench's block runs
# and the flag bench's thresholds, both at tt
model-params: layout
	@mkdir -p build/model
	$(SIGNOFF) sim signoff/luano.toml model --corner tt -j 2 > build/model/model_tt.txt
	$(SIGNOFF) sim signoff/luano.toml flag --corner tt -j 2 > build/model/flag_tt.txt
	$(PYTHON) model/make_params.py build/signoff/luano.sim.model/spec/model/tt model/params_tt.txt \
		--flag-output build/model/flag_tt.txt \
		--first-line "generated by make model-params from the model bench's block runs and the flag bench at tt"
	@cat model/params_tt.txt

# a crystal that the model was never run on, through the model bench at tt, recorded in
# doc/model.rst whether it passes or fails
UNSEEN_ESR := 450
UNSEEN_C0_PF := 2

model-unseen: layout
	@mkdir -p build/model
	@status=0; \
	$(SIGNOFF) sim signoff/luano.toml model --corner tt --at esr=$(UNSEEN_ESR) --at c0=$(UNSEEN_C0_PF)p -j 2 \
		> build/model/unseen.txt 2>&1 || status=$$?; \
	cat build/model/unseen.txt; \
	$(PYTHON) model/record_unseen.py build/model/unseen.txt $$status \
		"$$(ls build/signoff/luano.sim.model/spec/model/tt_*esr_$(UNSEEN_ESR)*/command.log 2>/dev/null)" doc/model.rst \
		--esr $(UNSEEN_ESR) --c0-pf $(UNSEEN_C0_PF) || exit 1; \
	exit $$status

# the model's -R near 5 mV against the whole oscillator's growth from a kick, at tt, outside
# CI; recorded in doc/model.rst whether it agrees or not. GROWTH_FLAGS=--schematic simulates
# every cell from its schematic, and then the layout is not built
GROWTH_FLAGS ?=

model-growth: $(if $(findstring --schematic,$(GROWTH_FLAGS)),,layout)
	@mkdir -p build/model
	@status=0; \
	$(SIGNOFF) sim signoff/luano.toml model --corner tt --at growth=1 -j 2 $(GROWTH_FLAGS) \
		> build/model/growth.txt 2>&1 || status=$$?; \
	tail -3 build/model/growth.txt; \
	grep -h '^growth_\|^amplitude_error_pct' build/signoff/luano.sim.model/spec/model/tt_*growth*/command.log; \
	exit $$status

clean:
	rm -rf build
