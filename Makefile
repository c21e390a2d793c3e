CONFIG := signoff/lagrailwatch.toml
IVERILOG ?= iverilog
PYTHON ?= python3

.PHONY: all rtl demo test check signoff clean

all: rtl

rtl: build/rtl/trim_harness.vvp

build/rtl/trim_harness.vvp: benches/trim_harness.sv rtl/lgw_trim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ benches/trim_harness.sv rtl/lgw_trim.sv

demo: rtl
	signoff sim $(CONFIG) system --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
