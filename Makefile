PYTHON := build/venv/bin/python
BASE_PYTHON ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES := jacora_bitcell jacora_row_driver jacora_precharge jacora_write_driver \
          jacora_sense_amp jacora_replica_chain
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BUILT_SPICE := build/spice/jacora_bitcell_load.spice build/spice/jacora_line_loads.spice \
               build/spice/jacora_bist.spice \
               $(foreach sequence,pattern power standby array_read core_read march,build/spice/$(sequence)_stimulus.inc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv netlists gds test signoff plots figures crossings pattern-crossings sa-offset-corners selftest clean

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
# They write preprocessed modules into the temporary folder under fixed names
# and delete them after loading, so two builds at once (the planted faults'
# copies) would race on one file. Each build tree keeps its own.
DRAWN := jacora_bitcell jacora_array jacora_precharge jacora_write_driver \
         jacora_row_driver jacora_replica_chain jacora_sense_amp \
         jacora_core
GDS := $(DRAWN:%=build/gds/%.gds)

gds: $(GDS)

$(GDS) &: layout/jacora_layout.py
	@mkdir -p build/gds build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -rd output=build/gds -r $<
	@for gds in $(GDS); do test -s $$gds || { echo "no $$gds"; exit 1; }; done

# BUILT SPICE
# The load cell is measured on the extracted bitcell, so it carries the cell's
# share of every line.
build/extracted/jacora_bitcell.spice: build/gds/jacora_bitcell.gds build/netlist/jacora_bitcell.spice signoff/bitcell.toml
	signoff extract signoff/bitcell.toml jacora_bitcell
	@test -s $@

build/spice/jacora_bitcell_load.spice: build/extracted/jacora_bitcell.spice jacora/loadcell.py | venv
	@mkdir -p $(@D)
	$(PYTHON) -m jacora.loadcell $< $@

# The loads of the read's lines in the one-column bench: the other leaves on
# SAE, RDEN and PRE_B from their extractions, and the controller's inputs on Q.
LINE_LEAVES := jacora_sense_amp jacora_row_driver jacora_precharge

build/spice/jacora_line_loads.spice: $(LINE_LEAVES:%=build/gds/%.gds) $(LINE_LEAVES:%=build/netlist/%.spice) \
                                     build/rtl/jacora_bist.json signoff/core.toml jacora/lineload.py | venv
	@mkdir -p $(@D)
	signoff extract signoff/core.toml $(LINE_LEAVES)
	$(PYTHON) -m jacora.lineload build/extracted build/rtl/jacora_bist.json $@

build/spice/%_stimulus.inc: jacora/sequence.py | venv
	$(PYTHON) -m jacora.sequence $* $@

# CONTROLLER NETLIST
# The pattern deck runs the synthesised controller in kit cells at transistor
# level. The clock inverters of the falling-edge registers are merged into one.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

build/rtl/jacora_bist.json: rtl/jacora_bist.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/synth.log -p "read_liberty -lib $(KIT_LIB); read_verilog -sv $<; \
	  synth -flatten -top jacora_bist; dfflibmap -liberty $(KIT_LIB); abc -liberty $(KIT_LIB); \
	  opt_merge -share_all; hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; write_json $@; write_verilog -noattr $(@D)/jacora_bist.v; stat -liberty $(KIT_LIB)"

build/spice/jacora_bist.spice: build/rtl/jacora_bist.json jacora/gatelevel.py | venv
	$(PYTHON) -m jacora.gatelevel $< jacora_bist $@

# LAYOUT PLOTS
# The corner window assumes the array's lower left corner at the origin.
plots: build/gds/jacora_bitcell.gds build/gds/jacora_array.gds build/gds/jacora_core.gds | venv
	$(PYTHON) layout/plot_layout.py build/gds/jacora_bitcell.gds jacora_bitcell doc/bitcell_layout.png
	$(PYTHON) layout/plot_layout.py build/gds/jacora_array.gds jacora_array doc/array_corner.png \
	  --window 0 0 18 15
	$(PYTHON) layout/plot_layout.py build/gds/jacora_core.gds jacora_core doc/column_slice.png \
	  --window 0 -27.2 6.4 4.5
	$(PYTHON) layout/plot_layout.py build/gds/jacora_core.gds jacora_core doc/core_corner.png \
	  --window -22.2 -27.2 13 10

# DATASHEET PLOTS
# From the output of a signoff run of signoff/jacora.toml (its values.csv,
# the tt runs of snm and read_margin, and the model's logs).
SIGNOFF_RUN ?= build/signoff/jacora

figures: | venv
	$(PYTHON) -m jacora.figures $(SIGNOFF_RUN) doc
	$(PYTHON) -m jacora.ser doc/ser_vs_qs.png $(foreach corner,tt ss ff sf fs,$(SIGNOFF_RUN)/spec/model/$(corner)/command.log)

# CROSSINGS
# Each block's shortest bench once at the crossings of the ranges, outside CI.
# Logs go to build/crossings/; doc/crossings.rst records the figures.
CROSSINGS := ff_low ss_bcs ff_wcs ss_high
CROSSING_BENCHES := qcrit qcrit_nq snm read_margin sa_offset

crossings: all
	@mkdir -p build/crossings
	@status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    samples=0; [ $$bench = sa_offset ] && samples=30; \
	    log=build/crossings/$$bench.$$corner.log; \
	    signoff sim crossings/jacora_crossings.toml $$bench --corner $$corner --samples $$samples \
	      > $$log 2>&1 || { echo "$$bench at $$corner failed or missed a row, see $$log"; status=1; }; \
	    grep -E "^($$bench $$corner:|row )" $$log; \
	  done; \
	done; \
	exit $$status

# PATTERN AT THE CROSSINGS
# The whole pattern once at each crossing, outside CI, about 25 minutes a
# crossing on one core; make -j5 runs them side by side.
PATTERN_CROSSINGS := ss_hot $(CROSSINGS)

pattern-crossings: $(PATTERN_CROSSINGS:%=build/crossings/pattern.%.log)

build/crossings/pattern.%.log: all
	@mkdir -p $(@D)
	signoff sim crossings/jacora_crossings.toml pattern --corner $* --out build/sim/pattern.$* \
	  > $@.part 2>&1; status=$$?; mv $@.part $@; grep -E "^(pattern|row )" $@; exit $$status

# OFFSET AT THE OTHER CORNERS
# The offset bench's 30 samples once at each corner that its row leaves out,
# outside CI. Each corner runs its samples on SA_OFFSET_CORES cores, so run
# the corners one after another (no make -j). Logs go to build/sa_offset/.
SA_OFFSET_CORNERS := ss sf fs
SA_OFFSET_CORES ?= 3

sa-offset-corners: $(SA_OFFSET_CORNERS:%=build/sa_offset/sa_offset.%.log)

build/sa_offset/sa_offset.%.log: all
	@mkdir -p $(@D)
	signoff sim signoff/jacora.toml sa_offset --corner $* --samples 30 -j $(SA_OFFSET_CORES) \
	  --out build/sim/sa_offset.$* > $@.part 2>&1; status=$$?; mv $@.part $@; grep -E "^(sa_offset|row )" $@; exit $$status

# SELF-TEST IN TRANSISTORS
# The controller runs March C- on the whole macro at tt, outside CI (about
# three hours on one core). The log goes to build/selftest.log.
selftest: all
	signoff sim longruns/jacora_selftest.toml selftest --corner tt --out build/sim/selftest \
	  > build/selftest.log 2>&1; status=$$?; grep -E "^(selftest|row )" build/selftest.log; exit $$status

# CHECKS
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
