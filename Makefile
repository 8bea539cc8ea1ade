SHELL := /bin/bash
# leotimingfrontend: benches, measurement tests and sign-off

CORNER ?= tt
BENCH ?= channel
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
# KLayout's Python, with the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
DRAWN := discriminator trim_dac

.PHONY: channel bench unit test signoff pending crossings release-noise layout ties plots curves cosim logic flow clean

# the main job: one 10 ke- hit through the whole channel
channel:
	@mkdir -p build
	set -o pipefail; signoff sim signoff/channel.toml channel --corner $(CORNER) | tee build/channel.log
	@grep -q 'toa_ns=' build/channel.log || { echo "the channel bench gave no ToA"; exit 1; }

bench:
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# SIGNOFF FAIL and ERROR exit non-zero; OPEN exits 0 with every failure on the pending list
signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# the drawn core, built from the script; GDS stays under build/
layout:
	$(KLAYOUT_PYTHON) layout/draw_core.py --out build/gds $(DRAWN)

# latch-up reach (LU.b) from every part of N+ active, which signoff's DRC checks per shape only
ties: layout
	$(KLAYOUT_PYTHON) -m measure.tie_reach $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN)))

# pictures of the drawn blocks for doc/
plots: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py --out doc $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN)))

# datasheet curves from the tot bench at the three corners (outside CI)
curves: layout cosim
	$(PYTHON) -m measure.curves --out doc --runs build/curves

# the test-mode logic as an Icarus image, which the testmode bench runs through d_cosim
cosim: build/rtl/testmode_cosim.vvp

build/rtl/testmode_cosim.vvp: rtl/test_mode.sv benches/testmode_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s testmode_cosim -o $@ $^

test: unit pending layout ties cosim signoff

# outside CI: the shortest bench of each block at the crossings of the ranges, into doc/crossings.md
crossings:
	$(PYTHON) benches/crossings.py

# outside CI: eight trains of twelve noisy 2 ke- hits at the corners and two crossings, into doc/release_noise.md
release-noise: layout
	$(PYTHON) benches/release_noise.py

# test-mode logic: Icarus bench with the channel model, and the stock OpenROAD flow on two cores
logic:
	$(PYTHON) -m measure.logic

flow:
	$(PYTHON) -m flow.run

clean:
	rm -rf build
