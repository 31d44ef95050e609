MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build
CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.tcl))))
LAYOUT_SOURCES := tech/rules.tcl $(wildcard layout/*.tcl)
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
PYTHON ?= python3

.PHONY: all cells lef check test signoff extra-drc offsets keeper-study keeper-sweep kit-maj3 liberty views clean
.SECONDEXPANSION:

all: cells

cells: $(GDS)

# Magic writes the GDS and the LEF together.
$(BUILD)/gds/%.gds: cells/$$*/$$*.tcl $(LAYOUT_SOURCES)
	@mkdir -p $(BUILD)/log
	CELL=$* BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
		</dev/null >$(BUILD)/log/$*.log 2>&1 || { tail -20 $(BUILD)/log/$*.log; exit 1; }
	@test -s $@ && test -s $(BUILD)/lef/$*.lef

# Copies the generated LEF next to each cell's source, for committing.
lef: cells
	for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef cells/$$cell/$$cell.lef; done

# Every cell, every abutted pair in both flips and every mirrored stack.
extra-drc: cells
	rm -rf $(BUILD)/pairs $(BUILD)/extra_drc
	mkdir -p $(BUILD)/extra_drc
	$(PYTHON) layout/pairs.py --out $(BUILD)/pairs --combined $(BUILD)/extra_drc/pairs.gds $(GDS)
	status=0; \
	for layout in $(GDS) $(BUILD)/extra_drc/pairs.gds; do \
		name=$$(basename $$layout .gds); \
		klayout -b -r tech/extra.drc -rd input=$$layout -rd report=$(BUILD)/extra_drc/$$name.lyrdb \
			>$(BUILD)/extra_drc/$$name.txt 2>&1 || status=1; \
		tail -1 $(BUILD)/extra_drc/$$name.txt; \
	done; \
	exit $$status

# Mirrored rows at every site offset, judged by the kit's decks through signoff.
offsets: cells
	mkdir -p $(BUILD)/offsets
	$(PYTHON) layout/offsets.py $(BUILD)/offsets/offsets.gds $(filter-out chime_tap_1,$(CELLS))
	signoff run layout/offsets.toml --only drc -v

# Both C-elements at their drawn keeper length, 25 corner points, 30 samples each.
keeper-study: cells
	signoff extract signoff/chime.toml chime_c2_1 chime_drreg_1
	$(PYTHON) bench/keeper_study.py chime_c2_1 chime_drreg_1

# The keeper length swept from 0.15 um on the extracted netlists, with the window at each point.
keeper-sweep: cells
	signoff extract signoff/chime.toml chime_c2_1 chime_drreg_1
	$(PYTHON) bench/keeper_study.py --sweep chime_c2_1 chime_drreg_1

# The kit's maj3_1 with its output fed back, extracted, on the bench of chime_c2_1's cycle.
kit-maj3:
	rm -rf $(BUILD)/kit && mkdir -p $(BUILD)/kit
	cd $(BUILD)/kit && magic -dnull -noconsole -rcfile $(MAGICRC) ../../bench/maj3_extract.tcl </dev/null >extract.log 2>&1
	cd $(BUILD)/kit && sed 's#$$PDK_ROOT#$(PDK_ROOT)#' ../../bench/maj3_cycle.sp >deck.sp && \
		printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' >.spiceinit && \
		ngspice -b deck.sp >ngspice.log 2>&1; grep -E '^maj3_1 cycle: fall_ps [0-9.e+-]+ rise_ps [0-9.e+-]+ energy_fj [0-9.e+-]+$$' ngspice.log

# Liberty at every corner and the Verilog model, from the extracted netlists.
CHAR_CELLS := chime_c2_1 chime_ppg_dr_1
CHAR_JOBS ?= $(shell nproc)

liberty: $(CHAR_CELLS:%=$(BUILD)/gds/%.gds)
	signoff extract signoff/chime.toml $(CHAR_CELLS)
	$(PYTHON) -m char -j $(CHAR_JOBS) $(CHAR_CELLS)

# Copies the generated Liberty and Verilog next to their sources, for committing.
views: liberty
	mkdir -p lib
	cp $(BUILD)/lib/*.lib lib/
	for cell in $(CHAR_CELLS); do cp $(BUILD)/verilog/$$cell.v cells/$$cell/$$cell.v; done

signoff: cells
	signoff run signoff/chime.toml
	@echo "pending: $$(grep -cvE '^\s*(#|$$)' signoff/pending) rows"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: cells
	$(PYTHON) -m pytest -q tests

check:
	$(MAKE) test
	$(MAKE) extra-drc
	$(MAKE) offsets
	$(MAKE) keeper-study
	$(MAKE) liberty
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
