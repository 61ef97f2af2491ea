PYTHON ?= python3
VIN ?= 1.0
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)/python

.PHONY: all gmid rtl conv test pytest signoff
all: gmid rtl

# GM/ID TABLES
gmid: build/gmid/sg13_hv_nmos_tt_27C.csv

build/gmid/sg13_hv_nmos_tt_27C.csv: python/guillo/gmid.py
	$(PYTHON) -m guillo.gmid build --folder build/gmid

# SEQUENCER
rtl: build/rtl/guillo_seq.vvp

build/rtl/guillo_seq.vvp: rtl/guillo_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ONE CONVERSION at the typical corner
conv: rtl
	@mkdir -p build/conv
	sed 's/^\.param vinv=.*/.param vinv=$(VIN)/' benches/conv.sp > build/conv/conv.sp
	printf 'include = "signoff/guillo.toml"\n\n[[bench]]\nname = "conv"\ndeck = "build/conv/conv.sp"\n' > build/conv/conv.toml
	signoff sim build/conv/conv.toml conv --corner tt --out build/conv/run

# TESTS
pytest:
	$(PYTHON) -m unittest discover -s python/tests -t python -v

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all
	@status=0; \
	$(PYTHON) -m unittest discover -s python/tests -t python -v || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending || status=1; \
	exit $$status
