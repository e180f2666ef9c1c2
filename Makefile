PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
GDS := build/layout/amplifier.gds
VENV := build/venv
CONFIG := signoff/sample_hold.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function trim gain wakeup startup cmloop powerdown active noise
DEVICE_BENCHES := vth leakage tgate
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT

.PHONY: all typical test pytest layout rules picture signoff devices netlists clean

all: typical

# every bench once at the typical corner, then the table of rows
typical: $(VENV)/done $(GDS)
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/typical.$$bench.log 2>&1 \
			|| { tail -20 build/typical.$$bench.log; exit 1; }; \
		grep -E '^row ' build/typical.$$bench.log; \
	done

test: pytest rules signoff

pytest: $(VENV)/done
	python3 -m pytest -q tests

signoff: $(VENV)/done $(GDS)
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

# device benches of the sizing notes, each at the corner that it is written for
devices: $(VENV)/done
	signoff sim bench/devices/devices.toml vth --corner slow
	signoff sim bench/devices/devices.toml leakage --corner fast
	signoff sim bench/devices/devices.toml tgate --corner slow
	signoff sim bench/devices/devices.toml tgate --corner fast

# the drawn amplifier core, its own rule checks and its picture
layout: $(GDS)

$(GDS): layout/amplifier.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/amplifier.py $@

rules: $(VENV)/done $(GDS)
	$(PYTHON_EXE) layout/rules.py $(GDS)
	signoff extract signoff/amplifier.toml amplifier
	python3 layout/wiring.py build/extracted/amplifier.spice

picture: $(GDS)
	$(PYTHON_EXE) layout/picture.py $(GDS) doc/amplifier_layout.png

netlists:
	python3 circuit/make_miller_trim.py

$(VENV)/done:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python3 -m pip install -q pytest numpy
	touch $@

clean:
	rm -rf build
