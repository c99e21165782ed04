# qmod: build, demonstration and checks. Tools: ngspice, Yosys (read_slang), the kit under $PDK_ROOT,
# python3 with numpy, pytest and matplotlib, and the sign-off command `signoff`.

PYTHON ?= python3
CONFIG := signoff/qmod.toml
T_TONE := 0.007169

.PHONY: all deps netlists demo test check clean

all: netlists

# The Python packages that tools/ and tests/ import (requirements.txt), installed when one is missing.
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# The sequencer as a SPICE subcircuit of the kit's standard cells (generated, not committed).
netlists: build/spice/qseq.spice

build/spice/qseq.spice: rtl/qseq.sv tools/qseq_spice.py
	$(PYTHON) tools/qseq_spice.py $@

# The main job: the whole modulator on transistors at the typical corner, and its output spectrum.
demo: deps netlists
	signoff sim $(CONFIG) mod --corner tt
	@mkdir -p build/demo
	$(PYTHON) tools/spectrum.py plot build/signoff/qmod.sim.mod/spec/mod/tt/codes.txt --freq $(T_TONE) \
	  --out build/demo/spectrum_tt.png --title "qmod, transistors, tt: -6 dBFS at 0.257169 fs, 256 cycles"

# The project's own tests (measurement code).
test: deps
	$(PYTHON) -m pytest -q tests

# Everything: the tests, then the sign-off of every configuration (its last line is the verdict).
check: deps netlists test
	signoff run $(CONFIG)

clean:
	rm -rf build
