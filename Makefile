PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build layout png test quick signoff ci crossings clean

all: build

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# BUILD
build: layout
	$(MAKE) -C rtl cosim

# DRAWN CORE
layout: build/layout/ota_core.gds

# Magic exits 0 after a script error, so the GDS is removed first and must exist afterwards.
build/layout/ota_core.gds: layout/ota_core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ota_core.tcl </dev/null
	test -s $@

png: build/layout/ota_core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ota_core.gds doc/ota_core.png

# OWN TESTS
test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl test

# MAIN JOB
quick:
	signoff sim signoff/sense.toml quick --corner tt

# SIGN-OFF
signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

ci: test signoff

clean:
	rm -rf build
