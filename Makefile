# ==============================================================================
# Makefile   Build, simulate and sign off vitora
# ==============================================================================

PYTHON   ?= python3
CONFIG   := signoff/vitora.toml
KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQ      := build/seq/vitora_seq.sp

.PHONY: all setup seq check typical signoff test slice crossings clean

all: seq

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v yosys >/dev/null || { echo "yosys is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

# ------------------------------------------------------------------------------
# Sequencer gate netlist
# ------------------------------------------------------------------------------

seq: $(SEQ)

$(SEQ): rtl/vitora_seq.sv scripts/synth_seq.tcl scripts/seq_spice.py
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl
	$(PYTHON) scripts/seq_spice.py build/seq/vitora_seq.json rtl/vitora_seq.sv $(KIT_SPICE) $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: setup
	$(PYTHON) -m pytest -q tests

typical: setup seq
	signoff sim $(CONFIG) gain --corner typical

signoff: setup seq
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: check seq
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Once outside CI: the short benches at every corner crossing, tables in
# build/crossings
crossings: setup
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
