# ----------------------------------------------------------------------------
# Makefile   PERTIF build, simulations and tests
# ----------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CORNER     ?= tt
CONVERGENCE_CORNER ?= ss_cold

.PHONY: all build netlists seq flow typical test signoff review crossings convergence count-sweep residual layout \
        layout-check layout-png trim-sweep datasheet datasheet-figures datasheet-table gnuplot clean

all: build

build: netlists seq layout

# ----------------------------------------------------------------------------
# Leaf cells and sequencer
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch scripts/netlist.tcl scripts/xschemrc
	tclsh scripts/netlist.tcl build/xschem $<

seq: build/seq/pertif_seq.spice build/seq/pertif_seq.vvp

build/seq/pertif_seq.v: rtl/pertif_seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl

build/seq/pertif_seq.spice: build/seq/pertif_seq.v scripts/seq_spice.tcl
	tclsh scripts/seq_spice.tcl build/seq/pertif_seq.v build/seq/pertif_seq.spice

build/seq/pertif_seq.vvp: build/seq/pertif_seq.v scripts/seq_cosim.tcl
	tclsh scripts/seq_cosim.tcl build/seq/pertif_seq.v build/seq/pertif_seq.vvp

# stock OpenROAD flow of the sequencer, into build/flow
flow:
	tclsh scripts/flow_seq.tcl

# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------
typical:
	@echo "typical: [1/4] leaf cell netlists"
	@$(MAKE) -s netlists
	@echo "typical: [2/4] sequencer synthesis and logic model"
	@$(MAKE) -s seq
	@echo "typical: [3/4] core layout"
	@$(MAKE) -s layout
	@echo "typical: [4/4] whole circuit at tt (trim search, then the wake and the tone burst)"
	@tclsh scripts/typical.tcl

# A row that misses (buffer_headroom is pending) does not stop the review,
# but a bench that prints no figures does.
review: build
	mkdir -p build/review
	rm -f build/review/*.txt
	pids=""; \
	for corner in tt ss_cold ff_hot; do \
	  ( for bench in gbias buffer_dc pd_midcount pgate_fast; do \
	      signoff sim review/pertif_review.toml $$bench --corner $$corner -j 1 \
	        --out build/signoff/review.$$bench.$$corner \
	        > build/review/$$bench.$$corner.txt; \
	      grep -q "^$$bench $$corner" build/review/$$bench.$$corner.txt || exit 1; \
	    done ) & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/review/*.txt; exit $$status

signoff: build
	signoff run signoff/pertif.toml

# Shortest bench of each block at the crossings of the specification's ranges
CROSSINGS := ss_1v62_70c ff_1v98_0c ff_1v62_70c sf_1v8_27c fs_1v8_27c ss_low_passives \
             ff_high_passives vdda_1v98_vddd_1v62 vdda_1v62_vddd_1v98
comma     := ,
empty     :=
space     := $(empty) $(empty)
JOBS      ?= 4

crossings: build
	mkdir -p build/crossings
	signoff sim review/crossings.toml ac gbias stab pd vdds startup --corner $(subst $(space),$(comma),$(strip $(CROSSINGS))) \
	  --samples 0 -j $(JOBS) --out build/signoff/crossings > build/crossings/crossings.txt; \
	  status=$$?; grep -v 'Reference value' build/crossings/crossings.txt; exit $$status

# System and startup benches with the clock edge grid halved twice and the step halved
convergence: build
	mkdir -p build/convergence
	tclsh benches/convergence.tcl $(CONVERGENCE_CORNER) 0 $(JOBS) > build/convergence/$(CONVERGENCE_CORNER).txt; \
	  status=$$?; cat build/convergence/$(CONVERGENCE_CORNER).txt; exit $$status

# Whole-circuit wake at each count, ss_cold, ambient 0, with PD released
# 1.5 us before a rising clock edge: the reset then comes free about 0.1 us
# ahead of an edge, so the count runs its shortest time.  A count too short
# for the bias misses rows, and the sweep goes on.  Each count has its own
# folder, so two sweeps over different counts can run side by side.
COUNTS        ?= 16 17 18 19 20 21 22 23 24 25 26
SWEEP_CORNER  ?= ss_cold
SWEEP_RELEASE ?= 11.0e-6

count-sweep: build
	mkdir -p build/count_sweep
	for count in $(COUNTS); do \
	  echo "count-sweep: COUNT = $$count"; \
	  rm -f build/count_sweep/$$count.txt; \
	  PERTIF_COUNT=$$count PERTIF_RELEASE=$(SWEEP_RELEASE) signoff sim signoff/pertif.toml system \
	    --corner $(SWEEP_CORNER) --at iamb=0 -j 1 --out build/signoff/count_sweep.$$count \
	    > build/count_sweep/$$count.txt; \
	  grep -E '^(system|row)' build/count_sweep/$$count.txt; \
	done

# Output error after PRE falls with one cause removed at a time, ss_cold,
# 0 nA.  RESIDUAL_CORE=extracted runs the drawn core and adds the variants
# that move extracted capacitors.
RESIDUAL_CORNER ?= ss_cold
RESIDUAL_CORE   ?= schematic
RESIDUAL_FLAG   := $(if $(filter schematic,$(RESIDUAL_CORE)),--schematic)
RESIDUAL_RUN    := build/signoff/residual.$(RESIDUAL_CORE)

residual: build
	@test "$(RESIDUAL_CORE)" = schematic -o "$(RESIDUAL_CORE)" = extracted \
	  || { echo "residual: RESIDUAL_CORE is schematic or extracted, not '$(RESIDUAL_CORE)'"; exit 1; }
	mkdir -p build/residual
	rm -f build/residual/$(RESIDUAL_CORE).*
	signoff sim review/residual.toml residual --corner $(RESIDUAL_CORNER) $(RESIDUAL_FLAG) -j 1 \
	  --out $(RESIDUAL_RUN) > build/residual/$(RESIDUAL_CORE).txt 2>&1 \
	  || { cat build/residual/$(RESIDUAL_CORE).txt; exit 1; }
	test -f $(RESIDUAL_RUN)/spec/residual/$(RESIDUAL_CORNER)/residual.md \
	  || { cat build/residual/$(RESIDUAL_CORE).txt; exit 1; }
	cp $(RESIDUAL_RUN)/spec/residual/$(RESIDUAL_CORNER)/command.log build/residual/$(RESIDUAL_CORE).log
	cp $(RESIDUAL_RUN)/spec/residual/$(RESIDUAL_CORNER)/residual.md build/residual/$(RESIDUAL_CORE).md
	cat build/residual/$(RESIDUAL_CORE).md

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT    := build/layout
CORE_LEAVES := $(patsubst %,build/xschem/%.spice,pertif_bias pertif_trim pertif_biquad \
               pertif_gbias pertif_pdsw)

layout: $(LAYOUT)/pertif_core.gds build/core/pertif_core.spice

$(LAYOUT)/pertif_core.gds: scripts/pertif_core_layout.tcl scripts/layout_procs.tcl
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../scripts/pertif_core_layout.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }

# schematic of the drawn core: its leaf cells and the core subcircuit
build/core/pertif_core.spice: $(CORE_LEAVES) netlist/pertif_core.spice
	mkdir -p $(@D)
	cat $^ > $@

layout-check: layout
	signoff run signoff/pertif_core.toml --only drc,lvs,pex -j 2 --out build/signoff/pertif_core_layout

layout-png: doc/pertif_core_layout.png

doc/pertif_core_layout.png: $(LAYOUT)/pertif_core.gds scripts/layout_png.tcl
	tclsh scripts/layout_png.tcl $< pertif_core $@ 2400

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
DATASHEET_CORNERS := tt,ss_cold,ff_hot
DATASHEET_LOGS    := build/datasheet

# taken before any run rewrites the generated documents
DATASHEET_COMMIT  := $(shell git describe --always --dirty --abbrev=7)

# Every trim code at 0, 27 and 70 C; the tables are written even when points
# fail, and the target fails after them.
trim-sweep: build
	@echo "trim-sweep: codes 0 to 15 at 0, 27 and 70 C, $(DATASHEET_CORNERS), 0 and 100 nA"
	@mkdir -p $(DATASHEET_LOGS)
	@signoff sim review/datasheet.toml sweep --corner $(DATASHEET_CORNERS) --at iamb=0,100n \
	  --samples 0 -j 2 --out build/signoff/ds.sweep > $(DATASHEET_LOGS)/sweep.txt 2>&1; \
	  status=$$?; grep '^sweep' $(DATASHEET_LOGS)/sweep.txt; \
	  [ $$status -eq 0 ] || tail -5 $(DATASHEET_LOGS)/sweep.txt; \
	  echo "trim-sweep: tables"; \
	  tclsh scripts/trim_table.tcl build/signoff/ds.sweep doc/trim_sweep.md doc/datasheet.md \
	    $(DATASHEET_COMMIT) || exit 1; \
	  exit $$status

gnuplot:
	@command -v gnuplot > /dev/null || { echo "datasheet: installing gnuplot-nox"; \
	  apt-get install -y gnuplot-nox > /dev/null; }

datasheet: trim-sweep gnuplot
	@echo "datasheet: response at codes 0, 8 and 15, $(DATASHEET_CORNERS)"
	@signoff sim review/datasheet.toml response --corner $(DATASHEET_CORNERS) --at iamb=0 \
	  --samples 0 -j 2 --out build/signoff/ds.response > $(DATASHEET_LOGS)/response.txt 2>&1 \
	  || { cat $(DATASHEET_LOGS)/response.txt; exit 1; }
	@echo "datasheet: wake transient at tt (5 to 8 minutes)"
	@signoff sim signoff/pertif.toml system --corner tt --at iamb=0 -j 2 \
	  --out build/signoff/ds.system > $(DATASHEET_LOGS)/system.txt 2>&1 \
	  || { cat $(DATASHEET_LOGS)/system.txt; exit 1; }
	@grep '^system' $(DATASHEET_LOGS)/system.txt
	@echo "datasheet: curves"
	@tclsh scripts/datasheet_plots.tcl build/signoff/ds.sweep build/signoff/ds.response \
	  build/signoff/ds.system doc/datasheet.md $(DATASHEET_COMMIT)

# Output levels, offset, input-referred noise and untrimmed f0 for section 4 of
# the datasheet; SIM_FLAGS=--schematic runs them without the extracted core.
# The noise run fails on the pending row output_noise_goal, so its log must
# hold the figures of every corner instead.
SIM_FLAGS ?=

datasheet-figures: build
	@mkdir -p $(DATASHEET_LOGS)
	@status=0; \
	signoff sim review/datasheet.toml levels --corner $(DATASHEET_CORNERS) --at iamb=0,100n \
	  --samples 0 -j 2 $(SIM_FLAGS) --out build/signoff/ds.levels > $(DATASHEET_LOGS)/levels.txt || status=1; \
	signoff sim review/datasheet.toml levels --at iamb=0,100n --samples 20 -j 2 $(SIM_FLAGS) \
	  --out build/signoff/ds.offset > $(DATASHEET_LOGS)/offset.txt || status=1; \
	signoff sim signoff/pertif.toml noise --corner $(DATASHEET_CORNERS) -j 2 $(SIM_FLAGS) \
	  --out build/signoff/ds.noise > $(DATASHEET_LOGS)/noise.txt; \
	for corner in tt ss_cold ff_hot; do \
	  grep -q "^noise $$corner: .*in_narms=" $(DATASHEET_LOGS)/noise.txt || status=1; \
	done; \
	signoff sim review/datasheet.toml untrimmed --corner ss_cold --samples 20 -j 2 $(SIM_FLAGS) \
	  --out build/signoff/ds.untrimmed > $(DATASHEET_LOGS)/untrimmed.txt || status=1; \
	grep -h -E '^(levels|noise|untrimmed|row)' $(DATASHEET_LOGS)/levels.txt $(DATASHEET_LOGS)/offset.txt \
	  $(DATASHEET_LOGS)/noise.txt $(DATASHEET_LOGS)/untrimmed.txt; \
	exit $$status

# Electrical characteristics from a sign-off run folder, RUN=.../signoff/pertif
datasheet-table:
	@test -n "$(RUN)" || { echo "datasheet-table: give RUN, the folder of a sign-off run"; exit 1; }
	tclsh scripts/datasheet_table.tcl $(RUN) doc/datasheet.md $(COMMIT)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test:
	tclsh tests/all.tcl

clean:
	rm -rf build
