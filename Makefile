PYTHON ?= python3
# a Python with the klayout module, for the layout picture
PYTHON_EXE ?= python3
export TMPDIR ?= /tmp

.PHONY: all deps ctrl gmid logic flow flow-png records layout layout-png crossings comparator-offset decision-offset narrow-dnl-mismatch test main clean
LEVEL ?= 3
# ngspice runs at a time in the mismatch targets
CORES ?= 2

all: ctrl

ctrl:
	bash flow/synth_ctrl.sh

gmid:
	$(PYTHON) model/gmid.py --out build/gmid

logic:
	bash benches/logic/run.sh

# the controller through the kit's stock OpenROAD flow, as signoff's flow bench runs it
flow:
	bash flow/run_flow.sh build/flow

# the committed picture of the routed controller
flow-png: flow
	$(PYTHON_EXE) flow/layout_png.py build/flow/orfs/results/ihp-sg13g2/sar_ctrl/base/6_final.gds doc/sar_ctrl.png

# the drawn blocks' GDS, which their own configurations and signoff/delsar.toml read (never
# committed)
layout: deps
	$(PYTHON) layout/dac_core.py --out build/layout/dac_core.gds
	$(PYTHON) layout/tia.py --out build/layout/tia.gds --sheet build/layout/tia_sheet.gds
	$(PYTHON) layout/bias.py --out build/layout/bias.gds
	$(PYTHON) layout/comparator.py --out build/layout/comparator.gds
	$(PYTHON) layout/hold_buffer.py --out build/layout/hold_buffer.gds

# the committed pictures of the drawn blocks
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/dac_core.gds doc/dac_core.png
	$(PYTHON_EXE) layout/png.py build/layout/tia_sheet.gds doc/tia.png
	$(PYTHON_EXE) layout/png.py build/layout/bias.gds doc/bias.png
	$(PYTHON_EXE) layout/png.py build/layout/comparator.gds doc/comparator.png
	$(PYTHON_EXE) layout/png.py build/layout/hold_buffer.gds doc/hold_buffer.png

# outside CI: each block's shortest bench at the crossings of the specification's ranges
crossings: layout
	$(PYTHON) flow/crossings.py --out build/crossings --cores 2

# outside CI: full linearity, long spectra and trim through the model at each corner, with the
# datasheet's plots; writes doc/records.md and doc/plots/ (three ngspice runs at a time)
records: deps ctrl layout
	$(PYTHON) flow/records.py

# outside CI: the comparator's offset over 40 mismatch seeds at tt
comparator-offset: layout
	$(PYTHON) flow/comparator_offset.py --out build/offset --samples 40 --cores 2

# outside CI: the decision path's offset (both input buffers and the comparator) over 40 mismatch
# seeds at tt in both ranges, and the converter's DNL and INL over them in the model; writes
# doc/decision_offset.md
decision-offset: deps layout
	$(PYTHON) flow/decision_offset.py --out build/decision_offset --cores $(CORES)

# outside CI: the second range's DNL over 40 mismatch seeds at tt (row narrow_dnl_mismatch);
# its result is recorded in doc/mismatch.md
narrow-dnl-mismatch: layout
	signoff sim crossings/crossings.toml dac_static --corner tt --at span=0.3 --samples 40 -j 2 --out build/narrow_mismatch
	@grep -h "^dnl_lsb" build/narrow_mismatch/spec/dac_static/*/run.log | sort -t= -k2 -g | tail -3

deps:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q model/tests

# one whole-channel run at tt: two conversions of input level $(LEVEL) (1 to 8) after power-down
# release; SPAN=0.3 converts in the second range
main: deps ctrl layout
	signoff sim signoff/delsar.toml channel --corner tt --at level=$(LEVEL) $(if $(SPAN),--at span=$(SPAN)) --out build/main
	@grep -h "^conversion [12]:" build/main/spec/channel/*/run.log

clean:
	rm -rf build
