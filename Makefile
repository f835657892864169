# ==================================================================================================
# Makefile: sapdrive's commands, every bench run through signoff
# ==================================================================================================

# --- settings -------------------------------------------------------------------------------------
CONFIG    := signoff/sapdrive.toml
SIM       := signoff sim $(CONFIG)
STEP_RUN  := build/signoff/sapdrive.sim.settle/spec/settle/tt_cload_1n
STEP_LOG  := build/step.log
STEP_PNG  := build/step_1n_tt.png
MODEL_DIR := build/model
MODEL_RUN := $(MODEL_DIR)/spec/model/tt
CURVES    := build/curves

.PHONY: deps step test signoff layout layout-trim extract model minload curves trim-yield blocks sweep \
        crossings leakage macro macro-views hvi-check clean

# --- setup ----------------------------------------------------------------------------------------
# the Python packages the project imports, where missing
deps:
	@python3 -c "import numpy, pytest, matplotlib, klayout.db" 2>/dev/null || python3 -m pip install -q numpy pytest matplotlib klayout

# --- main job: a 1 nF step at typical -------------------------------------------------------------
# signoff sim exits 1 on any missed row (the 12 us stretch row is one), so its status stays in
# $(STEP_LOG); the job fails only without a ts_us or a plot.
step: deps extract
	@rm -rf $(STEP_RUN) && mkdir -p build
	@echo "settle bench, tt, 1 nF (log: $(STEP_LOG))"
	@$(SIM) settle --corner tt --at cload=1n --samples 0 > $(STEP_LOG) 2>&1; echo "signoff sim exit status: $$?" >> $(STEP_LOG)
	@ts=$$(sed -n 's/^ts_us = //p' $(STEP_RUN)/post.log 2>/dev/null); \
	  if [ -z "$$ts" ]; then tail -n 20 $(STEP_LOG); echo "step: the settle bench printed no ts_us"; exit 1; fi; \
	  echo "settling time to 3 mV, 1 nF, tt: $$ts us"
	@sed -n 's/^row settle_1n_typ, \([^:]*\): .*(\(at most [^)]*\)).*/stretch row settle_1n_typ (\2 us): \1/p' $(STEP_LOG)
	@python3 docs/plot_step.py $(STEP_RUN) $(STEP_PNG)
	@echo "plot: $(STEP_PNG)"

# --- the drawn core and trim DAC ------------------------------------------------------------------
# the GDS from the klayout.db scripts; Magic's extraction (signoff extract), their units merged
layout: deps
	python3 layout/sapdrive_core.py build/gds/sapdrive_core.gds

layout-trim: deps
	python3 layout/sapdrive_trim.py build/gds/sapdrive_trim.gds

extract: layout layout-trim
	signoff extract signoff/core.toml sapdrive_core
	python3 layout/merge_units.py build/extracted/sapdrive_core.spice build/extracted/sapdrive_core.units.spice
	signoff extract signoff/trim.toml sapdrive_trim
	python3 layout/merge_units.py build/extracted/sapdrive_trim.spice build/extracted/sapdrive_trim.units.spice

# --- tests and sign-off ---------------------------------------------------------------------------
# unit tests of the measurements, the trim search, the model and the trim yield
test: deps
	python3 -m pytest -q tests

# every locked row at every corner, 100 trim samples, on the extracted core and DAC; then each alone,
# and the drawn macro with its LEF (what CI runs)
signoff: extract macro
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	signoff run signoff/trim.toml
	signoff run signoff/macro.toml

# --- the model and the datasheet (issue 8) -------------------------------------------------------
# the model bench at tt: block runs, the model, the transistors' steps and noise beside it
model: deps extract
	@rm -rf $(MODEL_DIR)
	$(SIM) model --corner tt --samples 0 --out $(MODEL_DIR)
	@cat $(MODEL_RUN)/command.log

# the loop bench at every corner and vout over a ladder of loads, then a bisection: docs/minload.md
minload: deps extract
	python3 benches/minload.py

# the datasheet's curves: the step at tt into 150 pF and 1 nF, the trim bench's plain run and the
# model's run, then the PNGs in docs/. signoff sim exits 1 on rows judged at the overridden --at
# values, so its status goes to the log; plot_curves.py fails on a run that left no data
curves: deps minload model
	@rm -rf $(CURVES)/settle $(CURVES)/trim && mkdir -p $(CURVES)
	@$(SIM) settle --corner tt --at cload=150p,1n --at vlo=0.3 --at vhi=2.7 --at ownoff=0 --samples 0 -j 2 --out $(CURVES)/settle > $(CURVES)/settle.log 2>&1; echo "signoff sim exit status: $$?" >> $(CURVES)/settle.log
	@$(SIM) trim --corner tt --samples 0 --out $(CURVES)/trim > $(CURVES)/trim.log 2>&1; echo "signoff sim exit status: $$?" >> $(CURVES)/trim.log
	python3 docs/plot_curves.py --settle $(CURVES)/settle --minload build/minload/pm_load.csv \
	  --trim $(CURVES)/trim --offset-model $(MODEL_RUN)/model_offset.csv --noise $(MODEL_RUN)/noise.csv

# --- trim yield from the model, outside CI ------------------------------------------------------
# the model bench at tt once (build/trimyield/model), then 100,000 dice trimmed by the production
# search, residual at -40, 27 and 85 C, at the transistors' pre-trim sigma and 1.5 times it:
# docs/trim-yield.md (exit 1 if the bench gives no trim figures)
trim-yield: deps extract
	python3 benches/trimyield.py

# --- block runs (findings R1-R3; figures in the design notes) -------------------------------------
blocks:
	$(SIM) poles --corner tt,ss_cold,ff_cold --at vout=0.3,1.65,2.7
	$(SIM) headroom --corner ss_cold,ss_hot --at vin=0.3,1.65,2.7 --at dir=1,-1

# --- block runs of issue 6, outside CI (finding R10; crossed corners) -----------------------------
# 0, 25 and 50 % of each high-impedance node's own capacitance added, ff_cold and ss_cold, 150 pF
# and 1 nF, settle and loop (signoff/sweep.toml; copies of the cells in build/sweep/)
sweep: deps
	python3 benches/sweep.py

# quiescent, loop, settle, wake and powerdown at the corners of signoff/crossings.toml, against
# the locked limits
crossings: deps
	python3 benches/crossings.py

# --- block run of issue 13, outside CI (finding R18) ----------------------------------------------
# the powered-down pin's current at tt, ss and ff, -40, 27 and 85 C, pin 0 to 3.3 V (or vdd):
# docs/leakage.md (signoff/leakage.toml; exit 1 if a run gave no figure)
leakage: deps extract
	python3 benches/leakage.py

# --- the macro (issue 14): the core and the trim DAC wired, pins on metal4, its LEF ---------------
# layout/sapdrive_macro.py reads the subcells' GDS and prints the area, pins and widths;
# layout/gds2lef.py writes the LEF from the GDS; Magic's extraction of the whole macro, its units
# merged, is what signoff/macro.toml's rows simulate. macro-views renews the committed views:
# lef/sapdrive.lef (its [[rebuilt]] entry fails on a stale copy) and docs/macro.png.
MACRO_GDS := build/gds/sapdrive.gds
MACRO_LEF := build/lef/sapdrive.lef

macro: layout layout-trim
	python3 layout/sapdrive_macro.py --core build/gds/sapdrive_core.gds --trim build/gds/sapdrive_trim.gds --out $(MACRO_GDS)
	python3 layout/gds2lef.py $(MACRO_GDS) $(MACRO_LEF) --spice cells/sapdrive.spice
	signoff extract -D units= signoff/macro.toml sapdrive
	python3 layout/merge_units.py build/extracted/sapdrive.spice build/extracted/sapdrive.units.spice

macro-views: macro
	mkdir -p lef && cp $(MACRO_LEF) lef/sapdrive.lef
	python3 docs/plot_macro.py $(MACRO_GDS) docs/macro.png

# hvi around every diffusion and tap by 0.18 um (diff/tap.22), which the sign-off's deck does not
# check, on the drawn core, DAC and macro as built (make extract and make macro first)
hvi-check:
	python3 layout/hvi_check.py build/gds/sapdrive_core.gds build/gds/sapdrive_trim.gds $(MACRO_GDS)

# --- housekeeping ---------------------------------------------------------------------------------
clean:
	rm -rf build
