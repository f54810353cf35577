CONFIGS := $(wildcard signoff/*.toml)
BENCHES := sp_hg sp_lp sp_step sp_supply_hg sp_supply_lp sp_supply_step sp_ground_hg sp_ground_lp sp_ground_step noise_hg noise_lp noise_step noise_split dc mode powerdown wakeup bias model iip3_hg iip3_lp iip3_step compression_step tran
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: test check signoff tt pending gds layout plots crossings sweeps views touchstone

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

# Magic goes on after a failed command, so each GDS must be there at the end. The folder is
# emptied first because Magic loads a .mag left there and paints over it. Magic writes no EXTBlock
# over the buffer's rppd, which layout/extblock.py adds.
DRAWN := lna_core lna_buffer

gds:
	rm -rf build/layout
	mkdir -p build/layout
	for cell in $(DRAWN); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; echo "layout: no build/layout/$$cell.gds"; exit 1; }; \
	done
	$(PYTHON) layout/extblock.py build/layout/lna_buffer.gds

# The signed-off views: Magic's extraction, which signoff extract makes only from a layout that
# matches its schematic, with pre_layout=1 put back on every MOS.
layout: gds
	rm -rf build/extracted build/signedoff
	for cell in $(DRAWN); do \
	  signoff extract signoff/extract/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) layout/signed_off.py build/extracted/$$cell.spice build/signedoff/$$cell.spice || exit 1; \
	done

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
# case is CONFIG:CORNER[:PARAMETERS] and writes its benches' lines of figures, and every row that
# they miss, to build/crossings/CASE.txt, so `make -j4 crossings` runs four cases at once.
space := $(subst ,, )
CROSSING_BENCHES := sp_hg sp_lp sp_step sp_ground_hg sp_ground_lp noise_hg dc mode powerdown wakeup bias iip3_hg iip3_lp iip3_step compression_step
CROSSINGS := lna_crossings:ss_wcs_cold lna_crossings:ss_wcs_hot lna_crossings:ff_bcs_cold \
	lna_crossings:ff_bcs_hot lna:ff_hot:vdd=1.08 lna:tt:vdd=1.08 lna:tt:vdd=1.32 \
	lna:ff_hot:iref=18u lna:ff_hot:iref=22u lna_crossings:ss_wcs_cold:iref=18u lna_crossings:ss_wcs_cold:iref=22u \
	lna_crossings:ss_wcs_hot:iref=18u lna_crossings:ss_wcs_hot:iref=22u
CROSSING_FILES := $(foreach case,$(CROSSINGS),build/crossings/$(subst =,-,$(subst :,_,$(case))).txt)

crossings: $(CROSSING_FILES)
	cat $^ > build/crossings.txt
	cat build/crossings.txt

$(CROSSING_FILES): layout
	mkdir -p build/crossings; rm -f $@.error
	for case in $(CROSSINGS); do test "build/crossings/$$(echo $$case | tr :=  _-).txt" = "$@" && break; done; \
	config=$$(echo $$case | cut -d: -f1); corner=$$(echo $$case | cut -d: -f2); at=$$(echo $$case | cut -d: -f3); \
	path=signoff/$$config.toml; test $$config = lna || path=signoff/crossings/$$config.toml; \
	signoff sim $$path $(CROSSING_BENCHES) --corner $$corner $${at:+--at $$at} --samples 0 -j 1 \
	  --out $(basename $@) > $@.out 2>&1 || echo "$$case: signoff sim ended non-zero" > $@.error; \
	{ cat $@.error 2>/dev/null; grep -E "^($(subst $(space),|,$(CROSSING_BENCHES))) |missed|not measured" $@.out; } > $@

# The core's three netlists side by side at the five corners: its schematic, Magic's extraction,
# and the signed-off view that every row simulates.
VIEW_BENCHES := sp_hg sp_lp noise_hg noise_lp iip3_hg
VIEW_OPTIONS := schematic:--schematic magic:-Dcore_view=build/extracted/lna_core.spice signed_off:
VIEW_FILES := $(foreach view,$(VIEW_OPTIONS),build/views/$(firstword $(subst :, ,$(view))).txt)

views: $(VIEW_FILES)
	cd build/views && grep -H "" $(notdir $^)

$(VIEW_FILES): layout
	mkdir -p build/views
	rm -f $@.error
	signoff sim signoff/lna.toml $(VIEW_BENCHES) --samples 0 -j 2 --out $(basename $@) \
	  $(word 2,$(subst :, ,$(filter $(notdir $(basename $@)):%,$(VIEW_OPTIONS)))) > $@.out 2>&1 \
	  || echo "signoff sim ended non-zero (a missed row or a failed run)" > $@.error
	{ cat $@.error 2>/dev/null; grep -E "^($(subst $(space),|,$(VIEW_BENCHES))) |missed|not measured" $@.out; } > $@

# The model over mode, supply and temperature at each process with both passive extremes, fitted
# at nine points of each through the model's fit bench, with every point held to the limits.
sweeps: build/requirements.stamp layout
	$(PYTHON) -m model sweeps --output build/sweeps.json | tee build/sweeps.txt

# Touchstone views for integrators, outside CI: each mode at the five corners. Each bench's post
# writes lna.s2p in its run folder, and the files are gathered under the mode's and corner's name.
TOUCHSTONE_MODES := hg lp step
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

touchstone: build/requirements.stamp layout
	rm -rf build/touchstone
	mkdir -p build/touchstone
	signoff sim signoff/lna.toml $(addprefix touchstone_,$(TOUCHSTONE_MODES)) --samples 0 -j 2 \
	  --out build/touchstone/runs > build/touchstone/signoff.log 2>&1 || { tail -20 build/touchstone/signoff.log; exit 1; }
	for mode in $(TOUCHSTONE_MODES); do for corner in $(CORNERS); do \
	  cp build/touchstone/runs/spec/touchstone_$$mode/$$corner/lna.s2p build/touchstone/lna_$${mode}_$$corner.s2p || exit 1; \
	done; done
	grep -E "^touchstone_" build/touchstone/signoff.log
	ls build/touchstone/*.s2p
