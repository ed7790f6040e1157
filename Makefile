# ============================================================================
#  Makefile    netlists, benches, tests and sign-off
# ============================================================================

XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(CELLS:%=build/cells/%.spice)
DECKS     := $(addprefix build/benches/,sleep.sp sleep_clock.sp wake.sp power.sp)
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK := ihp-sg13g2

.PHONY: all cells netlists test pytest signoff clean

all: cells sequencer netlists layout

# ----------------------------------------------------------------------------
#  Leaf cells
# ----------------------------------------------------------------------------

cells: $(NETLISTS)

# xschem exits non-zero even when it writes the netlist, so the file is checked
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	@rm -f $@
	-@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< >/dev/null 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem gave no netlist for $*"; exit 1; }
	@echo "netlisted $*"

# ----------------------------------------------------------------------------
#  Sequencer gate netlist
# ----------------------------------------------------------------------------

.PHONY: sequencer
sequencer: build/rtl/tyrsleep_seq.sp

# Ports that share a net get a kit buffer (insbuf), so every port of the
# subcircuit is its own node.
build/rtl/tyrsleep_seq.json: rtl/tyrsleep_seq.sv
	@mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p "read_slang $<; synth -top tyrsleep_seq -flatten -nofsm; \
	    dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); splitnets -ports; opt_clean -purge; \
	    insbuf -buf sg13g2_buf_1 A X; opt_clean -purge; stat -liberty $(LIBERTY); write_json $@" > /dev/null

build/rtl/tyrsleep_seq.sp: build/rtl/tyrsleep_seq.json rtl/gates_to_spice.py
	python3 rtl/gates_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# The stock OpenROAD flow and the Icarus benches run under sign-off; these
# targets run them alone into build/.
.PHONY: flow logic
flow:
	python3 flow/seq_flow.py

logic:
	python3 benches/seq_logic.py bench
	python3 benches/seq_logic.py reset

# ----------------------------------------------------------------------------
#  Generated netlist and decks
# ----------------------------------------------------------------------------

netlists: spice/array.sp $(DECKS)

spice/array.sp: spice/gen_array.py
	python3 spice/gen_array.py $@

# The decks name cell nodes as the array that sign-off simulates has them,
# which is the drawn array's extraction. ARRAY=schematic types them out for
# runs with --schematic.
ARRAY ?= extracted

$(DECKS) &: benches/gen_decks.py benches/stimulus.py build/rtl/tyrsleep_seq.sp
	python3 benches/gen_decks.py build/benches $(if $(filter schematic,$(ARRAY)),--schematic-array)

# ----------------------------------------------------------------------------
#  Layout
# ----------------------------------------------------------------------------

MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ARRAY_GDS := build/layout/array.gds

.PHONY: layout rules

layout: $(ARRAY_GDS)

# Magic exits 0 after a script error, so the GDS is removed first and checked
$(ARRAY_GDS): layout/array.tcl layout/bitcell.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	ARRAY_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { cat build/layout/magic.log; echo "magic wrote no $@"; exit 1; }

rules: $(ARRAY_GDS)
	python3 layout/rules.py $(ARRAY_GDS)

# ----------------------------------------------------------------------------
#  Tests and sign-off
# ----------------------------------------------------------------------------

test: all pytest signoff

pytest:
	python3 -m pytest -q tests

# The configurations run side by side, each whole, and their logs are printed
# in turn; FAIL or ERROR stops CI, OPEN lists signoff/pending.
signoff: all
	@mkdir -p build
	@status=0; runs=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/$$name.signoff.txt 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	for run in $$runs; do \
	    wait $${run%%:*} || status=1; \
	    echo "---- signoff run signoff/$${run#*:}.toml"; cat build/$${run#*:}.signoff.txt; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------------
#  Crossings of the specification's ranges, outside CI
# ----------------------------------------------------------------------------

CROSSING_BENCHES ?= icrit column sense wake

.PHONY: crossings

# the figures and signoff's own table are left in build/crossings
crossings: all
	@mkdir -p build/crossings
	@signoff sim crossings/crossings.toml $(CROSSING_BENCHES) -j 3 --out build/signoff/crossings \
	    > build/crossings/figures.txt 2>&1; status=$$?; \
	cat build/crossings/figures.txt; \
	cp build/signoff/crossings/spec/table.md build/crossings/table.md || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
#  Retention margin against the rail at tt, outside CI
# ----------------------------------------------------------------------------

MARGIN_SUPPLIES ?= 0.96,1.02,1.08,1.14,1.2,1.26,1.32

.PHONY: margin

# doc/plot_datasheet.py --only margin --sweep build/signoff/margin draws it
margin: all
	signoff sim signoff/tyrsleepram.toml icrit icrit_clamp tcrit --corner tt --samples 0 \
	    --at vdd=$(MARGIN_SUPPLIES) -j 6 --out build/signoff/margin

# ----------------------------------------------------------------------------
#  Timing table at the slow corner, outside CI
# ----------------------------------------------------------------------------

.PHONY: timing

# the table and signoff's run folders are left in build/timing
timing: cells sequencer layout
	python3 benches/timing.py --out build/timing
