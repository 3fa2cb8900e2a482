PYTHON := build/venv/bin/python
BASE_PYTHON ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES := jacora_bitcell jacora_row_driver jacora_precharge jacora_write_driver \
          jacora_sense_amp jacora_replica_chain
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all venv netlists test signoff clean

all: venv netlists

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

# CHECKS
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/jacora.toml

clean:
	rm -rf build
