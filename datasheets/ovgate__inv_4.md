# ovgate__inv_4

Row logic cell, characterized in lib/ovgate__tt_025C_0v50.lib and lib/ovgate__tt_025C_1v80.lib.

Layout picture: `build/datasheets/ovgate__inv_4.png` (`python -m ovgate datasheets`).

| | |
|---|---|
| area | 12.5120 um2 (2.3 x 5.44 um) |
| function | Y = `!A` |

## Pins

| pin | direction | capacitance 0.5 V (fF) | capacitance 1.8 V (fF) |
|---|---|---|---|
| A | input | 5.466 | 7.314 |
| Y | output | - | - |
| VPWR | supply | - | - |
| VGND | supply | - | - |
| VPB | well | - | - |
| VNB | well | - | - |

## Key delays and energy

Interpolated in the characterization tables at a fan-out-of-4 load (4 x the cell's own input capacitance) and the second slew index; energy = supply energy per output transition, internal plus C V^2 / 2.

| corner | arc | load (fF) | input slew (ns) | delay rise (ns) | delay fall (ns) | transition rise (ns) | transition fall (ns) | energy per transition (fJ) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | A->Y | 21.86 | 40 | 95.81 | 62.23 | 104.5 | 47.63 | 3.222 |
| tt_025C_1v80 | A->Y | 29.25 | 0.04 | 0.08297 | 0.05587 | 0.09211 | 0.05186 | 54.54 |

## Rise and fall at 0.5 V

Vector run (every input transition), output loaded with 5 fF, input edges 50 ns: mean 50 % delay of the steps in which the input moves the output.

| corner | arc | rise (ns) | fall (ns) | rise / fall |
|---|---|---|---|---|
| tt_025C_0v50 | A->Y | 41.97 | 30.53 | 1.37 |
| ss_100C_0v50 | A->Y | 16.08 | 26.74 | 0.60 |
| ss_n40C_0v50 | A->Y | 3271 | 691.7 | 4.73 |

## Sign-off corners

The first delay arc at the middle point of each corner's table in lib/ovgate__<corner>.lib (`make corners`; each corner's own slew index, the same loads).

| corner | arc | input slew (ns) | load (fF) | delay rise (ns) | delay fall (ns) |
|---|---|---|---|---|---|
| tt_025C_0v50 | A -> Y | 150 | 40.32 | 211.9 | 162.3 |
| ss_n40C_0v50 | A -> Y | 3e+04 | 40.32 | 3.524e+04 | 2.499e+04 |
| ss_100C_0v50 | A -> Y | 75 | 40.32 | 59.32 | 93.62 |
| ff_n40C_0v50 | A -> Y | 3000 | 40.32 | 3253 | 1955 |
| ff_100C_0v50 | A -> Y | 7.5 | 40.32 | 6.94 | 9.27 |
| ss_n40C_0v45 | A -> Y | 7.5e+04 | 40.32 | 8.806e+04 | 6.888e+04 |
| ff_n40C_0v55 | A -> Y | 1500 | 40.32 | 1549 | 895.4 |
| tt_025C_1v80 | A -> Y | 0.15 | 40.32 | 0.1468 | 0.1023 |
| ss_n40C_1v60 | A -> Y | 0.3 | 40.32 | 0.2947 | 0.1796 |
| ff_n40C_1v95 | A -> Y | 0.15 | 40.32 | 0.1333 | 0.07697 |

## Leakage

| state | 0.5 V (pW) | 1.8 V (pW) |
|---|---|---|
| !A | 0.4437 | 8.34 |
| A | 8.497 | 1222 |

## Where the figures come from

`python -m ovgate sim`: one ngspice session per corner on the Magic RC extraction `build/ext/ovgate__inv_4/ovgate__inv_4_rc.spice` (kit models, corners tt_025C_0v50, tt_025C_1v80, ss_100C_0v50, ss_n40C_0v50, ss_100C_1v80, ss_n40C_1v80); results in `build/sim/<corner>/results.json`. Area from the drawn cell boundary. Leakage: `.op` per input state with gmin 1e-18.
