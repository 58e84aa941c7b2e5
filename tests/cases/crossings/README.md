# Runs that the crossings tests read

Each NAME.out is what `python -m rhizogrid.crossings run --corners NAME` kept of one `signoff sim`
(signoff 1.6c, ngspice-45). NAME/spec/table.md is signoff's table of that run, and NAME/netlists holds
the netlists it copied.

The runs in runs/ are on the schematic, with the netlists of the cells at commit e40d702. Only the run
folder in the paths was changed to build/crossings, and the line `# netlists: schematic`, which the
runner writes since it has the choice of netlists, was added to each header.

| crossing | tree | signoff's exit status |
|---|---|---|
| tt_27c_1v80_typ | commit e40d702 with benches/headroom.sp | 0, every row met |
| ss_m40c_1v62_high | as above | 1, ugf and zt missed, psrr (stretch) missed |
| sf_27c_1v80_typ | a copy in which benches/op.sp echoes an `Error:` line and quits, benches/offset.sp echoes one when vos_mv is above 2, and benches/headroom.sp probes a device that does not exist | 1, idd and offset not measured, headroom void |
| fs_125c_1v98_high | a copy without benches/headroom.sp | 2, SIGNOFF ERROR |

The runs in extracted/ are on the extracted netlists, kept as the runner wrote them into build/crossings
on a work tree of commit f1fe9de (ota and tia_fb laid out by `make tia`, tia with no layout), so the rows
of the ol and slew benches are judged on the extracted op-amp and the others on the schematic TIA.
Extraction output is not committed, so ota.spice and tia_fb.spice in NAME/netlists are one-line stand-ins
for the netlists that Magic extracted. tia.schematic.spice is the copy that signoff made.

| crossing | tree | signoff's exit status |
|---|---|---|
| tt_27c_1v80_typ | commit f1fe9de, this runner | 0, every row met |
| ss_m40c_1v62_high | as above | 1, zt missed on the schematic |
