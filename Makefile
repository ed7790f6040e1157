# ============================================================================
#  Makefile    netlists, benches, tests and sign-off
# ============================================================================

XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(CELLS:%=build/cells/%.spice)
DECKS     := benches/rw.sp benches/sleep.sp benches/wake.sp benches/power.sp
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK := ihp-sg13g2

.PHONY: all cells netlists test pytest signoff clean

all: cells netlists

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
#  Generated netlist and decks
# ----------------------------------------------------------------------------

netlists: spice/array.sp $(DECKS)

spice/array.sp: spice/gen_array.py
	python3 spice/gen_array.py $@

$(DECKS) &: benches/gen_decks.py benches/stimulus.py
	python3 benches/gen_decks.py

# ----------------------------------------------------------------------------
#  Tests and sign-off
# ----------------------------------------------------------------------------

test: all pytest signoff

pytest:
	python3 -m pytest -q tests

# each configuration is run whole; FAIL or ERROR stops CI, OPEN lists signoff/pending
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
