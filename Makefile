# ilmota build, tests and sign-off
PYTHON ?= python3
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists tables layout test signoff check tt clean

all: netlists tables layout

netlists:
	bash xschem/netlist.sh build/xschem

tables:
	$(PYTHON) -m meas.tables build/gmid

# Magic exits 0 even when the script stops on an error, so the GDS must be new
layout: netlists
	rm -f build/layout/ilmota_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ilmota_core.tcl </dev/null
	test -s build/layout/ilmota_core.gds

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# the main job at typical: the whole circuit through wake, steps at both rates and power-down
tt: all
	signoff sim signoff/ilmota.toml system --corner tt

check: test signoff

clean:
	rm -rf build spec

# records outside CI, each written into doc/ with its command and date
YIELD_SAMPLES ?= 200
.PHONY: saturation crossings yield

saturation: all
	$(PYTHON) tools/saturation.py

crossings: all
	$(PYTHON) tools/crossings.py

yield: all
	$(PYTHON) tools/mc_yield.py --samples $(YIELD_SAMPLES)
