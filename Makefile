# Jasra build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/jasra.toml

CELLS := ota cmfb bias mdac comparator ladder decode phasegen
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlists schematics sizing stage test check signoff pending block-checks yield200 clean

all: netlists stage

netlists: $(NETLISTS)

# xschem needs its user folder; parallel starts need the in-memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; cat build/xschem/$*.log; exit 1; }

# schematics typed out by their scripts in xschem/gen, committed beside them
GENERATED := $(filter-out sch,$(basename $(notdir $(wildcard xschem/gen/*.tcl))))
schematics:
	for cell in $(GENERATED); do tclsh xschem/gen/$$cell.tcl xschem/$$cell.sch || exit 1; done

# sizing/ota_sizes.txt is generated here and committed
sizing:
	tclsh sizing/sizing.tcl

stage: netlists
	signoff sim $(CONFIG) stage_function --corner tt

test: netlists
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test pending signoff

# block decks at the corners and the crossings, outside CI; results in build/checks
block-checks: netlists
	tclsh benches/checks/run.tcl

# 200 mismatch samples of the yield row (1.62 V, 125 C); the result is kept even when it fails
yield200: netlists
	@mkdir -p doc/runs
	-signoff sim $(CONFIG) stage_settle --samples 200 --out build/signoff/yield200 2>&1 | tee doc/runs/yield200.txt

clean:
	rm -rf build
