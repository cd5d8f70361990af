# Heitrim: build, run and check.
#
#   make dc       the main job: the whole channel on transistors at the
#                 typical corner, its DC transfer at -150, 0, +150 mV
#   make check    the project's tests, then signoff run, whole, on each
#                 configuration (the README's test command; CI runs it)
#   make test     the project's own tests alone
#   make layout   integ1's GDS from layout/integ1.tcl (Magic)
#   make sim B=bench C=corner   one bench at one corner while designing
#   make logic    the trim logic's bench around the channel's model and
#                 its reset test (Icarus; signoff's bench logic)
#   make flow     the trim logic through the kit's stock ORFS flow, slow and
#                 fast corners (about 3 minutes; signoff's bench flow)
#   make crossings  the crossings, once, outside CI (recorded in doc/)
#   make dcrec C=corner  after `make sim B=dc C=corner`: a 20 us record of
#                 the whole channel at a 20 ps step, bit for bit against
#                 the dc bench's own run (about 75 minutes; not in CI)
#
# The circuits are SPICE subcircuits simulated by ngspice through signoff;
# the trim logic is SystemVerilog, simulated by Icarus and built by ORFS.
# Results land under build/ (never committed).

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := signoff/integ1.toml signoff/heitrim.toml
B ?= dc
C ?= tt

.PHONY: dc dcrec check test signoff sim crossings layout clean logic flow

dc:
	$(SIGNOFF) sim signoff/heitrim.toml dc --corner tt

dcrec:
	$(PYTHON) benches/dc_rec.py build/signoff/heitrim.sim.dc/spec/dc/$(C) 20

test:
	$(PYTHON) -m pytest -q tests

# integ1's GDS from its Magic script (build/layout/integ1.gds), which both
# configurations read
layout:
	$(MAKE) -C layout

signoff: layout
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

check: test signoff

sim:
	$(SIGNOFF) sim signoff/heitrim.toml $(B) --corner $(C)

# the trim logic (rtl/trim_ctrl.sv): bench and reset test, then the flow,
# each through signoff (their rows sit at tt; neither depends on the corner)
logic:
	$(SIGNOFF) sim signoff/heitrim.toml logic --corner tt

flow:
	$(SIGNOFF) sim signoff/heitrim.toml flow --corner tt

clean:
	rm -rf build

# The crossings (specification, section 6): each block's shortest bench at
# the corners that the ranges allow beyond the locked three, once, outside
# CI, on the schematic; the record is in doc/ (Heitrim: the crossings).
crossings:
	$(SIGNOFF) run crossings/crossings.toml
