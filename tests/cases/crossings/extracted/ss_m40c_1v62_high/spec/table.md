| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain of the op-amp | at least 3000 | 3699.3 | V/V | ss_m40c_1v62_high | 3699.3 | 3699.3 | met |
| open-loop unity-gain frequency of the op-amp into 2 pF | at least 5 | 7.8862 | MHz | ss_m40c_1v62_high | 7.8862 | 7.8862 | met |
| phase margin of the op-amp in unity gain into 2 pF (set by C_c) | at least 60 | 71.297 | deg | ss_m40c_1v62_high | 71.297 | 71.297 | met |
| TIA loop phase margin by a Tian probe, 5 pF source capacitance, 2 pF load | at least 60 | 80.406 | deg | ss_m40c_1v62_high | 80.406 | 80.406 | met on the schematic |
| supply current of the TIA, bias branch included | at most 300 | 154.41 | uA | ss_m40c_1v62_high | 154.41 | 154.41 | met on the schematic |
| input-referred current noise at 50 kHz, 5 pF source capacitance | at most 0.3 | 0.14741 | pA/rtHz | ss_m40c_1v62_high | 0.14741 | 0.14741 | met on the schematic |
| input offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -6, at most 6 | -3.5935 | mV | ss_m40c_1v62_high, 3sigma of 40 samples | -3.5935 | 2.6207 | met on the schematic |
| transimpedance magnitude at 50 kHz (R_f of 500 kOhm with C_f) | at least 400, at most 600 | 663.06 | kOhm | ss_m40c_1v62_high | 663.06 | 663.06 | missed on the schematic |
| slew rate of the op-amp as a follower into 2 pF, the slower edge | at least 1 | 3.731 | V/us | ss_m40c_1v62_high | 3.731 | 3.731 | met (stretch) |
| power-supply rejection of the TIA at 50 kHz | at least 40 | 44.634 | dB | ss_m40c_1v62_high | 44.634 | 44.634 | met on the schematic (stretch) |
| 1/f corner of the input-referred voltage noise | at most 50 | 15.315 | kHz | ss_m40c_1v62_high | 15.315 | 15.315 | met on the schematic (stretch) |
