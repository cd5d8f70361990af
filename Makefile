# Heitrim: build, run and check.
#
#   make dc       the main job: the whole channel on transistors at the
#                 typical corner, its DC transfer at -150, 0, +150 mV
#   make check    the project's tests, then signoff run, whole, on each
#                 configuration (the README's test command; CI runs it)
#   make test     the project's own tests alone
#   make sim B=bench C=corner   one bench at one corner while designing
#   make crossings  the crossings, once, outside CI (doc/crossings.md)
#
# Nothing here is compiled: the circuits are SPICE subcircuits simulated by
# ngspice through signoff. Results land under build/ (never committed).

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := signoff/heitrim.toml
B ?= dc
C ?= tt

.PHONY: dc check test signoff sim crossings clean

dc:
	$(SIGNOFF) sim signoff/heitrim.toml dc --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

check: test signoff

sim:
	$(SIGNOFF) sim signoff/heitrim.toml $(B) --corner $(C)

clean:
	rm -rf build

# The crossings (specification, section 6): each block's shortest bench at
# the corners that the ranges allow beyond the locked three, once, outside
# CI, on the schematic; the record is doc/crossings.md.
crossings:
	$(SIGNOFF) run crossings/crossings.toml
