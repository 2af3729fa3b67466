# ==========================================================================
# Makefile  receiver lane: set-up, benches, tests, sign-off
# ==========================================================================

PYTHON   ?= python3
CORNER   ?= tt
JOBS     ?= 2
PACKAGES  = numpy scipy scikit-rf matplotlib pytest cocotb

.PHONY: setup channel model table lane sampler dac dac-mismatch logic blocks bathtub plots datasheet wire-margins ss0c \
        mismatch supply-step supply-corners cm-range jtol test check signoff clean

# --------------------------------------------------------------------------
# Set-up
# --------------------------------------------------------------------------

build/.setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f "$$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" || { echo "missing ASAP7 under PDK_ROOT"; exit 1; }
	mkdir -p build && touch $@

setup: build/.setup

# --------------------------------------------------------------------------
# Generated sources
# --------------------------------------------------------------------------

channel: setup
	$(PYTHON) model/channel.py

# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

# Block simulations at one corner, the model built from them, the logic trained on it with and
# without a reference, with the training plots in the run folder
model: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/lane.py model

# The model's frequency table alone, the short run of the model's fault
table: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/lane.py table

# The main job: the model's lane part, then the transistor lane at one corner, with its eye plot
# in the run folder
lane: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/lane.py lane

sampler: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/sampler.py

dac: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/dac.py

dac-mismatch: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/dac_mismatch.py --workers $(JOBS)

logic: setup
	$(PYTHON) benches/logic/run.py

blocks: setup
	@for deck in benches/blocks/*_tb.sp; do \
	  echo "== $$deck"; $(PYTHON) benches/run_block.py $$deck --corner $(CORNER) || exit 1; done

# The model's statistical eye at one corner as a bathtub, in the run folder
bathtub: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/lane.py model --out build/bathtub/$(CORNER) --bathtub

# The datasheet's eye, training and bathtub plots renewed in doc/plots, from runs at the corners committed
plots: setup
	rm -rf build/plots
	env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST SIGNOFF_CORNER=tt \
	  $(PYTHON) benches/lane.py lane --out build/plots/lane_tt
	env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST SIGNOFF_CORNER=ss \
	  $(PYTHON) benches/lane.py lane --out build/plots/lane_ss
	env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST SIGNOFF_CORNER=tt \
	  $(PYTHON) benches/lane.py model --out build/plots/model_tt
	env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST SIGNOFF_CORNER=ss \
	  $(PYTHON) benches/lane.py model --out build/plots/model_ss --bathtub
	cp build/plots/lane_tt/eye.png doc/plots/eye_tt.png
	cp build/plots/lane_ss/eye.png doc/plots/eye_ss.png
	cp build/plots/model_tt/training.png doc/plots/training_tt.png
	cp build/plots/model_ss/refless_training.png doc/plots/refless_training_ss.png
	cp build/plots/model_ss/bathtub.png doc/plots/bathtub_ss.png

# The datasheet's tables and plots and the README's results from the release run and the
# jitter-tolerance run of the same commit; the generator writes nothing if an input is missing
RUN      ?= build/signoff/lane
JTOL     ?= build/jtol
COMMIT   ?=
RUN_NOTE ?=
WALL_MIN ?=
CPU_MIN  ?=
datasheet:
	@test -n "$(COMMIT)" -a -n "$(RUN_NOTE)" -a -n "$(WALL_MIN)" -a -n "$(CPU_MIN)" || \
	  { echo "make datasheet needs COMMIT, RUN_NOTE, WALL_MIN and CPU_MIN"; exit 1; }
	$(PYTHON) benches/datasheet.py --run-dir $(RUN) --jtol $(JTOL) --commit $(COMMIT) \
	  --run "$(RUN_NOTE)" --wall-min $(WALL_MIN) --cpu-min $(CPU_MIN)

# --------------------------------------------------------------------------
# Sweeps outside CI, recorded in doc/ (failures too)
# --------------------------------------------------------------------------

# Jitter tolerance from 100 kHz to 200 MHz at 0 and +-5000 ppm and the
# tracked offset, on the model at tt, ss and ff, JOBS points at once; the
# loop parameters and statistical eyes come from the last sign-off run's
# model bench, and a corner without one runs the model bench first
MODEL_RUNS ?= build/signoff/lane/spec/model
jtol: setup
	$(PYTHON) benches/jtol.py --model-runs $(MODEL_RUNS) --out build/jtol --jobs $(JOBS) \
	  --commit $$(git rev-parse --short HEAD)

# Every margin at ss with the wire loads as estimated and doubled
wire-margins: setup
	$(PYTHON) benches/margins.py --corner ss --set wire=1 --set wire=2 --jobs 4 \
	  --out build/wire_margins --table doc/wire_margins.rst --title "Margins with doubled wire loads"

# The slow corner at 0 C, where temperature inversion can make it slower
ss0c: setup
	$(PYTHON) benches/margins.py --corner ss --set temp=0 --bench startup --bench sampler --bench lane \
	  --jobs 3 --out build/ss0c --table doc/ss0c.rst --title "The slow corner at 0 C"

# 64 fixed seeds of mismatch on bias, band source, DAC and pump at each
# corner in turn, JOBS runs at once; a corner that fails is recorded as such
mismatch: setup
	mkdir -p build/mismatch
	rm -f build/mismatch/*.rst
	-for corner in tt ss ff; do \
	  SIGNOFF_CORNER=$$corner $(PYTHON) benches/dac_mismatch.py --seeds 64 --workers $(JOBS) \
	    --out build/mismatch/$$corner --table build/mismatch/$$corner.rst; done
	$(PYTHON) benches/dac_mismatch.py --document doc/mismatch.rst \
	  build/mismatch/tt.rst build/mismatch/ss.rst build/mismatch/ff.rst

# The transistor lane with its vdd stepped 5 mV at checked bit 40, at tt and ss
supply-step: setup
	$(PYTHON) benches/supply_step.py --corner tt --corner ss --step-mv 5 --jobs $(JOBS) \
	  --out build/supply_step --table doc/supply_step.rst --plots doc/plots

# The loaded oscillator's step and ripple decks at the corners and the two
# crossings, JOBS runs at once
SUPPLY_SETTINGS = tt ss ff ss:--temp=0 ff:--temp=105:--vdd=0.665
supply-corners: setup
	@for deck in osc_supply_tb osc_ripple_tb; do for setting in $(SUPPLY_SETTINGS); do \
	  corner=$${setting%%:*}; extra=$$(echo $${setting#$$corner} | tr ':=' '  '); \
	  name=$$deck-$$(echo $$setting | tr ':=.' '___'); \
	  echo "$(PYTHON) benches/run_block.py benches/blocks/$$deck.sp --corner $$corner $$extra \
	    --out build/supply_corners/$$name > build/supply_corners/$$name.txt"; done; done \
	  | (mkdir -p build/supply_corners && xargs -P $(JOBS) -I{} sh -c '{}')
	@for result in build/supply_corners/*.txt; do echo "== $$result"; \
	  grep -E 'freq_ppm_mv|ripple_ppm_mv|in_phase_ppm_mv|freq_before_ghz|freq_ghz' $$result; done

# The lane at ss with the transmitter common mode at both ends of its range
cm-range: setup
	$(PYTHON) benches/cm_range.py --corner ss --tx-cm 0.40 --tx-cm 0.50 --out build/cm_range \
	  --table doc/cm_range.rst

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests

# The release bars: nothing of the sign-off may be open, and only a pass passes
signoff: setup
	signoff run signoff/lane.toml --release 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF PASS( |$$)' || { echo "sign-off failed"; exit 1; }

check: test signoff

clean:
	rm -rf build
