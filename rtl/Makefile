# -----------------------------------------------------------------------------
# Makefile   Training logic lint, reset bench and cell count
# -----------------------------------------------------------------------------
BUILD     ?= ../build/rtl
FLOW_HOME ?= /opt/orfs/flow
TOP       := bedeye_logic
SOURCES   := $(shell cat files.f)

# ---- ASAP7 RVT libraries at the slow corner, as the stock flow synthesises
LIB_DIR   := $(FLOW_HOME)/platforms/asap7/lib/NLDM
LIB_GZ    := asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz \
             asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz
LIB_SEQ   := asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
LIBS      := $(addprefix $(BUILD)/lib/,$(LIB_GZ:.gz=)) $(LIB_DIR)/$(LIB_SEQ)

# Icarus reports each always_comb that reads a constant part-select as a
# "sorry" note; the process is only made sensitive to the whole vector.
ICARUS_NOTE := sorry: constant selects in always_\* processes

.PHONY: lint lint-verilator lint-icarus lint-yosys reset cells smoke clean

# ---- lint in all three readers
lint: lint-verilator lint-icarus lint-yosys

lint-verilator:
	verilator --lint-only -Wall --top-module $(TOP) $(SOURCES)

lint-icarus: | $(BUILD)
	iverilog -g2012 -Wall -o $(BUILD)/lint.vvp -s $(TOP) $(SOURCES) 2> $(BUILD)/icarus.log; \
	  status=$$?; grep -v "$(ICARUS_NOTE)" $(BUILD)/icarus.log; exit $$status
	@! grep -v "$(ICARUS_NOTE)" $(BUILD)/icarus.log | grep -q .

lint-yosys: | $(BUILD)
	yosys -q -l $(BUILD)/yosys_lint.log -p "read_slang -DSYNTHESIS --top $(TOP) $(SOURCES); hierarchy -check -top $(TOP)"

# ---- reset bench: every output known after reset
reset: | $(BUILD)
	iverilog -g2012 $(RESET_DEFINES) -o $(BUILD)/reset.vvp -s bedeye_reset_tb $(SOURCES) tb/bedeye_reset_tb.sv 2> $(BUILD)/reset_build.log \
	  || { cat $(BUILD)/reset_build.log; exit 1; }
	vvp -n $(BUILD)/reset.vvp > $(BUILD)/reset.log || { cat $(BUILD)/reset.log; exit 1; }
	@grep -E '^(unknown_outputs|outputs_checked) = [0-9]+$$' $(BUILD)/reset.log > $(BUILD)/reset.figures
	@test $$(wc -l < $(BUILD)/reset.figures) -eq 2 || { echo "reset bench printed no figures"; exit 1; }
	@cat $(BUILD)/reset.figures

# ---- synthesis for a cell and flip-flop count
$(BUILD)/lib/%.lib: $(LIB_DIR)/%.lib.gz | $(BUILD)
	mkdir -p $(BUILD)/lib
	gunzip -c $< > $@

cells: $(LIBS) | $(BUILD)
	yosys -q -l $(BUILD)/cells.log -p "read_slang -DSYNTHESIS --top $(TOP) $(SOURCES); \
	  synth -top $(TOP) -flatten; \
	  dfflibmap $(addprefix -liberty ,$(LIBS)); \
	  abc $(addprefix -liberty ,$(LIBS)); \
	  opt_clean; \
	  tee -o $(BUILD)/cells.stat stat $(addprefix -liberty ,$(LIBS))"
	@python3 tb/cell_count.py $(BUILD)/cells.stat

# ---- behavioural training run
smoke: | $(BUILD)
	iverilog -g2012 -o $(BUILD)/smoke.vvp -s bedeye_smoke_tb $(SOURCES) tb/bedeye_smoke_tb.sv 2> $(BUILD)/smoke_build.log \
	  || { cat $(BUILD)/smoke_build.log; exit 1; }
	vvp -n $(BUILD)/smoke.vvp $(SMOKE_ARGS)

$(BUILD):
	mkdir -p $(BUILD)

clean:
	rm -rf $(BUILD)
