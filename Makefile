PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/jasra.toml
CONFIGS := $(wildcard signoff/*.toml)

CELLS := ota cmfb bias bootswitch mdac comparator ladder decode phasegen
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlists schematics layout extracted plots datasheet-plots sizing stage model test check signoff pending run-times crossings schematic-corners squarelaw yield200 records linearity spectrum record-plots clean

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

# drawn cells, written as GDS by their Magic scripts in layout/
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ota cmfb
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
layout: $(LAYOUTS)

# Magic runs in the build folder, so its scratch files stay out of the worktree. It exits 0 after a
# script error, so the old GDS goes first and a missing one fails.
build/gds/ota.gds: sizing/ota_sizes.txt
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout/$*.tcl wrote no GDS"; tail -20 build/gds/$*.log; exit 1; }

# Magic's extraction has one device per finger, 1252 in the OTA, which made each stage run four to five
# times slower; the simulated netlist merges parallel fingers into the schematic's multi-finger devices
extracted: netlists layout
	signoff extract signoff/jasra_core.toml $(DRAWN) -D merged= --out build/signoff/extract
	for cell in $(DRAWN); do tclsh layout/merge_fingers.tcl build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; done

# doc/layout-*.png, committed
plots: layout
	klayout -zz -r layout/plot.py

# the datasheet's curves, committed as doc/plot-*.png; the yield histogram reads the samples of make yield200
PLOT_RUN := build/signoff/plots
datasheet-plots: netlists layout extracted
	signoff sim $(CONFIG) model_agreement --corner tt,ss_cold -j 2 --out $(PLOT_RUN)
	tclsh doc/plots/plots.tcl $(PLOT_RUN) build/signoff/yield200

# sizing/ota_sizes.txt and sizing/ota_sizes_squarelaw.txt are generated here and committed
sizing:
	tclsh sizing/sizing.tcl

stage: netlists layout extracted
	signoff sim $(CONFIG) stage_function --corner tt

# the stage model's own bench, on a parameter set that model_agreement wrote at tt
MODEL := model/jasra_stage.sv
build/model/stage_tb.vvp: $(MODEL) model/stage_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

model: build/model/stage_tb.vvp
	vvp -n $< +jasra_params=tests/cases/model/params_tt.txt

test: netlists model
	tclsh tests/all.tcl

# every configuration in signoff/, whole; each must end open or passed
signoff: netlists layout extracted
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test pending signoff

# wall time of each bench's runs in the last whole sign-off run; every run is one ngspice thread
RUNS := build/signoff/jasra/spec
run-times:
	@echo "== bench run times in $(RUNS) (wall seconds, first to last file of each run)"
	@ls -d $(RUNS)/*/ > /dev/null 2>&1 || { echo "no bench runs in $(RUNS)"; exit 1; }
	@for folder in $(RUNS)/*/; do \
	  find $$folder -mindepth 2 -type f -printf '%h %T@\n' | awk -v bench=$$(basename $$folder) \
	    '{ if (!($$1 in first) || $$2 < first[$$1]) first[$$1] = $$2; if ($$2 > last[$$1]) last[$$1] = $$2 } \
	     END { for (run in first) { total += last[run] - first[run]; count++ } \
	           printf "%-18s %3d runs %8.0f s in all %6.1f s a run\n", bench, count, total, total / count }'; \
	done

# A run record: the command's report in doc/runs/NAME.txt with signoff's tables appended, kept even when
# the run fails; $(1) is the record's name, $(2) the command, $(3) its folders under build/signoff
define record
	@mkdir -p doc/runs
	$(2) > doc/runs/$(1).txt 2>&1; status=$$?; \
	  for folder in $(3); do { echo; cat build/signoff/$$folder/spec/table.md; } >> doc/runs/$(1).txt 2>&1; done; \
	  cat doc/runs/$(1).txt; exit $$status
endef

# block decks at the locked corners and the crossings, outside CI; the report is kept even when it fails
crossings: netlists
	$(call record,crossings,signoff run benches/crossings.toml -j 2,crossings)

# the stage benches on the schematic at the five corners, without mismatch, for the datasheet's schematic
# column; outside CI, and the report is kept even when it fails
STAGE_BENCHES := stage_settle stage_function ota_ac loop noise bias_startup bootswitch_stress
schematic-corners: netlists
	$(call record,schematic-corners,signoff sim $(CONFIG) $(STAGE_BENCHES) --schematic --samples 0 -j 8 --out build/signoff/schematic,schematic)

# The OTA sized by the square law against the charge-sheet OTA of the product, on the schematic at ss_hot
# and ss_cold, outside CI. The variant's OTA netlist is the product's with the square-law sizes, because
# the OTA schematic is not regenerated for it; its bias cell is written from the same sizes.
SQUARELAW_SIZES := sizing/ota_sizes_squarelaw.txt
SQUARELAW_BENCHES := stage_settle ota_ac loop
SQUARELAW_OPTIONS := $(SQUARELAW_BENCHES) --schematic --corner ss_hot,ss_cold --samples 0 -j 2
SQUARELAW_RUNS := signoff sim benches/squarelaw.toml $(SQUARELAW_OPTIONS) --out build/signoff/squarelaw; first=$$?; \
  signoff sim $(CONFIG) $(SQUARELAW_OPTIONS) --out build/signoff/chargesheet && exit $$first

build/squarelaw/ota.spice: build/xschem/ota.spice $(SQUARELAW_SIZES) sizing/resize_netlist.tcl
	@mkdir -p build/squarelaw
	tclsh sizing/resize_netlist.tcl $< $(SQUARELAW_SIZES) $@

build/squarelaw/bias.spice: xschem/gen/bias.tcl $(SQUARELAW_SIZES)
	@mkdir -p build/squarelaw $(HOME)/.xschem
	tclsh xschem/gen/bias.tcl build/squarelaw/bias.sch $(SQUARELAW_SIZES)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/squarelaw -N bias.spice build/squarelaw/bias.sch > build/squarelaw/bias.log 2>&1
	@grep -q '^\.subckt bias ' $@ || { echo "netlist of the square-law bias has no .subckt line"; cat build/squarelaw/bias.log; exit 1; }

squarelaw: netlists build/squarelaw/ota.spice build/squarelaw/bias.spice
	$(call record,squarelaw,( $(SQUARELAW_RUNS) ),squarelaw chargesheet)

# 200 mismatch samples of the yield row (1.62 V, 125 C) on the schematic, outside CI; the result is kept
# even when it fails
yield200: netlists
	@mkdir -p doc/runs
	-signoff sim $(CONFIG) stage_settle --schematic --samples 200 --out build/signoff/yield200 2>&1 | tee doc/runs/yield200.txt

# MODEL RECORDS
# Linearity and spectra of a pipeline around the stage model, outside CI, written to doc/runs/ even when
# they fail. The parameter sets come from model_agreement in AGREEMENT, which is run there for any corner
# that lacks one. The last corner is the slowest one. Each record runs two simulations at a time, so run
# the records one after the other and never under make -j.
AGREEMENT ?= build/signoff/agreement
RECORD_CORNERS ?= tt ss_cold
RECORD_STEP_NS ?= 0.1
AGREEMENT_PARAMS = $(foreach corner,$(RECORD_CORNERS),$(AGREEMENT)/spec/model_agreement/$(corner)/model/params.txt)

records:
	status=0; $(MAKE) linearity || status=1; $(MAKE) spectrum || status=1; exit $$status

linearity spectrum:
	$(if $(filter-out $(wildcard $(AGREEMENT_PARAMS)),$(AGREEMENT_PARAMS)),$(MAKE) netlists layout extracted)
	@mkdir -p doc/runs
	tclsh model/records.tcl $@ -agreement $(AGREEMENT) -corners "$(RECORD_CORNERS)" -step $(RECORD_STEP_NS) \
	  -out build/records > doc/runs/$@.txt 2>&1; status=$$?; cat doc/runs/$@.txt; exit $$status

# doc/plot-*.png from the tt runs of the last records, committed
record-plots:
	gnuplot -e "table='build/records/ramp_tt.dat'; record='doc/runs/linearity.txt'; run='ramp_tt'; output='doc/plot-inl-dnl.png'" model/plot_linearity.gp
	gnuplot -e "table='build/records/sine_tt.dat'; record='doc/runs/spectrum.txt'; run='sine_tt'; output='doc/plot-spectrum.png'" model/plot_spectrum.gp

clean:
	rm -rf build
