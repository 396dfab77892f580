# CORNER: a corner of the limits, or a bare process at 1.8 V and 27 C unless VDD and TEMP are given
CORNER ?= tt
VDD ?=
TEMP ?=
# VARIANT: a or empty for class A, ab for the class-AB variant (make sim, make model and
# make baseline)
VARIANT ?=
GAIN ?= 2
VSTEP ?= 0.25
SIM_BENCHES = ac loop slew step

VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

# make sim's, make model's and make baseline's variables, checked as make reads this file, before
# anything is built or simulated: a bad one stops make with one line and status 2
# (shrike/make_args.py, on the standard library alone)
ARGS_CHECK = $(shell python3 -m shrike.make_args $(1) 'VARIANT=$(VARIANT)' 'CORNER=$(CORNER)' \
	'VDD=$(VDD)' 'TEMP=$(TEMP)' 'GAIN=$(GAIN)' 'VSTEP=$(VSTEP)' 2>&1)
$(foreach goal,$(filter sim model baseline,$(MAKECMDGOALS)),\
	$(eval ARGS_$(goal) := $(call ARGS_CHECK,$(goal)))\
	$(if $(filter-out ok,$(ARGS_$(goal))),$(error $(ARGS_$(goal)))))

.PHONY: sim test pytest signoff gds layout antenna layout-png baseline model grid plots ab-benches ab-load cl-load clean

# The Python environment: the packages that the project imports, from PyPI.
$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --no-cache-dir --quiet --upgrade pip
	$(VENV)/bin/python3 -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

sim: $(VENV)/.ready gds
	python3 -m shrike.sim --variant '$(VARIANT)' --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP)) $(SIM_BENCHES)

pytest: $(VENV)/.ready
	python3 -m pytest -q tests

# every configuration in signoff/, but the limits that they include, side by side, each into its
# own log, then every log in order; sets status in the recipe
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
RUN_CONFIGS = status=0; mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done

signoff: $(VENV)/.ready layout
	$(RUN_CONFIGS); exit $$status

# the test command: pytest, the drawn cells, their antenna check, the whole sign-off of each
# configuration, then what is still open
test: pytest layout antenna
	$(RUN_CONFIGS); echo "--- signoff/pending: open items ---"; cat signoff/pending; exit $$status

# each drawn leaf's GDS from its script, each core assembled with the reference into its macro
# (shrike_core into shrike_amp, shrike_core_ab into shrike_amp_ab), and the LEF abstracts; make
# layout adds Magic's extraction and netgen's match, each cell in its own configuration
LEAVES := $(filter-out draw shrike_amp shrike_amp_ab,$(patsubst layout/%.py,%,$(wildcard layout/*.py)))
MACROS := $(patsubst shrike_core%,shrike_amp%,$(filter shrike_core%,$(LEAVES)))
DRAWN := $(LEAVES) $(MACROS)
ABSTRACTS := $(MACROS) shrike_fb

gds: | $(VENV)/.ready
	for cell in $(LEAVES); do python3 layout/$$cell.py build/gds/$$cell.gds || exit 1; done
	for cell in $(MACROS); do python3 layout/$$cell.py build/gds/$$cell.gds || exit 1; done
	for cell in $(ABSTRACTS); do python3 -m shrike.lef build/gds/$$cell.gds build/lef/$$cell.lef || exit 1; done

layout: gds
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# Magic's antenna rules on every drawn cell and the macros
antenna: gds
	python3 -m shrike.antenna $(foreach cell,$(DRAWN),build/gds/$(cell).gds)

# the layouts' pictures in doc/, from the same scripts
layout-png: gds
	for cell in $(DRAWN); do python3 layout/$$cell.py build/gds/$$cell.gds --png doc/$${cell}_layout.png || exit 1; done

# the model's settled output, error and settling time, fitted at that corner first from the
# blocks of the macro that VARIANT names
model: $(VENV)/.ready gds
	python3 -m shrike.model predict --variant '$(VARIANT)' --gain $(GAIN) --vstep $(VSTEP) --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

# phase margin of the product and of a copy with a fixed-gate nulling device
baseline: $(VENV)/.ready gds
	python3 -m shrike.baseline -j 2 --variant '$(VARIANT)'

# loop and step over 40 points of process, passives, supply and temperature
grid: $(VENV)/.ready gds
	python3 -m shrike.grid -j 2

# the datasheet's plots; pm_corners.png needs make baseline first
plots: $(VENV)/.ready gds
	python3 -m doc.plots -j 2

# the class-AB variant's copies of the class-A benches (benches/ab/make_ab.py)
ab-benches:
	python3 benches/ab/make_ab.py

# the datasheet's figures of both macros into resistive loads: doc/ab_load.rst, doc/thd_load.png
ab-load: $(VENV)/.ready gds
	python3 -m doc.ab_load -j 2

# the datasheet's figures of both macros against load capacitance: doc/cl_load.rst, doc/cl_load.png
cl-load: $(VENV)/.ready gds
	python3 -m doc.cl_load -j 3

clean:
	rm -rf build
