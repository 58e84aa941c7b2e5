# Runs that the crossings tests read

Each NAME.out is what `python -m rhizogrid.crossings run --corners NAME` kept of one `signoff sim`
(signoff 1.6c, ngspice-45). NAME/spec/table.md is signoff's table of that run, and NAME/netlists holds
the netlists it copied, those of the cells at commit e40d702. Only the run folder in the paths was
changed to build/crossings.

| crossing | tree | signoff's exit status |
|---|---|---|
| tt_27c_1v80_typ | commit e40d702 with benches/headroom.sp | 0, every row met |
| ss_m40c_1v62_high | as above | 1, ugf and zt missed, psrr (stretch) missed |
| sf_27c_1v80_typ | a copy in which benches/op.sp echoes an `Error:` line and quits, benches/offset.sp echoes one when vos_mv is above 2, and benches/headroom.sp probes a device that does not exist | 1, idd and offset not measured, headroom void |
| fs_125c_1v98_high | a copy without benches/headroom.sp | 2, SIGNOFF ERROR |
