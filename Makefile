CONFIG := signoff/konringlock.toml
SIGNOFF := signoff
PYTHON := python3
PROJECT_BENCHES := pfd pump divider buffer amp_threshold
CORNERS := tt ss ff
CXX := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
MODEL := build/model/konringlock-model
MODEL_TEST := build/model/konringlock-model-test
MODEL_SOURCES := $(wildcard model/*.cpp)
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_TEST_SOURCES := $(wildcard model/test/*.cpp)

.PHONY: all model pump-table lock check unit signoff pending project plots plot-tuning plot-lock plot-phases step-check step-check-vco \
	step-check-loop amplitude-dynamics clean

all: model
	$(SIGNOFF) validate $(CONFIG)
	$(PYTHON) -m py_compile bench/*.py doc/plot.py

# the whole transistor loop at tt, outside CI, through a configuration that adds its bench
RATIO := 16
LOCK_CONFIG := build/lock.toml
LOCK_OUT := build/lock-n$(RATIO)
LOOP_CELLS := "ring_stage", "cap_bank", "band_driver", "norm_detector", "amp_reference", "current_comparator", \
	"amp_pump", "cm_feedback", "bias", "cml2cmos", "pfd", "charge_pump", "loop_filter", "vctrl_monitor", "prescaler", \
	"div_cell", "phase_load"

$(LOCK_CONFIG): $(CONFIG)
	@mkdir -p $(dir $@)
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "loop_whole"\ncommand = "bench/run loop_phase whole"\ncell = [%s]\nminutes = 240\n' \
		'$(LOOP_CELLS)' > $@

lock: all $(LOCK_CONFIG)
	$(SIGNOFF) validate $(LOCK_CONFIG)
	LOOP_RATIO=$(RATIO) $(SIGNOFF) sim $(LOCK_CONFIG) loop_whole --corner tt --out $(LOCK_OUT)

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES) $(MODEL_HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(MODEL_SOURCES)

$(MODEL_TEST): $(MODEL_TEST_SOURCES) $(MODEL_SOURCES) $(MODEL_HEADERS) $(wildcard model/test/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ $(filter-out model/main.cpp,$(MODEL_SOURCES)) $(MODEL_TEST_SOURCES)

pump-table:
	$(PYTHON) tools/pump_table.py

unit: $(MODEL) $(MODEL_TEST)
	$(MODEL_TEST)
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# benches with project figures only, which signoff run leaves out because no row names them
project: all
	@rm -rf build/project && mkdir -p build/project
	@pids=""; for bench in $(PROJECT_BENCHES); do for corner in $(CORNERS); do \
		($(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --out build/project/$$bench-$$corner \
			> build/project/$$bench-$$corner.log 2>&1) & pids="$$pids $$!"; \
	done; done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/project/*.log; \
	if grep -l "exited with\|had not finished" build/project/*.log; then status=1; fi; exit $$status

# the block benches run beside the signoff run
check: all unit pending
	$(MAKE) --no-print-directory -j2 project signoff

# each figure must move less than a tenth of its margin when the largest step is halved
# the whole bench runs at its step and at half of it, so presets and trims are found again at each
STEP_CHECK := build/step-check
HALF_STEP_PS := 1.25
# the vco bench sets each run's step from its expected frequency, so its half run doubles the points a cycle
HALF_POINTS_PER_CYCLE := 100
# the half-step runs take about twice as long, so their time limits are doubled
STEP_CONFIG := build/step-check.toml

step-check: step-check-vco step-check-loop

$(STEP_CONFIG): $(CONFIG)
	@mkdir -p $(dir $@)
	printf 'include = "$(CONFIG)"\npatience = 2\n' > $@

step-check-vco: all $(STEP_CONFIG)
	@rm -rf $(STEP_CHECK)/vco-*
	$(SIGNOFF) sim $(CONFIG) vco --corner tt --out $(STEP_CHECK)/vco-full & full=$$!; \
	BENCH_WORKERS=3 VCO_POINTS_PER_CYCLE=$(HALF_POINTS_PER_CYCLE) $(SIGNOFF) sim $(STEP_CONFIG) vco --corner tt --out $(STEP_CHECK)/vco-half; \
	half=$$?; wait $$full && [ $$half -eq 0 ]
	$(PYTHON) bench/step_check.py vco $(STEP_CHECK)/vco-full/spec/vco/tt/command.log \
		$(STEP_CHECK)/vco-half/spec/vco/tt/command.log

step-check-loop: all $(STEP_CONFIG)
	@rm -rf $(STEP_CHECK)/loop-*
	$(SIGNOFF) sim $(CONFIG) loop_phase --corner tt --out $(STEP_CHECK)/loop-full & full=$$!; \
	LOOP_STEP_PS=$(HALF_STEP_PS) $(SIGNOFF) sim $(STEP_CONFIG) loop_phase --corner tt --out $(STEP_CHECK)/loop-half; \
	half=$$?; wait $$full && [ $$half -eq 0 ]
	$(PYTHON) bench/step_check.py loop_phase $(STEP_CHECK)/loop-full/spec/loop_phase/tt/command.log \
		$(STEP_CHECK)/loop-half/spec/loop_phase/tt/command.log

# the amplitude loop's dynamic cases, outside CI through a configuration of their own
# The vco bench's entry is copied with its cells, so both read the same netlist.
DYNAMICS := build/amplitude-dynamics
DYNAMICS_CONFIG := $(DYNAMICS)/amplitude-dynamics.toml
DYNAMICS_MINUTES := 120

$(DYNAMICS_CONFIG): $(CONFIG)
	@mkdir -p $(dir $@)
	printf 'include = "$(CONFIG)"\n\n[[bench]]\n' > $@
	sed -n '/^name = "vco"$$/,/^minutes/p' $(CONFIG) | sed -e 's/^name = .*/name = "amplitude_dynamics"/' \
		-e 's|^command = .*|command = "bench/run vco dynamics"|' -e 's/^minutes = .*/minutes = $(DYNAMICS_MINUTES)/' >> $@

amplitude-dynamics: all $(DYNAMICS_CONFIG)
	@status=0; for corner in $(CORNERS); do rm -rf $(DYNAMICS)/$$corner; \
		$(SIGNOFF) sim $(DYNAMICS_CONFIG) amplitude_dynamics --corner $$corner --out $(DYNAMICS)/$$corner \
			|| status=1; \
	done; exit $$status

plots: plot-tuning plot-lock plot-phases

RUN := commit $(shell git rev-parse --short HEAD 2>/dev/null)

plot-tuning: all
	@pids=""; for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) vco --corner $$corner --out build/plots/vco-$$corner & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	$(PYTHON) doc/plot.py tuning "$(RUN)" doc $(foreach corner,$(CORNERS),$(corner)=build/plots/vco-$(corner)/spec/vco/$(corner)/tuning.csv)

# the table is written even when a seed's ring stops and the bench fails
plot-phases: all
	-$(SIGNOFF) sim $(CONFIG) phases --corner tt --out build/plots/phases
	$(PYTHON) doc/plot.py phases "$(RUN)" build/plots/phases/spec/phases/tt/phases.csv doc

# MODEL_CSV, the model's step run on parameters measured at tt, is drawn over the transistors when given
MODEL_CSV :=
plot-lock: lock
	$(PYTHON) doc/plot.py lock "make lock, $(RUN), schematic" $(LOCK_OUT)/spec/loop_whole/tt/lock_transient.csv doc $(MODEL_CSV)

clean:
	rm -rf build
