* psrr: the TIA's supply rejection at 50 kHz, AC on vdd, in held only by its 5 pF sensor
Vdd vdd 0 dc {vdd} ac 1
* bias sunk to ground
Ib ibias 0 12.0u
Vb vb 0 0.9
Cs in 0 5p
Xtia in vb out out ibias vdd 0 tia
CL out 0 2p
.control
ac dec 50 1k 1meg
let g = abs(v(out)/v(vdd))
meas ac gsup find g at=50k
let psrr_db = -20*log10(gsup)
echo "psrr_db = $&psrr_db"
.endc
.end
