# cocdoubler

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/cocdoubler.toml
# In the last local CI run signoff started the next bench only once every run of the doubler
# bench had ended, and with one job a core the ninth whole-circuit run waited for the first to
# end. One job more than the cores starts all nine together on 8 cores.
JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

.DEFAULT_GOAL := all

include rtl/seq.mk

.PHONY: all setup doubler plot test check clean

all: doubler plot

# Python packages that the measurement code and the plot import
setup:
	$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy matplotlib

# Run the typical whole-circuit bench into 500 ohm. signoff sim prints every row's figure and
# exits non-zero when one is missed; the plot follows whenever the run left a record.
doubler: setup seq
	-$(SIGNOFF) sim $(CONFIG) doubler --corner tt --at rl=500 --out build/doubler_tt

# Plot vout, ac and both gates of that run
plot:
	$(PYTHON) -m cocdoubler.plot build/doubler_tt build/doubler_tt.png

# Run the project's own tests
test: setup seq
	$(PYTHON) -m unittest discover -s tests -v

# Run the tests and the sign-off
check: test
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build
