# praxsize: views of every cell, own checks and sign-off

PYTHON_EXE ?= python3
CARGO ?= cargo
PRAXSIZE := target/debug/praxsize

# A fault copy must build its own binary, which a shared target folder would hide.
unexport CARGO_TARGET_DIR
DESIGN ?= design/first_cells.toml
AMPLIFIER ?= design/classab_opamp.toml
# the amplifier's cells as sizing last wrote them; signoff's rebuilt check holds it to a fresh sizing
SIZED := sizing/classab_opamp.cells.toml
TABLES := build/tables
MILLER := tests/cases/miller_opamp

# cells that hold an input pair and must sit in a closed tie ring
GUARDED := pair_n pair_p pair_stack

.PHONY: all tables tables-timing hand-model size sized emit emit-opamp praxsize test guard-rings lef check signoff supply-current modes clean

all: tables size emit

praxsize:
	$(CARGO) build --locked

# gm/ID tables; a table whose header still matches is reused
tables: praxsize
	$(PRAXSIZE) tables --out $(TABLES)

# one worker against every core this shell may use, on the same grid, each from scratch
tables-timing: praxsize
	@cores=$$(.ci/usable-cores); \
	for jobs in 1 $$cores; do \
		start=$$(date +%s); \
		$(PRAXSIZE) tables --force -j $$jobs --out build/tables-timing/j$$jobs 2>/dev/null || exit 1; \
		echo "tables with $$jobs of $$cores cores: $$(( $$(date +%s) - start )) s"; \
	done

# hand model and square law against the bench of the lecture's two-stage Miller op-amp
hand-model: tables
	$(PRAXSIZE) miller --design $(MILLER)/design.toml --bench $(MILLER)/miller_opamp.sp --out build/miller

# sizes the amplifier from the tables into build/sizing
size: tables
	$(PRAXSIZE) size --design $(AMPLIFIER) --tables $(TABLES) --out build/sizing

# refresh the committed cells after the sizing changes
sized: size
	cp build/sizing/classab_opamp.cells.toml $(SIZED)

BIQUAD := design/sc_biquad.toml

emit: praxsize
	$(PRAXSIZE) emit --design $(DESIGN) --design $(SIZED) --biquad $(BIQUAD) --out build

# the amplifier and the benches' networks alone, for a planted fault that touches only them
emit-opamp: praxsize
	$(PRAXSIZE) emit --design $(SIZED) --biquad $(BIQUAD) --out build

# the table and hand-model tests read the built tables
test: tables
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

# design target on the dc bench's supply current at each of the 27 points of the last sign-off run;
# a signoff goal sees only each row's worst value, and idd_ua is no row
IDD_TARGET_UA := 470
supply-current:
	python3 benches/dc_points.py build/signoff/sc_biquad --idd-max $(IDD_TARGET_UA)

# idle, power-down and back at the 27 points, on the layout once it exists: idle current below the
# active one and idle outputs within the cm_error limit of vcm; after pd falls, the active supply current
# and outputs again (a miss fails unless signoff/pending lists it); power-down current printed only
MODES_RUN := build/signoff/sc_biquad.sim.modes
modes:
	signoff sim signoff/sc_biquad.toml modes --at vdd=2.7,3.3,3.6 --at temp=-40,27,125
	python3 benches/modes_points.py $(MODES_RUN)

check: test size emit
	$(MAKE) guard-rings
	$(MAKE) signoff
	$(MAKE) supply-current
	$(MAKE) modes

clean:
	rm -rf build
