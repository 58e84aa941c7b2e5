# Fits that the sizing tests read

pfet_01v8_lvt.json, nfet_01v8_lvt.json and pfet_01v8.json are generated files: `make fit` wrote them
on 2026-12-25 from the tree at commit 51e0fa5 (`rhizogrid fit --device DEVICE --corners CORNERS --out
build/fit`, each file's `generator` line: tt, ss, ff and ff_hot for every device, ss_cold and sf_cold
for the two PMOS), on ngspice-45 and the kit sky130A of this machine, and they were copied here
unchanged, so that the sizing tests run on a fixed fit without the minute of sweeps. Run `make fit`
and copy them again when the fit changes.
