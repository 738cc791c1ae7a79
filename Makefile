# ----------------------------------------------------------------------------
# Makefile    builds grillquad from source and runs its checks
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
BENCH    ?= loop
CORNER   ?= tt

MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SCHEMATICS = $(wildcard xschem/*.sch)
NETLISTS   = $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
LAYOUTS    = $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all netlists layout packages test sim loop logic model plots layout-plots quadrature tuning crossings clean

all: netlists layout packages

# ------------------------------------------------------------ packages ---

packages: build/packages.stamp

build/packages.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# ------------------------------------------------------------ netlists ---

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(CURDIR)/build/xschem' $<
	@test -s $@

# -------------------------------------------------------------- layout ---

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null
	@test -s $@

# --------------------------------------------------------------- tests ---

test: netlists packages
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------- benches ---

sim: netlists packages
	signoff sim signoff/grillquad.toml $(BENCH) --corner $(CORNER)

# The loop bench runs about 35 minutes, so its log is followed as it runs.
LOOP_OUT = build/signoff/grillquad.sim.loop

loop: netlists packages
	@rm -rf $(LOOP_OUT)
	@signoff sim signoff/grillquad.toml loop --corner tt --out $(LOOP_OUT) > build/loop.log 2>&1 & \
	  pid=$$!; tail --pid=$$pid -n +1 -F $(LOOP_RUN)/command.log 2>/dev/null; \
	  wait $$pid; status=$$?; cat build/loop.log; exit $$status

logic: packages
	signoff sim signoff/grillquad.toml logic --out build/signoff/logic
	signoff sim signoff/grillquad.toml reset --out build/signoff/reset

# The model at tt on the design-value parameters of tests/cases, about
# 25 CPU seconds (bandwidth and margin, step, lock from reset, drift).
MODEL_PARAMS ?= tests/cases/model_params_tt.json

model: packages
	$(PYTHON) -m model.run $(MODEL_PARAMS) build/model

# --------------------------------------------------------------- plots ---

LOOP_RUN = build/signoff/grillquad.sim.loop/spec/loop/tt

plots: doc/lock_settling.png doc/lock_transistor.png

doc/lock_settling.png: $(LOOP_RUN)/closing_step.raw tools/plot_lock.py
	$(PYTHON) tools/plot_lock.py $< $@ "settling run, 0.5 ns step, behavioural oscillator and divider, tt" "v(fb)" "v(vctrl)"

doc/lock_transistor.png: $(LOOP_RUN)/loop.raw tools/plot_lock.py
	$(PYTHON) tools/plot_lock.py $< $@ "whole transistor deck from lock, extracted gain cell and bank, tt"

# The layout plots need the klayout module of $PYTHON_EXE.
PYTHON_EXE ?= python3

layout-plots: $(patsubst layout/%.tcl,doc/%_layout.png,$(wildcard layout/*.tcl))

doc/%_layout.png: build/layout/%.gds tools/plot_layout.py
	$(PYTHON_EXE) tools/plot_layout.py $< $@

# Thirty mismatch samples of the QVCO at each corner, outside CI, about
# 30 CPU minutes a corner.
QUADRATURE_CORNERS = tt ss ff

quadrature: netlists layout packages
	@mkdir -p build/quadrature
	@for corner in $(QUADRATURE_CORNERS); do \
	  echo "quadrature: qvco_mm at $$corner, 30 mismatch samples"; \
	  signoff sim signoff/grillquad.toml qvco_mm --corner $$corner --samples 30 \
	    --out build/quadrature/$$corner > build/quadrature_$$corner.log 2>&1; \
	  echo "quadrature: $$corner ended with exit $$?"; \
	  grep -E '^row quadrature' build/quadrature_$$corner.log; \
	done

# The tuning sweep takes about 40 CPU minutes at tt, so plots leaves it out.
TUNING_RUN = build/signoff/grillquad.sim.tuning/spec/tuning/tt

tuning: netlists packages
	signoff sim signoff/grillquad.toml tuning --corner tt
	$(PYTHON) tools/plot_tuning.py $(TUNING_RUN)/tuning.txt doc/tuning_curves.png

# Crossings run outside CI, each bench once at each corner of crossings.toml.
CROSSING_CORNERS = ss_cold ff_hot_low tt_passives_high tt_passives_low ss_passives_low ff_passives_high
CROSSING_BENCHES = bias pump divider outbuf order
CROSSING_RUNS    = $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench)))

crossings: $(addsuffix /run.log,$(CROSSING_RUNS)) tools/crossing_table.py
	$(PYTHON) tools/crossing_table.py $(CROSSING_RUNS) > doc/crossings.rst

build/crossings/%/run.log: | netlists packages
	@mkdir -p $(@D)
	signoff sim crossings/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
	  --out $(@D)/out -j 1 > $@ 2>&1; echo "exit $$?" >> $@

clean:
	rm -rf build
