# Gadring: the designers' commands (Gadring specification, "The customer's text").
#   make typ                                  one conversion at 27 C, 1.2 V, 1 MHz clock: code and reading
#   make sweep T="-20 27 105" VDD="1.08 1.2 1.32"   the same conversion at each listed point
#   make ripple                               the ripple bench at typical
#   make test                                 the measurement code's tests, then every signoff configuration;
#                                             the last line is the verdict
#   make bench-tests                          known-answer tests of the benches' measurement code
#   make logic-bench                          the control logic's own bench (behavioural rings)
CONFIG  := signoff/gadring.toml
T       ?= 27
VDD     ?= 1.2
comma   := ,
empty   :=
space   := $(empty) $(empty)

.PHONY: typ sweep ripple test bench-tests logic-bench synth core drc lvs pex model datasheet

typ:
	signoff sim $(CONFIG) conversion --corner typ --samples 0

sweep:
	signoff sim $(CONFIG) conversion --corner typ --samples 0 \
	  --at temp=$(subst $(space),$(comma),$(strip $(T))) --at vdd=$(subst $(space),$(comma),$(strip $(VDD)))

ripple:
	signoff sim $(CONFIG) ripple --corner typ --samples 0

test: bench-tests
	signoff run $(CONFIG)

bench-tests:
	python3 tests/bench_code.py

logic-bench:
	bash tb/run_logic.sh

synth:
	bash tb/run_synth.sh

# Parts of the specification not built yet: each stands in signoff/pending under its key.
core drc lvs pex model datasheet:
	@echo "make $@: not built yet; see the row '$@' in signoff/pending" >&2; exit 1
