# gm-C channel filter

CONFIG := signoff/gmc_filter.toml
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
GDS := build/layout/gmc_core.gds
OSDI := build/model/gm_unit.osdi

.PHONY: sim test unit model signoff pending layout png crossings datasheet settle-comparison records record-runs clean

# function and 40 MHz setting at one corner
sim:
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) tuned40 --corner $(CORNER)

# unit tests, then every configuration whole
test: unit model signoff

unit:
	python3 -m pytest -q tests

signoff: pending layout model
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Verilog-A unit of the model bench
model: $(OSDI)

$(OSDI): model/gm_unit.va
	mkdir -p $(dir $@)
	openvaf model/gm_unit.va -o $@

# draw every block, each script into build/layout/BLOCK.gds, then assemble the macro from them with its
# LEF; Magic reads no console input here, so a script error leaves no GDS
ASSEMBLY := layout/gmc_filter.tcl
LAYOUT_GDS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
layout:
	rm -f $(LAYOUT_GDS) build/layout/gmc_filter.lef
	$(MAKE) build/layout/gmc_filter.gds

# one block's layout when its script is newer, which a planted fault that changes one script also uses;
# the assembly needs every block first
build/layout/%.gds: layout/%.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@ || { echo "no layout written: $@" >&2; exit 1; }

build/layout/gmc_filter.gds: $(ASSEMBLY) $(filter-out build/layout/gmc_filter.gds,$(LAYOUT_GDS))
	magic -dnull -noconsole -rcfile $(MAGICRC) $(ASSEMBLY) < /dev/null
	test -s $@ && test -s build/layout/gmc_filter.lef || { echo "no layout written: $@" >&2; exit 1; }

# pictures of the drawn core and the whole macro
png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(GDS) doc/gmc_core.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/gmc_filter.gds doc/gmc_filter.png

# shortest benches once at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_3v6_cold ff_3v0_hot ss_rc_low ff_rc_high sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := function powerdown clamp buffer_clamp vref vtune_wake vtune_step loop osc_buffer
crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
		echo "$$crossing benches $(CROSSING_BENCHES)"; \
		echo "$$crossing wakeup wakeup --at edge_mhz=45"; \
	done | xargs -P 8 -L 1 sh -c 'crossing=$$0 run=$$1; shift; \
		signoff sim crossings/crossings.toml "$$@" --corner $$crossing --samples 0 -j 1 \
		--out build/crossings/$$crossing/$$run > build/crossings/$$crossing.$$run.log 2>&1 || \
		echo "crossing $$crossing: $$run exited non-zero (a missed row or a failed run), see build/crossings/$$crossing.$$run.log"'
	python3 scripts/crossings_table.py build/crossings $(CROSSINGS) > doc/crossings.rst

# three tt runs for the datasheet plots, each kept with the command and commit that made it; signoff
# exits non-zero on any missed row (lossless_error is pending), so the plot script judges each run itself
DATASHEET_RUNS := build/datasheet
RUN_tuned40 := tuned40
RUN_wakeup25 := wakeup --at edge_mhz=25
RUN_wakeup45 := wakeup --at edge_mhz=45
$(DATASHEET_RUNS)/%/run.txt:
	test -s $(GDS) || $(MAKE) layout
	@commit=$$(git describe --always --dirty); \
	command="signoff sim $(CONFIG) $(RUN_$*) --corner tt --out $(DATASHEET_RUNS)/$*"; \
	echo "$$command"; \
	$$command || echo "signoff sim exited with $$?"; \
	printf 'command = %s\ncorner = tt\ncommit = %s\nnetlist = %s\n' \
		"$$command" "$$commit" "extracted core in the schematic macro" > $@

# datasheet plots from the three runs and from the model records, which must already exist, each
# with FILE.run.txt beside it naming the command, corner, commit and netlist that wrote it
RECORDS := build/records
datasheet: $(DATASHEET_RUNS)/tuned40/run.txt $(DATASHEET_RUNS)/wakeup25/run.txt $(DATASHEET_RUNS)/wakeup45/run.txt
	python3 scripts/datasheet_plots.py gain doc/gain.png \
		$(DATASHEET_RUNS)/tuned40 $(DATASHEET_RUNS)/wakeup25 $(DATASHEET_RUNS)/wakeup45
	python3 scripts/datasheet_plots.py wakeup doc/wakeup.png $(DATASHEET_RUNS)/wakeup45
	python3 scripts/datasheet_plots.py edge_vtune doc/edge_vtune.png $(RECORDS)/edge_vtune.csv
	python3 scripts/datasheet_plots.py hd3 doc/hd3.png $(RECORDS)/hd3.csv

# 2 us against 5 us settles of the ss_cold mismatch samples, outside CI
SETTLE_SAMPLES := 20
settle-comparison: layout
	rm -rf build/records/settle
	mkdir -p build/records
	git describe --always --dirty --exclude='*' > build/records/settle.commit
	signoff sim records/records.toml settle_comparison --corner ss_cold --samples $(SETTLE_SAMPLES) -j 3 \
		--out build/records/settle > build/records/settle.log 2>&1 || \
		echo "signoff sim exited non-zero (a failed run), see build/records/settle.log"
	python3 scripts/settle_table.py build/records/settle --samples $(SETTLE_SAMPLES) \
		--commit "$$(cat build/records/settle.commit)" --into doc/records.rst

# model records outside CI, each checked against the three tt runs of the datasheet, which it reruns;
# at most three runs at once, each with one ngspice at a time
RECORD_RUNS := $(RECORDS)/runs
RECORD_CORNERS := tt ss_cold ss_hot ff_hot
RECORD_SAMPLES := 20
$(foreach corner,$(RECORD_CORNERS),$(eval RECORD_edge_vtune_$(corner) := edge_vtune --corner $(corner)))
RECORD_distortion := distortion --corner tt
RECORD_long_spectrum := long_spectrum --corner tt
RECORD_unit_mismatch := unit_mismatch --corner ss_cold --samples $(RECORD_SAMPLES) -j 1
RECORD_ripple_spread := ripple_spread --corner ss_cold
RECORD_ENV_ripple_spread := UNIT_SAMPLES=$(RECORD_RUNS)/unit_mismatch
records: layout model
	rm -rf $(RECORD_RUNS) $(DATASHEET_RUNS)/tuned40 $(DATASHEET_RUNS)/wakeup25 $(DATASHEET_RUNS)/wakeup45
	mkdir -p $(RECORD_RUNS)
	$(MAKE) -j 3 record-runs
	python3 scripts/model_records.py $(RECORD_RUNS) $(DATASHEET_RUNS) --into doc/records.rst --out $(RECORDS)

# the transistor runs first, because they take longest
record-runs: $(DATASHEET_RUNS)/tuned40/run.txt $(DATASHEET_RUNS)/wakeup25/run.txt $(DATASHEET_RUNS)/wakeup45/run.txt \
	$(foreach corner,$(RECORD_CORNERS),$(RECORD_RUNS)/edge_vtune_$(corner)/run.txt) \
	$(RECORD_RUNS)/distortion/run.txt $(RECORD_RUNS)/long_spectrum/run.txt $(RECORD_RUNS)/ripple_spread/run.txt

$(RECORD_RUNS)/ripple_spread/run.txt: $(RECORD_RUNS)/unit_mismatch/run.txt

# a failed run leaves its log, which the record names
$(RECORD_RUNS)/%/run.txt:
	@commit=$$(git describe --always --dirty); \
	command="$(strip $(RECORD_ENV_$*) signoff sim records/records.toml $(RECORD_$*) --out $(RECORD_RUNS)/$*)"; \
	echo "$$command"; \
	sh -c "$$command" > $(RECORD_RUNS)/$*.log 2>&1 || echo "record run $* exited non-zero, see $(RECORD_RUNS)/$*.log"; \
	mkdir -p $(@D); \
	corner=$$(echo "$(RECORD_$*)" | sed 's/.*--corner \([a-z_]*\).*/\1/'); \
	printf 'command = %s\ncorner = %s\ncommit = %s\nnetlist = %s\n' "$$command" "$$corner" "$$commit" \
		"Verilog-A model" > $@

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
