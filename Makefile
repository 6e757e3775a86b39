CONFIG  := signoff/gadring.toml
T       ?= 27
VDD     ?= 1.2
comma   := ,
empty   :=
space   := $(empty) $(empty)

.PHONY: typ sweep ripple test bench-tests logic-bench synth core drc lvs pex rules rule-tests layout-png model gradient flow curves run-data datasheet datasheet-check

typ: core
	signoff sim $(CONFIG) conversion --corner typ --samples 0

sweep: core
	signoff sim $(CONFIG) conversion --corner typ --samples 0 \
	  --at temp=$(subst $(space),$(comma),$(strip $(T))) --at vdd=$(subst $(space),$(comma),$(strip $(VDD)))

ripple: core
	signoff sim $(CONFIG) ripple --corner typ --samples 0

# the whole specification in the background, beside the drawn cells' and the flow's
# configurations; its log last, whose last line is the verdict
test: bench-tests rule-tests datasheet-check core
	@mkdir -p build
	@signoff run $(CONFIG) > build/test_gadring.log 2>&1 & main=$$!; \
	  cells=0; for c in $(DRAWN); do signoff run signoff/$$c.toml || cells=1; done; \
	  signoff run signoff/gadring_flow.toml; flow=$$?; \
	  wait $$main; rc=$$?; cat build/test_gadring.log; \
	  test $$cells -eq 0 && test $$flow -eq 0 && test $$rc -eq 0

bench-tests:
	tclsh tests/bench_code.tcl
	tclsh tests/bench_dry_run.tcl

logic-bench:
	bash tb/run_logic.sh

synth:
	bash tb/run_synth.sh

# The drawn core: the leaf cells and gadring_core, which places and wires them; one configuration
# of kind analog each (signoff/CELL.toml).
DRAWN   := gadring_tring gadring_zbias gadring_zring gadring_buf gadring_core
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

core:
	@rm -rf build/core build/gds
	@mkdir -p build/core
	@cd build/core && $(MAGIC) ../../layout/core.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@mkdir -p build/gds
	@for c in $(DRAWN); do \
	  (cd build/core && CELL=$$c $(MAGIC) ../../layout/gds.tcl > gds_$$c.log 2>&1) || { tail -20 build/core/gds_$$c.log; exit 1; }; \
	  test -s build/gds/$$c.gds || { echo "make core: build/gds/$$c.gds not written" >&2; exit 1; }; \
	done

# each passes only on signoff's PASS line for that check (a partial run's verdict exits 0)
drc lvs pex:
	@for c in $(DRAWN); do \
	  signoff run signoff/$$c.toml --only $@ > build/$@_$$c.log 2>&1; \
	  grep -v '^ *note' build/$@_$$c.log; \
	  grep -q '^PASS  $@ ' build/$@_$$c.log || { echo "make $@: $$c did not pass" >&2; exit 1; }; \
	done
	@if [ $@ = pex ]; then for c in $(DRAWN); do signoff extract signoff/$$c.toml $$c || exit 1; done; fi

# The own rule script (LU.b and the wide-line spacing) on the drawn core (its leaf cells flattened
# into it), and its tests.
rules:
	tclsh layout/rules.tcl build/core/gadring_core.mag

rule-tests:
	tclsh tests/run_rule_tests.tcl

# doc/core_layout.png from the built cells (needs ImageMagick's magick: Debian package imagemagick)
layout-png:
	mkdir -p doc
	tclsh layout/plot.tcl doc/core_layout.png 1000 build/core/gadring_core.mag

# The real-number ring model against the transistors at typical (benches/model.tcl): fits the
# model on a grid of bench points, runs it with gadring_ctrl in Icarus, prints max_diff_c.
model: core
	signoff sim $(CONFIG) model --corner typ --samples 0

# The reading's shift under a linear threshold-voltage gradient across the drawn core
# (benches/gradient.tcl, signoff/gradient.toml): trims without gradient, then +x, -x, +y and -y at
# 27 C, 1.2 V; the rings' centroids from build/core/devices.txt. Seven points on the schematics,
# about 3 core-minutes.
gradient: core
	signoff sim signoff/gradient.toml gradient --corner typ --samples 0

# gadring_ctrl through the kit's stock OpenROAD flow (flow/config.mk) into build/flow, judged at
# the slow and fast corners (flow/report.tcl); prints failures, slacks and violation counts.
flow:
	tclsh flow/run.tcl

# The datasheet's curves: benches/curves.tcl at typ, slow and fast (signoff/curves.toml), three runs
# at once of about 10 min each, collected into doc/data/curves.csv.
CORNERS := typ slow fast
curves: core
	@for c in $(CORNERS); do printf 'name = "curves_%s"\ninclude = "signoff/curves.toml"\n' $$c > build/curves_$$c.toml; done
	@pids=""; for c in $(CORNERS); do \
	  signoff sim build/curves_$$c.toml curves --corner $$c --samples 0 > build/curves_$$c.out 2>&1 & pids="$$pids $$!"; \
	done; for p in $$pids; do wait $$p || { tail -5 build/curves_*.out; exit 1; }; done
	tclsh datasheet/collect.tcl curves

# The full run's figures (a clean clone where `bash .ci/run` finished: make run-data RUN=/tmp/ci)
# into doc/data/, for the datasheet.
run-data:
	tclsh datasheet/collect.tcl run $(RUN)

# doc/datasheet.md and its plots from doc/data/ (gnuplot: Debian package gnuplot-nox).
datasheet:
	tclsh datasheet/make.tcl

# The datasheet made again into build/datasheet_check: doc/datasheet.md must be what the generator
# makes from the committed figures.
datasheet-check:
	rm -rf build/datasheet_check
	DATASHEET_OUT=build/datasheet_check tclsh datasheet/make.tcl
	diff -u doc/datasheet.md build/datasheet_check/datasheet.md
