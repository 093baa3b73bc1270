# =============================================================================
# rtl.mk    lint, synthesis and reset test of the lane logic
# =============================================================================
RTL_DIR     := build/rtl
RTL_TOP     := rx_logic
RTL_PYTHON  ?= .venv/bin/python
RTL_SOURCES := rtl/word_retime.sv rtl/prbs_gen.sv rtl/prbs_check.sv rtl/trim_engine.sv \
               rtl/ctle_search.sv rtl/lms_engine.sv rtl/offset_engine.sv rtl/regs.sv \
               rtl/rx_logic.sv

# Any latch cell left after synth fails the select, as does any check problem.
RTL_YOSYS   := read_slang $(RTL_SOURCES); synth -top $(RTL_TOP); check -assert; \
               select -assert-none t:$$dlatch* t:$$adlatch* t:$$sr t:$$_DLATCH* t:$$_SR_*; \
               tee -o $(RTL_DIR)/synth_stat.txt stat; write_verilog -noattr $(RTL_DIR)/$(RTL_TOP).synth.v

.PHONY: rtl-lint rtl-synth reset-test

rtl-lint:
	@mkdir -p $(RTL_DIR)/lint
	verilator --lint-only -Wall --top-module $(RTL_TOP) --Mdir $(RTL_DIR)/lint $(RTL_SOURCES)

rtl-synth:
	@mkdir -p $(RTL_DIR)
	yosys -q -l $(RTL_DIR)/synth.log -p '$(RTL_YOSYS)'
	@! grep -i "latch inferred" $(RTL_DIR)/synth.log
	@grep -E "^ +[0-9]+ +cells$$" $(RTL_DIR)/synth_stat.txt

reset-test:
	$(RTL_PYTHON) -m lairrx.reset_test
