# SAR logic views, reset test and flow

LOGIC_RTL := rtl/sar_bit_clock.sv rtl/sar_logic.sv
LOGIC_BUILD := build/logic
LOGIC_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: logic logic-routed logic-reset logic-flow

logic: $(LOGIC_BUILD)/sar_logic_cosim.so $(LOGIC_BUILD)/sar_logic_cells.spice

# Verilator library for d_cosim
# vlnggen quits with status 0 on some failures, so the library is checked.
$(LOGIC_BUILD)/sar_logic_cosim.so: rtl/sar_logic_cosim.v $(LOGIC_RTL)
	@echo "building the d_cosim view"
	rm -rf $(LOGIC_BUILD)/cosim $@
	mkdir -p $(LOGIC_BUILD)/cosim
	cd $(LOGIC_BUILD)/cosim && ngspice vlnggen -- -Wall $(abspath rtl/sar_logic_cosim.v $(LOGIC_RTL)) > vlnggen.log 2>&1 \
	  || { tail -n 30 vlnggen.log; exit 1; }
	test -f $(LOGIC_BUILD)/cosim/sar_logic_cosim.so || { tail -n 30 $(LOGIC_BUILD)/cosim/vlnggen.log; exit 1; }
	mv $(LOGIC_BUILD)/cosim/sar_logic_cosim.so $@

# Kit-cell netlist
$(LOGIC_BUILD)/sar_logic_cells.v $(LOGIC_BUILD)/sar_logic_cells_bits.v &: rtl/sar_logic_synth.tcl $(LOGIC_RTL)
	@echo "synthesising the kit-cell view"
	mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -c rtl/sar_logic_synth.tcl
	cat $(LOGIC_BUILD)/sar_logic_cells.stat

$(LOGIC_BUILD)/sar_logic_cells.spice: $(LOGIC_BUILD)/sar_logic_cells_bits.v rtl/sar_logic_spice.tcl
	tclsh rtl/sar_logic_spice.tcl $< $(LOGIC_KIT)/spice/sg13g2_stdcell.spice $@

# Routed kit-cell netlist, which loop_time and power simulate
LOGIC_FLOW_FILES := rtl/sar_logic_flow.tcl rtl/sar_logic_spice.tcl $(wildcard rtl/flow/*) \
  circuits/generators/sar_dac_sizes.tcl

logic-routed: $(LOGIC_BUILD)/sar_logic_routed.spice

$(LOGIC_BUILD)/sar_logic_routed.spice: $(LOGIC_RTL) $(LOGIC_FLOW_FILES)
	@echo "placing and routing the kit-cell view"
	tclsh rtl/sar_logic_flow.tcl $@

# Reset test in Icarus, on the RTL and on the kit-cell netlist
logic-reset: $(LOGIC_BUILD)/sar_logic_cells.v
	@mkdir -p $(LOGIC_BUILD)/reset
	@echo "reset test on the RTL"
	@iverilog -g2012 -o $(LOGIC_BUILD)/reset/rtl.vvp benches/logic_reset_tb.sv $(LOGIC_RTL)
	@vvp -n $(LOGIC_BUILD)/reset/rtl.vvp
	@echo "reset test on the kit-cell netlist"
	@iverilog -g2012 -gno-specify -o $(LOGIC_BUILD)/reset/cells.vvp benches/logic_reset_tb.sv \
	  $(LOGIC_BUILD)/sar_logic_cells.v $(LOGIC_KIT)/verilog/sg13g2_udp.v $(LOGIC_KIT)/verilog/sg13g2_stdcell.v \
	  2> $(LOGIC_BUILD)/reset/cells_compile.log || { cat $(LOGIC_BUILD)/reset/cells_compile.log; exit 1; }
	@vvp -n $(LOGIC_BUILD)/reset/cells.vvp

# Stock OpenROAD flow at the slow and fast corners
logic-flow:
	@tclsh rtl/sar_logic_flow.tcl

# Real-number model around the RTL, in Verilator
MODEL_RTL := rtl/model/sar_adc_model.sv rtl/model/model_tb.sv

.PHONY: model

model: build/model/model_sim

build/model/model_sim: $(MODEL_RTL) $(LOGIC_RTL)
	@echo "building the model"
	rm -rf build/model/obj
	mkdir -p build/model
	verilator --binary --timing -O2 -MAKEFLAGS OPT_FAST=-O2 -MAKEFLAGS OPT_GLOBAL=-O2 -Wall -Wno-fatal -Wno-BLKSEQ -Wno-TIMESCALEMOD -Wno-ZERODLY -Wno-SYNCASYNCNET --top-module model_tb -o model_sim --Mdir build/model/obj \
	  $(LOGIC_RTL) $(MODEL_RTL) > build/model/verilator.log 2>&1 || { tail -n 30 build/model/verilator.log; exit 1; }
	mv build/model/obj/model_sim $@

# Self-checking bench of sar_logic inside the model, in Verilator
# Verilator has no X, so registers start from random values instead
# (--x-initial unique with +verilator+rand+reset+2), and the reset case checks
# that every output is cleared from that state.
LOGIC_BENCH := $(LOGIC_BUILD)/bench
LOGIC_BENCH_PARAMETERS := tests/cases/ideal_model_parameters.txt
LOGIC_BENCH_RESET_SEED := 5

.PHONY: logic-bench

logic-bench: $(LOGIC_BENCH)/logic_bench
	@echo "running the logic bench"
	@set -o pipefail; cd $(LOGIC_BENCH) && ./logic_bench +model_parameters=$(abspath $(LOGIC_BENCH_PARAMETERS)) \
	  +verilator+rand+reset+2 +verilator+seed+$(LOGIC_BENCH_RESET_SEED) | tee run.log

$(LOGIC_BENCH)/logic_bench: benches/logic_bench_tb.sv rtl/model/sar_adc_model.sv $(LOGIC_RTL)
	@echo "building the logic bench"
	@rm -rf $(LOGIC_BENCH)
	@mkdir -p $(LOGIC_BENCH)
	@verilator --binary --timing -O2 -Wall -Wno-fatal -Wno-BLKSEQ -Wno-TIMESCALEMOD -Wno-ZERODLY -Wno-SYNCASYNCNET \
	  --x-initial unique --top-module logic_bench_tb -o logic_bench --Mdir $(LOGIC_BENCH)/obj \
	  $(LOGIC_RTL) rtl/model/sar_adc_model.sv benches/logic_bench_tb.sv > $(LOGIC_BENCH)/verilator.log 2>&1 \
	  || { tail -n 30 $(LOGIC_BENCH)/verilator.log; exit 1; }
	@mv $(LOGIC_BENCH)/obj/logic_bench $@
