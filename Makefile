# indfold build, tests and sign-off

PYTHON ?= python3

.PHONY: all test signoff sizing plots clean

# Nothing is compiled yet: the Verilog-A model and the core's layout are not built
all:
	@echo "make all: no model or layout to build yet"

test:
	$(PYTHON) -m pytest -q tests

signoff:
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
