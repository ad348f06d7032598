# ==============================================================================
# Makefile   Build, simulate and sign off vitora
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG     := signoff/vitora.toml
KIT_SPICE   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQ        := build/seq/vitora_seq.sp

.PHONY: all setup seq gds flow check typical signoff test crossings datasheet temperature \
        nonlinearity noise calibration saturation rc slice clean

all: seq

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v yosys >/dev/null || { echo "yosys is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is missing"; exit 1; }
	@command -v vvp >/dev/null || { echo "vvp is missing"; exit 1; }
	@$(PYTHON_EXE) -c "import klayout" 2>/dev/null || { echo "$(PYTHON_EXE) has no klayout module"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }
	@command -v openroad >/dev/null || { echo "openroad is missing"; exit 1; }
	@command -v klayout >/dev/null || { echo "klayout is missing"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME names no OpenROAD flow"; exit 1; }
	@test -d "$(FLOW_HOME)/platforms/ihp-sg13g2" || { echo "the flow has no ihp-sg13g2 platform"; exit 1; }
	@test -f /opt/signoff/sdc.tcl || { echo "signoff's sdc.tcl is missing"; exit 1; }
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
# Drawn cells
# ------------------------------------------------------------------------------

# One script a cell in layout/. The kit's PCells need KLayout's Python, which
# $(PYTHON_EXE) names.
LAYOUTS := $(filter-out layout/plot_layout.py,$(wildcard layout/*.py))
GDS     := $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUTS))

gds: setup $(GDS)

# The kit's PCell library writes each preprocessed module to the temporary
# folder under a fixed name and deletes it after loading, so builds that run
# at once (faults in their copies) would remove each other's. Each build has
# its own.
build/gds/%.gds: layout/%.py
	mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(PYTHON_EXE) $< $@

# The core places its leaves' GDS and writes its LEF abstract beside.
CORE_LEAVES := $(patsubst %,build/gds/vitora_%.gds,ring opamp swdrv bias polmux)

build/gds/vitora_core.gds: layout/vitora_core.py $(CORE_LEAVES)
	mkdir -p build/gds build/lef build/tmp/vitora_core
	TMPDIR=$(CURDIR)/build/tmp/vitora_core $(PYTHON_EXE) $< $@ --lef build/lef/vitora_core.lef

# ------------------------------------------------------------------------------
# Sequencer through the stock flow
# ------------------------------------------------------------------------------

flow: setup
	flow/run.sh build/flow

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: setup
	$(PYTHON) -m pytest -q tests

typical: setup
	$(PYTHON) scripts/typical.py

# The block configurations run on two cores beside the amplifier's, which
# leaves cores idle while its longest benches finish. Their output follows.
BLOCKS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup seq gds
	@mkdir -p build/signoff; rm -f build/signoff/blocks.log build/signoff/blocks.status; \
	( status=0; for config in $(BLOCKS); do \
	    signoff run -j 2 $$config || status=1; \
	  done; echo $$status > build/signoff/blocks.status ) > build/signoff/blocks.log 2>&1 & \
	status=0; signoff run $(CONFIG) || status=1; \
	wait; cat build/signoff/blocks.log; \
	test "$$(cat build/signoff/blocks.status 2>/dev/null)" = 0 || status=1; \
	exit $$status

test: check seq gds
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Once outside CI: the short benches at every corner crossing, tables in
# build/crossings
crossings: setup
	$(PYTHON) scripts/crossings.py

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

# Tables in build/records; the committed copies are in doc/records.
temperature: setup
	$(PYTHON) scripts/temperature.py

nonlinearity: setup
	$(PYTHON) scripts/nonlinearity.py

noise: setup
	$(PYTHON) scripts/noise.py

# The noise left after the converter's reversed-signal calibration, from the
# noise record
calibration:
	$(PYTHON) scripts/calibration_noise.py

# The ring extracted with wire resistance: its ratio, the sense contacts'
# resistance and the slow gain run, in build/rc and build/signoff
rc: setup seq gds
	$(PYTHON) scripts/rc_record.py

# Before a layout key lands: the 160 us slice of the gain transient at slow,
# with the keys and without those of CELLS, side by side
CELLS ?= vitora_core

slice: setup seq gds
	$(PYTHON) scripts/slice.py --corner slow --schematic $(CELLS)

# The op-amp's vds - vdsat at slow and fast, straight into doc/records
saturation: setup
	$(PYTHON) scripts/saturation.py

# Once after a whole sign-off run: the datasheet's table, the README's
# results and the plots, from the run in build/signoff and the records
COMMIT ?= $(shell git rev-parse --short HEAD)

datasheet:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/datasheet.py $(COMMIT)
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
