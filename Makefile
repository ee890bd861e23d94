# barim

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/barim.toml
CONFIGS := $(wildcard signoff/*.toml)
STAMP := build/.setup

.PHONY: all setup modulator test pytest signoff tables headroom loop bench crossings input-cm pending layout layout-plot drc flow model plots clean

all: modulator

# install the project's Python packages
$(STAMP): requirements.txt
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not on PATH"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

setup: $(STAMP)

# run the whole modulator at typical and print its density and power
modulator: $(STAMP)
	@echo "modulator_dc at typical runs for about 15 minutes on one core and prints nothing until it ends;"
	@echo "ngspice's log grows in build/signoff/barim/spec/modulator_dc/typical/run.log"
	$(SIGNOFF) sim $(CONFIG) modulator_dc --corner typical --samples 0

# fit the model at typical from the block benches and print its SNDR
model: $(STAMP)
	@echo "the model bench runs four block benches first, about 8 minutes on one core; its log grows in"
	@echo "build/signoff/barim/spec/model/typical/command.log"
	$(SIGNOFF) sim $(CONFIG) model --corner typical --samples 0

# redraw the datasheet's model plots from a fresh model run at typical
PLOT_RUN := build/plots/signoff
# differential input (V) and ones density of the transistor modulator_dc run at typical
TRANSISTOR_POINTS ?= 0.25:0.75
plots: $(STAMP)
	@# signoff sim exits 1 when a row is missed, which still leaves the fitted parameters
	-$(SIGNOFF) sim $(CONFIG) model --corner typical --samples 0 --out $(PLOT_RUN)
	$(PYTHON) model/plots.py $(PLOT_RUN)/spec/model/typical/parameters.json \
	  --label "typical, fitted at commit $$(git rev-parse --short HEAD)" \
	  $(foreach point,$(TRANSISTOR_POINTS),--transistor $(point))

# run the project's own tests, then sign-off on every configuration
test: pytest pending signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

# Run the configurations side by side, because the extracted int1 benches would otherwise wait
# for the whole-modulator runs, and print each log once its run has ended.
signoff: $(STAMP) layout
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config, log in build/logs/signoff-$$name.log"; \
	  $(SIGNOFF) run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  echo "== signoff run signoff/$${entry#*:}.toml"; cat build/logs/signoff-$${entry#*:}.log; \
	done; \
	exit $$status

# draw int1 with the kit's PCells
layout: $(STAMP)
	$(PYTHON) layout/int1.py --out build/gds/int1.gds

# run the kit's DRC deck on int1 on one thread, density aside
drc: layout
	$(PYTHON) $$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/int1.gds --topcell=int1 --mp=1 --density_thr=1 --no_density --run_dir=build/drc

# redraw the committed picture of int1
layout-plot: $(STAMP)
	$(PYTHON) layout/int1.py --out build/gds/int1.gds --png doc/plots/int1_layout.png

# take the decimator through the stock OpenROAD flow and time it at slow and fast
flow: $(STAMP)
	$(PYTHON) flow/run.py

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# one bench at one corner: make bench BENCH=int1_gain CORNER=typical
BENCH ?= int1_gain
CORNER ?= typical
bench: $(STAMP)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# run each block's shortest bench at the crossings of the ranges, once, outside CI
CROSSINGS := fast_low_supply,slow_fast_passives,fast_slow_passives
crossings: $(STAMP)
	$(SIGNOFF) sim $(CONFIG) int1_settle int2_gain decision --corner slow --samples 0 --out build/crossings/slow
	$(SIGNOFF) sim benches/crossings.toml int1_settle int2_gain decision --corner $(CROSSINGS) --samples 0 --out build/crossings/ranges

# run modulator_dc's half-scale input at typical with input common modes of 0.40 and 0.50 V, once, outside CI
input-cm: $(STAMP)
	@echo "two modulator runs of about 12 minutes each on one core; their logs grow in build/input_cm/spec/modulator_cm/"
	$(SIGNOFF) sim benches/input_cm.toml modulator_cm --corner typical_cm040,typical_cm050 --samples 0 -j 2 --out build/input_cm

# regenerate design tables and plots
tables: $(STAMP)
	$(PYTHON) design/devices.py

headroom: $(STAMP)
	$(PYTHON) design/headroom.py

loop: $(STAMP)
	$(PYTHON) design/loop.py --plot doc/plots/loop_coefficients.png

clean:
	rm -rf build
