# indfold build, tests and sign-off

PYTHON ?= python3

.PHONY: all layout extracted model cards test signoff crossed sweeps chain sizing plots clean

all: layout extracted model

# Draw the mixer core from the kit's PCells
layout:
	$(PYTHON) layout/mixer_core.py

# Extract the core with Magic and merge each device's fingers for the testbenches
extracted: layout
	signoff extract signoff/mixer_core.toml mixer_core
	$(PYTHON) layout/merge_fingers.py build/extracted/mixer_core.spice build/extracted/mixer_core_merged.spice

# Compile the Verilog-A model for ngspice
model: build/model/indfold.osdi

build/model/indfold.osdi: model/indfold.va
	@mkdir -p $(@D)
	openvaf model/indfold.va -o $@

# Copy the fitted model cards of the last signoff run into model/cards (RUN names that run)
cards:
	$(PYTHON) model/collect_cards.py --run "$(RUN)"

test:
	$(PYTHON) -m pytest -q tests

signoff: layout extracted model
	signoff run signoff/mixer_core.toml
	signoff run signoff/indfold.toml

# Crossed corners, every bench once at each crossing, outside CI
# corners/crossed.toml is signoff/indfold.toml with two more corners and longer time-outs. Each
# run is one ngspice thread, so -j may go up to the number of cores. A run that stops with an error
# leaves no stamp, so the target fails after every other run has finished, and the next call
# repeats only the failed runs.
CROSSINGS := ss_cold_1v32 ff_hot_1v08 ss_bcs ff_wcs tt_cold tt_hot
CROSSED_BENCHES := p1db gain level noise s11 ifflat ring startup ifloop rfloop
CROSSED_STAMPS := $(foreach bench,$(CROSSED_BENCHES),$(foreach crossing,$(CROSSINGS),build/crossed/$(crossing)/$(bench).ok))
CROSSED_INPUTS := $(wildcard circuits/*.spice benches/*.sp benches/*.inc benches/*.ctl benches/*.py meas/*.py) \
	signoff/indfold.toml signoff/indfold.limits.toml corners/crossed.toml layout/mixer_core.py layout/merge_fingers.py

crossing_ss_cold_1v32 := --corner ss_cold --at vdd=1.32
crossing_ff_hot_1v08 := --corner ff_hot --at vdd=1.08
crossing_ss_bcs := --corner ss_bcs
crossing_ff_wcs := --corner ff_wcs
crossing_tt_cold := --corner tt --at temp=-40
crossing_tt_hot := --corner tt --at temp=105

crossed: layout extracted
	$(MAKE) -k $(CROSSED_STAMPS)
	@echo "crossed: all runs passed, logs in build/crossed/"

build/crossed/%.ok: $(CROSSED_INPUTS)
	@mkdir -p $(@D)
	@echo "crossed: $(notdir $*) at $(*D)"
	@rm -f $@
	@signoff sim corners/crossed.toml $(notdir $*) $(crossing_$(*D)) --samples 0 --out build/crossed/$* > build/crossed/$*.log 2>&1 \
		|| { echo "crossed: $(notdir $*) at $(*D) failed, see build/crossed/$*.log"; exit 1; }
	@touch $@

# Long sweeps on the Verilog-A model, outside CI
# The model bench fits a card at each corner into build/sweeps/fit/ (3 to 4 minutes a corner, run
# with -j2 at most), and a stamp keeps a repeat from fitting again. A failed fit leaves no stamp but
# does not stop the other corners. model/sweeps.py then runs the compression, band and spectrum
# sweeps on the model alone, records a corner without a card as failed and writes build/sweeps/
# and doc/plots/model_*.png.
SWEEP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
SWEEP_FITS := $(foreach corner,$(SWEEP_CORNERS),build/sweeps/fit/$(corner).ok)
SWEEP_INPUTS := $(filter-out model/decks/model_tone.sp meas/spectrum.py,$(wildcard circuits/*.spice model/decks/*.sp \
	benches/*.inc meas/*.py)) model/characterise.py \
	build/model/indfold.osdi signoff/indfold.toml signoff/indfold.limits.toml layout/mixer_core.py layout/merge_fingers.py

sweeps: layout extracted model
	-$(MAKE) -k $(SWEEP_FITS)
	$(PYTHON) model/sweeps.py --fits build/sweeps/fit --out build/sweeps

build/sweeps/fit/%.ok: $(SWEEP_INPUTS)
	@mkdir -p $(@D)
	@echo "sweeps: fitting the model at $*"
	@rm -f $@
	@signoff sim signoff/indfold.toml model --corner $* --samples 0 --out build/sweeps/fit/$* > build/sweeps/fit/$*.log 2>&1 \
		|| { echo "sweeps: the fit at $* failed, see build/sweeps/fit/$*.log"; exit 1; }
	@touch $@

# Whole receiver on transistors at tt, outside CI
# The divider, the front end and the filter run as one circuit from LO2 to the filter's outputs,
# once with RF 2 MHz above the LO and once 2 MHz below it, and benches/chain_post.py reads the gain
# and the image rejection at the filter's outputs. Each run takes hours of one core.
chain: layout extracted
	@mkdir -p build/chain
	signoff sim corners/chain.toml chain --corner tt --samples 0 --out build/chain/wanted > build/chain/wanted.log 2>&1 \
		|| { echo "chain: the wanted run failed, see build/chain/wanted.log"; exit 1; }
	signoff sim corners/chain.toml chain --corner tt --samples 0 --at frf=2.438e9 --out build/chain/image > build/chain/image.log 2>&1 \
		|| { echo "chain: the image run failed, see build/chain/image.log"; exit 1; }
	$(PYTHON) benches/chain_post.py build/chain/wanted/spec/chain/tt build/chain/image/spec/chain/tt*

# Regenerate the gm/ID tables and print the sizing scripts' results
sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/size_lna.py
	$(PYTHON) sizing/size_mixer.py
	$(PYTHON) sizing/size_bias.py

# Redraw the datasheet plots from the last run of signoff/indfold.toml (needs matplotlib and klayout)
# A missing record stops the script. Give another run's records with
#   python3 doc/plots/make_plots.py --spec DIR/build/signoff/indfold/spec --gds DIR/build/gds/mixer_core.gds
plots:
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
