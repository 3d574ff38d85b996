PYTHON := python3
SIGNOFF := signoff
CONFIG := signoff/aquastep.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp uncomp stab noise power startup loop tran tran_codes model
CELLS := iref lna vga1 vga2 buf
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: setup netlist model tt test lm-sweep cross-corners pins-ideal pin-level design-run plots

# SET-UP
setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# NETLISTS
netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends and ends with .end; restore a plain subcircuit
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/spice -N $*.raw.spice $< >build/spice/$*.xschem.log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/spice/$*.raw.spice >$@
	rm -f build/spice/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# VERILOG-A MODEL
OSDI := build/model/aquastep.osdi

model: $(OSDI)

# openvaf exits with 0 after a warning, so its log is checked and the model is removed on a warning
$(OSDI): model/aquastep.va
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; rm -f $@; exit 1; }
	@if grep -qi 'warning' build/model/openvaf.log; then cat build/model/openvaf.log; rm -f $@; echo "$@: openvaf warned"; exit 1; fi

# Parameter cards of the locked corners: the model bench at each of them, then its cards into model/
.PHONY: model-cards model-cards-check
MODEL_CARDS_RUN := build/signoff/model_cards

model-cards: setup netlist layout model
	$(SIGNOFF) sim $(CONFIG) model --corner $(LOCKED_CORNERS) -j 2 --out $(MODEL_CARDS_RUN)
	$(PYTHON) model/cards.py $(MODEL_CARDS_RUN)/spec/model

# Committed cards against the fresh ones of the last signoff run of the IP, which must exist
model-cards-check:
	$(PYTHON) -m pytest -q tests/release_model_cards.py

# MAIN BENCHES AT THE TYPICAL CORNER
tt: setup netlist layout model
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0
	$(SIGNOFF) sim signoff/vga1.toml stage --corner tt
	$(SIGNOFF) sim signoff/vga2.toml stage --corner tt

# WHAT CI RUNS
test: setup netlist layout model
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config --release"; $(SIGNOFF) run $$config --release || exit 1; done
	@echo "== committed model cards against the release run's fit"
	$(MAKE) --no-print-directory model-cards-check
	@echo "== signoff/pending"; cat signoff/pending

# DESIGN RUNS
CROSSED := benches/cross_corners.toml
CROSSED_POINTS := benches/crossed_points.toml
LOCKED_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_lowrc_hot
comma := ,
CROSSED_CORNERS := $(subst $(eval) ,$(comma),$(strip $(shell sed -n 's/^ *{ name = "\([a-z0-9_]*\)".*/\1/p' $(CROSSED_POINTS))))
CORNERS_ALL := $(LOCKED_CORNERS),$(CROSSED_CORNERS)
JOBS := 4
LM_COARSE := build/signoff/lm_sweep.coarse
LM_FINE := build/signoff/lm_sweep.fine

# Compensation coils: the worst spread of each pair over the locked corners and every crossed point.
# A coarse grid first, then a fine grid about the coarse grid's best pair.
lm-sweep: setup netlist layout
	@test -n "$(CROSSED_CORNERS)" || { echo "no corners read from $(CROSSED)"; exit 1; }
	$(SIGNOFF) sim $(CROSSED) uncomp --corner $(CORNERS_ALL) --samples 0 -j $(JOBS) --out $(LM_COARSE) --at lm1=0.2n,0.4n,0.8n --at lm2=0.2n,0.3n,0.4n,0.5n,0.6n
	$(SIGNOFF) sim $(CROSSED) uncomp --corner $(CORNERS_ALL) --samples 0 -j $(JOBS) --out $(LM_FINE) $$($(PYTHON) tools/sweep_table.py $(LM_COARSE)/spec/values.csv phase_spread_uncompensated --fine-grid)
	$(PYTHON) tools/sweep_table.py $(LM_COARSE)/spec/values.csv $(LM_FINE)/spec/values.csv phase_spread_uncompensated --worst max

# S-parameters at every FET, R and C corner, both ends of temperature and both ends of the supply
cross-corners: setup netlist layout
	@test -n "$(CROSSED_CORNERS)" || { echo "no corners read from $(CROSSED)"; exit 1; }
	$(SIGNOFF) sim $(CROSSED) sp --corner $(CORNERS_ALL) --samples 0 -j $(JOBS)
	$(PYTHON) tools/sweep_table.py build/signoff/cross_corners.sim.sp/spec/values.csv gain_max gain_step phase_spread s11 s22 --corners $(CROSSED)

# Each block's shortest bench at the same corners: the reference's start-up after both ramps, and
# each drawn core's stage bench; a corner whose bench printed nothing is listed as such
.PHONY: cross-blocks

cross-blocks: setup netlist layout
	@test -n "$(CROSSED_CORNERS)" || { echo "no corners read from $(CROSSED_POINTS)"; exit 1; }
	$(SIGNOFF) sim $(CROSSED) startup --corner $(CORNERS_ALL) --samples 0 -j $(JOBS)
	$(PYTHON) tools/sweep_table.py build/signoff/cross_corners.sim.startup/spec/values.csv startup --corners $(CROSSED)
	@failed=0; for core in vga1 vga2; do \
	  $(SIGNOFF) sim benches/cross_corners_stage.toml stage -D core=$$core --corner $(CORNERS_ALL) -j $(JOBS) \
	    --out build/signoff/cross_corners_$$core >build/signoff/cross_corners_$$core.log 2>&1 || failed=1; \
	  $(PYTHON) tools/sweep_table.py --posts build/signoff/cross_corners_$$core/spec/stage \
	    phase_spread_deg step_min_db idd_ma --corners $(CROSSED) || failed=1; \
	done; \
	test $$failed = 0 || { echo "cross-blocks: a stage bench printed no figure at some corner (listed above with its reason)"; exit 1; }

# Pins through 1 kohm against ideal pins at tt
pins-ideal: setup netlist layout
	$(SIGNOFF) sim $(CONFIG) sp --corner tt --samples 0 --at rpin=1k,1m
	$(PYTHON) tools/compare_pins.py build/signoff/aquastep.sim.sp/spec/sp/tt_rpin_1k build/signoff/aquastep.sim.sp/spec/sp/tt_rpin_1m

# Every high pin 20 mV above and 20 mV below the IP's VDD at tt
pin-level: setup netlist layout
	$(SIGNOFF) sim $(CONFIG) sp tran_codes --corner tt --samples 0 --at dvhigh=0.02,-0.02

# Interstage voltages and VGA input capacitance at codes 0 and 31, tt
# on the schematics, because it probes the pin devices by name and extraction renumbers them
design-run: setup netlist
	$(SIGNOFF) sim $(CONFIG) design --corner tt --schematic

# Datasheet plots from the last whole signoff run of the IP, and the core pictures. Every plot and
# table names its run, so RUN must give that run's date and commit, and CROSSED_RUN the date of the
# crossed-corner run: make plots tables RUN="signoff run of ..." CROSSED_RUN="make cross-corners of ..."
need_run = $(if $(RUN),,$(error give RUN, the name of the signoff run in build/signoff))
plots: layout-png
	$(need_run)
	$(PYTHON) tools/plots.py build/signoff/aquastep/spec doc/img "$(RUN)"

# Datasheet tables from the same runs and the crossed-corner run, written between their markers
.PHONY: tables
tables:
	$(need_run)
	$(if $(CROSSED_RUN),,$(error give CROSSED_RUN, the name of the crossed-corner run))
	$(PYTHON) tools/datasheet_tables.py build/signoff/aquastep build/signoff/vga1 build/signoff/vga2 --crossed build/signoff/cross_corners.sim.sp --run "$(RUN)" --crossed-run "$(CROSSED_RUN)" --datasheet doc/datasheet.md

# STAGE BENCHES
.PHONY: tank-match
tank_run = build/signoff/$(1).sim.tank/spec/tank/tt

# Tank node impedance at 2.44 GHz in each stage bench against the chain, at tt
tank-match: setup netlist layout
	$(SIGNOFF) sim signoff/vga1.toml tank --corner tt
	$(SIGNOFF) sim signoff/vga2.toml tank --corner tt
	$(SIGNOFF) sim $(CONFIG) tank --corner tt
	$(PYTHON) benches/tank_match.py --chain $(call tank_run,aquastep) --vga1 $(call tank_run,vga1) --vga2 $(call tank_run,vga2)

# LINEARITY AND TOUCHSTONE
.PHONY: linearity touchstone
STAB_RUN := build/signoff/aquastep.sim.stab/spec/stab/tt

# Input compression point and harmonics at codes 0, 15 and 31, tt, one simulation for each code
linearity: setup netlist layout
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --samples 0 --at code=0,15,31 -j 3

# S-parameters from 0.1 to 10 GHz at tt, one Touchstone file for each code
touchstone: setup netlist layout
	$(SIGNOFF) sim $(CONFIG) stab --corner tt --samples 0
	$(PYTHON) tools/touchstone.py $(STAB_RUN) build/touchstone --corner tt

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/vga1.gds build/layout/vga2.gds

.PHONY: layout layout-png

layout: $(LAYOUTS)

# Magic exits with 0 after an error in the script, and the kit's via helpers skip a box that is too
# small with only a message, so the log and both GDS files are checked
$(LAYOUTS) &: layout/vga.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vga.tcl </dev/null >build/layout/magic.log 2>&1
	@! grep -n -e 'Error' -e 'must be at least' build/layout/magic.log
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "$$gds was not written (build/layout/magic.log)"; exit 1; }; done

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUTS) --out doc/img

# Transconductor against its replica at the locked corners, on each core's signed-off netlist and on
# a copy with every transistor's drawn sa and sb
define mirror_runs
	@for core in vga1 vga2; do \
	  $(SIGNOFF) extract signoff/$$core.toml $$core && \
	  $(PYTHON) tools/stress_netlist.py $$core && \
	  $(SIGNOFF) sim benches/vga_mirror.toml mirror -D core=$$core --corner $(LOCKED_CORNERS) -j 2 --out build/signoff/mirror_$${core}_signed && \
	  $(SIGNOFF) sim benches/vga_stress.toml mirror -D core=$$core --corner $(LOCKED_CORNERS) -j 2 --out build/signoff/mirror_$$core || exit 1; \
	done
endef

# DC current density of every drawn conductor from the chain's operating point at the locked
# corners, in the signed-off and the stressed view
.PHONY: current-density

current-density: setup netlist layout
	$(SIGNOFF) sim $(CONFIG) currents --corner $(LOCKED_CORNERS) --schematic -j 2
	$(mirror_runs)
	$(PYTHON) tools/current_density.py

# Stage bench at tt and the mirror at the locked corners on a copy of each extracted core with every
# transistor's drawn sa and sb, against the signed-off core
.PHONY: stress
stress: setup netlist layout
	$(mirror_runs)
	@for core in vga1 vga2; do \
	  codes=$$([ $$core = vga1 ] && echo 4 || echo 8); \
	  $(SIGNOFF) sim signoff/$$core.toml stage --corner tt --out build/signoff/stress_$${core}_signed && \
	  $(SIGNOFF) sim benches/vga_stress.toml stage -D core=$$core --corner tt --out build/signoff/stress_$$core && \
	  $(PYTHON) tools/compare_stage.py build/signoff/stress_$${core}_signed/spec/stage/tt build/signoff/stress_$$core/spec/stage/tt \
	    --codes $$codes --names signed-off,stress --stage $$core || exit 1; \
	done

# Stage bench on each core extracted with wire resistance against the signed-off core at the locked
# corners, each code's phase against the reference code compared over the band, also with every
# transistor's source and drain contacts shorted; then at tt with the wire resistance of one net at
# a time shorted
.PHONY: rc

rc: setup netlist layout
	@for core in vga1 vga2; do \
	  codes=$$([ $$core = vga1 ] && echo 4 || echo 8); \
	  $(SIGNOFF) sim signoff/$$core.toml stage --corner $(LOCKED_CORNERS) -j 2 --out build/signoff/rc_$${core}_c && \
	  $(SIGNOFF) sim benches/vga_rc.toml stage -D core=$$core --corner $(LOCKED_CORNERS) -j 2 --out build/signoff/rc_$$core && \
	  rm -rf build/rc/$$core && \
	  $(PYTHON) tools/rc_short.py build/signoff/rc_$$core/netlists/$$core.spice build/rc/$$core && \
	  $(SIGNOFF) sim benches/vga_rc_short.toml stage -D core=$$core -D net=contacts --corner $(LOCKED_CORNERS) -j 2 \
	    --out build/signoff/rc_$${core}_contacts >/dev/null || exit 1; \
	  more=""; \
	  for net in $$($(PYTHON) tools/rc_short.py build/signoff/rc_$$core/netlists/$$core.spice build/rc/$$core --list) all; do \
	    $(SIGNOFF) sim benches/vga_rc_short.toml stage -D core=$$core -D net=$$net --corner tt --out build/signoff/rc_$${core}_$$net >/dev/null || exit 1; \
	    more="$$more --more short_$$net=build/signoff/rc_$${core}_$$net/spec/stage/tt"; \
	  done; \
	  $(PYTHON) tools/compare_stage.py build/signoff/rc_$${core}_c/spec/stage build/signoff/rc_$$core/spec/stage \
	    --corners $(LOCKED_CORNERS) --stage $$core --codes $$codes --names c-only,rc --target 0.3 \
	    --more short_contacts=build/signoff/rc_$${core}_contacts/spec/stage/tt $$more && \
	  echo && $(PYTHON) tools/compare_stage.py build/signoff/rc_$${core}_c/spec/stage build/signoff/rc_$${core}_contacts/spec/stage \
	    --corners $(LOCKED_CORNERS) --stage $$core --codes $$codes --names c-only,rc-contacts-shorted --target 0.3 --brief || exit 1; \
	done

# The IP's S-parameters with both cores extracted with wire resistance against the signed-off view,
# at the locked corners, each code's phase against code 31 compared over the band
.PHONY: rc-ip

rc-ip: setup netlist layout
	$(SIGNOFF) sim $(CONFIG) sp --corner $(LOCKED_CORNERS) --samples 0 -j $(JOBS) --out build/signoff/rc_ip_c
	$(SIGNOFF) sim benches/aquastep_rc.toml sp --corner $(LOCKED_CORNERS) --samples 0 -j $(JOBS) --out build/signoff/rc_ip
	$(PYTHON) tools/compare_stage.py build/signoff/rc_ip_c/spec/sp build/signoff/rc_ip/spec/sp \
	  --corners $(LOCKED_CORNERS) --stage aquastep --codes 32 --names c-only,rc --brief
