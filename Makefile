# JONRI integrator slice
PYTHON ?= python3
CONFIG := signoff/jonri.toml
RUNS := build/runs
CORNERS := tt ss ff sf fs
CROSSING_BENCHES := ota_ac ota_noise int_loop cmfb_loop startup comparator state hd2
CROSSING_RUN := build/crossings
CROSSING_JOBS ?= 3
MISMATCH_RUN := build/mismatch
MISMATCH_JOBS := 4
RECORD_RUN := build/records
RECORD_JOBS ?= 6
PHASE_RUN ?= build/phases
PHASE_JOBS ?= 3

.PHONY: all sim test unit kit-rules signoff sweeps devices gnet-table tg comparator currents dac-switching crossings crossings-table mismatch mismatch-table records records-table phases phases-model phases-table plots clean layout layout-png

all: test

# slice at typical: state peak, DAC delay and the bitstream
sim: layout
	signoff sim $(CONFIG) state --corner tt
	$(PYTHON) -m jonri.post --dir build/signoff/jonri.sim.state/spec/state/tt bits

# everything CI checks
test: unit kit-rules signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration runs whole, and no verdict stops the next
signoff: layout
	status=0; \
	for config in $(CONFIG) $(foreach cell,$(DRAWN),signoff/$(cell).toml); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# sizing sweeps, outside sign-off
sweeps: devices gnet-table tg comparator currents

devices:
	for corner in $(CORNERS); do \
	  $(PYTHON) -m jonri.corners sweeps/devices.sp --corner $$corner --run-dir $(RUNS)/devices || exit 1; \
	done

gnet-table:
	for corner in $(CORNERS); do \
	  $(PYTHON) -m jonri.corners sweeps/gnet_table.sp --corner $$corner --run-dir $(RUNS)/gnet || exit 1; \
	done

# supply current of each block, with the OTA as its schematic
currents:
	for corner in tt ff; do \
	  $(PYTHON) -m jonri.corners sweeps/currents.sp --corner $$corner --run-dir $(RUNS)/currents || exit 1; \
	done

tg:
	$(PYTHON) -m jonri.corners sweeps/tg_ron.sp --corner ss --run-dir $(RUNS)/tg

comparator:
	for corner in $(CORNERS); do \
	  $(PYTHON) -m jonri.corners benches/comparator.sp --corner $$corner --run-dir $(RUNS)/comparator || exit 1; \
	done

# DAC shoot-through from refp to refn at each transition, outside CI
dac-switching:
	for corner in $(CORNERS); do \
	  $(PYTHON) -m jonri.corners sweeps/dac_switching.sp --corner $$corner --run-dir $(RUNS)/dac || exit 1; \
	done

# one signoff sim per line of FOLDER/plan (bench, corners, samples) into FOLDER/BENCH, with its
# exit status kept, since signoff sim exits non-zero on any missed row
# $(call run-plan,FOLDER,CONFIG,JOBS)
define run-plan
start=$$(date +%s); \
while read bench corners samples; do \
  mkdir -p $(1)/$$bench; \
  signoff sim $(2) $$bench --corner $$corners --samples $$samples -j $(3) \
    --out $(1)/$$bench/signoff < /dev/null > $(1)/$$bench/sim.log 2>&1; \
  echo $$? > $(1)/$$bench/status; \
done < $(1)/plan; \
echo $$(( $$(date +%s) - start )) > $(1)/wall_s
endef

# crossings of the specification's ranges, outside CI
# signoff sim exits non-zero on any missed row, so its status is kept and the table is still
# written. The table step fails the target when a run gave no figures.
crossings: layout
	mkdir -p $(CROSSING_RUN)
	{ git rev-parse --short HEAD; git status --porcelain -- circuits benches signoff sweeps jonri; } > $(CROSSING_RUN)/commit
	start=$$(date +%s); \
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $$($(PYTHON) -m jonri.crossings corners) \
	  -j $(CROSSING_JOBS) --out $(CROSSING_RUN)/signoff > $(CROSSING_RUN)/sim.log 2>&1; \
	echo $$? > $(CROSSING_RUN)/status; \
	echo $$(( $$(date +%s) - start )) > $(CROSSING_RUN)/wall_s
	$(MAKE) crossings-table

crossings-table:
	$(PYTHON) -m jonri.crossings table --run $(CROSSING_RUN) --jobs $(CROSSING_JOBS) $(CROSSING_BENCHES)

# more mismatch samples than sign-off draws, outside CI
# The OTA is simulated as its extraction, so the layout comes first. As with the crossings, the
# status of each signoff sim is kept and the table step fails the target when a run gave no figures.
mismatch: layout
	rm -rf $(MISMATCH_RUN) && mkdir -p $(MISMATCH_RUN)
	{ git rev-parse --short HEAD; git status --porcelain -- circuits benches layout signoff jonri; } > $(MISMATCH_RUN)/commit
	$(PYTHON) -m jonri.mismatch plan > $(MISMATCH_RUN)/plan
	$(call run-plan,$(MISMATCH_RUN),$(CONFIG),$(MISMATCH_JOBS))
	$(MAKE) mismatch-table

mismatch-table:
	$(PYTHON) -m jonri.mismatch table --run $(MISMATCH_RUN) --jobs $(MISMATCH_JOBS)

# the model's long records, outside CI, with the transistor runs they are compared with
records: layout
	rm -rf $(RECORD_RUN) && mkdir -p $(RECORD_RUN)
	{ git rev-parse --short HEAD; git status --porcelain -- circuits benches layout signoff sweeps jonri; } > $(RECORD_RUN)/commit
	$(PYTHON) -m jonri.records plan > $(RECORD_RUN)/plan
	$(call run-plan,$(RECORD_RUN),sweeps/crossings.toml,$(RECORD_JOBS))
	$(MAKE) records-table

records-table:
	$(PYTHON) -m jonri.records table --run $(RECORD_RUN)

# the state bench over input phases at the bcs cold crossings, and the model over 360 phases, outside CI
# As with the crossings, the status of signoff sim is kept, and the table step fails the target when
# a run gave no figure.
phases: layout
	rm -rf $(PHASE_RUN) && mkdir -p $(PHASE_RUN)
	{ git rev-parse --short HEAD; git status --porcelain -- circuits benches layout signoff sweeps jonri; } > $(PHASE_RUN)/commit
	start=$$(date +%s); \
	signoff sim sweeps/phases.toml state --corner $$($(PYTHON) -m jonri.phases corners) \
	  -j $(PHASE_JOBS) --out $(PHASE_RUN)/signoff > $(PHASE_RUN)/sim.log 2>&1; \
	echo $$? > $(PHASE_RUN)/status; \
	echo $$(( $$(date +%s) - start )) > $(PHASE_RUN)/wall_s
	$(MAKE) phases-model
	$(MAKE) phases-table

# numpy would spread its small matrix products over every core, so it gets one thread like ngspice
phases-model:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m jonri.phases model --run $(PHASE_RUN)

phases-table:
	$(PYTHON) -m jonri.phases table --run $(PHASE_RUN) --jobs $(PHASE_JOBS)

# datasheet plots in doc/, from their own runs of the extracted OTA and its schematic
plots: layout
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

# two kit rules on the GDS that signoff extract writes, for every drawn cell
# The old extraction is removed first, so that a stale GDS is never measured.
kit-rules: layout
	for cell in $(DRAWN); do \
	  rm -rf build/signoff/$$cell.extract.$$cell && \
	  signoff extract signoff/$$cell.toml $$cell && \
	  $(PYTHON_EXE) -m jonri.kit_rules build/signoff/$$cell.extract.$$cell/cells/$$cell/flat.gds || exit 1; \
	done

# the drawn cells (Magic, batch), each in its own folder, then its GDS into build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
DRAWN := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(addprefix layout-,$(DRAWN))

layout-%: layout/%.tcl
	rm -rf build/layout/$* build/layout/$*.gds && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null > magic.log 2>&1; \
	  status=$$?; grep -E '^$*:|rror' magic.log; test $$status -eq 0 && test -f $*_magic.gds
	$(PYTHON_EXE) layout/extblock.py build/layout/$*/$*_magic.gds build/layout/$*.gds

# a picture of each drawn cell, doc/CELL_layout.png
layout-png: layout
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) doc/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done
