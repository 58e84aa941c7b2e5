# rhizogrid: the TIA's flow

# venv, made on first use
VENV := $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python
# CLI module, no console script
RHIZOGRID ?= $(PYTHON) -m rhizogrid.cli
# venv stamp, own Python only
BOOT := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/.installed)

PRIMS := build/prims
BLOCKS := build/blocks

# signoff plants a fault in a copy and runs its build there, so the package must be this tree's.
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

# All phony, because a build takes a second and a stale GDS is worse.
.PHONY: tia top ota tia_fb pair prims fit size signoff mc crossings unit check test clean

# both blocks, then the TIA from their GDS
tia: ota tia_fb
	@$(MAKE) --no-print-directory top

# the TIA alone, from the blocks in build/blocks
top: | $(BOOT)
	$(RHIZOGRID) block tia cells/tia.spice --prims $(PRIMS) --out $(BLOCKS)

# the op-amp and its device groups, from cells/ota.spice
ota: | $(BOOT)
	$(RHIZOGRID) block ota cells/ota.spice --prims $(PRIMS) --out $(BLOCKS)

# the feedback network, from cells/tia_fb.spice
tia_fb: | $(BOOT)
	$(RHIZOGRID) block tia_fb cells/tia_fb.spice --prims $(PRIMS) --out $(BLOCKS)

# input pair alone
pair: | $(BOOT)
	@mkdir -p $(PRIMS)
	$(RHIZOGRID) groups cells/ota.spice --only pair --out $(PRIMS)

# primitive variants for signoff/prims.toml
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
	$(RHIZOGRID) prim mirror --device nfet_01v8_lvt --w 2 --l 1 --nf 2 --ratio 1:1 --dummies 1 --name mr_nlvt_11 --out $(SWEEP)
	$(RHIZOGRID) prim row --device pfet_01v8 --w 2 --l 2 --nf 16 --dummies 2 --name row_pfet_l2 --out $(SWEEP)
	$(RHIZOGRID) prim row --device nfet_01v8_lvt --w 1 --l 0.5 --nf 4 --dummies 1 --name row_nlvt --out $(SWEEP)
	$(RHIZOGRID) prim row --device nfet_01v8_lvt --w 0.42 --l 0.35 --nf 2 --dummies 0 --name row_nlvt_min --out $(SWEEP)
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
	$(RHIZOGRID) prim resarray --r 20k --w 1.41 --segments 2 --dummies 1 --ring ptap --name rpo_20k_w141_gp --out $(SWEEP)
	$(RHIZOGRID) prim row --device nfet_01v8_lvt --w 1 --l 0.5 --nf 4 --dummies 1 --ring ptap --name row_nlvt_gp --out $(SWEEP)

# square-law fits, parallel under -j
FIT := build/fit
FIT_DEVICES := pfet_01v8_lvt nfet_01v8_lvt pfet_01v8
fit: $(FIT_DEVICES:%=fit-%)
	$(PYTHON) -m rhizogrid.fit.doc --out doc/fit.md $(FIT_DEVICES:%=$(FIT)/%.json)

# The PMOS also at -40 C with slow PMOS, for the tail's headroom. The NMOS fit does not settle at ss,
# -40 C and 0.5 um, and the sizing needs no cold NMOS.
FIT_CORNERS := tt,ss,ff,ff_hot
FIT_CORNERS_PMOS := $(FIT_CORNERS),ss_cold,sf_cold
fit-pfet_01v8_lvt fit-pfet_01v8: FIT_CORNERS := $(FIT_CORNERS_PMOS)

# Not phony, because make skips pattern rules for phony targets. No such file is made, so it runs
# every time.
fit-%: | $(BOOT)
	$(RHIZOGRID) fit --device $* --corners $(FIT_CORNERS) --out $(FIT)

# sizing into cells/, doc/sizing.md
size: | $(BOOT)
	$(RHIZOGRID) size tia --rf 500k --cs 5p --vb 0.9

# whole sign-off
signoff:
	signoff run signoff/tia.toml

# The report is written even when signoff fails the row or voids a sample, and make fails after.
N ?= 200
CORNERS ?= tt
MC := build/mc
mc: | $(BOOT)
	@rc=0; signoff sim signoff/tia.toml offset --corner $(CORNERS) --samples $(N) --out $(MC) || rc=$$?; \
	if [ $$rc -gt 1 ]; then exit $$rc; fi; \
	$(PYTHON) -m rhizogrid.mismatch --runs $(MC) --corners $(CORNERS) --samples $(N) \
		--command "make mc N=$(N) CORNERS=$(CORNERS)" --out doc/offset_mismatch.md || exit 1; \
	exit $$rc

# every bench at the 135 crossings, extracted or with SCHEMATIC=1 on the schematic
# The report is written even when a crossing was not run, and make fails after.
SCHEMATIC ?=
NETLISTS := $(if $(SCHEMATIC), --schematic)
CROSSINGS := build/crossings$(if $(SCHEMATIC),-schematic)
crossings: $(if $(SCHEMATIC),,tia) | $(BOOT)
	@if [ -n "$(filter-out 1,$(SCHEMATIC))$(word 2,$(SCHEMATIC))" ]; then \
		echo "make crossings: SCHEMATIC is 1 or unset, not '$(SCHEMATIC)'" >&2; exit 2; fi
	@rc=0; $(PYTHON) -m rhizogrid.crossings run$(NETLISTS) --out $(CROSSINGS) || rc=$$?; \
	$(PYTHON) -m rhizogrid.crossings doc$(NETLISTS) --runs $(CROSSINGS) --doc doc/crossings.md || exit 1; \
	exit $$rc

# exit 5 (no tests) fails
unit: | $(BOOT)
	@$(PYTHON) -m pytest -q tests; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make unit: pytest collected no test" >&2; fi; exit $$rc

# promises rule on every primitive and block
check: | $(BOOT)
	@n=0; rc=0; for j in $(PRIMS)/*.json $(SWEEP)/*.json $(BLOCKS)/*.json; do \
		[ -f "$$j" ] || continue; n=$$((n + 1)); \
		$(RHIZOGRID) check promises "$${j%.json}.gds" "$$j" || rc=1; \
	done; \
	if [ $$n -eq 0 ]; then echo "make check: no promise file in $(PRIMS), $(SWEEP) or $(BLOCKS)" >&2; exit 1; fi; \
	exit $$rc

# Unit tests run first, so that none reads a stale build/, and as recipe lines so that -j cannot
# reorder them.
test:
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory tia
	signoff run signoff/tia.toml
	@$(MAKE) --no-print-directory prims
	signoff run signoff/prims.toml
	@$(MAKE) --no-print-directory check

# venv on Python 3.11, stamp last
$(VENV)/.installed: pyproject.toml
	@py=""; for c in python3.11 python3; do \
		if command -v $$c >/dev/null && $$c -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))'; \
		then py=$$c; break; fi; done; \
	if [ -z "$$py" ]; then echo "make: no Python 3.11 (python3.11, or python3 at 3.11)" >&2; exit 1; fi; \
	echo "$$py -m venv $(VENV)"; $$py -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"
	@touch $@

# build/ only, the venv stays
clean:
	rm -rf build
