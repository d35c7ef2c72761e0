# oro-spread top-level targets

PYTHON ?= python3
# A virtual environment under build/ holds the Python packages, first on the path of every recipe and
# of the benches that signoff starts, so a system Python that refuses pip serves as well.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup loop loop-full trim temperature-walk test pytest rtl signoff plots clean

all: test

$(VENV)/bin/python3:
	python3 -m venv $(VENV)

setup: $(VENV)/bin/python3
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(MAKE) rtl

rtl:
	$(MAKE) -C rtl

# main job: the closed transistor loop at the typical corner
loop: setup
	signoff sim signoff/oro_spread.toml loop --corner tt

# the whole transistor loop from a phase error at tt and the model fitted beside it, outside CI (about three hours of processor time)
loop-full: setup
	signoff sim benches/full/loop_full.toml loop_full --corner tt

# the whole pump trim in d_cosim and the static phase error after it at one corner, outside CI
# (about a quarter of an hour of processor time), e.g. make trim CORNER=slow
CORNER ?= tt
trim: setup
	signoff sim benches/full/trim.toml trim --corner $(CORNER)

# lock at -40 C with the controller around each corner's plant, then walk to 125 C with the band frozen, outside CI
# (about an hour of processor time for the three corners), e.g. make temperature-walk WALK_CORNERS=slow
WALK_CORNERS ?= tt slow fast
temperature-walk: setup
	$(PYTHON) tests/cocotb/temperature_walk.py $(WALK_CORNERS)

pytest: setup
	$(PYTHON) -m pytest -q tests

# Whole sign-off on every configuration; only SIGNOFF PASS is signed off. Every bench starts at once,
# and each ngspice run waits for one of as many run slots as the machine has processors (NGSPICE_RUNS
# sets another number, benches/run_slots.py). The loop benches, the longest, take the slots first and
# run ngspice at a higher priority than the rest (benches/measure.py), so the short benches fill the gaps.
SIGNOFF_JOBS ?= $(shell echo $$((4 * $$(nproc))))
signoff: setup
	@for config in $(SIGNED); do echo "== signoff run $$config"; signoff run $$config -j $(SIGNOFF_JOBS) || exit 1; done

# pytest runs beside the sign-off, which it would otherwise hold back by a minute or two
test: setup
	@$(MAKE) --no-print-directory -j2 pytest signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

plots:
	$(PYTHON) doc/plots/tuning_curves.py
	$(PYTHON) doc/plots/lock_transient.py build/signoff/loop_full.sim.loop_full/spec/loop_full/tt/loop.txt \
		build/signoff/oro_spread/spec/loop/tt/settling.txt
	$(PYTHON) doc/plots/spread_profile.py build/signoff/oro_spread/spec/logic/tt/tt/cocotb/spread_profile.csv
	$(PYTHON) doc/plots/spread_spectrum.py build/signoff/oro_spread/spec/logic/tt/tt/cocotb/spread_spectrum_on.csv \
		build/signoff/oro_spread/spec/logic/tt/tt/cocotb/spread_spectrum_off.csv

clean:
	rm -rf build
