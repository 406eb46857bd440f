# ovgate__nand2_1

Row logic cell, characterized in lib/ovgate__tt_025C_0v50.lib and lib/ovgate__tt_025C_1v80.lib.

Layout picture: `build/datasheets/ovgate__nand2_1.png` (`python -m ovgate datasheets`).

| | |
|---|---|
| area | 12.5120 um2 (2.3 x 5.44 um) |
| function | Y = `!(A&B)` |

## Pins

| pin | direction | capacitance 0.5 V (fF) | capacitance 1.8 V (fF) |
|---|---|---|---|
| A | input | 2.218 | 2.842 |
| B | input | 2.336 | 2.94 |
| Y | output | - | - |
| VPWR | supply | - | - |
| VGND | supply | - | - |
| VPB | well | - | - |
| VNB | well | - | - |

## Key delays and energy

Interpolated in the characterization tables at a fan-out-of-4 load (4 x the cell's own input capacitance) and the second slew index; energy = supply energy per output transition, internal plus C V^2 / 2.

| corner | arc | load (fF) | input slew (ns) | delay rise (ns) | delay fall (ns) | transition rise (ns) | transition fall (ns) | energy per transition (fJ) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | A->Y | 8.874 | 40 | 112.6 | 108 | 122.3 | 94.29 | 1.533 |
| tt_025C_0v50 | B->Y | 9.343 | 40 | 110.8 | 104.2 | 122.8 | 98.41 | 1.492 |
| tt_025C_1v80 | A->Y | 11.37 | 0.04 | 0.1296 | 0.06779 | 0.1552 | 0.06725 | 24.2 |
| tt_025C_1v80 | B->Y | 11.76 | 0.04 | 0.1223 | 0.06601 | 0.1474 | 0.06967 | 23.13 |

## Rise and fall at 0.5 V

Vector run (every input transition), output loaded with 5 fF, input edges 50 ns: mean 50 % delay of the steps in which the input moves the output.

| corner | arc | rise (ns) | fall (ns) | rise / fall |
|---|---|---|---|---|
| tt_025C_0v50 | A->Y | 76.1 | 72.81 | 1.05 |
| tt_025C_0v50 | B->Y | 71.48 | 67.74 | 1.06 |
| ss_100C_0v50 | A->Y | 24.46 | 55.83 | 0.44 |
| ss_100C_0v50 | B->Y | 23.44 | 50.38 | 0.47 |
| ss_n40C_0v50 | A->Y | 6521 | 3196 | 2.04 |
| ss_n40C_0v50 | B->Y | 6106 | 3191 | 1.91 |

## Sign-off corners

The first delay arc at the middle point of each corner's table in lib/ovgate__<corner>.lib (`make corners`; each corner's own slew index, the same loads).

| corner | arc | input slew (ns) | load (fF) | delay rise (ns) | delay fall (ns) |
|---|---|---|---|---|---|
| tt_025C_0v50 | A -> Y | 150 | 20.16 | 260.5 | 256.6 |
| ss_n40C_0v50 | A -> Y | 3e+04 | 20.16 | 3.783e+04 | 3.047e+04 |
| ss_100C_0v50 | A -> Y | 75 | 20.16 | 68.5 | 155.6 |
| ff_n40C_0v50 | A -> Y | 3000 | 20.16 | 3589 | 2213 |
| ff_100C_0v50 | A -> Y | 7.5 | 20.16 | 8.477 | 15.88 |
| ss_n40C_0v45 | A -> Y | 7.5e+04 | 20.16 | 9.156e+04 | 9.485e+04 |
| ff_n40C_0v55 | A -> Y | 1500 | 20.16 | 1694 | 1011 |
| tt_025C_1v80 | A -> Y | 0.15 | 20.16 | 0.2361 | 0.1248 |
| ss_n40C_1v60 | A -> Y | 0.3 | 20.16 | 0.4509 | 0.2102 |
| ff_n40C_1v95 | A -> Y | 0.15 | 20.16 | 0.2075 | 0.09121 |

## Leakage

| state | 0.5 V (pW) | 1.8 V (pW) |
|---|---|---|
| !A&!B | 0.0732 | 0.3737 |
| !A&B | 0.1943 | 3.242 |
| A&!B | 0.2221 | 4.171 |
| A&B | 8.246 | 760.2 |

## Where the figures come from

`python -m ovgate sim`: one ngspice session per corner on the Magic RC extraction `build/ext/ovgate__nand2_1/ovgate__nand2_1_rc.spice` (kit models, corners tt_025C_0v50, tt_025C_1v80, ss_100C_0v50, ss_n40C_0v50, ss_100C_1v80, ss_n40C_1v80); results in `build/sim/<corner>/results.json`. Area from the drawn cell boundary. Leakage: `.op` per input state with gmin 1e-18.
