# hush-lane: build, tests and sign-off.
# `make loop-tt` runs the typical-corner loop and writes its plots; `make test` runs the tests and the sign-off.
PYTHON ?= python3
BUILD  := build
CORNER ?= tt

.PHONY: all tables cosim unit test signoff loop-tt clean

all: tables cosim

# gm/ID, ft and delay tables swept from the kit (generated, never committed).
tables:
	$(PYTHON) tools/kit_tables.py --corner $(CORNER) --out $(BUILD)/tables/$(CORNER)

# The MASH 1-1-1 and the behavioural divider as d_cosim libraries, built from rtl/ with Verilator.
cosim:
	bash tools/build_cosim.sh $(BUILD)/cosim

# Short tests of the measurements, the modulator and the benches' own code.
unit: cosim
	$(PYTHON) -m pytest -q tests

# The README's test command: every test, then the whole sign-off.
test: unit signoff

signoff: cosim
	signoff run signoff/hushlane.toml

# Main job: the typical-corner loop (whole-IP transistor run and settling run) and its plots.
loop-tt: cosim
	signoff sim signoff/hushlane.toml loop --corner tt
	signoff sim signoff/hushlane.toml vco --corner tt
	$(PYTHON) tools/plots.py --from $(BUILD)/signoff --out docs/plots
	$(PYTHON) tools/plot_tuning.py $(BUILD)/signoff/hushlane.sim.vco/spec/vco/tt --out docs/plots/tuning.png

clean:
	rm -rf $(BUILD)
