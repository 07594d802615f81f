# ankle_mirror
SIGNOFF ?= signoff
CONFIG := signoff/ankle_mirror.toml
RTL := rtl/am_seq.sv rtl/am_seq_cosim.sv
VVP := build/rtl/am_seq_cosim.vvp

.PHONY: all rtl sim mc aged sweep plots crossings overlap test check layout plot model-check model-aging model-standby seq flow clean

# what the benches read: the sequencer's build and the drawn layouts, which signoff extracts;
# every target that simulates the whole circuit depends on both (tests/test_make.py)
all: rtl layout

# sequencer for ngspice's d_cosim
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# drawn blocks, each by layout/NAME.py from the kit's PCells, driven by its schematic
# cells/NAME.spice, into build/gds/NAME.gds; the one place that draws
DRAWN := am_array am_lsel am_lpark am_pdclamp am_selrail
GDS := $(DRAWN:%=build/gds/%.gds)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(GDS)

build/gds/%.gds: layout/%.py layout/am_draw.py layout/am_units.py cells/%.spice
	mkdir -p $(dir $@)
	klayout -zz -r layout/$*.py

# the layout pictures in doc/ (the array; the drivers, clamps and rail), generated from the GDS
plot: $(GDS)
	klayout -zz -r layout/plot.py

# whole circuit at typical
sim: rtl layout
	$(SIGNOFF) sim $(CONFIG) func --corner tt

# mismatch at typical: 30 fixed seeds, as CI runs it, or SAMPLES=100
SAMPLES ?= 30
mc: rtl layout
	$(SIGNOFF) sim $(CONFIG) mc --corner tt --samples $(SAMPLES)

# aging case at typical
aged: rtl layout
	$(SIGNOFF) sim $(CONFIG) aging --corner tt

# whole circuit frozen in state 0, outputs against VDDA and temperature at the three
# corners, outside CI; results in build/sim/sweep/
sweep: rtl layout
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt,slow,fast -j 1 --out build/sim/sweep

# the datasheet's plots in doc/ from the runs' own outputs: RUN holds func, start, mc and
# aging (signoff run, or signoff sim runs named in PLOTS_FROM), build/sim/sweep the sweep
RUN ?= build/signoff/ankle_mirror
PLOTS_FROM ?=
plots:
	python3 doc/plots.py $(RUN) --sweep build/sim/sweep $(PLOTS_FROM)

# whole circuit and each block's shortest bench at the five crossings, outside CI
crossings: rtl layout
	python3 tools/crossings.py

# the overlap stretched to about 20 ns by a scratch am_lsel (wider XCW only): func at tt,
# then mc with 30 samples, outside CI; results in build/overlap/
overlap: rtl layout
	python3 tools/overlap.py func mc --samples $(SAMPLES) -j 4

# measurement scripts
test:
	python3 -m unittest discover -s tests -v

# every configuration in signoff/, whole, and the project's own tests; a failing
# configuration does not stop the ones after it, and fails the target at the end
check: rtl layout test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# the real-number model against the transistors at typical; its parameters stay in
# MODEL_PARAMS for the records below
MODEL_TT := build/sim/model_tt
MODEL_PARAMS := $(MODEL_TT)/spec/model/tt/model_params.txt

model-check: rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out $(MODEL_TT)

$(MODEL_PARAMS):
	$(MAKE) model-check

# records on the model, outside CI: 1000 rotations of random enables (seed 1), then
# 10 ms with output 0 disabled and its wake-up; CSVs in build/model/
model-aging: $(MODEL_PARAMS)
	python3 tools/am_model_records.py aging --params $(MODEL_PARAMS) --rotations 1000 --seed 1 \
	  --csv build/model/aging.csv

model-standby: $(MODEL_PARAMS)
	python3 tools/am_model_records.py standby --params $(MODEL_PARAMS) --standby-ms 10 --seed 1 \
	  --csv build/model/standby.csv

# sequencer: self-checking bench and reset test in Icarus
seq:
	python3 tools/am_icarus.py seq
	python3 tools/am_icarus.py seq_reset

# sequencer through the kit's OpenROAD flow (slow and fast, 5% derate); run folder build/flow
flow:
	flow/run.sh

clean:
	rm -rf build
