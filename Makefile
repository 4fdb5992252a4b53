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

clean:
	rm -rf build
