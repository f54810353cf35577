CONFIGS := $(wildcard signoff/*.toml)
BENCHES := sp_hg sp_lp sp_supply_hg sp_supply_lp noise_hg dc mode bias iip3_hg tran
PYTHON ?= python3

.PHONY: test check signoff tt pending

test: check pending signoff

check:
	PDK=ihp-sg13g2 $(PYTHON) -m unittest discover -s tests -p 'test_*.py'

signoff:
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

tt:
	for bench in $(BENCHES); do signoff sim signoff/lna.toml $$bench --corner tt --samples 0 > /dev/null || exit 1; done
	for bench in $(BENCHES); do echo; echo "$$bench at tt"; cat build/signoff/lna.sim.$$bench/spec/table.md; done
