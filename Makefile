# pocketbridgeamp

PYTHON ?= python3
CORNER ?= tt
RANGE ?= high
CONFIG := signoff/pocketbridgeamp.toml
STAMP := build/.setup

include sizing/charts.mk

.PHONY: setup bench test pytest signoff pending clean

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

# main job: the gain bench of one range at one corner
bench: $(STAMP)
	signoff sim $(CONFIG) gain_$(if $(filter low,$(RANGE)),lo,hi) --corner $(CORNER)

pytest: $(STAMP) charts-all
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/corners.toml) continue;; esac; \
	  signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
