# =============================================================================
# harness.mk    Verilator logic harness and its unit tests
# =============================================================================
HARNESS_DIR      := build/logic
HARNESS_BIN      := $(HARNESS_DIR)/harness
HARNESS_UNIT     := $(HARNESS_DIR)/harness_unit
HARNESS_FW_UNIT  := $(HARNESS_DIR)/fw_unit
HARNESS_RTL      := $(wildcard rtl/*.sv)
HARNESS_SOURCES  := $(wildcard harness/*.cpp)
HARNESS_FW       := $(wildcard fw/*.c)
HARNESS_HEADERS  := $(wildcard harness/*.h) $(wildcard fw/*.h)
HARNESS_FW_OBJ   := $(patsubst fw/%.c,$(HARNESS_DIR)/fw/%.o,$(HARNESS_FW))
HARNESS_CFLAGS   := -std=c99 -Wall -Wextra -Werror -O2
HARNESS_CXXFLAGS := -std=c++17 -O2 -Wall -I$(abspath fw) -I$(abspath harness)

.PHONY: harness harness-unit fw-unit

# -----------------------------------------------------------------------------
# Harness: rx_logic, the firmware and the bit model
# -----------------------------------------------------------------------------
harness: $(HARNESS_BIN)

# firmware built as plain C99, apart from the C++ harness
$(HARNESS_DIR)/fw/%.o: fw/%.c $(HARNESS_HEADERS)
	@mkdir -p $(@D)
	$(CC) $(HARNESS_CFLAGS) -Ifw -c $< -o $@

$(HARNESS_BIN): $(HARNESS_RTL) $(HARNESS_SOURCES) $(HARNESS_HEADERS) $(HARNESS_FW_OBJ)
	@test -n "$(HARNESS_RTL)" || { echo "harness: no RTL in rtl/"; exit 1; }
	verilator --cc --exe --build -j 2 --top-module rx_logic -Mdir $(HARNESS_DIR)/obj \
	    -CFLAGS "$(HARNESS_CXXFLAGS)" -o $(abspath $(HARNESS_BIN)) \
	    $(HARNESS_RTL) $(abspath $(HARNESS_SOURCES)) $(abspath $(HARNESS_FW_OBJ))

# -----------------------------------------------------------------------------
# Unit tests without the RTL, run by the project tests
# -----------------------------------------------------------------------------
harness-unit: $(HARNESS_UNIT)

$(HARNESS_UNIT): tests/harness_unit.cpp harness/bitmodel.cpp harness/linktable.cpp $(HARNESS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) -std=c++17 -O2 -Wall -Wextra -Werror -Iharness -o $@ \
	    tests/harness_unit.cpp harness/bitmodel.cpp harness/linktable.cpp

fw-unit: $(HARNESS_FW_UNIT)

$(HARNESS_FW_UNIT): tests/fw_unit.c $(HARNESS_FW) $(HARNESS_HEADERS)
	@mkdir -p $(@D)
	$(CC) $(HARNESS_CFLAGS) -Ifw -o $@ tests/fw_unit.c $(HARNESS_FW)
