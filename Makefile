PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build deps test quick signoff ci crossings clean

all: build

# BUILD
build:
	$(MAKE) -C rtl cosim

# OWN TESTS
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest

test: build deps
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl test

# MAIN JOB
quick: build
	signoff sim signoff/sense.toml quick --corner tt

# SIGN-OFF
signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

ci: test signoff

# CROSSINGS
# Each bench runs its corners in turn, since runs of one bench share a folder; two benches run at a time.
CROSSING_CONFIG := signoff/crossings/crossings.toml
CROSSING_CORNERS := slow_mim_bcs fast_low_supply fast_mim_wcs
CROSSING_BENCHES := quick settle cm startup loop noise core_gain chain trim

crossings: build
	@rm -rf build/crossings
	@$(MAKE) --no-print-directory -j2 $(addprefix crossing-,$(CROSSING_BENCHES))
	@cat build/crossings/*.status
	@! grep -q -v ' 0$$' build/crossings/*.status

crossing-%:
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSING_CONFIG) $* --corner $$corner > build/crossings/$*.$$corner.log 2>&1; \
	  echo "$* $$corner $$?" >> build/crossings/$*.status; \
	done

clean:
	rm -rf build
