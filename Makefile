PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all deps ctrl gmid logic test main clean
LEVEL ?= 3

all: ctrl

ctrl:
	bash flow/synth_ctrl.sh

gmid:
	$(PYTHON) model/gmid.py --out build/gmid

logic:
	bash benches/logic/run.sh

deps:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q model/tests

# one whole-channel run at tt: two conversions of input level $(LEVEL) (1 to 6) after power-down release
main: deps ctrl
	signoff sim signoff/delsar.toml channel --corner tt --at level=$(LEVEL) --out build/main
	@grep -h "^conversion [12]:" build/main/spec/channel/*/run.log

clean:
	rm -rf build
