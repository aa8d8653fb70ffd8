# pocketbridgeamp

PYTHON ?= python3
CORNER ?= tt
RANGE ?= high
CONFIG := signoff/pocketbridgeamp.toml
STAMP := build/.setup
# drawn blocks, each by layout/BLOCK.py, checked in signoff/BLOCK.toml
DRAWN := ccia_core ccia_capnet ccia_chopper
LAYOUT := $(DRAWN:%=build/gds/%.gds)

include sizing/charts.mk
include flow/flow.mk

.PHONY: setup bench test pytest signoff pending clean layout extract coupling layout-picture crossings offset-mc ripple-off \
  model datasheet datasheet-tables

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

# main job: the gain bench of one range (high, mid or low) at one corner
GAIN_BENCH := $(or $(if $(filter high,$(RANGE)),gain_hi),$(if $(filter mid,$(RANGE)),gain_mid),$(if $(filter low,$(RANGE)),gain_lo))

bench: $(STAMP) $(LAYOUT) $(CTRL_SPICE)
	@test -n "$(GAIN_BENCH)" || { echo "RANGE is high, mid or low, not '$(RANGE)'" >&2; exit 1; }
	signoff sim $(CONFIG) $(GAIN_BENCH) --corner $(CORNER)

pytest: $(STAMP) charts-all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each its own run
SIGNOFF_CONFIGS := $(filter-out %.limits.toml %/corners.toml,$(wildcard signoff/*.toml))

signoff: $(patsubst signoff/%.toml,signoff-%,$(SIGNOFF_CONFIGS))

signoff-%: $(STAMP) $(LAYOUT) $(CTRL_SPICE)
	signoff run signoff/$*.toml

# the model fitted at one corner, beside the transistor-level gains (about 4 CPU minutes at tt)
model: $(STAMP) $(LAYOUT) $(CTRL_SPICE)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/sim/model_$(CORNER)
	@cat build/sim/model_$(CORNER)/spec/model/$(CORNER)/command.log

pending:
	@echo "== signoff/pending"; cat signoff/pending

# The tests and the sign-off runs go side by side, and the pending list comes last.
test:
	$(MAKE) --no-print-directory -j3 pytest signoff
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build

# drawn blocks
build/gds/%.gds: layout/%.py layout/draw.py $(STAMP)
	$(PYTHON) layout/$*.py

# the capacitor array takes its unit counts and gate sizes from the schematic's generator
build/gds/ccia_capnet.gds: ip/gen_capnet.py

layout: $(LAYOUT)

extract: $(LAYOUT)
	for block in $(DRAWN); do signoff extract signoff/$$block.toml $$block || exit 1; done

# the input network's coupling table for the docs, from the extractions
coupling: extract
	$(PYTHON) layout/coupling.py --out doc/coupling.md

# pictures of the drawn blocks for the docs, with KLayout's Python
layout-picture: $(LAYOUT)
	for block in $(DRAWN); do $${PYTHON_EXE:-python3} layout/plot.py $$block || exit 1; done

# supply crossings outside CI, ss_cold at the high supply and ff_hot at the low one
CROSSING_BENCHES := ota_op noise_hi gain_hi gain_mid thd_lo thd_mid stability
CROSSING_POINTS := ss_cold:1.98 ff_hot:1.62
SIM_JOBS ?= 2

# Every point runs even after a failure, and the target fails at the end if any did.
crossings: $(STAMP) $(LAYOUT) $(CTRL_SPICE)
	@mkdir -p build/crossings; failed=0; \
	for bench in $(CROSSING_BENCHES); do for point in $(CROSSING_POINTS); do \
	  corner=$${point%:*}; vdd=$${point#*:}; log=build/crossings/$${bench}_$${corner}_vdd$$vdd.txt; \
	  echo "signoff sim $(CONFIG) $$bench --corner $$corner --at vdd=$$vdd"; \
	  signoff sim $(CONFIG) $$bench --corner $$corner --at vdd=$$vdd --out build/crossings/run > $$log 2>&1 || failed=1; \
	  grep -E "^$$bench |^row " $$log; \
	done; done; exit $$failed

# offset over 200 fixed-seed mismatch samples, outside CI (30 to 45 CPU seconds a sample in CI, about two CPU hours)
offset-mc: $(STAMP) $(LAYOUT) $(CTRL_SPICE)
	@mkdir -p build/offset-mc
	signoff sim $(CONFIG) offset --corner tt --samples 200 -j $(SIM_JOBS) --out build/offset-mc/run \
	  > build/offset-mc/offset_tt.txt 2>&1; status=$$?; cat build/offset-mc/offset_tt.txt; exit $$status

# The 30 offset samples with the ripple-reduction loop held at zero (rrl = 0), outside CI. Row
# ripple_rrl is missed with the loop off, as it must be, so the target succeeds once all 30 tones are
# printed, and fails with signoff's status when they are not.
ripple-off: $(STAMP) $(LAYOUT) $(CTRL_SPICE)
	@mkdir -p build/ripple-off
	signoff sim $(CONFIG) offset --corner tt --samples 30 --at rrl_level=0 -j $(SIM_JOBS) --out build/ripple-off/run \
	  > build/ripple-off/offset_tt.txt 2>&1; status=$$?; cat build/ripple-off/offset_tt.txt; \
	grep -q '^row ripple_rrl, .* 30 values from' build/ripple-off/offset_tt.txt || exit $$status

# The datasheet: curve runs at tt (about 9 CPU minutes), then its curves and tables from the last
# sign-off runs of signoff/pocketbridgeamp.toml and of every drawn block's configuration and from
# the samples of make ripple-off, which must have run on the same sources.
CURVES := doc/curves.toml

datasheet: $(STAMP) $(LAYOUT) $(CTRL_SPICE)
	$(PYTHON) -m pocketbridgeamp.datasheet check
	signoff sim $(CURVES) freq_hi --corner tt --out build/datasheet/freq_hi
	signoff sim $(CURVES) freq_lo --corner tt --out build/datasheet/freq_lo
	signoff sim $(CURVES) noise_spectrum --corner tt --out build/datasheet/noise
	signoff sim $(CURVES) thd_sweep --corner tt --at amplitude=2m,5m,9m -j $(SIM_JOBS) --out build/datasheet/thd
	$(PYTHON) -m pocketbridgeamp.datasheet curves
	$(PYTHON) -m pocketbridgeamp.datasheet tables

# the tables alone, from the last sign-off runs and the committed curves
datasheet-tables: $(STAMP)
	$(PYTHON) -m pocketbridgeamp.datasheet tables

