# Ixlo make targets

PYTHON ?= python3
CORNERS := ss_n40C_1v60 ss_100C_1v60
SAMPLE := inv_2 buf_8
DRIVERS := inv_2 buf_8
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
STAMP = @date '+== %H:%M:%S $(1)'

# One thread for every numerical library; ngspice runs are spread over processes instead
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: run test unit signoff lib sample extract bench clean

# Main job on the default design
run:
	$(PYTHON) -m ixlo.cli run --jobs $(JOBS)

# Sample build, unit tests, then sign-off on what was just built
test: sample unit signoff

unit:
	$(call STAMP,unit tests)
	$(PYTHON) -m pytest -q
	$(call STAMP,unit tests done)

signoff:
	$(call STAMP,signoff run)
	signoff run signoff/ixlo.toml
	$(call STAMP,signoff done)

extract:
	$(call STAMP,extraction)
	$(PYTHON) -m ixlo.cells.extract

# CI sample, characterised afresh into build/
sample: extract
	$(call STAMP,characterisation of $(SAMPLE))
	$(PYTHON) -m ixlo.cells.characterize --cells $(SAMPLE) --corners $(CORNERS) --jobs $(JOBS)
	for corner in $(CORNERS); do \
	  $(PYTHON) -m ixlo.cells.liberty --corner $$corner --cells $(SAMPLE) --out build/lib/ixlo_$$corner.lib || exit 1; \
	done
	$(call STAMP,characterisation done)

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
