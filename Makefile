BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFFS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

.PHONY: all layout extract run flow crossings model signoff check test datasheet clean $(SIGNOFFS)

all: $(BUILD)/burst_ctrl layout

# the co-simulation runs the synthesised netlist on the kit's cell models
$(BUILD)/burst_ctrl: rtl/burst_ctrl.sv flow/config.mk flow/constraint.sdc flow/run_flow.py benches/logic.py
	mkdir -p $(BUILD)
	python3 benches/logic.py --image $@

# the controller through the stock OpenROAD flow, printing routing, slack and power
flow:
	python3 flow/run_flow.py $(BUILD)/flow

# drawn blocks from the kit's device generators, each in a folder of its own under build/layout
DRAWN := $(filter-out extract draw,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<

# the LDO's pass array is hundreds of fingers, so its simulation netlist merges them (signoff checks it against the schematic)
layout: $(BUILD)/layout/ldo.spice

$(BUILD)/layout/%.spice: $(BUILD)/layout/%.gds layout/extract.tcl layout/simulation_netlist.py
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl $*
	python3 layout/simulation_netlist.py $(BUILD)/layout/$*.extract/merged.spice $@

# what a chip team takes: build/extracted/BLOCK.spice and the LVS report build/lvs/BLOCK/cells/BLOCK/netgen.out
extract: layout
	@for block in $(DRAWN); do \
		signoff extract signoff/$$block.toml $$block || exit 1; \
		signoff run signoff/$$block.toml --only lvs --out $(BUILD)/lvs/$$block || exit 1; \
	done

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

# outside ci: the model at typical (1 mA and the light-load rows), at 3.6 V and at 3.0 V slow_cold, and the plots in doc/
MODEL := $(BUILD)/model

model: all $(VENV)/ready
	signoff sim signoff/kolra.toml model --corner typical -j 1 --out $(MODEL)/typical
	signoff sim signoff/kolra.toml model --corner typical --at vdd=3.6 -j 1 --out $(MODEL)/typical_3v6
	signoff sim signoff/kolra.toml model --corner slow_cold --at vdd=3.0 -j 1 --out $(MODEL)/slow_cold_3v0
	$(PYTHON) -m model.plots --typical $(MODEL)/typical/spec/model/typical_vdd_3.3 \
		--light $(MODEL)/typical/spec/model/typical_iload_10u_vdd_3.3 $(MODEL)/typical/spec/model/typical_iload_100u_vdd_3.3 \
		--high-supply $(MODEL)/typical_3v6/spec/model/typical_vdd_3.6 \
		--low-supply $(MODEL)/slow_cold_3v0/spec/model/slow_cold_vdd_3.0 --out doc

# the configurations side by side, each printed whole when it ends
signoff: all
	@$(MAKE) --no-print-directory -j $(words $(CONFIGS)) -O $(SIGNOFFS)

$(SIGNOFFS): signoff-%:
	signoff run signoff/$*.toml

# reference manual from a whole signoff run; make -o signoff datasheet renders the last run again
RUN_LABEL = the signoff run of commit $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain --untracked-files=no), with local changes)

datasheet: signoff $(VENV)/ready
	$(PYTHON) datasheet/curves.py $(BUILD)/signoff/kolra/spec --label "$(RUN_LABEL)"
	for block in $(DRAWN); do $(PYTHON_EXE) layout/render.py $(BUILD)/layout/$$block.gds doc/$${block}_layout.png || exit 1; done
	$(PYTHON) datasheet/render.py --label "$(RUN_LABEL)"

check: all $(VENV)/ready
	$(PYTHON) -m pytest -q tests

test: check signoff

clean:
	rm -rf $(BUILD)
