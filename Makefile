# sucrect: build, tests, sign-off and the longer sweeps
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 4
export TMPDIR ?= /tmp

.PHONY: all test burst signoff pending sweep-stages layout layout-png clean crossings feed-table

all: build/test_sequencer.sp build/test_sequencer.vvp layout

include mk/sequencer.mk

# drawn rectifier: the kit's PCells need KLayout's path to the kit
layout:
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rectifier.py

# picture of the drawn rectifier for the documentation
layout-png: layout
	klayout -zz -r layout/snapshot.py -rd gds=build/layout/rectifier.gds -rd png=doc/rectifier_layout.png

# tests of the project's own scripts and logic
test: all test-rtl test-gates
	$(PYTHON) -m pytest -q tests

# main job: whole macro, -10 dBm burst, tt
burst: all
	$(SIGNOFF) sim signoff/sucrect.toml burst --corner tt

signoff: all
	$(SIGNOFF) run signoff/sucrect.toml

pending:
	@cat signoff/pending

# stage-count sweep of the rectifier (about 40 minutes on 4 cores at 40 points a cycle; twice that
# at the 80 points it now uses, an estimate)
sweep-stages:
	$(PYTHON) scripts/sweep_stages.py --stages 2-10 --jobs $(JOBS)

# each block's shortest bench at five cases beyond the signed corners, outside CI;
# BLOCKS=clamp (or CASES=ff_0c) reruns a part and keeps the other lines of doc/crossings.csv
crossings: build/test_sequencer.sp
	$(PYTHON) scripts/crossings.py $(if $(BLOCKS),--blocks "$(BLOCKS)") $(if $(CASES),--cases "$(CASES)")

# the extracted rectifier's -18 dBm output against held store voltage at each signed corner, for
# clamp_m18 (about 10 minutes on 3 cores); rerun after a change to the rectifier, its layout or the board
feed-table: layout
	$(PYTHON) scripts/feed_table.py

clean:
	rm -rf build
