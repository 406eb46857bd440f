# ovgate__nand2_2

Row logic cell, characterized in lib/ovgate__tt_025C_0v50.lib and lib/ovgate__tt_025C_1v80.lib.

Layout picture: `build/datasheets/ovgate__nand2_2.png` (`python -m ovgate datasheets`).

| | |
|---|---|
| area | 22.5216 um2 (4.14 x 5.44 um) |
| function | Y = `!(A&B)` |

## Pins

| pin | direction | capacitance 0.5 V (fF) | capacitance 1.8 V (fF) |
|---|---|---|---|
| A | input | 4.778 | 6.026 |
| B | input | 5.002 | 6.211 |
| Y | output | - | - |
| VPWR | supply | - | - |
| VGND | supply | - | - |
| VPB | well | - | - |
| VNB | well | - | - |

## Key delays and energy

Interpolated in the characterization tables at a fan-out-of-4 load (4 x the cell's own input capacitance) and the second slew index; energy = supply energy per output transition, internal plus C V^2 / 2.

| corner | arc | load (fF) | input slew (ns) | delay rise (ns) | delay fall (ns) | transition rise (ns) | transition fall (ns) | energy per transition (fJ) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | A->Y | 19.11 | 40 | 118.3 | 113.2 | 130.4 | 100.9 | 3.257 |
| tt_025C_0v50 | B->Y | 20.01 | 40 | 116.3 | 109.3 | 130.6 | 104.7 | 3.17 |
| tt_025C_1v80 | A->Y | 24.1 | 0.04 | 0.1354 | 0.07097 | 0.1634 | 0.07155 | 50.85 |
| tt_025C_1v80 | B->Y | 24.84 | 0.04 | 0.1281 | 0.06887 | 0.1562 | 0.07358 | 48.65 |

## Rise and fall at 0.5 V

Vector run (every input transition), output loaded with 5 fF, input edges 50 ns: mean 50 % delay of the steps in which the input moves the output.

| corner | arc | rise (ns) | fall (ns) | rise / fall |
|---|---|---|---|---|
| tt_025C_0v50 | A->Y | 58.7 | 56.95 | 1.03 |
| tt_025C_0v50 | B->Y | 53.39 | 51.24 | 1.04 |
| ss_100C_0v50 | A->Y | 19.89 | 44.7 | 0.45 |
| ss_100C_0v50 | B->Y | 18.96 | 39.34 | 0.48 |
| ss_n40C_0v50 | A->Y | 4471 | 2252 | 1.99 |
| ss_n40C_0v50 | B->Y | 4024 | 2220 | 1.81 |

## Sign-off corners

The first delay arc at the middle point of each corner's table in lib/ovgate__<corner>.lib (`make corners`; each corner's own slew index, the same loads).

| corner | arc | input slew (ns) | load (fF) | delay rise (ns) | delay fall (ns) |
|---|---|---|---|---|---|
| tt_025C_0v50 | A -> Y | 150 | 40.32 | 261.2 | 257.3 |
| ss_n40C_0v50 | A -> Y | 3e+04 | 40.32 | 3.791e+04 | 3.05e+04 |
| ss_100C_0v50 | A -> Y | 75 | 40.32 | 68.62 | 156.1 |
| ff_n40C_0v50 | A -> Y | 3000 | 40.32 | 3598 | 2219 |
| ff_100C_0v50 | A -> Y | 7.5 | 40.32 | 8.496 | 15.93 |
| ss_n40C_0v45 | A -> Y | 7.5e+04 | 40.32 | 9.176e+04 | 9.505e+04 |
| ff_n40C_0v55 | A -> Y | 1500 | 40.32 | 1698 | 1013 |
| tt_025C_1v80 | A -> Y | 0.15 | 40.32 | 0.2371 | 0.1257 |
| ss_n40C_1v60 | A -> Y | 0.3 | 40.32 | 0.4526 | 0.2112 |
| ff_n40C_1v95 | A -> Y | 0.15 | 40.32 | 0.2085 | 0.09189 |

## Leakage

| state | 0.5 V (pW) | 1.8 V (pW) |
|---|---|---|
| !A&!B | 0.1464 | 0.7477 |
| !A&B | 0.3886 | 6.483 |
| A&!B | 0.4442 | 8.342 |
| A&B | 16.49 | 1520 |

## Where the figures come from

`python -m ovgate sim`: one ngspice session per corner on the Magic RC extraction `build/ext/ovgate__nand2_2/ovgate__nand2_2_rc.spice` (kit models, corners tt_025C_0v50, tt_025C_1v80, ss_100C_0v50, ss_n40C_0v50, ss_100C_1v80, ss_n40C_1v80); results in `build/sim/<corner>/results.json`. Area from the drawn cell boundary. Leakage: `.op` per input state with gmin 1e-18.
