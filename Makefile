# cocdoubler

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/cocdoubler.toml
# One job a core, so that no run shares its core. signoff queues the three whole-circuit runs
# into 200 ohm last, so the ninth starts when the first ends and still ends before the runs into
# 2 kohm (run times in the architecture document).
JOBS ?= $(shell nproc)

.DEFAULT_GOAL := all

include rtl/seq.mk

.PHONY: all announce setup doubler plot sim datasheet test check check-channel clean layout layout_picture flow

all: doubler plot

# Python packages that the measurement code and the plot import
setup:
	$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy matplotlib

# Say what the default goal costs before it starts
announce:
	@echo "The typical whole-circuit run takes about 50 minutes of one core."
	@echo "Its plot will be in build/doubler_tt.png."

# Run the typical whole-circuit bench into 500 ohm. signoff sim prints every row's figure and
# exits non-zero when one is missed; the plot follows whenever the run left a record.
doubler: announce setup seq
	-$(SIGNOFF) sim $(CONFIG) doubler --corner tt --at rl=500 --out build/doubler_tt

# Plot vout, ac and both gates of that run
plot:
	$(PYTHON) -m cocdoubler.plot build/doubler_tt build/doubler_tt.png

# Run one bench at one corner, for example make sim BENCH=loop CORNER=tt
CORNER ?= tt
sim: setup seq
	@test -n "$(BENCH)" || { echo "make sim needs BENCH=NAME (and CORNER=NAME, tt by default)" >&2; exit 2; }
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) -j 1 --out build/sim_$(BENCH)_$(CORNER)

# Write doc/datasheet.rst, its plots and the README's results from the last sign-off run
# PCE_PLOT=no leaves out the model's PCE plot, and the datasheet says so; otherwise a PCE plot
# that can't be made fails the target, as does a missing run or record.
# MODEL_RUN=FOLDER takes the model parameters from another model bench run of the same design;
# RUN_NOTE=TEXT says what the run was.
REPORT ?= build/signoff/cocdoubler
CHANNEL_REPORT ?= build/signoff/channel_n
RECORD ?= $(REPORT)/spec/doubler/tt_rl_500
PCE_PLOT ?= yes
datasheet: setup
	$(PYTHON) -m cocdoubler.datasheet --report $(REPORT) --channel-report $(CHANNEL_REPORT) \
		--record $(RECORD) $(if $(MODEL_RUN),--model-run $(MODEL_RUN)) $(if $(RUN_NOTE),--run-note "$(RUN_NOTE)") \
		$(if $(filter no,$(PCE_PLOT)),--without-pce-plot)

# Draw the NMOS channel into build/layout (GDS and .mag) with the kit's Magic
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout:
	$(LAYOUT_PYTHON) layout/channel_n.py

# Draw it and render its picture into doc
layout_picture:
	$(LAYOUT_PYTHON) layout/channel_n.py --png

# Run the sequencer through the stock OpenROAD flow into build/flow and time it at slow and fast
flow:
	$(PYTHON) flow/flow.py

# Run the project's own tests
test: setup seq
	$(PYTHON) -m unittest discover -s tests -v

# Run the tests, draw the NMOS channel, and run the sign-off on every configuration
# In CI the drawn channel's configuration runs its drawn checks, its lock and its planted
# fault; its trim row, 90 more trim samples, would take CI past its time limit, and runs in
# check-channel (listed in signoff/pending). The whole design's run comes last, so its verdict
# is CI's last line; make fails if either run does.
CHANNEL_CONFIG := signoff/channel_n.toml
CHANNEL_CHECKS := lock,drc,lvs,pex,faults
check: test layout
	status=0; \
	$(SIGNOFF) run -j $(JOBS) --only $(CHANNEL_CHECKS) $(CHANNEL_CONFIG) || status=1; \
	$(SIGNOFF) run -j $(JOBS) $(CONFIG) || status=1; \
	exit $$status

# Run the drawn channel's configuration whole, with its trim row on the extracted channel
check-channel: seq layout
	$(SIGNOFF) run -j $(JOBS) $(CHANNEL_CONFIG)

clean:
	rm -rf build
