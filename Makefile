# ilmota build, tests and sign-off
PYTHON ?= python3
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists tables layout model ctrl test signoff check tt clean

# the build's independent parts side by side (the controller's flow takes a minute)
all:
	$(MAKE) -j4 netlists tables layout model ctrl

netlists:
	bash xschem/netlist.sh build/xschem

tables:
	$(PYTHON) -m meas.tables build/gmid

# Magic exits 0 even when the script stops on an error, so the GDS must be new
layout: netlists
	rm -f build/layout/ilmota_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ilmota_core.tcl </dev/null
	test -s build/layout/ilmota_core.gds

model: build/model/ilmota.osdi

build/model/ilmota.osdi: model/ilmota.va
	mkdir -p build/model
	openvaf $< -o $@

# the controller through the stock flow, and its routed netlist as SPICE
ctrl:
	$(PYTHON) flow/run_flow.py build/flow
	$(PYTHON) flow/gate_spice.py build/flow/results/sky130hd/ilmota_ctrl/base/6_final.v build/flow/ilmota_ctrl.spice

test: all
	$(PYTHON) -m pytest -q tests

# The configurations run one after the other, each into its own log, printed as it ends.
# Side by side, each with a run per core, they held about 16 ngspice runs of 1.5 to 2.8 GB
# at once on this 23 GB machine; with three runs of other work beside them the kernel
# killed three of them for memory (2026-12-26).
signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	    log=build/$$(basename $$config .toml).signoff.log; \
	    signoff run $$config > $$log 2>&1 || status=1; cat $$log; \
	done; exit $$status

# the main job at typical: the whole circuit through wake, steps at both rates and power-down
tt: all
	signoff sim signoff/ilmota.toml system --corner tt

check: test signoff

clean:
	rm -rf build spec

# records outside CI, each written into doc/ with its command and date
YIELD_SAMPLES ?= 200
.PHONY: saturation crossings yield supply_floor slice_currents

saturation: all
	$(PYTHON) tools/saturation.py

crossings: all
	$(PYTHON) tools/crossings.py

yield: all
	$(PYTHON) tools/mc_yield.py --samples $(YIELD_SAMPLES)

supply_floor: all
	$(PYTHON) tools/supply_floor.py

slice_currents: all
	$(PYTHON) tools/slice_currents.py
