| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| negative resistance seen by the motional branch over the crystal's series resistance | at least 5 | 5.1475 | x | ff_hot_rchigh vdd=1.164 | 5.1475 | 9.026 | met on the schematic (stretch) |
| time from enable until the amplitude reaches 90 % of its final value | at most 1000 | 668.32 | ms | ff_hot_rchigh vdd=1.164 | 340.3 | 668.32 | met on the schematic (stretch) |
| amplifier and bias current drawn from VOUT while oscillating | at most 500 | 412.81 | nA | ff_hot vdd=1.236 | 225.22 | 412.81 | met on the schematic (stretch) |
| negative resistance over Rm above 1, so that the oscillator starts | at least 1 | 5.1475 | x | ff_hot_rchigh vdd=1.164 | 5.1475 | 9.026 | met on the schematic |
| gain margin over 20 fixed-seed mismatch samples at tt | at least 5 | 6.3754 | x | tt vdd=1.164 sample 6 | 6.3754 | 7.6004 | met on the schematic (stretch) |
