# rhizogrid: the flow of the TIA, from source into build/.

# The project's venv, made by the first target that needs it (pip install of this package and its test
# extra). signoff plants a fault in a copy of the project, venv included, and runs its `build` there.
VENV := $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python
# the CLI as a module of this tree's package (PYTHONPATH below), so no console script on PATH is needed
RHIZOGRID ?= $(PYTHON) -m rhizogrid.cli
# made only when it is the Python in use; a PYTHON given from outside is taken as it is
BOOT := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/.installed)

PRIMS := build/prims

# This tree's package, not the editable install's: a fault's `build` runs in signoff's patched copy.
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

# Every target runs its command each time: each build takes a second, and a stale GDS is worse.
.PHONY: tia pair mirror prims fit size signoff mc unit check test clean

# Every layout and netlist that exists today, from source; the fault pair_cut_spacing rebuilds `pair` alone.
tia: pair mirror

# The op-amp's lvt input pair as guessed before the sizing: L 1 um, and 2 units x 6 fingers x 10 um x
# 1 um = 120 um2 of gate a side for 3 sigma of the pair's mismatch (10.89 mV um, the kit's mismatch
# model for pfet_01v8_lvt) near 3 mV. The sizing (*Sizing of the TIA*) gives 297 um2 a side at L 4 um;
# the pair is redrawn to it with the op-amp's layout.
pair: | $(BOOT)
	@mkdir -p $(PRIMS)
	$(RHIZOGRID) prim diffpair --device pfet_01v8_lvt --w 10 --l 1 --nf 6 --pattern ABBA --dummies 2 \
		--name ota_pair --out $(PRIMS)

# The op-amp's NMOS load mirror M3/M4 (Cryogenic transimpedance amplifier for micromechanical
# capacitive sensors, Fig. 4), 1:1; L 2 um for its matching and r_o, as guessed before the sizing,
# which gives an nfet_01v8_lvt mirror at L 4 um; redrawn to it with the op-amp's layout.
mirror: | $(BOOT)
	@mkdir -p $(PRIMS)
	$(RHIZOGRID) prim mirror --device nfet_01v8 --w 2 --l 2 --nf 2 --ratio 1:1 --dummies 2 \
		--name ota_mirror --out $(PRIMS)

# Variants of the primitives over sizes, devices, patterns and ratios, signed off by signoff/prims.toml:
# the MOS rows; MiM arrays of 1:1 and 1:4 and of the kit's smallest unit, and the op-amp's Miller
# capacitor (7 units, *Sizing of the TIA*); the TIA's R_f (8 segments, as the sizing gives it) and a
# short resistor on another width; a guard ring alone of each kind (the N-well one two cuts wide), and
# one primitive of each kind inside a guard ring.
SWEEP := build/sweep
prims: | $(BOOT)
	@mkdir -p $(SWEEP)
	$(RHIZOGRID) prim diffpair --device nfet_01v8 --w 0.42 --l 0.15 --nf 2 --pattern BAAB --dummies 1 --name dp_nfet_min --out $(SWEEP)
	$(RHIZOGRID) prim diffpair --device pfet_01v8 --w 1 --l 0.5 --nf 4 --pattern ABBAABBA --dummies 3 --name dp_pfet_abba8 --out $(SWEEP)
	$(RHIZOGRID) prim diffpair --device pfet_01v8_lvt --w 0.42 --l 0.35 --nf 2 --pattern ABBA --dummies 0 --name dp_lvt_min --out $(SWEEP)
	$(RHIZOGRID) prim mirror --device nfet_01v8 --w 2 --l 2 --nf 2 --ratio 1:2 --dummies 2 --name mr_nfet_12 --out $(SWEEP)
	$(RHIZOGRID) prim mirror --device nfet_01v8 --w 0.42 --l 0.15 --nf 2 --ratio 2:3 --dummies 1 --name mr_nfet_23_min --out $(SWEEP)
	$(RHIZOGRID) prim mirror --device pfet_01v8 --w 1.5 --l 0.5 --nf 4 --ratio 1:1:2 --dummies 2 --name mr_pfet_112 --out $(SWEEP)
	$(RHIZOGRID) prim mirror --device pfet_01v8_lvt --w 3 --l 1 --nf 2 --ratio 1:1 --dummies 0 --name mr_lvt_11 --out $(SWEEP)
	$(RHIZOGRID) prim capmim --unit 10x10 --groups 2,2 --dummies 1 --name mim_11_u10 --out $(SWEEP)
	$(RHIZOGRID) prim capmim --unit 10x10 --groups 1,4 --dummies 1 --name mim_14_u10 --out $(SWEEP)
	$(RHIZOGRID) prim capmim --unit 2x2 --groups 2,2 --dummies 1 --name mim_11_u2 --out $(SWEEP)
	$(RHIZOGRID) prim capmim --unit 10x10 --groups 7 --dummies 1 --name mim_cc_u10 --out $(SWEEP)
	$(RHIZOGRID) prim resarray --r 500k --w 0.69 --segments 8 --dummies 1 --name rf_500k --out $(SWEEP)
	$(RHIZOGRID) prim resarray --r 20k --w 1.41 --segments 2 --dummies 1 --name rpo_20k_w141 --out $(SWEEP)
	$(RHIZOGRID) prim guardring --kind ptap --box 0,0,10,10 --name gr_ptap --out $(SWEEP)
	$(RHIZOGRID) prim guardring --kind ntap --box 0,0,10,5 --width 0.8 --name gr_ntap_w08 --out $(SWEEP)
	$(RHIZOGRID) prim diffpair --device nfet_01v8 --w 0.42 --l 0.15 --nf 2 --pattern BAAB --dummies 1 --ring ntap --name dp_nfet_min_gn --out $(SWEEP)
	$(RHIZOGRID) prim mirror --device pfet_01v8 --w 1.5 --l 0.5 --nf 4 --ratio 1:1:2 --dummies 2 --ring ptap --name mr_pfet_112_gp --out $(SWEEP)
	$(RHIZOGRID) prim capmim --unit 2x2 --groups 2,2 --dummies 1 --ring ptap --name mim_11_u2_gp --out $(SWEEP)
	$(RHIZOGRID) prim resarray --r 20k --w 1.41 --segments 2 --dummies 1 --ring ntap --name rpo_20k_w141_gn --out $(SWEEP)

# Square-law K, V_t and V_A of the devices the op-amp uses (the lvt input pair, the NMOS mirror and
# second stage, the PMOS tail and load) at the specification's corners, then doc/fit.md from them.
# One target a device, so that `make -j fit` runs them side by side; each runs its corners in a pool.
FIT := build/fit
FIT_DEVICES := pfet_01v8_lvt nfet_01v8_lvt pfet_01v8
fit: $(FIT_DEVICES:%=fit-%)
	$(PYTHON) -m rhizogrid.fit.doc --out doc/fit.md $(FIT_DEVICES:%=$(FIT)/%.json)

# a pattern rule, so not phony (make skips the pattern search for phony targets); no file of the name
# is ever made, so it runs each time
fit-%: | $(BOOT)
	$(RHIZOGRID) fit --device $* --corners tt,ss,ff --out $(FIT)

# The op-amp and the TIA sized from the fits in build/fit (fitted first when missing): cells/ota.spice,
# cells/tia_fb.spice, cells/tia.spice and doc/sizing.md, all committed. Not part of `make test`.
size: | $(BOOT)
	$(RHIZOGRID) size tia --rf 500k --cs 5p --vb 0.9

# The whole sign-off: SIGNOFF FAIL (exit 1) and ERROR (exit 2) stop make; SIGNOFF OPEN exits 0.
signoff:
	signoff run signoff/tia.toml

# The TIA's offset over N mismatch samples at CORNERS (commas between them), on the extracted TIA once
# it is laid out and on its schematic until then, and doc/offset_mismatch.md from the sample logs. The
# report is written even when signoff finds the row missed or a sample void; make fails after it then.
N ?= 200
CORNERS ?= tt
MC := build/mc
mc: | $(BOOT)
	@rc=0; signoff sim signoff/tia.toml offset --corner $(CORNERS) --samples $(N) --out $(MC) || rc=$$?; \
	if [ $$rc -gt 1 ]; then exit $$rc; fi; \
	$(PYTHON) -m rhizogrid.mismatch --runs $(MC) --corners $(CORNERS) --samples $(N) \
		--command "make mc N=$(N) CORNERS=$(CORNERS)" --out doc/offset_mismatch.md || exit 1; \
	exit $$rc

# pytest exits 5 when it collects no test: that is a failure here, and it says so.
unit: | $(BOOT)
	@$(PYTHON) -m pytest -q tests; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make unit: pytest collected no test" >&2; fi; exit $$rc

# The promises rule on every primitive that `make tia` and `make prims` built: each promised guard ring
# and dummy is found in its GDS. Every file is checked, then make fails if any one failed.
check: | $(BOOT)
	@n=0; rc=0; for j in $(PRIMS)/*.json $(SWEEP)/*.json; do \
		[ -f "$$j" ] || continue; n=$$((n + 1)); \
		$(RHIZOGRID) check promises "$${j%.json}.gds" "$$j" || rc=1; \
	done; \
	if [ $$n -eq 0 ]; then echo "make check: no promise file in $(PRIMS) or $(SWEEP)" >&2; exit 1; fi; \
	exit $$rc

# Unit tests before anything is built, so that none of them can read a stale build/; then the build,
# then its sign-off. Recipe lines, so that -j cannot reorder them.
test:
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory tia
	signoff run signoff/tia.toml
	@$(MAKE) --no-print-directory prims
	signoff run signoff/prims.toml
	@$(MAKE) --no-print-directory check

# The package wants Python 3.11 (pyproject.toml): python3.11, else python3 where it is 3.11. The stamp
# is written last, so a pip install that failed half-way is run again, not taken as done.
$(VENV)/.installed: pyproject.toml
	@py=""; for c in python3.11 python3; do \
		if command -v $$c >/dev/null && $$c -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))'; \
		then py=$$c; break; fi; done; \
	if [ -z "$$py" ]; then echo "make: no Python 3.11 (python3.11, or python3 at 3.11)" >&2; exit 1; fi; \
	echo "$$py -m venv $(VENV)"; $$py -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"
	@touch $@

# Everything generated lives in build/; the venv stays.
clean:
	rm -rf build
