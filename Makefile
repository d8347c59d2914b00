CONFIG := signoff/konringlock.toml
SIGNOFF := signoff
PYTHON := python3
PROJECT_BENCHES := pfd pump divider buffer
CORNERS := tt ss ff

.PHONY: all lock check unit signoff pending project plots plot-tuning plot-lock plot-phases step-check clean

all:
	$(SIGNOFF) validate $(CONFIG)
	$(PYTHON) -m py_compile bench/*.py doc/plot.py

lock: all
	$(SIGNOFF) sim $(CONFIG) loop_phase --corner tt

unit:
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

# the block benches run beside the signoff run, which the whole loop at tt holds up
check: all unit pending
	$(MAKE) --no-print-directory -j2 project signoff

# each figure must move less than a tenth of its margin when the largest step is halved
# the band nearest 5 GHz and the loop's first 60 ns, each at the bench's step and at half of it
step-check: all
	VCO_STEP_CHECK=1 $(SIGNOFF) sim $(CONFIG) vco --corner tt --out build/step-check/vco & vco=$$!; \
	LOOP_STEP_CHECK=1 $(SIGNOFF) sim $(CONFIG) loop_phase --corner tt --out build/step-check/loop_phase; \
	loop=$$?; wait $$vco && exit $$loop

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

plot-lock: all
	$(SIGNOFF) sim $(CONFIG) loop_phase --corner tt --out build/plots/loop_phase
	$(PYTHON) doc/plot.py lock build/plots/loop_phase/spec/loop_phase/tt/lock_transient.csv doc

clean:
	rm -rf build
