# swaref make targets; run from the project root
PYTHON ?= python3
CONFIG := signoff/swaref.toml
BENCH ?= vref
CORNER ?= tt
TEMP ?=
JOBS ?= 4

# Short process names map to the sign-off corner of that process
corner_name = $(or $(filter $(CORNER),tt ss_cold ff_hot sf_hot fs_cold),$(patsubst ss,ss_cold,$(patsubst ff,ff_hot,$(patsubst sf,sf_hot,$(patsubst fs,fs_cold,$(CORNER))))))

.PHONY: all tables size sim signoff test deps trim-table crossings dips layout model mc-trim datasheet views clean

all: test signoff

deps:
	@$(PYTHON) -c "import numpy, pytest, gdstk, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy "pytest==9.2.0" "gdstk==1.0.2" "matplotlib==3.10.8"

tables:
	$(PYTHON) -m swaref.tables

size:
	$(PYTHON) -m swaref.size

sim: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(corner_name) --samples 0 $(if $(TEMP),--at temp=$(TEMP))

signoff: layout model
	signoff run signoff/swaref_core.toml
	signoff run signoff/swaref_buffer.toml
	signoff run signoff/swaref_ip.toml
	signoff run $(CONFIG)

test: deps
	$(PYTHON) -m pytest -q

trim-table:
	$(PYTHON) -m swaref.trim --table

# The corners that the specification's ranges allow beyond the five sign-off corners
CROSSINGS := ss_cold:vdd=1.95 ff_hot:vdd=1.4 sf_hot:temp=0 fs_cold:temp=70
CROSSING_BENCHES := vref loop startup line power

crossings: layout
	@for point in $(CROSSINGS); do \
	  corner=$${point%%:*}; at=$${point#*:}; \
	  echo "== $$corner at $$at"; \
	  signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner $$corner --at $$at --samples 0 --out build/signoff/crossings || exit 1; \
	done

# The four dip decks on the 0.1 V grid at every corner and temperature,
# three runs at a time
DIP_BENCHES := dip_edges dip_100us dip_1ms dip_10ms
DIP_CORNERS := tt ss_cold ff_hot sf_hot fs_cold
# DIP_FLAGS=--schematic runs them on the block netlists instead of the drawn core
DIP_FLAGS ?=

dips: layout
	@for corner in $(DIP_CORNERS); do \
	  echo "== $$corner"; \
	  signoff sim $(CONFIG) $(DIP_BENCHES) --corner $$corner --at temp=0,27,70 --at grid=0.1 --samples 0 -j 3 $(DIP_FLAGS) --out build/signoff/dips/$$corner || exit 1; \
	done

layout: deps
	$(PYTHON) layout/swaref_core.py build/gds/swaref_core.gds
	$(PYTHON) layout/swaref_buffer.py build/gds/swaref_buffer.gds
	$(PYTHON) layout/swaref.py build/gds/swaref.gds

# GDS, LEF, blackbox and LVS netlist of the drawn swaref
views: layout
	$(PYTHON) layout/views.py build/views

model: build/model/swaref.osdi

build/model/swaref.osdi: model/swaref.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# 200 mismatch samples, each trimmed by its own code on the model; the
# samples' table is left in the run folder
mc-trim: layout model
	signoff sim $(CONFIG) trim_population --corner tt --samples 0 --out build/signoff/mc-trim
	@echo "samples: build/signoff/mc-trim/spec/trim_population/tt/population.csv"

# The datasheet reads sign-off's values, so sign-off runs first where they are missing
datasheet: layout model
	@test -f build/signoff/swaref_core/spec/values.csv || signoff run signoff/swaref_core.toml -j $(JOBS)
	@test -f build/signoff/swaref/spec/values.csv || signoff run $(CONFIG) -j $(JOBS)
	$(PYTHON) -m swaref.datasheet --jobs $(JOBS)

clean:
	rm -rf build
