# rhizogrid: the flow of the TIA, from source into build/ (the architecture, sections 2, 7 and 9).

# The README's set-up makes .venv: take it when it is there, so `make tia` needs no activated venv.
VENV_PY := $(wildcard .venv/bin/python)
PYTHON ?= $(if $(VENV_PY),.venv/bin/python,python3)
# the CLI as a module of this tree's package (PYTHONPATH below), so no console script on PATH is needed
RHIZOGRID ?= $(PYTHON) -m rhizogrid.cli

PRIMS := build/prims

# This tree's package, not the editable install's: a fault's `build` runs in signoff's patched copy.
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

# Every target runs its command each time: each build takes a second, and a stale GDS is worse.
.PHONY: tia pair mirror prims signoff unit test clean

# Every layout and netlist that exists today, from source; the fault pair_cut_spacing rebuilds `pair` alone.
tia: pair mirror

# The op-amp's lvt input pair: L 1 um for tail headroom, 2 x 6 x 10 x 1 = 120 um2 a side for offset (R9).
pair:
	@mkdir -p $(PRIMS)
	$(RHIZOGRID) prim diffpair --device pfet_01v8_lvt --w 10 --l 1 --nf 6 --pattern ABBA --dummies 2 \
		--name ota_pair --out $(PRIMS)

# The op-amp's NMOS load mirror (M3/M4, the architecture, section 4.3), 1:1; L 2 um for its matching and r_o.
mirror:
	@mkdir -p $(PRIMS)
	$(RHIZOGRID) prim mirror --device nfet_01v8 --w 2 --l 2 --nf 2 --ratio 1:1 --dummies 2 \
		--name ota_mirror --out $(PRIMS)

# Variants of the primitives over sizes, devices, patterns and ratios, signed off by signoff/prims.toml.
SWEEP := build/sweep
prims:
	@mkdir -p $(SWEEP)
	$(RHIZOGRID) prim diffpair --device nfet_01v8 --w 0.42 --l 0.15 --nf 2 --pattern BAAB --dummies 1 --name dp_nfet_min --out $(SWEEP)
	$(RHIZOGRID) prim diffpair --device pfet_01v8 --w 1 --l 0.5 --nf 4 --pattern ABBAABBA --dummies 3 --name dp_pfet_abba8 --out $(SWEEP)
	$(RHIZOGRID) prim diffpair --device pfet_01v8_lvt --w 0.42 --l 0.35 --nf 2 --pattern ABBA --dummies 0 --name dp_lvt_min --out $(SWEEP)
	$(RHIZOGRID) prim mirror --device nfet_01v8 --w 2 --l 2 --nf 2 --ratio 1:2 --dummies 2 --name mr_nfet_12 --out $(SWEEP)
	$(RHIZOGRID) prim mirror --device nfet_01v8 --w 0.42 --l 0.15 --nf 2 --ratio 2:3 --dummies 1 --name mr_nfet_23_min --out $(SWEEP)
	$(RHIZOGRID) prim mirror --device pfet_01v8 --w 1.5 --l 0.5 --nf 4 --ratio 1:1:2 --dummies 2 --name mr_pfet_112 --out $(SWEEP)
	$(RHIZOGRID) prim mirror --device pfet_01v8_lvt --w 3 --l 1 --nf 2 --ratio 1:1 --dummies 0 --name mr_lvt_11 --out $(SWEEP)

# The whole sign-off: SIGNOFF FAIL (exit 1) and ERROR (exit 2) stop make; SIGNOFF OPEN exits 0.
signoff:
	signoff run signoff/tia.toml

# pytest exits 5 when it collects no test: that is a failure here, and it says so.
unit:
	@$(PYTHON) -m pytest -q tests; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make unit: pytest collected no test" >&2; fi; exit $$rc

# The design review's order (R4), as recipe lines so that -j cannot reorder unit, build and sign-off.
test:
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory tia
	signoff run signoff/tia.toml
	@$(MAKE) --no-print-directory prims
	signoff run signoff/prims.toml
	@echo "== signoff/pending =="
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no signoff/pending: nothing open)"; fi

# Everything generated lives in build/ (the architecture, section 3); the venv stays.
clean:
	rm -rf build
