BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all run crossings signoff check test clean

all: $(BUILD)/burst_ctrl

$(BUILD)/burst_ctrl: rtl/burst_ctrl.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the whole supply at 1 mA and the typical corner
run: all
	signoff sim signoff/kolra.toml steady --corner typical

# outside ci: the blocks' shortest benches at the crossings of the ranges
crossings: all $(VENV)/ready
	$(PYTHON) crossings/run.py --jobs 2

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: all $(VENV)/ready
	$(PYTHON) -m pytest -q tests

test: check signoff

clean:
	rm -rf $(BUILD)
