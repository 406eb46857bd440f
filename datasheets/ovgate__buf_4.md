# ovgate__buf_4

Row logic cell, characterized in lib/ovgate__tt_025C_0v50.lib and lib/ovgate__tt_025C_1v80.lib.

Layout picture: `build/datasheets/ovgate__buf_4.png` (`python -m ovgate datasheets`).

| | |
|---|---|
| area | 20.0192 um2 (3.68 x 5.44 um) |
| function | X = `A` |

## Pins

| pin | direction | capacitance 0.5 V (fF) | capacitance 1.8 V (fF) |
|---|---|---|---|
| A | input | 1.997 | 2.448 |
| X | output | - | - |
| VPWR | supply | - | - |
| VGND | supply | - | - |
| VPB | well | - | - |
| VNB | well | - | - |

## Key delays and energy

Interpolated in the characterization tables at a fan-out-of-4 load (4 x the cell's own input capacitance) and the second slew index; energy = supply energy per output transition, internal plus C V^2 / 2.

| corner | arc | load (fF) | input slew (ns) | delay rise (ns) | delay fall (ns) | transition rise (ns) | transition fall (ns) | energy per transition (fJ) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | A->X | 7.987 | 40 | 145.3 | 151.1 | 54.97 | 38.84 | 2.371 |
| tt_025C_1v80 | A->X | 9.792 | 0.04 | 0.1074 | 0.1244 | 0.04627 | 0.03825 | 36.95 |

## Rise and fall at 0.5 V

Vector run (every input transition), output loaded with 5 fF, input edges 50 ns: mean 50 % delay of the steps in which the input moves the output.

| corner | arc | rise (ns) | fall (ns) | rise / fall |
|---|---|---|---|---|
| tt_025C_0v50 | A->X | 131.5 | 133.9 | 0.98 |
| ss_100C_0v50 | A->X | 85.17 | 43.3 | 1.97 |
| ss_n40C_0v50 | A->X | 1.204e+04 | 1.256e+04 | 0.96 |

## Sign-off corners

The first delay arc at the middle point of each corner's table in lib/ovgate__<corner>.lib (`make corners`; each corner's own slew index, the same loads).

| corner | arc | input slew (ns) | load (fF) | delay rise (ns) | delay fall (ns) |
|---|---|---|---|---|---|
| tt_025C_0v50 | A -> X | 150 | 40.32 | 308.9 | 262.1 |
| ss_n40C_0v50 | A -> X | 3e+04 | 40.32 | 4.542e+04 | 3.498e+04 |
| ss_100C_0v50 | A -> X | 75 | 40.32 | 145.9 | 102.9 |
| ff_n40C_0v50 | A -> X | 3000 | 40.32 | 3347 | 3199 |
| ff_100C_0v50 | A -> X | 7.5 | 40.32 | 13.59 | 12.06 |
| ss_n40C_0v45 | A -> X | 7.5e+04 | 40.32 | 1.314e+05 | 9.237e+04 |
| ff_n40C_0v55 | A -> X | 1500 | 40.32 | 1505 | 1520 |
| tt_025C_1v80 | A -> X | 0.15 | 40.32 | 0.2021 | 0.2156 |
| ss_n40C_1v60 | A -> X | 0.3 | 40.32 | 0.3522 | 0.3858 |
| ff_n40C_1v95 | A -> X | 0.15 | 40.32 | 0.1605 | 0.1798 |

## Leakage

| state | 0.5 V (pW) | 1.8 V (pW) |
|---|---|---|
| !A | 8.611 | 1224 |
| A | 4.567 | 388.4 |

## Where the figures come from

`python -m ovgate sim`: one ngspice session per corner on the Magic RC extraction `build/ext/ovgate__buf_4/ovgate__buf_4_rc.spice` (kit models, corners tt_025C_0v50, tt_025C_1v80, ss_100C_0v50, ss_n40C_0v50, ss_100C_1v80, ss_n40C_1v80); results in `build/sim/<corner>/results.json`. Area from the drawn cell boundary. Leakage: `.op` per input state with gmin 1e-18.
