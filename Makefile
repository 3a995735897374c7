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

# doc/results.md from the last sign-off run, e.g. make results RUN="signoff run on commit abc1234"
results:
	tclsh scripts/results.tcl build/signoff/kabenv "$(RUN)"
