CONFIGS := $(wildcard signoff/*.toml)
BENCHES := sp_hg sp_lp sp_supply_hg sp_supply_lp noise_hg dc mode bias iip3_hg tran
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: test check signoff tt pending layout plot

test: check pending signoff

check:
	PDK=ihp-sg13g2 $(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# Magic goes on after a failed command, so the GDS must be there at the end. The folder is
# emptied first because Magic loads a lna_core.mag left there and paints over it.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/lna_core.gds || { tail -20 build/layout/magic.log; echo "layout: no build/layout/lna_core.gds"; exit 1; }

plot: layout
	$(PYTHON_EXE) layout/plot.py

signoff: layout
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

tt:
	for bench in $(BENCHES); do signoff sim signoff/lna.toml $$bench --corner tt --samples 0 > /dev/null || exit 1; done
	for bench in $(BENCHES); do echo; echo "$$bench at tt"; cat build/signoff/lna.sim.$$bench/spec/table.md; done
