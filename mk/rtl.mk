# Sequencer for co-simulation

IVERILOG ?= iverilog
RTL_SOURCES := rtl/dg_seq.sv bench/dg_seq_cosim.sv

.PHONY: rtl
rtl: build/rtl/dg_seq_cosim.vvp

build/rtl/dg_seq_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s dg_seq_cosim -o $@ $(RTL_SOURCES)
