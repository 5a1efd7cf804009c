# ostinato-sense: build, tests and sign-off

PYTHON ?= .venv/bin/python
SAR = build/sar

.PHONY: all setup sar sizing charts apply-sizing test check signoff calibrate rules clean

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

$(SAR)/sar_cal_gates.spice: rtl/sar_cal.sv rtl/synth.tcl rtl/gates_to_spice.py rtl/build_sar.sh | .venv/bin/python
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

# latch-up tie distance and wide-line spacing of the drawn core
rules: setup build/gds/core.gds
	$(PYTHON) layout/rules.py build/gds/core.gds

clean:
	rm -rf build
