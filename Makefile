# ankle_mirror
SIGNOFF ?= signoff
CONFIG := signoff/ankle_mirror.toml
RTL := rtl/am_seq.sv rtl/am_seq_cosim.sv
VVP := build/rtl/am_seq_cosim.vvp

.PHONY: all rtl sim mc aged sweep plots crossings overlap test check layout plot model-check model-aging model-standby seq flow clean

all: rtl

# sequencer for ngspice's d_cosim
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# whole circuit at typical
sim: rtl
	$(SIGNOFF) sim $(CONFIG) func --corner tt

# mismatch at typical: 30 fixed seeds, as CI runs it, or SAMPLES=100
SAMPLES ?= 30
mc: rtl
	$(SIGNOFF) sim $(CONFIG) mc --corner tt --samples $(SAMPLES)

# aging case at typical
aged: rtl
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

# whole circuit and each block's shortest bench at the four crossings, outside CI
crossings: rtl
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

# the unit array from the kit's PCells, driven by its schematic
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
GDS := build/gds/am_array.gds

layout: $(GDS)

$(GDS): layout/am_array.py layout/am_units.py cells/am_array.spice
	mkdir -p $(dir $@)
	klayout -zz -r layout/am_array.py

# the layout picture in doc/, generated from the GDS
plot: $(GDS)
	klayout -zz -r layout/plot.py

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
