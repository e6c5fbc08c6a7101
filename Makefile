# Kolvi benches, tests and sign-off

CONFIG := signoff/kolvi.toml
TYPICAL := tt_1v80_27c
BENCHES := ota_ac ota_loop startup powerup supply passband range250
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all check test signoff pending full-scale plots clean

# typical-corner benches and their table
all:
	signoff sim $(CONFIG) $(BENCHES) --corner $(TYPICAL) --samples 0 -j $(JOBS) --out build/typical
	cat build/typical/spec/table.md

check: pending signoff test

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG) -j $(JOBS)

test:
	$(PYTHON) -m pytest -q tests

# full-scale 490 Hz tone at ss 1.62 V 0 C, both integrators' peak swing; too long for CI
full-scale:
	signoff sim $(CONFIG) full_scale --corner ss_1v62_0c -j 1 --out build/full_scale

clean:
	rm -rf build

# response plot of the README from the last signoff run
plots:
	$(PYTHON) model/plot_response.py build/signoff/kolvi/spec/values.csv --run "$(RUN)"
