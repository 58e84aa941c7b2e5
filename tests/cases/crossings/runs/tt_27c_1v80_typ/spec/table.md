| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain of the op-amp | at least 3000 | 10543 | V/V | tt_27c_1v80_typ | 10543 | 10543 | met on the schematic |
| open-loop unity-gain frequency of the op-amp into 2 pF | at least 5 | 7.8476 | MHz | tt_27c_1v80_typ | 7.8476 | 7.8476 | met on the schematic |
| phase margin of the op-amp in unity gain into 2 pF (set by C_c) | at least 60 | 66.577 | deg | tt_27c_1v80_typ | 66.577 | 66.577 | met on the schematic |
| TIA loop phase margin by a Tian probe, 5 pF source capacitance, 2 pF load | at least 60 | 69.469 | deg | tt_27c_1v80_typ | 69.469 | 69.469 | met on the schematic |
| supply current of the TIA, bias branch included | at most 300 | 211.54 | uA | tt_27c_1v80_typ | 211.54 | 211.54 | met on the schematic |
| input-referred current noise at 50 kHz, 5 pF source capacitance | at most 0.3 | 0.20684 | pA/rtHz | tt_27c_1v80_typ | 0.20684 | 0.20684 | met on the schematic |
| input offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -6, at most 6 | -4.1598 | mV | tt_27c_1v80_typ, 3sigma of 40 samples | -4.1598 | 3.7043 | met on the schematic |
| transimpedance magnitude at 50 kHz (R_f of 500 kOhm with C_f) | at least 400, at most 600 | 495.88 | kOhm | tt_27c_1v80_typ | 495.88 | 495.88 | met on the schematic |
| slew rate of the op-amp as a follower into 2 pF, the slower edge | at least 1 | 6.988 | V/us | tt_27c_1v80_typ | 6.988 | 6.988 | met on the schematic (stretch) |
| power-supply rejection of the TIA at 50 kHz | at least 40 | 63.439 | dB | tt_27c_1v80_typ | 63.439 | 63.439 | met on the schematic (stretch) |
| 1/f corner of the input-referred voltage noise | at most 50 | 31.219 | kHz | tt_27c_1v80_typ | 31.219 | 31.219 | met on the schematic (stretch) |
