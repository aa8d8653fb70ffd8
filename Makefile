# pocketbridgeamp

PYTHON ?= python3
CORNER ?= tt
RANGE ?= high

include sizing/charts.mk
