PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/sample_hold.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function trim gain wakeup startup cmloop powerdown active noise
DEVICE_BENCHES := vth leakage tgate
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all typical test pytest signoff devices netlists clean

all: typical

# every bench once at the typical corner, then the table of rows
typical: $(VENV)/done
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/typical.$$bench.log 2>&1 \
			|| { tail -20 build/typical.$$bench.log; exit 1; }; \
		grep -E '^row ' build/typical.$$bench.log; \
	done

test: pytest signoff

pytest: $(VENV)/done
	python3 -m pytest -q tests

signoff: $(VENV)/done
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

# device benches of the sizing notes, each at the corner that it is written for
devices: $(VENV)/done
	signoff sim bench/devices/devices.toml vth --corner slow
	signoff sim bench/devices/devices.toml leakage --corner fast
	signoff sim bench/devices/devices.toml tgate --corner slow
	signoff sim bench/devices/devices.toml tgate --corner fast

netlists:
	python3 circuit/make_miller_trim.py

$(VENV)/done:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python3 -m pip install -q pytest numpy
	touch $@

clean:
	rm -rf build
