| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain of the op-amp | at least 3000 | 3800 | V/V | tt_27c_1v80_typ | 3800 | 3800 | met |
| open-loop unity-gain frequency of the op-amp into 2 pF | at least 5 | 8.2961 | MHz | tt_27c_1v80_typ | 8.2961 | 8.2961 | met |
| phase margin of the op-amp in unity gain into 2 pF (set by C_c) | at least 60 | 67.587 | deg | tt_27c_1v80_typ | 67.587 | 67.587 | met |
| TIA loop phase margin by a Tian probe, 5 pF source capacitance, 2 pF load | at least 60 | 76.208 | deg | tt_27c_1v80_typ | 76.208 | 76.208 | met on the schematic |
| supply current of the TIA, bias branch included | at most 300 | 155.51 | uA | tt_27c_1v80_typ | 155.51 | 155.51 | met on the schematic |
| input-referred current noise at 50 kHz, 5 pF source capacitance | at most 0.3 | 0.19505 | pA/rtHz | tt_27c_1v80_typ | 0.19505 | 0.19505 | met on the schematic |
| input offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -6, at most 6 | -3.6298 | mV | tt_27c_1v80_typ, 3sigma of 40 samples | -3.6298 | 2.3533 | met on the schematic |
| transimpedance magnitude at 50 kHz (R_f of 500 kOhm with C_f) | at least 400, at most 600 | 493.17 | kOhm | tt_27c_1v80_typ | 493.17 | 493.17 | met on the schematic |
| slew rate of the op-amp as a follower into 2 pF, the slower edge | at least 1 | 4.3767 | V/us | tt_27c_1v80_typ | 4.3767 | 4.3767 | met (stretch) |
| power-supply rejection of the TIA at 50 kHz | at least 40 | 76.062 | dB | tt_27c_1v80_typ | 76.062 | 76.062 | met on the schematic (stretch) |
| 1/f corner of the input-referred voltage noise | at most 50 | 12.062 | kHz | tt_27c_1v80_typ | 12.062 | 12.062 | met on the schematic (stretch) |
