# indfold build, tests and sign-off

PYTHON ?= python3

.PHONY: all layout test signoff sizing plots clean

# The Verilog-A model is not built yet
all: layout

# Draw the mixer core from the kit's PCells
layout:
	$(PYTHON) layout/mixer_core.py

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/mixer_core.toml
	signoff run signoff/indfold.toml

# Regenerate the gm/ID tables and print the sizing scripts' results
sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/size_lna.py
	$(PYTHON) sizing/size_mixer.py
	$(PYTHON) sizing/size_bias.py

# Redraw the datasheet plots from the last signoff run (needs matplotlib)
plots:
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
