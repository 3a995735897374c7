# kabenv: main job, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/kabenv.toml
CORNER ?= tt

.PHONY: all chain test signoff lock plots crossings results clean

all: chain

# the whole chain at one corner, with its main figures
chain:
	$(SIGNOFF) sim $(CONFIG) flat --corner $(CORNER) --samples 0
	$(SIGNOFF) sim $(CONFIG) conform --corner $(CORNER) --samples 0
	$(SIGNOFF) sim $(CONFIG) power --corner $(CORNER) --samples 0

test:
	tclsh tests/run.tcl

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff:
	$(SIGNOFF) run $(CONFIG)

# datasheet plots from the last sign-off run (needs gnuplot)
plots:
	tclsh scripts/plots.tcl

clean:
	rm -rf build

crossings:
	tclsh scripts/crossings.tcl

# doc/results.md from the last sign-off run, e.g. make results RUN="signoff run on commit abc1234"
results:
	tclsh scripts/results.tcl build/signoff/kabenv "$(RUN)"
