# hush-lane: build, tests and sign-off.
# `make loop-tt` runs the typical-corner loop and writes its plots; `make test` runs the tests and the sign-off.
PYTHON ?= python3
BUILD  := build
CORNER ?= tt
SIM    := $(BUILD)/signoff

.PHONY: all tables cosim gds extract unit test signoff loop-tt tuning-corners doc-plots loop-long cp-charge qdiv-codes qdiv-noise qdiv-gm qdiv-mc qdiv-mc-one qdiv-drive flow qmon qtrim clean

all: tables cosim gds extract

# gm/ID, ft and delay tables swept from the kit (generated, never committed).
tables:
	$(PYTHON) tools/kit_tables.py --corner $(CORNER) --out $(BUILD)/tables/$(CORNER)

# The MASH 1-1-1 and the behavioural divider as d_cosim libraries, built from rtl/ with Verilator.
cosim:
	bash tools/build_cosim.sh $(BUILD)/cosim

# The drawn divider's GDS from its gdstk script (built, never committed); signoff/qdiv.toml reads it.
gds:
	$(PYTHON) layout/qdiv.py $(BUILD)/gds/qdiv.gds

# Its extraction (Magic's, through signoff extract, written to build/extracted/qdiv.spice), and the
# same netlist with each device's fingers merged into one instance with m, which the configurations
# simulate ($(BUILD)/extracted/qdiv_m.spice; generated, never committed).
extract: gds
	signoff extract signoff/qdiv.toml qdiv -D extracted=
	$(PYTHON) tools/merge_parallel.py $(BUILD)/extracted/qdiv.spice $(BUILD)/extracted/qdiv_m.spice

# Short tests of the measurements, the modulator, the model and the benches' own code.
unit: cosim
	$(PYTHON) -m pytest -q tests

# The README's test command: the tests and the whole sign-off of every configuration in signoff/
# (the IP, signoff/hushlane.toml, and the drawn divider, signoff/qdiv.toml), side by side; each
# one's output is printed whole when it ends, and the target fails if any of them fails.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test:
	$(MAKE) -j3 --output-sync=target unit $(CONFIGS:signoff/%.toml=signoff-%)

signoff: $(CONFIGS:signoff/%.toml=signoff-%)

# One run more than the machine's cores (signoff's -j): the locked rows list the oscillator's and the
# model's benches first, and their six runs with the loop's first two corners fill eight slots, so the
# loop's third corner, the longest run, would wait about 21 minutes for one (CI rehearsals).
SIGNOFF_J := $(shell echo $$(( $$(nproc) + 1 )))
signoff-%: cosim extract
	signoff run -j $(SIGNOFF_J) signoff/$*.toml

# Main job: the typical-corner loop (fit, whole-IP transistor run, settling run, model run), the
# oscillator's bands and the model's phase noise, and their plots. `signoff sim` prints every row
# with its status and exits non-zero while any row is unmet or unmeasured; that is printed, not
# fatal here. Each run prints a line as it starts and as it ends (bench, corner, elapsed time); the
# loop's run alone takes about 30 minutes at tt. The plots go to build/plots/ (`make doc-plots`
# copies them into doc/plots/, the committed ones). The job fails only when a run left no data to
# plot (the loop did not run).
PLOTS := $(BUILD)/plots
SIM_TIMED = t0=$$(date +%s); echo "loop-tt: $(1) at $(CORNER) started $$(date -u +%H:%M:%S)"; \
  signoff sim signoff/hushlane.toml $(1) --corner $(CORNER); rc=$$?; \
  echo "loop-tt: $(1) at $(CORNER) ended after $$(( $$(date +%s) - t0 )) s (signoff sim exit $$rc)"
loop-tt: CORNER = tt
loop-tt: cosim extract
	@$(call SIM_TIMED,loop)
	@$(call SIM_TIMED,vco)
	@$(call SIM_TIMED,model)
	mkdir -p $(PLOTS)
	$(PYTHON) tools/plots.py --from $(SIM)/hushlane.sim.loop --out $(PLOTS)
	$(PYTHON) tools/plot_tuning.py $(SIM)/hushlane.sim.vco/spec/vco/tt --out $(PLOTS)/tuning.png
	$(PYTHON) tools/plot_phase_noise.py $(SIM)/hushlane.sim.model/spec/model/tt/noise/phase_noise.csv --out $(PLOTS)/phase_noise.png

# The tuning curves at tt, ss and ff, side by side, from the whole sign-off's vco runs (`make signoff`
# or CI first; it reads $(BUILD)/signoff/hushlane/spec/vco/CORNER/vco_bands.csv).
tuning-corners:
	mkdir -p $(PLOTS)
	$(PYTHON) tools/plot_tuning.py $(foreach c,tt ss ff,$(BUILD)/signoff/hushlane/spec/vco/$(c)) \
	  --label "signoff run signoff/hushlane.toml, vco bench, bias-fed" --out $(PLOTS)/tuning_corners.png

# The committed plots (doc/plots/) refreshed from the main job's (build/plots/), and the layout's;
# the three corners' tuning curves too when `make tuning-corners` has made them.
doc-plots:
	cp $(PLOTS)/lock_tt.png $(PLOTS)/tuning.png $(PLOTS)/phase_noise.png doc/plots/
	if [ -f $(PLOTS)/tuning_corners.png ]; then cp $(PLOTS)/tuning_corners.png doc/plots/; fi

# The whole-IP transistor run for about 40 reference cycles at tt (outside CI, about 95 minutes);
# its figures are recorded in the datasheet with this run.
loop-long: cosim extract
	HUSHLANE_TR_CYCLES=40 signoff sim signoff/hushlane.toml loop --corner tt

# The drawn divider's own benches, run by hand outside CI at CORNER (tt, ss, ff): every code of phase
# I's two trims (about 14 min a corner), the noise of one slice (1 min), the first stage's
# gm/(2 pi C) against the output frequency at 0.4 V a side (make qdiv-gm CORNER=ss, under a minute),
# and the untrimmed divider with the kit's mismatch in five fixed seeds (80 s a seed). Each deck is the corner's kit lines, the
# divider and the bench, written to build/qdiv/ and run there; its figures are printed. The code and
# mismatch runs simulate the divider's extraction (QDIV_NET=ip/qdiv.sp for its schematic); the noise
# run probes a slice's inner nodes, so it runs on the schematic.
SEED ?= 1
# the kit lines, seed, .temp and .param vdd at CORNER for a hand-run deck (tools/kit_tables.py
# deck_header; CORNER may be a crossing x_... of crossings/crossings.toml); $(1): _mm for the kit's
# mismatch sections, $(2): the seed or None
KIT_HEADER = $(PYTHON) -c "import sys; sys.path.insert(0, 'tools'); import kit_tables as k; \
  print(k.deck_header('$(CORNER)', '$(PDK_ROOT)', mismatch='$(1)' == '_mm', seed=$(2)))"
QDIV_NET ?= $(BUILD)/extracted/qdiv_m.spice
QDIV_TAG = $(if $(findstring extracted,$(QDIV_NET)),_ext,)
# $(1): "" or _mm (the kit's mismatch section), $(2): the deck under benches/
QDIV_RUN = mkdir -p $(BUILD)/qdiv && { echo "* $(2) at $(CORNER)$(1), seed $(SEED), $(QDIV_NET)"; \
  $(call KIT_HEADER,$(1),$(SEED)); \
  cat $(QDIV_NET); sed 1d benches/$(2).sp; } > $(BUILD)/qdiv/$(2)_$(CORNER)$(1)$(QDIV_TAG)_$(SEED).sp && \
  ngspice -b $(BUILD)/qdiv/$(2)_$(CORNER)$(1)$(QDIV_TAG)_$(SEED).sp > $(BUILD)/qdiv/$(2)_$(CORNER)$(1)$(QDIV_TAG)_$(SEED).log 2>&1 && \
  grep -E '^[a-z_0-9]+ = ' $(BUILD)/qdiv/$(2)_$(CORNER)$(1)$(QDIV_TAG)_$(SEED).log
qdiv-codes: $(if $(QDIV_TAG),extract) ; $(call QDIV_RUN,,qdiv)
qdiv-noise: QDIV_NET = ip/qdiv.sp
qdiv-noise: ; $(call QDIV_RUN,,qdiv_noise)
qdiv-gm: $(if $(QDIV_TAG),extract) ; $(call QDIV_RUN,,qdiv_gm)
qdiv-mc-one: $(if $(QDIV_TAG),extract) ; $(call QDIV_RUN,_mm,quad)
qdiv-mc: ; for s in 1 2 3 4 5; do $(MAKE) --no-print-directory qdiv-mc-one SEED=$$s || exit 1; done

# The drawn divider driven from its symmetric operating point (benches/qdiv_drive.sp, no start state)
# at each amplitude a side of AMPS and FIN, at CORNER: tt, ss, ff or a crossing of crossings/crossings.toml
# (x_...); one line a run: amplitude, divides (1/0), ratio, the latches' peak-to-peak. About 30 s a run.
AMPS ?= 0.2 0.25 0.3 0.4 0.5 0.6 0.7
FIN ?= 2.56e9
qdiv-drive: $(if $(QDIV_TAG),extract)
	@mkdir -p $(BUILD)/qdiv; for a in $(AMPS); do d=$(BUILD)/qdiv/qdiv_drive_$(CORNER)_$${a}_$(FIN)$(QDIV_TAG).sp; \
	  { echo "* qdiv_drive at $(CORNER), amp $$a, fin $(FIN), $(QDIV_NET)"; \
	    $(call KIT_HEADER,,None); \
	    cat $(QDIV_NET); sed -e 1d -e "s/^\.param amp=.*/.param amp=$$a fin=$(FIN)/" benches/qdiv_drive.sp; } > $$d && \
	  ngspice -b $$d > $${d%.sp}.log 2>&1 || { echo "qdiv-drive: ngspice failed, see $${d%.sp}.log"; exit 1; }; \
	  echo "$(CORNER) $$(grep -E '^(amp_v|fin_ghz|divides|ratio|latch_pp_v) = ' $${d%.sp}.log | tr '\n' ' ')"; done

# The logic (rtl/, joined by flow/hl_top.sv) through the kit's stock OpenROAD flow on two cores, in
# build/flow: the same script as the sign-off's bench `flow`; prints the routing and antenna
# violations, the worst setup and hold slack at the slow and fast corners, the cells, area and power.
flow:
	$(PYTHON) benches/flow.py

# The monitor's and the trim's benches with their five mismatch samples at one corner, outside CI
# (longruns/trim.toml says why): make qmon CORNER=ss, make qtrim CORNER=ff.
qmon: cosim extract
	signoff sim longruns/trim.toml qmon --corner $(CORNER)
qtrim: cosim extract
	signoff sim longruns/trim.toml qtrim --corner $(CORNER)

# The pump's charge per reference cycle against the feedback edge's offset (tt, schematic, outside CI).
cp-charge:
	cd benches && ngspice -b cp_charge.sp 2>&1 | grep '^cp_charge:'

clean:
	rm -rf $(BUILD)

# The crossings of the specification's ranges, outside CI (make crossings; about 95 minutes in two lanes)
include crossings/crossings.mk
