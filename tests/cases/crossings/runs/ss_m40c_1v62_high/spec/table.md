| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain of the op-amp | at least 3000 | 9715.9 | V/V | ss_m40c_1v62_high | 9715.9 | 9715.9 | met on the schematic |
| open-loop unity-gain frequency of the op-amp into 2 pF | at least 5 | 3.6913 | MHz | ss_m40c_1v62_high | 3.6913 | 3.6913 | missed on the schematic |
| phase margin of the op-amp in unity gain into 2 pF (set by C_c) | at least 60 | 77.947 | deg | ss_m40c_1v62_high | 77.947 | 77.947 | met on the schematic |
| TIA loop phase margin by a Tian probe, 5 pF source capacitance, 2 pF load | at least 60 | 68.289 | deg | ss_m40c_1v62_high | 68.289 | 68.289 | met on the schematic |
| supply current of the TIA, bias branch included | at most 300 | 203.06 | uA | ss_m40c_1v62_high | 203.06 | 203.06 | met on the schematic |
| input-referred current noise at 50 kHz, 5 pF source capacitance | at most 0.3 | 0.16586 | pA/rtHz | ss_m40c_1v62_high | 0.16586 | 0.16586 | met on the schematic |
| input offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -6, at most 6 | 5.4635 | mV | ss_m40c_1v62_high, 3sigma of 40 samples | -3.9743 | 5.4635 | met on the schematic |
| transimpedance magnitude at 50 kHz (R_f of 500 kOhm with C_f) | at least 400, at most 600 | 676.24 | kOhm | ss_m40c_1v62_high | 676.24 | 676.24 | missed on the schematic |
| slew rate of the op-amp as a follower into 2 pF, the slower edge | at least 1 | 4.6966 | V/us | ss_m40c_1v62_high | 4.6966 | 4.6966 | met on the schematic (stretch) |
| power-supply rejection of the TIA at 50 kHz | at least 40 | 20.274 | dB | ss_m40c_1v62_high | 20.274 | 20.274 | missed on the schematic (stretch) |
| 1/f corner of the input-referred voltage noise | at most 50 | 12.508 | kHz | ss_m40c_1v62_high | 12.508 | 12.508 | met on the schematic (stretch) |
