# gerfalcon-lo build and checks

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := lo_bias lo_pfd lo_cp lo_lpf lo_preset lo_vco lo_lobuf lo_presc
NETLISTS := $(LEAVES:%=$(BUILD)/%.spice)
COSIM := $(BUILD)/lo_divider_cosim.vvp

.PHONY: all crossed datasheet netlists layout lock lock-zero presc-probe test unit signoff clean
all: netlists $(COSIM) layout

# main job: the whole loop at tt, N = 45
lock: all
	signoff sim signoff/lo_pll.toml lock --corner tt --at n=45

# lock from 0 V after a 5 us reset, N = 50, at every corner
lock-zero: all
	signoff sim signoff/lo_pll_powerup.toml lock_zero --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --out build/signoff/lock_zero

# block benches at crossed corners, kept out of CI's signoff/*.toml
crossed: all
	signoff sim signoff/crossed/lo_crossed.toml preset cp buffer vco iq startup divchain -j 2

# prescaler timing at the VCO ceiling, N = 41, kept out of CI. LATE delays
# mod1 and p0q further (ps, commas make a sweep), e.g. make presc-probe LATE=0,1250
presc-probe: all
	printf '%s\n' 'include = "signoff/lo_pll.toml"' '[[bench]]' 'name = "presc_probe"' \
	  'deck = "benches/presc_probe.sp"' \
	  'post = "tclsh scripts/divchain_count.tcl $$SIGNOFF_DIR/presc_probe_wave.txt $$SIGNOFF_N $$SIGNOFF_VDD && tclsh scripts/presc_probe.tcl $$SIGNOFF_DIR/presc_probe_wave.txt $$SIGNOFF_VDD"' \
	  > $(BUILD)/presc_probe.toml
	signoff sim $(BUILD)/presc_probe.toml presc_probe --corner ss_cold,ff_cold --at n=41 --at late_ps=$${LATE:-0} -j 2 --out $(BUILD)/signoff/presc_probe

# the pin check reads the drawn core
unit: layout
	tclsh tests/all.tcl

# every configuration in signoff/, whole. lo_pll takes every core. The
# power-up runs are the longest of CI, so they start at once beside it, and
# so does lo_cp; their output is kept in build/ and printed whole once every
# run has ended.
MAIN := signoff/lo_pll.toml
SIDE := signoff/lo_pll_powerup.toml signoff/lo_cp.toml
OTHERS := $(filter-out %.limits.toml $(MAIN) $(SIDE),$(wildcard signoff/*.toml))
CORES := $(shell nproc)
signoff: all
	@for config in $(MAIN) $(SIDE); do test -f $$config || { echo "no $$config"; exit 1; }; done
	@test -z "$(OTHERS)" || { echo "configurations not scheduled: $(OTHERS)"; exit 1; }
	@status=0; side=""; \
	$(if $(WITH_UNIT),tclsh tests/all.tcl > $(BUILD)/unit.log 2>&1 & unit=$$!;) \
	for config in $(SIDE); do \
	  signoff run -j 2 $$config > $(BUILD)/signoff_$$(basename $$config .toml).log 2>&1 & side="$$side $$!"; \
	done; \
	signoff run -j $(CORES) $(MAIN) || status=1; \
	$(if $(WITH_UNIT),wait $$unit || status=1; cat $(BUILD)/unit.log;) \
	for job in $$side; do wait $$job || status=1; done; \
	for config in $(SIDE); do cat $(BUILD)/signoff_$$(basename $$config .toml).log; done; \
	exit $$status

# the tcltest cases run beside the sign-off, and their report comes before
# the side configurations' verdicts
test: all
	@$(MAKE) --no-print-directory signoff WITH_UNIT=1

# doc/datasheet.md and its plots from the last whole run in build/signoff;
# name the run, e.g. make datasheet RUN="CI run at commit abc1234".
# matplotlib comes from PyPI into a venv of its own under build/.
VENV := $(BUILD)/venv
RUN ?= signoff run in build/signoff at commit $(shell git rev-parse --short HEAD 2>/dev/null)

$(VENV)/matplotlib.stamp: | $(BUILD)
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib==3.11.2
	touch $@

datasheet: $(VENV)/matplotlib.stamp
	$(VENV)/bin/python scripts/datasheet.py --run "$(RUN)"

netlists: $(NETLISTS)

# drawn pump core, written by Magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
layout: $(BUILD)/lo_cp.gds $(BUILD)/lo_cp_extracted.spice

$(BUILD)/lo_cp.gds: layout/lo_cp.tcl layout/lo_cp_draw.tcl | $(BUILD)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "Magic wrote no GDS for lo_cp"; exit 1; }

# its netlist for simulation, parallel units merged; the kit's models scale
# mismatch by mult, not by the instance's M, so merged devices carry both
$(BUILD)/lo_cp_extracted.spice: layout/lo_cp_extract.tcl layout/lo_cp_draw.tcl $(BUILD)/lo_cp.gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@grep -q '^.subckt lo_cp vdd vss iref up upb dn dnb out dum$$' $@ || { echo "Magic wrote no netlist for lo_cp"; exit 1; }
	sed -i 's/ M=\([0-9][0-9]*\)$$/ M=\1 mult=\1/' $@
	@! grep -q ' M=[0-9]*$$' $@ || { echo "merged devices without mult in $@"; exit 1; }

# xschem leaves to SPICE subcircuits
$(BUILD)/%.spice: xschem/%.sch | $(BUILD) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# divider logic for ngspice d_cosim (Icarus)
$(COSIM): rtl/lo_divider_cosim.sv rtl/lo_divider.sv | $(BUILD)
	iverilog -g2012 -Wall -s lo_divider_cosim -o $@ $^

$(BUILD) $(HOME)/.xschem:
	mkdir -p $@

clean:
	rm -rf $(BUILD)
