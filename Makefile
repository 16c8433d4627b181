# Ixlo make targets

PYTHON ?= python3
CORNERS := ss_n40C_1v60 ss_100C_1v60
SAMPLE := inv_2 buf_8
DRIVERS := inv_2 buf_8
JOBS ?= $(shell nproc)

.PHONY: run test lib sample extract bench clean

# Main job on the default design
run:
	$(PYTHON) -m ixlo.cli run --jobs $(JOBS)

# Unit tests, then sign-off on what the sample build just made
test: sample
	$(PYTHON) -m pytest -q
	signoff run signoff/ixlo.toml

extract:
	$(PYTHON) -m ixlo.cells.extract

# CI sample, characterised afresh into build/
sample: extract
	$(PYTHON) -m ixlo.cells.characterize --cells $(SAMPLE) --corners $(CORNERS) --jobs $(JOBS)
	for corner in $(CORNERS); do \
	  $(PYTHON) -m ixlo.cells.liberty --corner $$corner --cells $(SAMPLE) --out build/lib/ixlo_$$corner.lib || exit 1; \
	done

# Committed library of every driver
lib: extract
	$(PYTHON) -m ixlo.cells.characterize --cells $(DRIVERS) --corners $(CORNERS) --jobs $(JOBS)
	for corner in $(CORNERS); do \
	  $(PYTHON) -m ixlo.cells.liberty --corner $$corner --cells $(DRIVERS) --out lib/ixlo_$$corner.lib || exit 1; \
	done

bench:
	$(PYTHON) benches/speed.py

clean:
	rm -rf build
