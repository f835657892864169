# sapdrive: the project's commands. `signoff` (the machine's sign-off tool) runs every bench.
CONFIG := signoff/sapdrive.toml
SIM := signoff sim $(CONFIG)
STEP_RUN := build/signoff/sapdrive.sim.settle/spec/settle/tt_cload_1n

.PHONY: deps step test signoff blocks clean

# The Python packages the project imports, installed where they are missing (a fresh machine).
deps:
	@python3 -c "import numpy, pytest, matplotlib" 2>/dev/null || python3 -m pip install -q numpy pytest matplotlib

# The main job: a 1 nF step at typical, its settling time, and a PNG of the step.
# signoff sim exits non-zero when a row at this point is missed (the 12 us stretch row is), so its
# status is not the job's: the job fails if the bench printed no ts_us or the plot can't be made.
step: deps
	-$(SIM) settle --corner tt --at cload=1n
	@grep -E '^ts_us = ' $(STEP_RUN)/post.log || { echo "step: the settle bench printed no ts_us"; exit 1; }
	python3 docs/plot_step.py $(STEP_RUN) build/step_1n_tt.png
	@echo "plot: build/step_1n_tt.png"

# The unit tests of the measurements and the trim search.
test: deps
	python3 -m pytest -q tests

# The whole sign-off (every locked row at every corner, 100 trim samples).
signoff:
	signoff run $(CONFIG)

# Block runs for findings R1-R3 (docs/notes.md): node poles and G_m, and the boosted-path headroom.
blocks:
	$(SIM) poles --corner tt,ss_cold,ff_cold --at vout=0.3,1.65,2.7
	$(SIM) headroom --corner ss_cold,ss_hot --at vin=0.3,1.65,2.7 --at dir=1,-1

clean:
	rm -rf build
