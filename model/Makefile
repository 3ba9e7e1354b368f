# -----------------------------------------------------------------------------
# Makefile   link model with the Verilated training logic
# -----------------------------------------------------------------------------
VERILATOR ?= verilator
PYTHON    ?= python3
CXX       ?= g++
ROOT      := $(abspath ..)
BUILD     ?= $(ROOT)/build/model
RTL       ?= $(ROOT)/rtl
FIGURES   ?= $(ROOT)/tests/cases/logic/datasheet_tt.fig
CXXFLAGS  := -std=c++17 -O2 -Wall -Wextra

ENGINE    := link.cpp figures.cpp
STAT_EYE  := $(wildcard stat_eye.cpp)
SOURCES   := main.cpp logic.cpp $(ENGINE) $(STAT_EYE)
RTL_LIST   = $(wildcard $(RTL)/files.f)
RTL_FILES  = $(if $(RTL_LIST),$(addprefix $(RTL)/,$(shell cat $(RTL_LIST))),\
               $(wildcard $(RTL)/bedeye_pkg.sv) $(filter-out $(RTL)/bedeye_pkg.sv,$(wildcard $(RTL)/*.sv)))
MODEL     := $(BUILD)/bedeye_model

.PHONY: all test logic-bench benchmark clean

all: $(MODEL)

# ---- model with the logic
$(MODEL): $(SOURCES) link.h figures.h logic.h logic_ports.h $(RTL_FILES)
	@test -n "$(RTL_FILES)" || { echo "no logic sources in $(RTL)"; exit 1; }
	@mkdir -p $(BUILD)/obj
	$(VERILATOR) --cc --build -j 2 -O2 -Wno-fatal -Wno-lint -Wno-style \
	  --top-module bedeye_logic -GNBITS=16 --Mdir $(BUILD)/obj -MAKEFLAGS "OPT_FAST=-O2 OPT_GLOBAL=-O2" \
	  -CFLAGS "$(CXXFLAGS) -I$(CURDIR)" --exe $(addprefix $(CURDIR)/,$(SOURCES)) $(RTL_FILES) \
	  -o $(MODEL)

# ---- own tests: engine known answers, statistical eye, command line
$(BUILD)/test_engine: test_engine.cpp $(ENGINE) link.h figures.h
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ test_engine.cpp $(ENGINE)

$(BUILD)/test_stat_eye: $(STAT_EYE) test_stat_eye.cpp
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ test_stat_eye.cpp $(STAT_EYE)

test: $(BUILD)/test_engine $(MODEL) $(if $(STAT_EYE),$(BUILD)/test_stat_eye)
	$(BUILD)/test_engine
	$(if $(STAT_EYE),$(BUILD)/test_stat_eye)
	BEDEYE_MODEL=$(MODEL) $(PYTHON) -m pytest -q $(ROOT)/tests/test_model.py

# ---- logic bench: every case in tests/cases/logic
logic-bench: $(MODEL)
	$(PYTHON) logic_bench.py --model $(MODEL) --work $(BUILD)/cases

# ---- simulated throughput with the logic in the loop (not a timed test)
benchmark: $(MODEL)
	$(MODEL) bench --figures $(FIGURES) --us 20

clean:
	rm -rf $(BUILD)
