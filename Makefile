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

.PHONY: all test check checks lane signoff plots tables clean

all: $(TOOLS) $(TESTS)

$(BUILD)/obj/%.o: src/%.cpp $(wildcard src/measure/*.h)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Isrc -c $< -o $@

$(BUILD)/libmeasure.a: $(LIB_OBJ)
	@mkdir -p $(dir $@)
	ar rcs $@ $^

$(BUILD)/bin/%: src/tools/%.cpp $(BUILD)/libmeasure.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Isrc $< $(BUILD)/libmeasure.a -o $@

$(BUILD)/tests/%: tests/unit/%.cpp $(wildcard tests/unit/*.h) $(BUILD)/libmeasure.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Isrc $< $(BUILD)/libmeasure.a -o $@

# UNIT TESTS
test: all
	bash tests/run_unit.sh $(TESTS)

# MAIN JOB
lane: all
	signoff sim $(CONFIG) lane --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# README TEST COMMAND: build, unit tests, whole sign-off run
check: all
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
	signoff sim $(CONFIG) headroom --corner ss
	signoff sim $(CONFIG) headroom --corner ff
	signoff sim $(CONFIG) mute --corner tt
	signoff sim $(CONFIG) pi_step --corner tt
	signoff sim $(CONFIG) sampler --corner tt
	signoff sim $(CONFIG) slicer_trim --corner tt
