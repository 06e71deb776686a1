# praxsize: views of every cell, own checks and sign-off

PYTHON_EXE ?= python3
CARGO ?= cargo
PRAXSIZE := target/debug/praxsize
DESIGN ?= design/first_cells.toml

# cells that hold an input pair and must sit in a closed tie ring
GUARDED := pair_n pair_p

.PHONY: all emit praxsize test guard-rings lef check signoff clean

all: emit

praxsize:
	$(CARGO) build --locked

emit: praxsize
	$(PRAXSIZE) emit --design $(DESIGN) --out build

test: praxsize
	$(CARGO) test --locked
	$(PYTHON_EXE) -m unittest discover -s tests -p 'test_*.py'

# checks the GDS already built, so a planted fault's copy judges its own views
guard-rings:
	$(PYTHON_EXE) rules/guard_rings.py $(GUARDED:%=build/gds/%.gds)

# refresh the committed abstracts after a cell changes
lef: emit
	cp build/lef/*.lef lef/

signoff:
	signoff run signoff/sc_biquad.toml

check: test emit
	$(MAKE) guard-rings
	$(MAKE) signoff

clean:
	rm -rf build
