XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CORNER ?= tt

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so an empty netlist fails here
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@

# main job: the transistor loop at one corner, printing its lock figures
loop: netlists model
	BOOMSPINE_CORNER=$(CORNER) python3 benches/boomspine.py loop

blocks: netlists
	BOOMSPINE_CORNER=$(CORNER) python3 benches/boomspine.py blocks

# the earlier and the present bank walks at one corner (TAIL_CODE skips the trim), or with OLD and
# NEW two finished blocks runs, each figure's shift against a tenth of its row's margin
SETTLING_ROWS := freq_low freq_high band_overlap amplitude tap_ratio start_margin ref_spur trim_peak_voltage \
	mode2_start trim_headroom pair_gm_id
blocks-settling: netlists
ifdef OLD
	python3 benches/osc.py settling $(OLD) $(NEW) $(SETTLING_ROWS)
else
	BOOMSPINE_CORNER=$(CORNER) python3 benches/osc.py settling-rerun $(TAIL_CODE)
endif

model-bench: netlists model
	BOOMSPINE_CORNER=$(CORNER) python3 benches/boomspine.py model

# the settling and phase-step runs at the bench's 10 ps step and at 5 ps
step-check: netlists model
	BOOMSPINE_CORNER=$(CORNER) python3 benches/boomspine.py step-check

pump: netlists
	BOOMSPINE_CORNER=$(CORNER) python3 benches/pump.py

# charge per cycle from -80 to +80 ps against the static currents, and leakage into vctrl
pump-linearity: netlists
	BOOMSPINE_CORNER=$(CORNER) python3 benches/pump.py linearity $(VCTRL)

line: netlists
	python3 model/line.py

test: netlists
	python3 -m pytest -q tests
	# Nine slots, so that the three loop corners start with the first wave: signoff counts each bench
	# at a corner as one slot in the order of the rows, and with eight the fast loop bench, whose
	# 1.2 us settling run is the critical path, waited about 17 minutes for a slot.
	signoff run -j 9 signoff/boomspine.toml
	@echo "---- signoff/pending"
	@cat signoff/pending

# controller: synthesis check and the logic bench
RTL := $(wildcard rtl/*.sv)

rtl: build/logic/synth.log

build/logic/synth.log: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l $@ -p "read_slang $(RTL); synth -top controller; check -assert; stat"
	@! grep -qiE '\$$_?dlatch' $@ || { echo "latch in the controller" >&2; rm -f $@; exit 1; }
	@grep -A2 'cells$$' $@ | head -1

logic: rtl
	python3 benches/logic.py

clean:
	rm -rf build

.PHONY: all netlists loop blocks blocks-settling model-bench step-check pump pump-linearity line test clean rtl logic

# behavioural loop: oscillator from Verilog-A, controller from its RTL through Icarus
MODEL_PARTS := build/model/oscillator.osdi build/model/controller.vvp

all: model

model: $(MODEL_PARTS)

build/model/oscillator.osdi: model/oscillator.va
	@mkdir -p $(@D)
	openvaf $< -o $@

build/model/controller.vvp: $(wildcard rtl/*.sv)
	@mkdir -p $(@D)
	iverilog -g2012 -s controller_cosim -o $@ $^

# each corner's fitted parameter set, for the logic testbench
model-params: netlists model
	BOOMSPINE_CORNER=$(CORNER) python3 benches/model_figures.py --fit tests/cases/model_params_$(CORNER).json

# the written parameter set fitted again with fresh reference runs, block figures kept
model-refit: netlists model
	BOOMSPINE_CORNER=$(CORNER) python3 benches/model_figures.py --refit tests/cases/model_params_$(CORNER).json

# the model's rows at one corner, fitted to that corner's transistor benches
model-figures: netlists model
	BOOMSPINE_CORNER=$(CORNER) python3 benches/model_figures.py --corner

.PHONY: model model-params model-refit model-figures
