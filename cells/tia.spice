* tia: transimpedance amplifier: ota with inp at vb, tia_fb from in to fb, fb joined to out above
* written by `rhizogrid size tia --rf 500k --cs 5p --vb 0.9`; do not edit, rerun the command
.subckt tia in vb out fb ibias vdd vss
Xota vb in out ibias vdd vss ota
Xfb in fb vss tia_fb
.ends
