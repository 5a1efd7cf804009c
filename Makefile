# ostinato-sense: build, tests and sign-off

PYTHON ?= .venv/bin/python
SAR = build/sar

.PHONY: all setup sar sizing charts apply-sizing test check signoff calibrate layout layout-png clean

all: sar

setup: .venv/bin/python

.venv/bin/python: requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# SAR logic: d_cosim library and gate netlist
sar: $(SAR)/sar_cosim.so $(SAR)/sar_cal_gates.spice

$(SAR)/sar_cosim.so: rtl/sar_cal.sv rtl/sar_cosim.sv $(wildcard rtl/sim/*.sv) rtl/build_sar.sh
	sh rtl/build_sar.sh cosim

$(SAR)/sar_cal_gates.spice: rtl/sar_cal.sv rtl/synth.tcl rtl/gates_to_spice.py rtl/build_sar.sh
	PYTHON=$(PYTHON) sh rtl/build_sar.sh gates

# sizing by inversion level
sizing: setup
	$(PYTHON) -m sizing.sweep
	$(PYTHON) -m sizing.tables

charts: setup
	$(PYTHON) -m sizing.charts

apply-sizing: setup
	$(PYTHON) -m sizing.apply

resnet:
	$(PYTHON) circuits/resnet.py

# layout of the amplifier core, drawn from the kit's PCells (runs with HOME empty or unset)
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

layout:
	$(KLAYOUT) layout/core.py

# the committed picture doc/core_layout.png
layout-png: layout
	$(KLAYOUT) layout/plot.py

# tests and sign-off
test: setup all
	$(PYTHON) -m pytest -q tests

# unit tests, then the whole sign-off run
check: test signoff

# the open items are printed after the verdict
signoff: all
	status=0; signoff run signoff/sense.toml || status=$$?; \
	echo; echo "Pending (signoff/pending):"; \
	grep -vE '^[[:space:]]*(#|$$)' signoff/pending || true; \
	exit $$status

calibrate: setup all
	signoff sim signoff/sense.toml calibrate --corner tt

clean:
	rm -rf build
