# kabenv: main job, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/kabenv.toml
CORNER ?= tt

.PHONY: all chain test signoff lock crossings clean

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

# corner crossings run once outside CI; results go to doc/crossings.rst by hand
crossings:
	tclsh scripts/crossings.tcl

clean:
	rm -rf build
