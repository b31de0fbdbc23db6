# dulfe: make targets. The sign-off is `signoff run signoff/dulfe.toml` (only SIGNOFF PASS is signed off).
CORNER ?= tt
CONFIG := signoff/dulfe.toml
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim enc test pytest signoff deps crossings wake-nodes cpu-share mirror-mc layout lvs model help

help:
	@echo "make sim CORNER=tt|slow|fast   channel at 0.5, 5 and 50 fC: peak, peaking time, baseline, gain"
	@echo "make enc CORNER=tt|slow|fast   ENC in electrons rms (an estimate from .noise) at -40, 27 and 85 C, with shares"
	@echo "make test                      pytest, then signoff run on every configuration in signoff/"
	@echo "make cpu-share                 CPU seconds of the last sign-off's runs, and their start's share"
	@echo "make mirror-mc                 ratio error of each matched unit mirror of the shaper core (64 samples)"

# The channel bench through the sign-off tool's single-bench runner, at one corner.
sim: deps
	@status=0; signoff sim $(CONFIG) channel --corner $(CORNER) || status=$$?; \
	$(PYTHON) tools/show.py channel $(CORNER) || status=1; exit $$status

enc: deps
	@status=0; signoff sim $(CONFIG) noise --corner $(CORNER) || status=$$?; \
	$(PYTHON) tools/show.py noise $(CORNER) || status=1; exit $$status

# Python packages the measurement code and its tests import, installed where missing.
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q numpy pytest
	@for tool in signoff ngspice; do command -v $$tool >/dev/null || { echo "ERROR: $$tool is not on PATH"; exit 1; }; done

# Regenerates benches/wake_nodes.inc and benches/core_nodes.inc (net names for the runs' states) after a netlist change.
wake-nodes:
	$(PYTHON) tools/wake_nodes.py

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

# CPU seconds of the last sign-off's runs and the share of their start (EN-low point, wake-up, first guess).
cpu-share:
	$(PYTHON) tools/cpu_share.py $(wildcard build/signoff/*/spec)

# The ratio error under mismatch of every matched mirror of spice/shaper_core.sp (tools/mirror_mc.py).
mirror-mc: deps
	$(PYTHON) tools/mirror_mc.py --table

layout lvs:
	@echo "$@: the drawn shaper core (layout/shaper_core.tcl) is not built yet; see signoff/pending"; exit 1

model:
	@echo "model: the SystemVerilog model (model/dulfe.sv, tools/fit_model.py) is not built yet; see signoff/pending"; exit 1

# The crossings of the specification's ranges, each bench once, outside CI (benches/crossings.toml).
# Rows with temperatures run at both ends; the tail rows with two mismatch samples (the fewest signoff takes). Logs under build/signoff/crossings.
CROSSINGS := x_slow_cold,x_fast_hot_low,x_ss_bcs,x_ff_wcs
crossings: deps
	@status=0; for bench in pulse csa_loop loops enable tail; do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 2 -j 4 \
	    --out build/signoff/crossings/$$bench || status=1; done; exit $$status
