# ovgate__inv_16

Row logic cell, characterized in lib/ovgate__tt_025C_0v50.lib and lib/ovgate__tt_025C_1v80.lib.

Layout picture: `build/datasheets/ovgate__inv_16.png` (`python -m ovgate datasheets`).

| | |
|---|---|
| area | 27.5264 um2 (5.06 x 5.44 um) |
| function | Y = `!A` |

## Pins

| pin | direction | capacitance 0.5 V (fF) | capacitance 1.8 V (fF) |
|---|---|---|---|
| A | input | 21.05 | 28.45 |
| Y | output | - | - |
| VPWR | supply | - | - |
| VGND | supply | - | - |
| VPB | well | - | - |
| VNB | well | - | - |

## Key delays and energy

Interpolated in the characterization tables at a fan-out-of-4 load (4 x the cell's own input capacitance) and the second slew index; energy = supply energy per output transition, internal plus C V^2 / 2.

| corner | arc | load (fF) | input slew (ns) | delay rise (ns) | delay fall (ns) | transition rise (ns) | transition fall (ns) | energy per transition (fJ) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | A->Y | 84.2 | 40 | 93.5 | 61.09 | 100.6 | 45.99 | 12.46 |
| tt_025C_1v80 | A->Y | 113.8 | 0.04 | 0.09207 | 0.06509 | 0.09542 | 0.05754 | 212.5 |

## Rise and fall at 0.5 V

Vector run (every input transition), output loaded with 5 fF, input edges 50 ns: mean 50 % delay of the steps in which the input moves the output.

| corner | arc | rise (ns) | fall (ns) | rise / fall |
|---|---|---|---|---|
| tt_025C_0v50 | A->Y | 31.61 | 25.63 | 1.23 |
| ss_100C_0v50 | A->Y | 13.22 | 21.31 | 0.62 |
| ss_n40C_0v50 | A->Y | 1897 | 414.7 | 4.58 |

## Sign-off corners

The first delay arc at the middle point of each corner's table in lib/ovgate__<corner>.lib (`make corners`; each corner's own slew index, the same loads).

| corner | arc | input slew (ns) | load (fF) | delay rise (ns) | delay fall (ns) |
|---|---|---|---|---|---|
| tt_025C_0v50 | A -> Y | 150 | 161.3 | 211.8 | 162.2 |
| ss_n40C_0v50 | A -> Y | 3e+04 | 161.3 | 3.518e+04 | 2.5e+04 |
| ss_100C_0v50 | A -> Y | 75 | 161.3 | 59.4 | 93.59 |
| ff_n40C_0v50 | A -> Y | 3000 | 161.3 | 3243 | 1958 |
| ff_100C_0v50 | A -> Y | 7.5 | 161.3 | 6.952 | 9.285 |
| ss_n40C_0v45 | A -> Y | 7.5e+04 | 161.3 | 8.794e+04 | 6.886e+04 |
| ff_n40C_0v55 | A -> Y | 1500 | 161.3 | 1547 | 896.5 |
| tt_025C_1v80 | A -> Y | 0.15 | 161.3 | 0.1581 | 0.1132 |
| ss_n40C_1v60 | A -> Y | 0.3 | 161.3 | 0.3074 | 0.1909 |
| ff_n40C_1v95 | A -> Y | 0.15 | 161.3 | 0.1441 | 0.08862 |

## Leakage

| state | 0.5 V (pW) | 1.8 V (pW) |
|---|---|---|
| !A | 1.775 | 33.36 |
| A | 33.99 | 4890 |

## Where the figures come from

`python -m ovgate sim`: one ngspice session per corner on the Magic RC extraction `build/ext/ovgate__inv_16/ovgate__inv_16_rc.spice` (kit models, corners tt_025C_0v50, tt_025C_1v80, ss_100C_0v50, ss_n40C_0v50, ss_100C_1v80, ss_n40C_1v80); results in `build/sim/<corner>/results.json`. Area from the drawn cell boundary. Leakage: `.op` per input state with gmin 1e-18.
