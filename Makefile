# cocdoubler

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/cocdoubler.toml

include rtl/seq.mk

.PHONY: all doubler plot test check clean

all: doubler plot

# Run the typical whole-circuit bench into 500 ohm
doubler: seq
	$(SIGNOFF) sim $(CONFIG) doubler --corner tt --at rl=500 --out build/doubler_tt

# Plot vout, ac and both gates of that run
plot:
	$(PYTHON) -m cocdoubler.plot build/doubler_tt build/doubler_tt.png

# Run the project's own tests
test: seq
	$(PYTHON) -m unittest discover -s tests -v

# Run the tests and the sign-off
check: test
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
