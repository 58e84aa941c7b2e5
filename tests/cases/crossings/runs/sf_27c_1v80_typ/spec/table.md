| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain of the op-amp | at least 3000 | 10878 | V/V | sf_27c_1v80_typ | 10878 | 10878 | met on the schematic |
| open-loop unity-gain frequency of the op-amp into 2 pF | at least 5 | 8.1451 | MHz | sf_27c_1v80_typ | 8.1451 | 8.1451 | met on the schematic |
| phase margin of the op-amp in unity gain into 2 pF (set by C_c) | at least 60 | 67.288 | deg | sf_27c_1v80_typ | 67.288 | 67.288 | met on the schematic |
| TIA loop phase margin by a Tian probe, 5 pF source capacitance, 2 pF load | at least 60 | 70.169 | deg | sf_27c_1v80_typ | 70.169 | 70.169 | met on the schematic |
| supply current of the TIA, bias branch included | at most 300 |  | uA |  |  |  | not measured |
| input-referred current noise at 50 kHz, 5 pF source capacitance | at most 0.3 | 0.20486 | pA/rtHz | sf_27c_1v80_typ | 0.20486 | 0.20486 | met on the schematic |
| input offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -6, at most 6 |  | mV |  |  |  | not measured |
| transimpedance magnitude at 50 kHz (R_f of 500 kOhm with C_f) | at least 400, at most 600 | 495.76 | kOhm | sf_27c_1v80_typ | 495.76 | 495.76 | met on the schematic |
| slew rate of the op-amp as a follower into 2 pF, the slower edge | at least 1 | 6.9318 | V/us | sf_27c_1v80_typ | 6.9318 | 6.9318 | met on the schematic (stretch) |
| power-supply rejection of the TIA at 50 kHz | at least 40 | 50.933 | dB | sf_27c_1v80_typ | 50.933 | 50.933 | met on the schematic (stretch) |
| 1/f corner of the input-referred voltage noise | at most 50 | 30.524 | kHz | sf_27c_1v80_typ | 30.524 | 30.524 | met on the schematic (stretch) |
