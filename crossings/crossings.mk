# `make crossings`: each block's shortest bench once at every crossing of the specification's ranges
# (section on corners, last paragraph), outside CI. The Makefile includes this file with
#   include crossings/crossings.mk
# Every run is `signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0`, except the
# divider's, which run its bench directly (below). Each run's printout, wall time and exit status go to
# build/crossings/runs/BENCH/CROSSING.log, with a copy of the sim's spec/values.csv and the bench's own
# run.log or command.log beside it; a run that ends non-zero (a row missed, or a run that failed) is
# kept and the next goes on; tools/crossings.py then writes build/crossings/results.md from the logs,
# and fails when a run left no figures. A log already written is not run again (`make
# crossings-clean` first, or remove that log).
#
# Order: the bias runs (the crossings and tt, its reference), then two lanes of one run at a time:
#   crossings-vco then crossings-mon       the oscillator's end bands, then the monitor
#   crossings-rest then crossings-divider  pfd, pump, window comparator and the drawn divider (quad),
#                                          then the feedback divider
# then the model alone (crossings-model): it runs two ngspice at once itself. So at most two ngspice
# run at once. The parts that do not hold the oscillator alone: `make crossings-bare`.

BUILD         ?= build
PYTHON        ?= python3
CROSS_CFG     := crossings/crossings.toml
CROSS_DIR     := $(BUILD)/crossings
CROSS_CORNERS := x_ss_hot x_ff_cold x_ss_plow x_ff_hot
# decks that set their own .temp for a hand run: run from copies without it (signoff refuses a deck
# that sets its temperature); the other decks run as they stand in benches/
CROSS_DECKS   := bias pfd_pulse vwin
# the benches that hold the oscillator (each starts it settled: the amplitude loop's operating point
# has the tail at its full current) and those that do not
CROSS_OSC     := vco_ends quad qstart
CROSS_BARE    := pfd_pulse vwin cp_hold cp_match cp_step
CROSS_BENCHES := bias $(CROSS_OSC) $(CROSS_BARE) qmon model
# the bias at tt as well: the reference of its currents' change
CROSS_EXTRA   := bias/tt
# the feedback divider: its still-tank operating point and its chain from 0.4 V a side (its whole set,
# benches/divider.py all, takes about 30 minutes a crossing)
CROSS_DIV     := $(foreach c,$(CROSS_CORNERS),divider_op/$(c) divider_chain/$(c))

CROSS_MAKE = $(MAKE) --no-print-directory -f crossings/crossings.mk
CROSS_LOG  = $(foreach b,$(1),$(foreach c,$(CROSS_CORNERS),$(CROSS_DIR)/runs/$(b)/$(c).log))
CROSS_BIAS = $(call CROSS_LOG,bias) $(CROSS_DIR)/runs/bias/tt.log
CROSS_LOGS := $(call CROSS_LOG,$(CROSS_BENCHES)) $(foreach r,$(CROSS_EXTRA) $(CROSS_DIV),$(CROSS_DIR)/runs/$(r).log)

.PHONY: crossings crossings-table crossings-runs crossings-decks crossings-clean crossings-bias crossings-vco \
  crossings-mon crossings-rest crossings-deck crossings-quad crossings-qstart crossings-divider crossings-model crossings-bare

crossings:
	@start=$$(date +%s); $(CROSS_MAKE) crossings-bias && \
	{ { $(CROSS_MAKE) crossings-vco; $(CROSS_MAKE) crossings-mon; } & { $(CROSS_MAKE) crossings-rest; $(CROSS_MAKE) crossings-divider; }; wait; } && \
	$(CROSS_MAKE) crossings-model; \
	echo "crossings: runs took $$(( $$(date +%s) - start )) s"
	$(CROSS_MAKE) crossings-table

# the table from the logs there are; fails while an expected run is missing or a run failed
crossings-table:
	$(PYTHON) tools/crossings.py $(CROSS_DIR)/runs --out $(CROSS_DIR)/results.md \
	  --expect $(patsubst $(CROSS_DIR)/runs/%.log,%,$(CROSS_LOGS))

crossings-runs: $(CROSS_LOGS)

crossings-decks: $(CROSS_DECKS:%=$(CROSS_DIR)/decks/%.sp)

# generated: the bench's deck with its hand-run .temp line taken out (signoff sets the temperature)
# and its includes of ../ip/ (relative to benches/) pointed from the copy's folder
$(CROSS_DIR)/decks/%.sp: benches/%.sp
	@mkdir -p $(@D)
	sed -e '/^\.temp[ \t]/d' -e 's#^\.include \.\./ip/#.include ../../../ip/#' $< > $@

# one run; $(1) bench, $(2) corner. --samples 0: the nominal alone, no mismatch (without it the first
# qmon run here started its bench six times at once, the nominal and five mismatch samples, for the
# included limits' monitor_sign row with its five samples)
define CROSS_RUN
	@mkdir -p $(@D)/$(2)
	@echo "crossings: $(1) at $(2)"
	@start=$$(date +%s); signoff sim $(CROSS_CFG) $(1) --corner $(2) --samples 0 > $@.tmp 2>&1; rc=$$?; \
	echo "crossings: exit $$rc, wall $$(( $$(date +%s) - start )) s, $$(date -u +%FT%TZ)" >> $@.tmp; \
	cp build/signoff/crossings.sim.$(1)/spec/values.csv $(@D)/$(2)/values.csv 2>/dev/null || true; \
	for f in run.log command.log; do cp build/signoff/crossings.sim.$(1)/spec/$(1)/$(2)/$$f $(@D)/$(2)/ 2>/dev/null; done; \
	mv $@.tmp $@
endef

# each bench's crossings in a chain (order-only), so that no two sims of one bench run at once (they
# share signoff's folder build/signoff/crossings.sim.BENCH)
$(foreach b,$(CROSS_BENCHES),$(eval $(CROSS_DIR)/runs/$(b)/$(word 1,$(CROSS_CORNERS)).log: $(if $(filter $(b),$(CROSS_DECKS)),$(CROSS_DIR)/decks/$(b).sp)))
$(foreach b,$(CROSS_BENCHES),$(foreach i,2 3 4,$(eval $(CROSS_DIR)/runs/$(b)/$(word $(i),$(CROSS_CORNERS)).log: \
  $(if $(filter $(b),$(CROSS_DECKS)),$(CROSS_DIR)/decks/$(b).sp) | $(CROSS_DIR)/runs/$(b)/$(word $(shell echo $$(($(i)-1))),$(CROSS_CORNERS)).log)))

$(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),$(eval $(CROSS_DIR)/runs/$(b)/$(c).log: ; $$(call CROSS_RUN,$(b),$(c)))))
$(CROSS_DIR)/runs/bias/tt.log: $(CROSS_DIR)/decks/bias.sp | $(CROSS_DIR)/runs/bias/$(lastword $(CROSS_CORNERS)).log
	$(call CROSS_RUN,bias,tt)

# The divider's benches include ip/ themselves and never read signoff's netlist, so signoff refuses
# their figures (a run of the whole set through signoff at the earlier slow-cold crossing showed it);
# they run directly with benches/divider.py's own crossing options, which write the same corner's kit
# sections (tools/kit_tables.py) with the crossing's supply, temperature and passives. The log is the
# command line, its printout goes to CROSSING/command.log beside it.
CROSS_ARGS_x_ss_hot   := --corner ss --vdd 1.71 --temp 125 --res high --cap high
CROSS_ARGS_x_ff_cold  := --corner ff --vdd 1.89 --temp -40 --res low --cap low
CROSS_ARGS_x_ss_plow  := --corner ss --vdd 1.89 --temp 125 --res low --cap low
CROSS_ARGS_x_ff_hot   := --corner ff --vdd 1.71 --temp 125 --res low --cap low
# $(1) bench, $(2) corner, $(3) divider.py's part and options
define CROSS_DIRECT
	@mkdir -p $(@D)/$(2)
	@echo "crossings: $(1) at $(2) (direct)"
	@start=$$(date +%s); echo "$(1) $(2): python3 benches/divider.py $(3) $(CROSS_ARGS_$(2)) (direct run, not through signoff)" > $@.tmp; \
	$(PYTHON) benches/divider.py $(3) $(CROSS_ARGS_$(2)) > $(@D)/$(2)/command.log 2>&1; rc=$$?; \
	tail -n 3 $(@D)/$(2)/command.log >> $@.tmp; \
	echo "crossings: exit $$rc, wall $$(( $$(date +%s) - start )) s, $$(date -u +%FT%TZ)" >> $@.tmp; mv $@.tmp $@
endef
$(foreach c,$(CROSS_CORNERS),\
  $(eval $(CROSS_DIR)/runs/divider_op/$(c).log: ; $$(call CROSS_DIRECT,divider_op,$(c),op))\
  $(eval $(CROSS_DIR)/runs/divider_chain/$(c).log: | $(CROSS_DIR)/runs/divider_op/$(c).log ; $$(call CROSS_DIRECT,divider_chain,$(c),chain --amp 0.4)))

# the lanes; each make runs one job, so each lane keeps one run going
crossings-bias: $(CROSS_BIAS)
crossings-vco: $(call CROSS_LOG,vco_ends)
crossings-mon: $(call CROSS_LOG,qmon)
crossings-deck: $(call CROSS_LOG,$(CROSS_BARE))
crossings-quad: $(call CROSS_LOG,quad)
crossings-qstart: $(call CROSS_LOG,qstart)
crossings-rest: crossings-deck crossings-quad crossings-qstart
crossings-divider: $(foreach r,$(CROSS_DIV),$(CROSS_DIR)/runs/$(r).log)
crossings-model: $(call CROSS_LOG,model)
# the parts that do not hold the oscillator, in the same two lanes
crossings-bare:
	$(CROSS_MAKE) crossings-bias && { $(CROSS_MAKE) crossings-mon & { $(CROSS_MAKE) crossings-deck; $(CROSS_MAKE) crossings-divider; }; wait; }

crossings-clean:
	rm -rf $(CROSS_DIR) build/signoff/crossings.sim.*
