# Ixlo make targets

PYTHON ?= python3
CORNERS := ss_n40C_1v60 ss_100C_1v60
SAMPLE := inv_2 buf_8
DRIVERS := inv_2 buf_8 clkbuf_4 nand3_1 mux2i_2 ebufn_2
STAGE_CELLS := buf_8 clkbuf_4 inv_2 nand3_1 mux2i_2 ebufn_2
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
SAMPLE_JOBS = $(words $(SAMPLE) $(SAMPLE))
STAGE_JOBS = $(shell echo $$(( $(JOBS) > $(SAMPLE_JOBS) + 1 ? $(JOBS) - $(SAMPLE_JOBS) : 1 )))
STAMP = @date '+== %H:%M:%S $(1)'

# One thread for every numerical library; ngspice runs are spread over processes instead
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

# One install stamp per Python, so that a new virtual environment gets its own install
PREFIX_KEY := $(shell $(PYTHON) -c 'import hashlib, sys; print(hashlib.sha256(sys.prefix.encode()).hexdigest()[:16])')
INSTALLED := build/install/$(PREFIX_KEY)

.PHONY: run test unit signoff lib sample extract bench domain clean install

# Main job on the default design
run: install
	$(PYTHON) -m ixlo.cli run --jobs $(JOBS)

# Sample build, then the unit tests beside sign-off on what was just built. The unit tests take one core for a few
# minutes while signoff keeps the others busy, so they run in the background and their log follows signoff's.
test: install sample
	$(call STAMP,unit tests beside signoff run)
	@mkdir -p build; rm -f build/unit.log
	$(PYTHON) -m pytest -q > build/unit.log 2>&1 & unit=$$!; \
	signoff run signoff/ixlo.toml; status=$$?; \
	wait $$unit; unit_status=$$?; \
	echo "== unit tests (exit status $$unit_status)"; cat build/unit.log; \
	[ $$unit_status -eq 0 ] && exit $$status || exit 1
	$(call STAMP,unit tests and signoff done)

# The package and its dependencies, into the Python that runs make
install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(call STAMP,install into $(shell $(PYTHON) -c 'import sys; print(sys.prefix)'))
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	mkdir -p $(dir $@) && touch $@

unit:
	$(call STAMP,unit tests)
	$(PYTHON) -m pytest -q
	$(call STAMP,unit tests done)

signoff:
	$(call STAMP,signoff run)
	signoff run signoff/ixlo.toml
	$(call STAMP,signoff done)

extract: install
	$(call STAMP,extraction)
	$(PYTHON) -m ixlo.cells.extract
	$(PYTHON) -m ixlo.nets.drawn

# CI sample, characterised afresh into build/. The timing tables of the sample take one worker per cell and corner,
# and the stage tables of every driver run beside them on the other cores; both merge into build/char under a lock.
sample: extract
	$(call STAMP,stage tables of $(STAGE_CELLS) beside the characterisation of $(SAMPLE))
	$(PYTHON) -m ixlo.cells.stages --cells $(STAGE_CELLS) --corners $(CORNERS) --jobs $(STAGE_JOBS) & stages=$$!; \
	$(PYTHON) -m ixlo.cells.characterize --cells $(SAMPLE) --corners $(CORNERS) --jobs $(JOBS); status=$$?; \
	wait $$stages || status=1; exit $$status
	for corner in $(CORNERS); do \
	  $(PYTHON) -m ixlo.cells.liberty --corner $$corner --cells $(SAMPLE) --out build/lib/ixlo_$$corner.lib || exit 1; \
	done
	$(call STAMP,characterisation done)

# Committed library of every driver, the timing groups withheld from it, and the CI sample's cells from the same run
# for the rebuilt check
lib: install extract
	$(PYTHON) -m ixlo.cells.stages --cells $(STAGE_CELLS) --corners $(CORNERS) --jobs $(JOBS)
	$(PYTHON) -m ixlo.cells.characterize --cells $(DRIVERS) --corners $(CORNERS) --jobs $(JOBS)
	for corner in $(CORNERS); do \
	  $(PYTHON) -m ixlo.cells.liberty --corner $$corner --cells $(DRIVERS) --out lib/ixlo_$$corner.lib \
	    --withheld-out lib/withheld/ixlo_$$corner.lib || exit 1; \
	  $(PYTHON) -m ixlo.cells.liberty --corner $$corner --cells $(SAMPLE) --out lib/sample/ixlo_$$corner.lib || exit 1; \
	done

bench: install
	$(PYTHON) -m ixlo.bench.speed

# Method domain of every characterised driver on the fit routes, outside CI; one job per driver and corner
domain: install
	for cell in $(DRIVERS); do for corner in $(CORNERS); do echo "$$cell --corner $$corner"; done; done \
	  | xargs -P $(JOBS) -L 1 $(PYTHON) -m ixlo.bench.domain
	$(PYTHON) -m ixlo.bench.domain --collect

clean:
	rm -rf build
