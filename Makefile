# JONRI integrator slice
PYTHON ?= python3
CONFIG := signoff/jonri.toml
RUNS := build/runs
CORNERS := tt ss ff sf fs

.PHONY: all sim test unit signoff sweeps devices gnet-table tg comparator clean

all: test

# slice at typical: state peak, DAC delay and the bitstream
sim:
	signoff sim $(CONFIG) state --corner tt
	$(PYTHON) -m jonri.post --dir build/signoff/jonri.sim.state/spec/state/tt bits

# everything CI checks
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# sizing sweeps, outside sign-off
sweeps: devices gnet-table tg comparator

devices:
	for corner in $(CORNERS); do \
	  $(PYTHON) -m jonri.corners sweeps/devices.sp --corner $$corner --run-dir $(RUNS)/devices || exit 1; \
	done

gnet-table:
	for corner in $(CORNERS); do \
	  $(PYTHON) -m jonri.corners sweeps/gnet_table.sp --corner $$corner --run-dir $(RUNS)/gnet || exit 1; \
	done

tg:
	$(PYTHON) -m jonri.corners sweeps/tg_ron.sp --corner ss --run-dir $(RUNS)/tg

comparator:
	for corner in $(CORNERS); do \
	  $(PYTHON) -m jonri.corners benches/comparator.sp --corner $$corner --run-dir $(RUNS)/comparator || exit 1; \
	done

clean:
	rm -rf build
