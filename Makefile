# kabenv: main job, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/kabenv.toml
CORNER ?= tt

.PHONY: all chain test signoff lock plots crossings results clean layout extraction

all: chain

# the whole chain at one corner, with its main figures
chain: extraction
	$(SIGNOFF) sim $(CONFIG) flat --corner $(CORNER) --samples 0
	$(SIGNOFF) sim $(CONFIG) conform --corner $(CORNER) --samples 0
	$(SIGNOFF) sim $(CONFIG) power --corner $(CORNER) --samples 0
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0

test:
	tclsh tests/run.tcl

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: extraction
	$(SIGNOFF) run $(CONFIG)

# datasheet plots from the last sign-off run (needs gnuplot)
plots:
	tclsh scripts/plots.tcl

clean:
	rm -rf build

# the OTA's layout, drawn by the kit's Magic generators: build/layout/kabenv_ota.gds
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kabenv_ota.tcl < /dev/null

# the netlist that the sign-off simulates: Magic's extraction and the well junctions it leaves out
extraction: layout
	$(SIGNOFF) extract signoff/kabenv_ota.toml -D wells=
	tclsh scripts/wells.tcl

crossings: extraction
	tclsh scripts/crossings.tcl

# results table and key parameters from the last sign-off run, e.g. make results RUN="sign-off run of commit abc1234"
results:
	tclsh scripts/results.tcl build/signoff/kabenv "$(RUN)"

# records of the real-number model in doc/model_records.rst, from the fitted parameters unless
# PARAMS names another file (tests/cases/model_typical.params until the fit exists)
PARAMS ?= build/signoff/kabenv.sim.model/spec/model/tt/kabenv.params
.PHONY: model-transfer model-onoff model-records
model-transfer:
	tclsh model/records.tcl transfer $(PARAMS)

model-onoff:
	tclsh model/records.tcl onoff $(PARAMS)

model-records: model-transfer model-onoff

# figures for integrating the macro at the four corners, in doc/figures.rst, about 45 minutes on
# 3 cores. It simulates the existing extraction and does not rebuild it.
.PHONY: figures
figures:
	SIGNOFF=$(SIGNOFF) tclsh scripts/figures.tcl
