CONFIG := signoff/lagrailwatch.toml
IVERILOG ?= iverilog
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all rtl venv demo test check signoff clean

all: rtl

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

demo: rtl
	signoff sim $(CONFIG) system --corner tt

test: rtl venv
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
