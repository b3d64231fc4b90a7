| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop phase margin from a Tian probe between VOUT and the sense input | at least 45 | 56.375 | deg | ss_hot cload=50p iload=1u vdd=3.3 | 56.375 | 115.79 | met |
| current drawn from VIN that does not reach the load, at no load | at most 6 | 18.531 | uA | ss_cold iload=0 vdd=3.3 | 2.5848 | 18.531 | missed |
| magnitude of the VOUT change over VIN from 1.8 V to 3.3 V, per volt, at 100 uA | at most 5 | 0.118 | mV/V | ff_hot_rchigh iload=100u | 0.066667 | 0.118 | met |
| magnitude of the VOUT change over a load of 1 uA to 200 uA | at most 10 | 2.654 | mV | sf_cold vdd=1.8 | 0.776 | 2.654 | met |
| VOUT drop below its settled value for a 1 uA to 200 uA load step with 100 ns edges | at most 150 | 135.4 | mV | ff_hot_rchigh cload=50p vdd=1.8 | 85.505 | 135.4 | met |
| VOUT within 3 % of 1.2 V | at least 1.164, at most 1.236 | 1.2022 | V | ff_hot_rchigh iload=1u vdd=3.3 | 1.1985 | 1.2022 | met |
| VOUT within 3 % of 1.2 V in every one of 40 mismatch samples | at least 1.164, at most 1.236 | 1.2143 | V | tt iload=1u vdd=1.8 sample 29 | 1.189 | 1.2143 | met |
| highest VOUT while VIN ramps from 0 V in 10 us with EN high, so the 1.8 V devices on VOUT stay within their rating | at most 1.8 | 1.4129 | V | ss_hot vdd=3.3 | 1.2009 | 1.4129 | met |
| rejection of a VIN ripple at 10 kHz | at least 40 | 19.989 | dB | ff_hot_rchigh iload=200u vdd=1.8 | 19.989 | 26.008 | missed (stretch) |
| time to settle within 1 % of VOUT after either edge of the load step | at most 20 | 7.7433 | us | ff_hot_rchigh cload=50p vdd=1.8 | 3.6348 | 7.7433 | met (stretch) |
| layout area of the whole block (0.015 mm2) | at most 15000 | 55286 | um2 | the bounding box of ldo | 55286 | 55286 | missed (stretch) |
| highest VOUT when EN rises in 100 ns or 10 us at a settled VIN of 3.3 V | at most 1.8 | 1.3224 | V | ff_cold ten=10u vdd=3.3 | 1.2009 | 1.3224 | met |
| time from the start of the VIN ramp until VOUT first enters its 3 % window | at most 240 | 86.369 | us | ss_cold vdd=1.8 | 7.181 | 86.369 | met |
| time from the EN edge until VOUT first enters its 3 % window, at a settled VIN of 3.3 V | at most 290 | 14.093 | us | sf_cold ten=100n vdd=3.3 | 3.913 | 14.093 | met |
| swing-back of VOUT over its dip after a 10 % load step, at the points of phase_margin | at most 0.233 | 0.10919 |  | ss_hot cload=50p iload=1u vdd=3.3 | 0 | 0.10919 | met |
| highest VOUT when VIN rises from 1.8 V to 3.3 V in regulation at 0.33 V/us and 1.5 V/us | at most 1.8 | 1.5109 | V | ss_hot iload=1u slew=1.5 | 1.318 | 1.5109 | met |
| highest VOUT when the load returns from 200 uA to 1 uA, at VIN 3.3 V and 0 pF | at most 1.8 | 1.5156 | V | ss_hot cload=0 vdd=3.3 | 1.4327 | 1.5156 | met |
| VOUT rise above its settled value when the load returns from 200 uA to 1 uA | at most 600 | 321.02 | mV | ss_hot cload=0 vdd=1.8 | 159.52 | 321.02 | met (stretch) |
| time to settle within 1 % of VOUT after the load rises to 200 uA | at most 20 | 7.7433 | us | ff_hot_rchigh cload=50p vdd=1.8 | 3.6255 | 7.7433 | met (stretch) |
| time to settle within 1 % of VOUT after the load falls to 1 uA | at most 20 | 7.7277 | us | sf_cold cload=50p vdd=3.3 | 0.53212 | 7.7277 | met (stretch) |
