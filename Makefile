# devspread build and benches; each area keeps its targets in mk/
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build

.PHONY: all test clean
all:

include $(sort $(wildcard mk/*.mk))

clean:
	rm -rf $(BUILD)
