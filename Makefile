# ---------------------------------------------------------------------------
# Makefile             TRESA netlists, main run and checks
# ---------------------------------------------------------------------------

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# symbols of the hand-written cells that schematics place
XSCHEMLIB := append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
HANDCELLS := $(basename $(notdir $(wildcard cells/*.spice)))
NETLISTS := $(CELLS:%=build/spice/%.spice) $(HANDCELLS:%=build/spice/%.spice)
COSIM    := build/rtl/tresa_seq_cosim.vvp
SIM_DIR  := build/signoff/tresa.sim

.PHONY: all netlists rtl model model-params fastpass fastpass-high fault-fastpass test unit seq seq-reset seq-flow seq-bench signoff datasheet-plots clean

all: netlists rtl fastpass

netlists: $(NETLISTS)

rtl: $(COSIM)

# xschem needs a writable ~/.xschem, and CI starts with an empty HOME
build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; $(XSCHEMLIB)' \
	  -o build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol was not found"; rm -f $@; exit 1; }

# leaf cells written by hand in SPICE
build/spice/%.spice: cells/%.spice
	@mkdir -p build/spice
	cp $< $@

$(COSIM): rtl/tresa_seq.sv rtl/tresa_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------------------
# Real-number model and its fast pass and precise ramp
# ---------------------------------------------------------------------------

MODEL := build/model/tresa_model_runs.vvp

model: $(MODEL)
	vvp -n $(MODEL) +model_params=model/params_tt.txt +run=fastpass +out=build/model/fastpass_tt.txt
	@cat build/model/fastpass_tt.txt

$(MODEL): rtl/tresa_seq.sv model/tresa_model.sv model/tresa_model_runs.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------------------
# Main run: the specification's fast pass at typical
# ---------------------------------------------------------------------------

fastpass: netlists rtl extract
	signoff sim signoff/tresa.toml fastpass --corner tt
	@echo "held levels (code, volts):"
	@cat $(SIM_DIR).fastpass/spec/fastpass/tt/held.txt

# The same pass from holds at 2.7 V, recorded in doc/runs.rst
fastpass-high: netlists rtl extract
	signoff sim signoff/tresa.toml fastpass --corner tt --at hold_start=2.7
	@cat $(SIM_DIR).fastpass/spec/fastpass/*/held.txt

# The planted circuit fault, patched into a copy and run at typical, must make
# fast_pass_error_tt fail. It takes about 40 minutes alone, and signoff plants
# faults after every other check, so it runs here and not in CI.
FAULT := tests/faults/hold_resistor_unit_slip.patch

fault-fastpass: netlists rtl extract
	rm -rf build/fault && mkdir -p build/fault
	git ls-files | tar -cf - -T - | tar -xf - -C build/fault
	cd build/fault && patch -p1 < $(FAULT) && $(MAKE) netlists rtl extract
	cd build/fault && signoff sim signoff/tresa.toml fastpass --corner tt | tee fault.log
	@if grep -q '^row fast_pass_error_tt, missed' build/fault/fault.log; then \
	  echo "the planted fault was caught"; \
	else echo "the planted fault was not caught (met, or the run did not finish)"; exit 1; fi

# ---------------------------------------------------------------------------
# Layout of tresa_core
# ---------------------------------------------------------------------------

PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS   := build/layout/tresa_core.gds
CORE_LVS   := build/spice/tresa_core_lvs.spice
CORE_SPICE := netlist/tresa_core.spice netlist/tresa_array.spice \
	      $(addprefix build/spice/,tresa_unit.spice tresa_dummy.spice \
	      tresa_switch.spice tresa_cint.spice tresa_ota.spice)

CORE_EXT   := build/extracted/tresa_core_merged.spice

.PHONY: layout layout-png extract

layout: $(CORE_GDS) $(CORE_LVS)

extract: $(CORE_EXT)

layout-png: doc/tresa_core.png

# Magic writes no EXTBlock over rppd, so it is added to the GDS afterwards
$(CORE_GDS): layout/tresa_core.tcl scripts/extblock.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/tresa_core.tcl < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "$@ was not written"; exit 1; }
	$(PYTHON_EXE) scripts/extblock.py $@

# The LVS schematic drops the estimated wire loads, which the drawing replaces
$(CORE_LVS): $(CORE_SPICE)
	sed '/^[Cc][Ww]/d' $^ > $@

# Magic gives the coarse switch set as 64 one-finger devices, which doubles
# the CPU of a long run; the benches simulate them merged, as LVS compares them.
# C_int's 512 units and the shorted dummies are merged too, each group with
# one mismatch draw, while every unit of the input array keeps its own. The
# merge also removes a drift that ngspice gives each separate cap_cmim in a
# uic run (about 0.16 pA per volt on its plate), which with 512 units moved
# the fine step by 1.8 uV.
$(CORE_EXT): $(CORE_GDS) $(CORE_LVS) scripts/merge_fingers.py
	signoff extract signoff/tresa_core.toml tresa_core
	python3 scripts/merge_fingers.py build/extracted/tresa_core.spice $@ \
	  --caps SUM:RAMP --caps VSS:VSS

doc/tresa_core.png: $(CORE_GDS) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# ---------------------------------------------------------------------------
# Schematic pictures for the documents
# ---------------------------------------------------------------------------

SCH_PNGS := doc/sch_tresa_ota.png doc/sch_tresa_hold.png doc/sch_tresa_phase.png

.PHONY: schematic-png

schematic-png: $(SCH_PNGS)

# xschem prints through its Tk canvas, so it needs an X server; xvfb-run
# starts a virtual one on a free display number
doc/sch_%.png: cells/%.sch
	@mkdir -p $(HOME)/.xschem
	rm -f $@
	PDK=ihp-sg13g2 xvfb-run -a -s '-screen 0 1600x1200x24' \
	  xschem --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set dark_colorscheme 0; $(XSCHEMLIB)' \
	  --command 'xschem zoom_full; xschem print png $@ 1200 800; exit' $<
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

test: unit seq signoff

unit:
	python3 tests/run_unit.py

seq: build/rtl/tb_tresa_seq.vvp
	vvp -n $< | tee build/rtl/tb_tresa_seq.log
	@grep -q ' 0 failed$$' build/rtl/tb_tresa_seq.log

build/rtl/tb_tresa_seq.vvp: rtl/tresa_seq.sv tests/seq/tb_tresa_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------------------
# Sequencer reset test, flow and bench around the model
# ---------------------------------------------------------------------------

SEQ_RESET := build/rtl/tb_tresa_seq_reset
SEQ_MODEL := build/rtl/tb_tresa_seq_model
MODEL_TT  := model/params_tt.txt

# A run that ends without its figure line did not finish
seq-reset: $(SEQ_RESET).vvp
	@vvp -n $< > $(SEQ_RESET).log; status=$$?; cat $(SEQ_RESET).log; \
	  test $$status -eq 0 && grep -q '^unknown_outputs = [0-9]' $(SEQ_RESET).log

$(SEQ_RESET).vvp: rtl/tresa_seq.sv tests/seq/tb_tresa_seq_reset.sv tests/seq/seq_reference.svh
	@mkdir -p build/rtl
	@iverilog -g2012 -I tests/seq -o $@ rtl/tresa_seq.sv tests/seq/tb_tresa_seq_reset.sv

# The sequencer's bench takes the model bench's parameters at tt from a run
model-params:
	@test -f $(RUN)/spec/model/tt/params_tt.txt
	@{ echo "# Generated by scripts/model_bench.py at tt from the model_* block decks, in the"; \
	   echo "# $(RUN_LABEL); copied here for seq_bench by make model-params"; \
	   grep -v '^#' $(RUN)/spec/model/tt/params_tt.txt; } > $(MODEL_TT)

seq-bench: $(SEQ_MODEL).vvp
	@vvp -n $< +model_params=$(MODEL_TT) > $(SEQ_MODEL).log; status=$$?; cat $(SEQ_MODEL).log; \
	  test $$status -eq 0 && grep -q '^failures = [0-9]' $(SEQ_MODEL).log

$(SEQ_MODEL).vvp: rtl/tresa_seq.sv model/tresa_model.sv tests/seq/tb_tresa_seq_model.sv tests/seq/seq_reference.svh
	@mkdir -p build/rtl
	@iverilog -g2012 -I tests/seq -o $@ rtl/tresa_seq.sv model/tresa_model.sv tests/seq/tb_tresa_seq_model.sv

# The flow works in SIGNOFF_DIR when signoff runs it, else in build/seq_flow
seq-flow:
	@python3 scripts/seq_flow.py

signoff: netlists rtl layout extract
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/wip_*) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------------------
# Datasheet plots from the folder of a sign-off run
# ---------------------------------------------------------------------------

RUN       ?= build/signoff/tresa
RUN_LABEL ?=

datasheet-plots:
	RUN_LABEL="$(RUN_LABEL)" python3 scripts/datasheet_plots.py $(RUN) doc

clean:
	rm -rf build
