# kabenv: main job, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/kabenv.toml
CORNER ?= tt

.PHONY: all chain test signoff lock plots clean

all: chain

# the whole chain at one corner, with its main figures
chain:
	$(SIGNOFF) sim $(CONFIG) flat --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) conform --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) power --corner $(CORNER)

test:
	tclsh tests/test_measure.tcl

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff:
	$(SIGNOFF) run $(CONFIG)

# datasheet plots from the last sign-off run (needs gnuplot)
plots:
	tclsh scripts/plots.tcl

clean:
	rm -rf build
