# ovgate__clkbuf_16

Row logic cell, characterized in lib/ovgate__tt_025C_0v50.lib and lib/ovgate__tt_025C_1v80.lib.

Layout picture: `build/datasheets/ovgate__clkbuf_16.png` (`python -m ovgate datasheets`).

| | |
|---|---|
| area | 37.5360 um2 (6.9 x 5.44 um) |
| function | X = `A` |

## Pins

| pin | direction | capacitance 0.5 V (fF) | capacitance 1.8 V (fF) |
|---|---|---|---|
| A | input | 4.693 | 6.245 |
| X | output | - | - |
| VPWR | supply | - | - |
| VGND | supply | - | - |
| VPB | well | - | - |
| VNB | well | - | - |

## Key delays and energy

Interpolated in the characterization tables at a fan-out-of-4 load (4 x the cell's own input capacitance) and the second slew index; energy = supply energy per output transition, internal plus C V^2 / 2.

| corner | arc | load (fF) | input slew (ns) | delay rise (ns) | delay fall (ns) | transition rise (ns) | transition fall (ns) | energy per transition (fJ) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | A->X | 18.77 | 40 | 161.1 | 172.7 | 48.95 | 46.36 | 6.473 |
| tt_025C_1v80 | A->X | 24.98 | 0.04 | 0.122 | 0.1252 | 0.04494 | 0.04287 | 105.7 |

## Rise and fall at 0.5 V

Vector run (every input transition), output loaded with 5 fF, input edges 50 ns: mean 50 % delay of the steps in which the input moves the output.

| corner | arc | rise (ns) | fall (ns) | rise / fall |
|---|---|---|---|---|
| tt_025C_0v50 | A->X | 134 | 149.7 | 0.90 |
| ss_100C_0v50 | A->X | 91.44 | 47.11 | 1.94 |
| ss_n40C_0v50 | A->X | 1.253e+04 | 1.604e+04 | 0.78 |

## Sign-off corners

The first delay arc at the middle point of each corner's table in lib/ovgate__<corner>.lib (`make corners`; each corner's own slew index, the same loads).

| corner | arc | input slew (ns) | load (fF) | delay rise (ns) | delay fall (ns) |
|---|---|---|---|---|---|
| tt_025C_0v50 | A -> X | 150 | 135.7 | 320.7 | 326.6 |
| ss_n40C_0v50 | A -> X | 3e+04 | 135.7 | 4.535e+04 | 4.556e+04 |
| ss_100C_0v50 | A -> X | 75 | 135.7 | 164.8 | 164.4 |
| ff_n40C_0v50 | A -> X | 3000 | 135.7 | 3256 | 3632 |
| ff_100C_0v50 | A -> X | 7.5 | 135.7 | 15.36 | 15.3 |
| ss_n40C_0v45 | A -> X | 7.5e+04 | 135.7 | 1.372e+05 | 1.36e+05 |
| ff_n40C_0v55 | A -> X | 1500 | 135.7 | 1464 | 1701 |
| tt_025C_1v80 | A -> X | 0.15 | 135.7 | 0.2257 | 0.2443 |
| ss_n40C_1v60 | A -> X | 0.3 | 135.7 | 0.3819 | 0.4142 |
| ff_n40C_1v95 | A -> X | 0.15 | 135.7 | 0.1806 | 0.2003 |

## Leakage

| state | 0.5 V (pW) | 1.8 V (pW) |
|---|---|---|
| !A | 34.23 | 4893 |
| A | 9.449 | 1235 |

## Where the figures come from

`python -m ovgate sim`: one ngspice session per corner on the Magic RC extraction `build/ext/ovgate__clkbuf_16/ovgate__clkbuf_16_rc.spice` (kit models, corners tt_025C_0v50, tt_025C_1v80, ss_100C_0v50, ss_n40C_0v50, ss_100C_1v80, ss_n40C_1v80); results in `build/sim/<corner>/results.json`. Area from the drawn cell boundary. Leakage: `.op` per input state with gmin 1e-18.
