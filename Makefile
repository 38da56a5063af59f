PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all ctrl gmid logic test main clean

all: ctrl

ctrl:
	bash flow/synth_ctrl.sh

gmid:
	$(PYTHON) model/gmid.py --out build/gmid

logic:
	bash benches/logic/run.sh

test:
	$(PYTHON) -m pytest -q model/tests

clean:
	rm -rf build
