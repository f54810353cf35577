CONFIGS := $(wildcard signoff/*.toml)
BENCHES := sp_hg sp_lp sp_supply_hg sp_supply_lp noise_hg noise_lp noise_split dc mode bias model iip3_hg tran
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: test check signoff tt pending layout plots crossings sweeps

test: check pending signoff

# PYTHON REQUIREMENTS
# Installed once for the Python that runs the tests and the benches' scripts, and again when
# requirements.txt changes.
build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build
	touch $@

check: build/requirements.stamp
	PDK=ihp-sg13g2 $(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# Magic goes on after a failed command, so the GDS must be there at the end. The folder is
# emptied first because Magic loads a lna_core.mag left there and paints over it.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/lna_core.gds || { tail -20 build/layout/magic.log; echo "layout: no build/layout/lna_core.gds"; exit 1; }
	rm -rf build/extracted build/signedoff
	signoff extract signoff/extract/lna_core.toml lna_core
	$(PYTHON) layout/signed_off.py build/extracted/lna_core.spice build/signedoff/lna_core.spice

plots: sweeps
	$(PYTHON) doc/plots.py
	$(PYTHON_EXE) layout/plot.py

signoff: build/requirements.stamp layout
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

tt: build/requirements.stamp layout
	for bench in $(BENCHES); do signoff sim signoff/lna.toml $$bench --corner tt --samples 0 > /dev/null || exit 1; done
	for bench in $(BENCHES); do echo; echo "$$bench at tt"; cat build/signoff/lna.sim.$$bench/spec/table.md; done

# Crossings of the specification's ranges that its corners leave out, run once outside CI. Each
# bench's line of figures, and every row that it misses, goes to build/crossings.txt.
CROSSING_BENCHES := sp_hg sp_lp noise_hg dc mode bias iip3_hg
CROSSINGS := lna_crossings:ss_wcs_cold lna_crossings:ss_wcs_hot lna_crossings:ff_bcs_cold \
	lna_crossings:ff_bcs_hot lna:ff_hot:vdd=1.08 lna:tt:vdd=1.08 lna:tt:vdd=1.32

crossings: layout
	rm -f build/crossings.txt
	for case in $(CROSSINGS); do \
	  config=$$(echo $$case | cut -d: -f1); corner=$$(echo $$case | cut -d: -f2); at=$$(echo $$case | cut -d: -f3); \
	  path=signoff/$$config.toml; test $$config = lna || path=signoff/crossings/$$config.toml; \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim $$path $$bench --corner $$corner $${at:+--at $$at} --samples 0 > build/crossing.out 2>&1 \
	      || echo "$$bench $$case: signoff sim ended non-zero" >> build/crossings.txt; \
	    grep -E "^$$bench |missed|not measured" build/crossing.out >> build/crossings.txt; \
	  done; \
	done
	cat build/crossings.txt

# The model over mode, supply and temperature at each process, fitted at nine points of each
# through the model bench, with every point held to the specification's limits.
sweeps: build/requirements.stamp layout
	$(PYTHON) -m model sweeps --output build/sweeps.json | tee build/sweeps.txt
