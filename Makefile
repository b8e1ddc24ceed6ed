# hush-lane: build, tests and sign-off.
# `make loop-tt` runs the typical-corner loop and writes its plots; `make test` runs the tests and the sign-off.
PYTHON ?= python3
BUILD  := build
CORNER ?= tt
SIM    := $(BUILD)/signoff

.PHONY: all tables cosim unit test signoff loop-tt loop-long clean

all: tables cosim

# gm/ID, ft and delay tables swept from the kit (generated, never committed).
tables:
	$(PYTHON) tools/kit_tables.py --corner $(CORNER) --out $(BUILD)/tables/$(CORNER)

# The MASH 1-1-1 and the behavioural divider as d_cosim libraries, built from rtl/ with Verilator.
cosim:
	bash tools/build_cosim.sh $(BUILD)/cosim

# Short tests of the measurements, the modulator, the model and the benches' own code.
unit: cosim
	$(PYTHON) -m pytest -q tests

# The README's test command: every test, then the whole sign-off.
test: unit signoff

signoff: cosim
	signoff run signoff/hushlane.toml

# Main job: the typical-corner loop (fit, whole-IP transistor run, settling run, model run), the
# oscillator's bands and the model's phase noise, and their plots. `signoff sim` prints every row
# with its status and exits non-zero while any row is unmet or unmeasured; that is printed, not
# fatal here. The job fails only when a run left no data to plot (the loop did not run).
loop-tt: cosim
	-signoff sim signoff/hushlane.toml loop --corner tt
	-signoff sim signoff/hushlane.toml vco --corner tt
	-signoff sim signoff/hushlane.toml model --corner tt
	$(PYTHON) tools/plots.py --from $(SIM)/hushlane.sim.loop --out doc/plots
	$(PYTHON) tools/plot_tuning.py $(SIM)/hushlane.sim.vco/spec/vco/tt --out doc/plots/tuning.png
	$(PYTHON) tools/plot_phase_noise.py $(SIM)/hushlane.sim.model/spec/model/tt/noise/phase_noise.csv --out doc/plots/phase_noise.png

# The whole-IP transistor run for about 40 reference cycles at tt (outside CI, about 95 minutes);
# its figures are recorded in the datasheet with this run.
loop-long: cosim
	HUSHLANE_TR_CYCLES=40 signoff sim signoff/hushlane.toml loop --corner tt

clean:
	rm -rf $(BUILD)
