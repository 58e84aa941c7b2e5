* tia: transimpedance amplifier: ota with inp at vb, tia_fb from in to out
* written by `rhizogrid size tia --rf 500k --cs 5p --vb 0.9`; do not edit, rerun the command
.subckt tia in vb out ibias vdd vss
Xota vb in out ibias vdd vss ota
Xfb in out vss tia_fb
.ends
