CONFIG := signoff/lagrailwatch.toml
IVERILOG ?= iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all rtl venv layout bias render crossings records qcrit-curve oxide demo flow trimbench test check signoff clean

all: rtl layout bias

rtl: build/rtl/trim_harness.vvp

build/rtl/trim_harness.vvp: benches/trim_harness.sv rtl/lgw_trim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ benches/trim_harness.sv rtl/lgw_trim.sv

venv: $(VENV)/installed

# the environment is built from pinned packages, so a new clone needs nothing but python3
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

layout: build/gds/lgw_core.gds build/gds/lgw_ovcore.gds

# one run of the script draws both cores and writes each one's LEF beside its GDS from the same shapes
build/gds/lgw_core.gds build/gds/lgw_ovcore.gds &: layout/lgw_core.py | venv
	$(PYTHON) layout/lgw_core.py

# The core's configuration simulates lgw_bias from this copy, in which every kit device is a
# subcircuit call, because signoff types out only the cells of a configuration's library.
bias: build/netlists/lgw_bias.spice

build/netlists/lgw_bias.spice: cells/lgw_bias.sp
	mkdir -p build/netlists
	sed -E 's/^([MRC][^ ]* .*sky130_fd_pr__)/X\1/' $< > $@

render: build/gds/lgw_core.gds build/gds/lgw_ovcore.gds
	$(PYTHON) layout/render.py lgw_core
	$(PYTHON) layout/render.py lgw_ovcore

# a record outside CI, written to doc/crossings.rst
crossings: rtl layout
	python3 crossings/run.py

# records through the model, with parameters from the model bench at three corners, outside CI
records: layout
	$(PYTHON) -m lagrailwatch.records

# the Qcrit sweep of the 6T cell's schematic, one corner after another, and its plot
qcrit-curve: venv
	set -e; for corner in tt ss_cold ff_hot; do \
	  signoff sim plots/qcrit_curve.toml qcrit_curve --corner $$corner --out build/plots/qcrit/$$corner; \
	done
	$(PYTHON) plots/qcrit_curve.py

# the oxide-degradation margin of the 6T cell's schematic at three sign-off corners and fs at 85 C
oxide: venv
	set -e; for corner in tt ss_cold ff_hot fs_hot; do \
	  signoff sim plots/qcrit_oxide.toml qcrit_oxide --corner $$corner --out build/plots/oxide/$$corner; \
	done
	$(PYTHON) plots/qcrit_oxide.py

demo: rtl layout venv
	signoff sim $(CONFIG) system --corner tt -j 2 --out build/demo
	$(PYTHON) plots/demo.py

flow:
	python3 flow/run.py

trimbench:
	mkdir -p build/trimbench
	SIGNOFF_DIR=build/trimbench python3 benches/trimbench.py --check

test: rtl venv
	$(PYTHON) -m pytest -q tests

signoff: rtl layout bias
	signoff run signoff/lgw_core.toml
	signoff run signoff/lgw_ovcore.toml
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
