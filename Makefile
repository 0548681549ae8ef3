CXX      ?= g++
CXXFLAGS ?= -O2 -g -std=c++17 -Wall -Wextra
BUILD    := build
CONFIG   := signoff/girta.toml

LIB_SRC  := $(wildcard src/measure/*.cpp)
LIB_OBJ  := $(patsubst src/%.cpp,$(BUILD)/obj/%.o,$(LIB_SRC))
TOOL_SRC := $(wildcard src/tools/*.cpp)
TOOLS    := $(patsubst src/tools/%.cpp,$(BUILD)/bin/%,$(TOOL_SRC))
TEST_SRC := $(wildcard tests/unit/*.cpp)
TESTS    := $(patsubst tests/unit/%.cpp,$(BUILD)/tests/%,$(TEST_SRC))
LIBS     := -lfftw3 -lm

# LINK MODEL
# logic.cpp, session.cpp and main.cpp need the Verilated logic, so the tests link the rest alone.
MODEL_SRC   := $(filter-out model/logic.cpp model/main.cpp model/session.cpp,$(wildcard model/*.cpp))
MODEL_OBJ   := $(patsubst %.cpp,$(BUILD)/obj/%.o,$(MODEL_SRC))
RTL         := $(wildcard rtl/*.sv)
VERILATOR   ?= verilator
VL_ROOT     := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VL_DIR      := $(BUILD)/verilated
VL_LIB      := $(VL_DIR)/Vgirta_logic__ALL.a
VL_FLAGS    := -I$(VL_DIR) -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd
MODEL       := $(BUILD)/bin/girta_model

# WAKE-UP FIRMWARE
# wakeup.cpp talks to the register port alone, so its unit test links it without the model.
FIRMWARE     := $(BUILD)/bin/girta_firmware
FIRMWARE_OBJ := $(BUILD)/obj/firmware/wakeup.o

.PHONY: all test check checks lane signoff plots tables clean phase input-sweep packages

all: $(TOOLS) $(TESTS) $(MODEL) $(FIRMWARE)

$(BUILD)/obj/%.o: src/%.cpp $(wildcard src/measure/*.h)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Isrc -c $< -o $@

$(BUILD)/libmeasure.a: $(LIB_OBJ)
	@mkdir -p $(dir $@)
	ar rcs $@ $^

$(BUILD)/bin/%: src/tools/%.cpp $(BUILD)/libmeasure.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Isrc $< $(BUILD)/libmeasure.a $(LIBS) -o $@

$(BUILD)/tests/%: tests/unit/%.cpp $(wildcard tests/unit/*.h) $(BUILD)/libmeasure.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Isrc $< $(BUILD)/libmeasure.a $(LIBS) -o $@

$(BUILD)/obj/model/%.o: model/%.cpp $(wildcard model/*.h) $(wildcard src/measure/*.h)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -Isrc -c $< -o $@

$(BUILD)/libmodel.a: $(MODEL_OBJ)
	@mkdir -p $(dir $@)
	ar rcs $@ $^

$(BUILD)/tests/test_model%: tests/unit/test_model%.cpp $(wildcard tests/unit/*.h) $(BUILD)/libmodel.a $(BUILD)/libmeasure.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -Isrc $< $(BUILD)/libmodel.a $(BUILD)/libmeasure.a $(LIBS) -o $@

# VERILATED LOGIC
$(VL_LIB): $(RTL)
	@test -n "$(RTL)" || { echo "no rtl/*.sv to verilate" >&2; exit 1; }
	@mkdir -p $(VL_DIR)
	$(VERILATOR) --cc --build -O2 $(RTL) --top-module girta_logic -Mdir $(VL_DIR) \
		-CFLAGS "-O2 -std=c++17" >$(VL_DIR)/verilator.log 2>&1 || { cat $(VL_DIR)/verilator.log >&2; exit 1; }

$(BUILD)/obj/model/logic.o $(BUILD)/obj/model/session.o $(BUILD)/obj/model/main.o: $(VL_LIB)
$(BUILD)/obj/model/logic.o: CXXFLAGS += $(VL_FLAGS)

$(MODEL): $(BUILD)/obj/model/main.o $(BUILD)/obj/model/session.o $(BUILD)/obj/model/logic.o $(BUILD)/libmodel.a \
		$(BUILD)/libmeasure.a $(VL_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ $(VL_DIR)/libverilated.a $(LIBS) -pthread -o $@

$(BUILD)/obj/firmware/%.o: firmware/%.cpp $(wildcard firmware/*.h) $(wildcard model/*.h)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -Isrc -c $< -o $@

$(BUILD)/obj/firmware/model_port.o $(BUILD)/obj/firmware/main.o: $(VL_LIB)

$(FIRMWARE): $(BUILD)/obj/firmware/main.o $(BUILD)/obj/firmware/model_port.o $(FIRMWARE_OBJ) \
		$(BUILD)/obj/model/session.o $(BUILD)/obj/model/logic.o $(BUILD)/libmodel.a $(BUILD)/libmeasure.a $(VL_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ $(VL_DIR)/libverilated.a $(LIBS) -pthread -o $@

$(BUILD)/tests/test_firmware: tests/unit/test_firmware.cpp $(wildcard tests/unit/*.h) $(FIRMWARE_OBJ)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -Isrc $< $(FIRMWARE_OBJ) -o $@

# UNIT TESTS
test: all
	bash tests/run_unit.sh $(TESTS)

# DEBIAN PACKAGES AND TOOLS
# lane and check install what they use before building, and build in a second make so that
# make -j cannot compile ahead of the install.
packages:
	bash .ci/packages

# MAIN JOB
lane: packages
	$(MAKE) all
	signoff sim $(CONFIG) lane --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# README TEST COMMAND: build, unit tests, whole sign-off run
check: packages
	$(MAKE) all
	bash tests/run_unit.sh $(TESTS)
	signoff run $(CONFIG)

# PLOTS (gnuplot; outside CI)
plots:
	bash char/channel_loss.sh

# SIZING TABLES (outside CI)
tables:
	bash char/characterise.sh

# DESIGN CHECKS WITHOUT A ROW (outside CI; results recorded in doc/)
checks: all
	signoff sim $(CONFIG) dcloop_wake --corner tt
	signoff sim $(CONFIG) dcloop_wake --corner ss
	signoff sim $(CONFIG) dcloop_wake --corner ff
	signoff sim $(CONFIG) mute --corner tt
	signoff sim $(CONFIG) pi_step --corner tt
	signoff sim $(CONFIG) sampler --corner tt
	signoff sim $(CONFIG) slicer_trim --corner tt

# DATA PHASE AGAINST CODE (outside CI): the model bench at tt, then the logic's code on the model
# with the deck's stimulus and with its data 40 ps later
PHASE_CHAR := $(BUILD)/signoff/girta.sim.model/spec/model/tt/char
# INPUT NODE SWEEP (outside CI)
# Pad and wire at 1, 2 and 3 times nominal and the photodiode from 0.2 to 0.4 pF at ss: the
# frontend deck's figures, then the model's eye from a characterisation of each point.
input-sweep: all
	bash benches/input_sweep.sh ss
	bash benches/input_eye.sh ss

phase: all
	signoff sim $(CONFIG) model --corner tt
	for shift in 0 40; do \
		printf 'shift %s ps: ' $$shift; \
		$(MODEL) lane --char $(PHASE_CHAR) --t0 0.8e-9 --ui 80e-12 --pp 100e-6 --mean 100e-6 \
			--from 3e-9 --to 24.1e-9 --shift $${shift}e-12 | awk '$$1 == "code" { print "code", $$3 }'; \
	done
