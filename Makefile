PYTHON := build/venv/bin/python
BASE_PYTHON ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES := jacora_bitcell jacora_row_driver jacora_precharge jacora_write_driver \
          jacora_sense_amp jacora_replica_chain
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BUILT_SPICE := build/spice/jacora_bitcell_load.spice \
               $(foreach sequence,pattern power standby array_read,build/spice/$(sequence)_stimulus.inc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv netlists gds test signoff clean

all: venv netlists $(BUILT_SPICE) gds

# PYTHON ENVIRONMENT
venv: build/venv/.ready

build/venv/.ready: requirements.txt
	$(BASE_PYTHON) -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

# LEAF NETLISTS
netlists: $(NETLISTS)

# xschem exits 10 after a good netlist of some schematics, so its status is
# ignored and the netlist itself is checked instead. It also wants a .xschem
# folder in HOME, which an empty CI home lacks.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/xschem-home/.xschem
	@rm -f $@
	-HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$@.log 2>&1
	@grep -qi '^\.subckt $* ' $@ && grep -qi '^\.ends' $@ \
	  || { echo "xschem wrote no .subckt $* from $<"; cat $@.log; rm -f $@; exit 1; }

# LAYOUT
# The kit's PCells load only under the klayout binary with the kit's path.
GDS := build/gds/jacora_bitcell.gds build/gds/jacora_array.gds

gds: $(GDS)

$(GDS) &: layout/jacora_layout.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=build/gds -r $<
	@test -s build/gds/jacora_bitcell.gds && test -s build/gds/jacora_array.gds

# BUILT SPICE
# The load cell is measured on the extracted bitcell, so it carries the cell's
# share of every line.
build/extracted/jacora_bitcell.spice: build/gds/jacora_bitcell.gds build/netlist/jacora_bitcell.spice signoff/bitcell.toml
	signoff extract signoff/bitcell.toml jacora_bitcell
	@test -s $@

build/spice/jacora_bitcell_load.spice: build/extracted/jacora_bitcell.spice jacora/loadcell.py | venv
	@mkdir -p $(@D)
	$(PYTHON) -m jacora.loadcell $< $@

build/spice/%_stimulus.inc: jacora/sequence.py | venv
	$(PYTHON) -m jacora.sequence $* $@

# CHECKS
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
