# `make crossings`: each block's shortest bench once at every crossing of the specification's ranges
# (section on corners, last paragraph), outside CI. The Makefile includes this file with
#   include crossings/crossings.mk
# Every run is `signoff sim crossings/crossings.toml BENCH --corner CROSSING`; two run at once,
# never two of the same bench (each bench's crossings run in a chain). Each run's printout,
# wall time and exit status go to build/crossings/runs/BENCH/CROSSING.log, with a copy of the sim's
# spec/values.csv beside it; a run that ends non-zero (a row missed, or a run that failed) is kept
# and goes on; tools/crossings.py then writes build/crossings/results.md from the logs, and fails
# when a run left no figures. A log already written is not run again (`make crossings-clean` first).

BUILD         ?= build
PYTHON        ?= python3
CROSS_CFG     := crossings/crossings.toml
CROSS_DIR     := $(BUILD)/crossings
CROSS_CORNERS := x_ss_cold x_ff_hot x_ss_plow x_ff_phigh
# decks that set their own .temp for a hand run: run from copies without it (signoff refuses a deck
# that sets its temperature); the other decks run as they stand in benches/
CROSS_DECKS   := bias pfd_pulse vwin
CROSS_BENCHES := bias vco_ends $(filter-out bias,$(CROSS_DECKS)) cp_hold cp_match cp_step quad
# extra runs: the bias at tt (the reference of its currents' change), the oscillator's lowest band
# at the locked ss corner with its tail 31 % low
CROSS_EXTRA   := bias/tt vco_tail_low/ss
# the feedback divider: its still-tank operating point and its chain from 0.4 V a side (its whole set,
# benches/divider.py all, takes about 30 minutes a crossing)
CROSS_DIV     := $(foreach c,$(wordlist 2,4,$(CROSS_CORNERS)) $(word 1,$(CROSS_CORNERS)),divider_op/$(c) divider_chain/$(c))

# two lanes of one run each, after the bias runs (the oscillator's runs take their tail from the bias
# block and follow them); see crossings-vco and crossings-rest below
CROSS_MAKE = $(MAKE) --no-print-directory -f crossings/crossings.mk
CROSS_BIAS = $(foreach c,$(CROSS_CORNERS) tt,$(CROSS_DIR)/runs/bias/$(c).log)
CROSS_LOGS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),$(CROSS_DIR)/runs/$(b)/$(c).log)) \
              $(foreach r,$(CROSS_EXTRA) $(CROSS_DIV),$(CROSS_DIR)/runs/$(r).log)
# the monitor's bench (benches/mon_first.sp) as a plain ngspice deck (below), on ip/mon.sp as it stands;
# CROSS_MON_BENCH names its runs (mon_plain; another name for another cut of the monitor)
CROSS_MON_BENCH ?= mon_plain
CROSS_MON  := $(foreach c,$(CROSS_CORNERS),$(CROSS_MON_BENCH)/$(c))
CROSS_LOGS += $(foreach r,$(CROSS_MON),$(CROSS_DIR)/runs/$(r).log)

.PHONY: crossings crossings-runs crossings-decks crossings-clean crossings-vco crossings-mon crossings-divider crossings-rest

crossings:
	@start=$$(date +%s); $(CROSS_MAKE) $(CROSS_BIAS) && \
	{ { $(CROSS_MAKE) crossings-vco; $(CROSS_MAKE) crossings-mon; } & { $(CROSS_MAKE) crossings-rest; $(CROSS_MAKE) crossings-divider; }; wait; }; \
	echo "crossings: runs took $$(( $$(date +%s) - start )) s"
	$(PYTHON) tools/crossings.py $(CROSS_DIR)/runs --out $(CROSS_DIR)/results.md \
	  --expect $(patsubst $(CROSS_DIR)/runs/%.log,%,$(CROSS_LOGS))

crossings-runs: $(CROSS_LOGS)

crossings-decks: $(CROSS_DECKS:%=$(CROSS_DIR)/decks/%.sp)

# generated: the bench's deck with its hand-run .temp line taken out (signoff sets the temperature)
# and its includes of ../ip/ (relative to benches/) pointed from the copy's folder
$(CROSS_DIR)/decks/%.sp: benches/%.sp
	@mkdir -p $(@D)
	sed -e '/^\.temp[ \t]/d' -e 's#^\.include \.\./ip/#.include ../../../ip/#' $< > $@

# one run; $(1) bench, $(2) corner
define CROSS_RUN
	@mkdir -p $(@D)/$(2)
	@echo "crossings: $(1) at $(2)"
	@start=$$(date +%s); signoff sim $(CROSS_CFG) $(1) --corner $(2) > $@.tmp 2>&1; rc=$$?; \
	echo "crossings: exit $$rc, wall $$(( $$(date +%s) - start )) s, $$(date -u +%FT%TZ)" >> $@.tmp; \
	cp build/signoff/crossings.sim.$(1)/spec/values.csv $(@D)/$(2)/values.csv 2>/dev/null || true; \
	for f in run.log command.log; do cp build/signoff/crossings.sim.$(1)/spec/$(1)/$(2)/$$f $(@D)/$(2)/ 2>/dev/null; done; \
	mv $@.tmp $@
endef

# each bench's crossings in a chain (order-only), so that no two sims of one bench run at once
$(foreach b,$(CROSS_BENCHES),$(eval $(CROSS_DIR)/runs/$(b)/$(word 1,$(CROSS_CORNERS)).log: $(if $(filter $(b),$(CROSS_DECKS)),$(CROSS_DIR)/decks/$(b).sp)))
$(foreach b,$(CROSS_BENCHES),$(foreach i,2 3 4,$(eval $(CROSS_DIR)/runs/$(b)/$(word $(i),$(CROSS_CORNERS)).log: \
  $(if $(filter $(b),$(CROSS_DECKS)),$(CROSS_DIR)/decks/$(b).sp) | $(CROSS_DIR)/runs/$(b)/$(word $(shell echo $$(($(i)-1))),$(CROSS_CORNERS)).log)))
# the oscillator's crossing runs feed its tail from the real bias block, so they follow the bias runs
$(foreach c,$(CROSS_CORNERS),$(eval $(CROSS_DIR)/runs/vco_ends/$(c).log: | $(CROSS_DIR)/runs/bias/$(c).log))

$(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),$(eval $(CROSS_DIR)/runs/$(b)/$(c).log: ; $$(call CROSS_RUN,$(b),$(c)))))
$(CROSS_DIR)/runs/bias/tt.log: $(CROSS_DIR)/decks/bias.sp | $(CROSS_DIR)/runs/bias/x_ff_phigh.log
	$(call CROSS_RUN,bias,tt)
$(CROSS_DIR)/runs/vco_tail_low/ss.log: | $(CROSS_DIR)/runs/vco_ends/x_ff_phigh.log
	$(call CROSS_RUN,vco_tail_low,ss)
# The divider's benches include ip/ themselves and never read signoff's netlist, so signoff refuses
# their figures (a run of the whole set at x_ss_cold through signoff showed it); they run directly with benches/divider.py's own
# crossing options, which write the same corner's kit sections (tools/kit_tables.py) with the
# crossing's supply, temperature and passives. The log is the command line, its printout goes to
# CROSSING/command.log beside it.
CROSS_ARGS_x_ss_cold  := --corner ss --vdd 1.71 --temp -40 --res high --cap high
CROSS_ARGS_x_ff_hot   := --corner ff --vdd 1.71 --temp 125 --res low --cap low
CROSS_ARGS_x_ss_plow  := --corner ss --vdd 1.89 --temp 125 --res low --cap low
CROSS_ARGS_x_ff_phigh := --corner ff --vdd 1.71 --temp -40 --res high --cap high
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
  $(eval $(CROSS_DIR)/runs/divider_chain/$(c).log: ; $$(call CROSS_DIRECT,divider_chain,$(c),chain --amp 0.4)))

# two lanes of about equal time (about 80 minutes each on the shared machine), after the bias runs:
# the oscillator's runs then the monitor's, and the others then the divider's (two makes of one job
# each keep two runs going)
crossings-vco: $(filter $(CROSS_DIR)/runs/vco_%,$(CROSS_LOGS))
crossings-mon: $(foreach r,$(CROSS_MON),$(CROSS_DIR)/runs/$(r).log)
crossings-divider: $(filter $(CROSS_DIR)/runs/divider%,$(CROSS_LOGS))
crossings-rest: $(filter-out $(CROSS_DIR)/runs/vco_% $(CROSS_DIR)/runs/divider% $(CROSS_DIR)/runs/$(CROSS_MON_BENCH)/% \
  $(CROSS_BIAS),$(CROSS_LOGS))

# The first-cut monitor's bench passed signoff's 20 minutes at slow and cold (signoff reads decks in
# its HSPICE-compatible mode, which slowed the pump's sweep tenfold); it runs as a plain ngspice deck
# instead: a title, the crossing's kit sections, .temp and .param vdd from tools/kit_tables.py with the
# crossing's supply, temperature and passives, then the bench without its hand-run .lib, .param vdd and
# .temp lines, one thread. Written to build/crossings/plain/, run from the project's root.
CROSS_KIT_x_ss_cold  := 'ss', vdd=1.71, temp=-40.0, res='high', cap='high'
CROSS_KIT_x_ff_hot   := 'ff', vdd=1.71, temp=125.0, res='low', cap='low'
CROSS_KIT_x_ss_plow  := 'ss', vdd=1.89, temp=125.0, res='low', cap='low'
CROSS_KIT_x_ff_phigh := 'ff', vdd=1.71, temp=-40.0, res='high', cap='high'
$(CROSS_DIR)/plain/$(CROSS_MON_BENCH)_%.sp: benches/mon_first.sp tools/kit_tables.py
	@mkdir -p $(@D)
	{ echo "mon_first at $* on $$(sed -n 1p ip/mon.sp | cut -c1-80) (plain ngspice deck, written by crossings/crossings.mk)"; \
	  $(PYTHON) -c "import os, sys; sys.path.insert(0, 'tools'); import kit_tables as k; \
	    p, kw = (lambda p, **kw: (p, kw))($(CROSS_KIT_$*)); c = k.corner_of(p); c.update(kw); \
	    print(k.model_lines(c, os.environ.get('PDK_ROOT', '/opt/pdk'))); print('.temp', c['temp']); print('.param vdd=%g' % c['vdd'])"; \
	  sed -e 1d -e '/^\.lib /d' -e '/^\.param vdd=/d' -e '/^\.temp /d' -e 's/^\.control$$/.control\nset num_threads=1/' $<; } > $@
$(foreach c,$(CROSS_CORNERS),$(eval $(CROSS_DIR)/runs/$(CROSS_MON_BENCH)/$(c).log: $(CROSS_DIR)/plain/$(CROSS_MON_BENCH)_$(c).sp ; \
  $$(call CROSS_PLAIN,$(CROSS_MON_BENCH),$(c),$(CROSS_DIR)/plain/$(CROSS_MON_BENCH)_$(c).sp)))
# $(1) bench, $(2) corner, $(3) deck
define CROSS_PLAIN
	@mkdir -p $(@D)/$(2)
	@echo "crossings: $(1) at $(2) (plain ngspice)"
	@start=$$(date +%s); echo "$(1) $(2): ngspice -b $(3) (plain deck, not through signoff)" > $@.tmp; \
	timeout 3600 ngspice -b $(3) > $(@D)/$(2)/command.log 2>&1; rc=$$?; \
	grep -c ' = ' $(@D)/$(2)/command.log | sed 's/^/figure lines: /' >> $@.tmp; \
	echo "crossings: exit $$rc, wall $$(( $$(date +%s) - start )) s, $$(date -u +%FT%TZ)" >> $@.tmp; mv $@.tmp $@
endef

crossings-clean:
	rm -rf $(CROSS_DIR) build/signoff/crossings.sim.*
