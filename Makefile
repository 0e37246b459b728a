# ============================================================================
# Makefile    Cuplin benches, tests and sign-off
# ============================================================================

CONFIG  := signoff/cuplin.toml
DRAWN   := signoff/vco.toml
CORNER  ?= tt
SIGNOFF ?= signoff
PYTHON  ?= python3

BLOCKS  := bias pfd cp lf vco vco_tuning buf presc div clkgen dly scsw ota vcwin duty

.PHONY: loop loop-full linear model noise logic flow crossings layout layout-plot extract requirements test unit signoff \
        benches lock datasheet \
        $(addprefix bench-,$(BLOCKS))

# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
loop: requirements extract
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# The whole transistor run beside the settling run, 3 us from the same start
loop-full: requirements extract
	$(SIGNOFF) sim $(CONFIG) loop_full --corner $(CORNER) --out build/runs/loop_full_$(CORNER)
	$(PYTHON) scripts/plot_lock.py build/runs/loop_full_$(CORNER)/spec/loop_full/$(CORNER)/full_compare.csv \
	    doc/lock_transient_$(CORNER).png --title "Lock transient, $(CORNER), extracted oscillator"

linear: requirements extract
	$(PYTHON) scripts/linear_check.py --corner $(CORNER)

# ----------------------------------------------------------------------------
# Model and logic
# ----------------------------------------------------------------------------
model: logic extract
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# Jitter budget at the typical corner, with its phase-noise plot
noise: requirements extract
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --out build/runs/noise
	$(PYTHON) scripts/plot_noise.py build/runs/noise/spec/noise/tt/phase_noise.csv doc/phase_noise.png

logic:
	$(SIGNOFF) sim $(CONFIG) logic

flow:
	$(SIGNOFF) sim $(CONFIG) flow --out build/runs/flow

# ----------------------------------------------------------------------------
# Range crossings, outside CI
# ----------------------------------------------------------------------------
crossings: extract
	scripts/crossings.sh

# ----------------------------------------------------------------------------
# Oscillator layout
# ----------------------------------------------------------------------------
layout:
	$(PYTHON) layout/vco.py

layout-plot: layout
	$(PYTHON) scripts/plot_layout.py build/layout/vco.gds doc/vco_layout.png

# Magic's extraction, then its parallel fingers merged: the netlist that every
# bench simulates (Design failures, note 9.5)
extract: layout
	$(SIGNOFF) extract $(DRAWN) vco -D merged=
	$(PYTHON) scripts/merge_parallel.py build/extracted/vco.spice build/extracted/vco_merged.spice

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
$(addprefix bench-,$(BLOCKS)): bench-%: extract
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

benches: $(addprefix bench-,$(BLOCKS))

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

unit: requirements
	$(PYTHON) -m pytest -q tests

signoff: extract
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(DRAWN)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# ----------------------------------------------------------------------------
# Datasheet from a finished sign-off run
# ----------------------------------------------------------------------------
RUN     ?= build/signoff/cuplin
VCO_RUN ?= $(dir $(patsubst %/,%,$(RUN)))vco

datasheet: requirements
	$(PYTHON) scripts/plot_tuning.py $(RUN) doc/tuning_curves.png
	$(PYTHON) scripts/datasheet.py $(RUN) doc/datasheet.rst --vco-run $(VCO_RUN) $(if $(COMMIT),--commit $(COMMIT))

# The drawn oscillator's run is short and goes beside the loop's.
test: unit extract
	@status=0; \
	$(SIGNOFF) run $(DRAWN) > build/signoff-vco.log 2>&1 & drawn=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	wait $$drawn || status=$$?; \
	cat build/signoff-vco.log; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status
