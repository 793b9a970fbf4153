# ------------------------------------------------------------
# Makefile   Pegmar eFuse read path build and tests
# ------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
KLAYOUT  ?= klayout
MAGIC    ?= magic
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3

BUILD    := build

.PHONY: all rtl layout lef read supply logic rules datasheet kick flow gates test-flow-netlist test test-datasheet test-flow test-seq test-cosim test-generated test-model test-logic test-rules clean

# The routed sequencer's transistor netlist is part of the build: the read
# bench runs it at tt for the whole IP's supply.
all: rtl layout lef gates

# sequencer for ngspice d_cosim (ivlng)
rtl: $(BUILD)/efuse_seq.vvp

$(BUILD)/efuse_seq.vvp: rtl/efuse_seq.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ rtl/efuse_seq.sv

# drawn blocks, each written by its KLayout script, and the analog macro
# that places them (layout/efuse_macro.py); the macro's LEF abstract is
# written from its GDS by Magic
BLOCKS = efuse_core colsel16 por
layout: $(BLOCKS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/efuse_analog.gds

$(BLOCKS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: layout/%.py | $(BUILD)
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/$*.py -rd out=$@

$(BUILD)/gds/efuse_analog.gds: layout/efuse_macro.py $(BLOCKS:%=$(BUILD)/gds/%.gds)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/efuse_macro.py -rd out=$@

lef: $(BUILD)/lef/efuse_analog.lef

$(BUILD)/lef/efuse_analog.lef: layout/efuse_analog_lef.tcl $(BUILD)/gds/efuse_analog.gds
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/efuse_analog_lef.tcl

# fuse row read at typical, every mode, with the RTL sequencer
# The bits are printed even when the read goes wrong; the exit status
# reports wrong bits.
READ_LOGS   = $(BUILD)/signoff/efuse.sim.row/spec/row/tt/*.log
SUPPLY_LOGS = $(BUILD)/signoff/efuse.sim.read/spec/read/tt/*.log

read: rtl layout
	@status=0; signoff sim signoff/efuse.toml row --corner tt || status=$$?; \
	grep -h '^mode' $(READ_LOGS) || status=1; \
	grep -qx 'errors = 0.000000e+00' $(READ_LOGS) || status=1; \
	exit $$status

# the whole IP's supply at typical: the same read, then the routed sequencer
# on the kit's transistors through its first read (25 CPU-minutes with the
# flow's build in a fresh clone)
supply: rtl layout gates
	@status=0; signoff sim signoff/efuse.toml read --corner tt || status=$$?; \
	grep -h '^mode\|^gates\|^idd\|^gate_errors' $(SUPPLY_LOGS) || status=1; \
	exit $$status

# tests
test: test-generated test-seq test-model test-logic test-flow test-flow-netlist test-datasheet rules

# generated netlists equal their generators' output
test-generated: $(BUILD)/seq_timing.vvp | $(BUILD)
	tclsh blocks/colsel16.tcl > $(BUILD)/colsel16.spice
	diff -u blocks/colsel16.spice $(BUILD)/colsel16.spice
	$(VVP) -N -q $(BUILD)/seq_timing.vvp > $(BUILD)/timing.spice
	diff -u benches/timing.spice $(BUILD)/timing.spice

$(BUILD)/seq_timing.vvp: tests/seq_timing.sv rtl/efuse_seq.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s seq_timing -o $@ tests/seq_timing.sv rtl/efuse_seq.sv

# directed sequencer test
# -q hides the simulator's own $$stop line, so the bench writes to the
# stdout descriptor and its last line is the summary.
test-seq: $(BUILD)/seq_tb.vvp
	$(VVP) -N -q $(BUILD)/seq_tb.vvp

$(BUILD)/seq_tb.vvp: tests/seq_tb.sv rtl/efuse_seq.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s seq_tb -o $@ tests/seq_tb.sv rtl/efuse_seq.sv

# real-number model: parsing helpers and known answers
test-model: $(BUILD)/model_tb.vvp
	tclsh tests/model/test_figures.tcl
	$(VVP) -N $(BUILD)/model_tb.vvp

$(BUILD)/model_tb.vvp: tests/model/model_tb.sv rtl/efuse_model.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s model_tb -o $@ tests/model/model_tb.sv rtl/efuse_model.sv

# logic bench's summary parser
test-logic:
	tclsh tests/logic/summary.tcl

# logic bench around the model and reset test, outside signoff
logic:
	tclsh benches/logic.tcl

# own rule script: its tests, then the core's and the column select's layouts
test-rules:
	$(PYTHON) tests/rules/test_rules.py

# The script prints its counts and fails only when it cannot measure, so
# the target holds both counts to zero on each layout.
rules: test-rules layout
	@for cell in $(BLOCKS) efuse_analog; do \
	    $(PYTHON) layout/rules.py $(BUILD)/gds/$$cell.gds > $(BUILD)/rules_$$cell.log || exit 1; \
	    echo "$$cell:"; cat $(BUILD)/rules_$$cell.log; \
	    grep -qx 'lu_b_violations = 0' $(BUILD)/rules_$$cell.log || exit 1; \
	    grep -qx 'wide_space_violations = 0' $(BUILD)/rules_$$cell.log || exit 1; \
	done

# the sequencer through the stock flow, outside signoff; its readers' tests
flow:
	flow/run

test-flow:
	tclsh tests/flow/report_test.tcl
	tclsh tests/flow/gates_test.tcl

# routed sequencer on the kit's cells for ngspice, and against the directed test
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/efuse_seq/base
STDCELL      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

gates: flow
	tclsh flow/gates.tcl $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
	    $(STDCELL)/spice/sg13g2_stdcell.spice > $(BUILD)/seq_gates.spice.new
	mv $(BUILD)/seq_gates.spice.new $(BUILD)/seq_gates.spice

test-flow-netlist: flow
	$(IVERILOG) -g2012 -gno-specify -s seq_tb -o $(BUILD)/seq_gl_tb.vvp tests/seq_tb.sv \
	    $(FLOW_RESULTS)/6_final.v $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
	$(VVP) -N -q $(BUILD)/seq_gl_tb.vvp

# datasheet and its plots from a sign-off run
RUN    ?= $(BUILD)/signoff
COMMIT ?= $(shell git rev-parse --short HEAD)
DATE   ?= $(shell date +%Y-%m-%d)

datasheet:
	$(PYTHON) doc/plots.py --run $(RUN) --commit $(COMMIT) --date $(DATE)
	$(PYTHON) doc/datasheet.py --run $(RUN) --commit $(COMMIT) --date $(DATE)

# the latch's kick on the preamplifier's outputs: benches/kick.sp at ss_cold
# and ff_hot, drawn into the note on the second stage (design time, not CI)
kick: layout
	for corner in ss_cold ff_hot; do \
	    signoff sim signoff/efuse.toml kick --corner $$corner --out $(BUILD)/kick/$$corner || exit 1; \
	done
	$(PYTHON) doc/kick_plot.py --run $(BUILD)/kick --commit $(COMMIT) --date $(DATE)

# datasheet generator: known answers and inputs that must fail
test-datasheet:
	$(PYTHON) tests/datasheet/test_datasheet.py

# sequencer inside ngspice
test-cosim: rtl
	$(NGSPICE) -b tests/cases/cosim_smoke.sp

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
