PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

.PHONY: gmid
gmid: build/gmid/sg13_hv_nmos_tt_27C.csv

build/gmid/sg13_hv_nmos_tt_27C.csv: python/guillo/gmid.py
	$(PYTHON) -m guillo.gmid build --folder build/gmid

.PHONY: rtl
rtl: build/rtl/guillo_seq.vvp

build/rtl/guillo_seq.vvp: rtl/guillo_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<
