CONFIG := signoff/lagrailwatch.toml
IVERILOG ?= iverilog
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all rtl layout render demo test check signoff clean

all: rtl layout

rtl: build/rtl/trim_harness.vvp

build/rtl/trim_harness.vvp: benches/trim_harness.sv rtl/lgw_trim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ benches/trim_harness.sv rtl/lgw_trim.sv

layout: build/gds/lgw_core.gds

build/gds/lgw_core.gds: layout/lgw_core.py cells/lgw_core.sp cells/lgw_comparator.sp cells/lgw_divider.sp
	$(PYTHON_EXE) layout/lgw_core.py

render: build/gds/lgw_core.gds
	$(PYTHON_EXE) layout/render.py

demo: rtl
	signoff sim $(CONFIG) system --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
