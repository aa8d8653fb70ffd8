# gm/ID charts, switch tables and the sizing call

CHART_DIR := build/charts
SIZING_TOOL := $(PYTHON) -m pocketbridgeamp.gmid
GMID_DEPENDS := pocketbridgeamp/gmid.py signoff/corners.toml
CHART_JOBS ?= 2

CHART_CORNERS := $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' signoff/corners.toml)
CHART_PAIRS := $(shell awk '$$1 !~ /^\#/ && NF >= 2 {print $$1 ":" $$2}' sizing/chart_set.txt)
CHART_DEVICES := $(sort $(foreach pair,$(CHART_PAIRS),$(firstword $(subst :, ,$(pair)))))
chart_lengths = $(foreach pair,$(filter $(1):%,$(CHART_PAIRS)),$(lastword $(subst :, ,$(pair))))
chart_tables = $(foreach length,$(call chart_lengths,$(1)),$(CHART_DIR)/$(1)_L$(length)_$(2).csv)
CHART_TABLES := $(foreach device,$(CHART_DEVICES),$(foreach corner,$(CHART_CORNERS),$(call chart_tables,$(device),$(corner))))

# one deck per device and corner
# Every length of a device shares one ngspice run, because loading the kit's models costs
# more than the sweeps themselves.
define chart_group
$(call chart_tables,$(1),$(2)) &: $(GMID_DEPENDS)
	$(SIZING_TOOL) charts --device $(1) --lengths $(call chart_lengths,$(1)) --corner $(2)
endef
$(foreach device,$(CHART_DEVICES),$(foreach corner,$(CHART_CORNERS),$(eval $(call chart_group,$(device),$(corner)))))

# a table outside sizing/chart_set.txt
$(CHART_DIR)/%.csv: $(GMID_DEPENDS)
	$(SIZING_TOOL) charts --table $@

.PHONY: charts charts-all chart-tables size

charts:
	@test -n "$(DEV)" -a -n "$(L)" || { echo "usage: make charts DEV=nfet_01v8 L=0.5 [CORNER=tt]" >&2; exit 2; }
	@$(MAKE) --no-print-directory $(CHART_DIR)/$(DEV)_L$(L)_$(CORNER).csv

# The sub-make caps the number of ngspice runs at CHART_JOBS whatever -j the caller gave.
charts-all:
	@$(MAKE) --no-print-directory -j$(CHART_JOBS) chart-tables

chart-tables: $(CHART_TABLES)

size:
	@$(SIZING_TOOL) size --corner $(CORNER) $(if $(DEV),--device $(DEV)) $(if $(SWITCH),--switch $(SWITCH)) \
		$(if $(L),--length $(L)) $(if $(GM),--gm $(GM)) $(if $(ID),--id $(ID)) $(if $(GMID),--gmid $(GMID)) \
		$(if $(RON),--ron $(RON)) $(if $(VCH),--vch $(VCH)) $(if $(RATIO),--ratio $(RATIO))
