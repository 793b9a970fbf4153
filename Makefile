# ------------------------------------------------------------
# Makefile   Pegmar eFuse read path build and tests
# ------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
KLAYOUT  ?= klayout
PDK_ROOT ?= /opt/pdk

BUILD    := build

.PHONY: all rtl layout read test test-seq test-cosim test-generated clean

all: rtl layout

# sequencer for ngspice d_cosim (ivlng)
rtl: $(BUILD)/efuse_seq.vvp

$(BUILD)/efuse_seq.vvp: rtl/efuse_seq.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ rtl/efuse_seq.sv

# drawn core, written by its KLayout script
layout: $(BUILD)/gds/efuse_core.gds

$(BUILD)/gds/efuse_core.gds: layout/efuse_core.py | $(BUILD)
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/efuse_core.py -rd out=$@

# fuse row read at typical, every mode
# The bits are printed even when a row of the bench is missed; the exit
# status still reports the miss.
read: rtl
	@status=0; signoff sim signoff/efuse.toml read --corner tt || status=$$?; \
	grep '^mode' $(BUILD)/signoff/efuse.sim.read/spec/read/tt/run.log || status=1; \
	exit $$status

# tests
test: test-generated test-seq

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

# sequencer inside ngspice
test-cosim: rtl
	$(NGSPICE) -b tests/cases/cosim_smoke.sp

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
