# escort-bias: netlists, synthesis, simulation copies and the checks

.SECONDEXPANSION:

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS := eb_core eb_mirror eb_ptat eb_cmp eb_mux

SCHEMATICS := $(CELLS:%=build/xschem/%.spice)
SIMNETS := $(CELLS:%=build/sim/%.spice)
SEQ := build/seq/eb_seq.spice
EXTRACTED := build/sim/eb_core_extracted.spice build/sim/eb_cmp_extracted.spice build/sim/eb_ptat_extracted.spice

.PHONY: all netlists check tests signoff clean

all: netlists
	signoff sim signoff/bias.toml top --corner tt

netlists: $(SCHEMATICS) $(SIMNETS) $(SEQ) $(EXTRACTED) build/extracted/eb_mirror.spice build/extracted/eb_mux.spice

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(dir $@) $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; echo "no netlist for $<"; exit 1; }

build/sim/%.spice: build/xschem/%.spice scripts/simnet.tcl
	@mkdir -p $(dir $@)
	tclsh scripts/simnet.tcl $< $@

build/seq/eb_seq.v: rtl/eb_seq.sv synth/eb_seq.tcl
	@mkdir -p $(dir $@)
	yosys -q -l build/seq/synth.log -c synth/eb_seq.tcl

$(SEQ): build/seq/eb_seq.v scripts/v2spice.tcl
	tclsh scripts/v2spice.tcl $< $(HD_SPICE) $@

check: netlists tests signoff

tests:
	tclsh tests/all.tcl

# every configuration in signoff/; the *.limits.toml files are their locked parts
# crossings.toml is left out: the crossings are a sweep run once outside CI, by `make crossings`
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))

signoff: netlists layout build/model/eb_bias.osdi
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# the Verilog-A model, which the bench model (scripts/model.tcl) runs
build/model/eb_bias.osdi: models/eb_bias.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# runs too long for CI: the model's fine sweep at every corner and mismatch populations of
# the transistors, into doc/records.md, on RECORDS_JOBS cores (3 by default)
.PHONY: records
records: netlists layout build/model/eb_bias.osdi
	tclsh scripts/records.tcl

# each block's shortest bench at the crossings of signoff/crossings.toml, outside CI; the
# tool's own output is the record, and the target fails after writing it if a run failed
CROSSINGS := tt,ss_cold,ff_hot,ff_cold_rhigh,ss_cold_typ,ss_cold_rlow,ff_hot_1v6,ff_hot_1v6_typ,ff_rhigh_1v6,tt_rlow,tt_rhigh,sf_cold,fs_cold,sf_hot,fs_hot
TOP_CROSSINGS := ss_cold_typ,ff_hot_1v6,sf_cold,fs_cold
CROSSING_JOBS ?= $(shell nproc)

.PHONY: crossings
crossings: netlists
	@mkdir -p build/crossings
	signoff sim signoff/crossings.toml op tempco line lstb startup okthr pd wake --corner $(CROSSINGS) \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings/benches > build/crossings/benches.log 2>&1; \
		echo $$? > build/crossings/benches.status
	signoff sim signoff/crossings.toml top --corner $(TOP_CROSSINGS) \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings/top > build/crossings/top.log 2>&1; \
		echo $$? > build/crossings/top.status
	{ echo 'This file is written by `make crossings` from signoff/crossings.toml, and edits by hand are lost on its next run.'; \
	  echo; echo '# Crossings'; echo; \
	  echo '`signoff sim signoff/crossings.toml op tempco line lstb startup okthr pd wake --corner $(CROSSINGS) --samples 0`,' \
	       'exit status '"$$(cat build/crossings/benches.status)"':'; \
	  echo; echo '```'; cat build/crossings/benches.log; echo '```'; echo; \
	  echo '`signoff sim signoff/crossings.toml top --corner $(TOP_CROSSINGS) --samples 0`,' \
	       'exit status '"$$(cat build/crossings/top.status)"':'; \
	  echo; echo '```'; cat build/crossings/top.log; echo '```'; } > doc/crossings.md
	@test "$$(cat build/crossings/benches.status build/crossings/top.status | tr -d '\n')" = 00 || \
		{ echo "make crossings: a signoff sim run failed, see doc/crossings.md"; exit 1; }

# drawn blocks: Magic writes build/layout, and a failed script leaves no GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
DRAWN := eb_core eb_mirror eb_cmp eb_mux eb_ptat

.PHONY: layout
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout_$*.log 2>&1
	@test -s $@ || { tail -20 build/layout_$*.log; echo "no layout from $<"; exit 1; }

# signoff's own extraction of a drawn block, from its configuration (eb_core in signoff/core.toml)
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/$$(subst eb_,,$$*).toml
	signoff extract signoff/$(subst eb_,,$*).toml $*

# the drawn blocks as the whole-circuit benches simulate them: signoff's extraction, with
# the kit's fixed-width res_xhigh_po renamed to the restored resistor
$(EXTRACTED): build/sim/%_extracted.spice: build/extracted/%.spice scripts/simnet.tcl
	@mkdir -p $(dir $@)
	tclsh scripts/simnet.tcl -extracted $< $@

doc/%_layout.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ 1200

# pictures for the documents, outside CI; rsvg-convert is Debian's librsvg2-bin
.PHONY: pictures
pictures: $(CELLS:%=doc/%_schematic.png) $(DRAWN:%=doc/%_layout.png)
.PRECIOUS: build/pictures/%_schematic.svg

build/pictures/%_schematic.svg: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' --svg --plotfile $@ $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; echo "no picture of $<"; exit 1; }

doc/%_schematic.png: build/pictures/%_schematic.svg
	rsvg-convert -b white -w 1400 $< -o $@

# curves of the datasheet, outside CI; gnuplot is Debian's gnuplot-nox, and the mismatch
# spread reads the samples of mc that `make records` ran
.PHONY: plots
plots: netlists layout
	tclsh scripts/plots.tcl build/records/mc_ss_cold/spec/mc

# the sequencer's stock flow and its timing alone, into build/flow; signoff runs it as the bench flow
.PHONY: flow
flow:
	tclsh scripts/flow.tcl

clean:
	rm -rf build

# the whole circuit with eb_mirror, eb_ptat, eb_cmp and eb_mux as their schematics (build/sim), the
# core still extracted: the benches that drawing can move, against the same benches in make check;
# outside CI, and the configuration is written from signoff/bias.toml each time; a missed row
# is printed and the second run still goes, since the figures are what is wanted here
.PHONY: schematics
schematics: netlists layout build/schematics.toml
	-signoff sim build/schematics.toml op tempco line lstb startup okthr --samples 0 \
		--corner tt,ss_cold,ff_hot,ff_cold_rhigh -j $(CROSSING_JOBS) --out build/schematics/benches
	-signoff sim build/schematics.toml mc -j $(CROSSING_JOBS) --out build/schematics/mc

build/schematics.toml: signoff/bias.toml
	sed -e 's#^netlist = "build/extracted/\(eb_mirror\|eb_mux\)\.spice"#netlist = "build/sim/\1.spice"#' \
	    -e 's#^netlist = "build/sim/\(eb_cmp\|eb_ptat\)_extracted\.spice"#netlist = "build/sim/\1.spice"#' \
	    -e '/^layout = "build\/layout\/eb_\(mirror\|mux\|cmp\|ptat\)\.mag"/d' $< > $@
	@test "$$(grep -c '^netlist = "build/sim/eb_\(mirror\|cmp\|mux\|ptat\)\.spice"' $@)" = 4 || \
		{ echo "build/schematics.toml: the four drawn leaves were not all replaced"; exit 1; }
