# ovgate__mux2_1

Row logic cell, characterized in lib/ovgate__tt_025C_0v50.lib and lib/ovgate__tt_025C_1v80.lib.

Layout picture: `build/datasheets/ovgate__mux2_1.png` (`python -m ovgate datasheets`).

| | |
|---|---|
| area | 40.0384 um2 (7.36 x 5.44 um) |
| function | X = `(S&A1)\|(!S&A0)` |

## Pins

| pin | direction | capacitance 0.5 V (fF) | capacitance 1.8 V (fF) |
|---|---|---|---|
| A0 | input | 2.35 | 2.956 |
| A1 | input | 2.349 | 2.955 |
| S | input | 4.125 | 5.199 |
| X | output | - | - |
| VPWR | supply | - | - |
| VGND | supply | - | - |
| VPB | well | - | - |
| VNB | well | - | - |

## Key delays and energy

Interpolated in the characterization tables at a fan-out-of-4 load (4 x the cell's own input capacitance) and the second slew index; energy = supply energy per output transition, internal plus C V^2 / 2.

| corner | arc | load (fF) | input slew (ns) | delay rise (ns) | delay fall (ns) | transition rise (ns) | transition fall (ns) | energy per transition (fJ) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | A0->X | 9.399 | 40 | 175.3 | 176.9 | 126.1 | 102.7 | 2.1 |
| tt_025C_0v50 | A1->X | 9.396 | 40 | 183 | 194.1 | 130.5 | 102.4 | 2.273 |
| tt_025C_0v50 | S->X | 16.5 | 40 | 239.6 | 247.2 | 209.1 | 166.1 | 3.698 |
| tt_025C_1v80 | A0->X | 11.82 | 0.04 | 0.1573 | 0.1303 | 0.1518 | 0.07636 | 32.53 |
| tt_025C_1v80 | A1->X | 11.82 | 0.04 | 0.1685 | 0.1358 | 0.1629 | 0.07523 | 34.55 |
| tt_025C_1v80 | S->X | 20.8 | 0.04 | 0.2365 | 0.1812 | 0.2604 | 0.1201 | 57.79 |

## Rise and fall at 0.5 V

Vector run (every input transition), output loaded with 5 fF, input edges 50 ns: mean 50 % delay of the steps in which the input moves the output.

| corner | arc | rise (ns) | fall (ns) | rise / fall |
|---|---|---|---|---|
| tt_025C_0v50 | A0->X | 139.5 | 145 | 0.96 |
| tt_025C_0v50 | A1->X | 147.9 | 174.8 | 0.85 |
| tt_025C_0v50 | S->X | 196.2 | 196.5 | 1.00 |
| ss_100C_0v50 | A0->X | 70.71 | 65.01 | 1.09 |
| ss_100C_0v50 | A1->X | 73.38 | 71.91 | 1.02 |
| ss_100C_0v50 | S->X | 75.15 | 93.98 | 0.80 |
| ss_n40C_0v50 | A0->X | 1.032e+04 | 1.175e+04 | 0.88 |
| ss_n40C_0v50 | A1->X | 1.117e+04 | 1.339e+04 | 0.83 |
| ss_n40C_0v50 | S->X | 1.54e+04 | 1.506e+04 | 1.02 |

## Sign-off corners

The first delay arc at the middle point of each corner's table in lib/ovgate__<corner>.lib (`make corners`; each corner's own slew index, the same loads).

| corner | arc | input slew (ns) | load (fF) | delay rise (ns) | delay fall (ns) |
|---|---|---|---|---|---|
| tt_025C_0v50 | A0 -> X | 150 | 20.16 | 321 | 314.7 |
| ss_n40C_0v50 | A0 -> X | 3e+04 | 20.16 | 4.18e+04 | 3.676e+04 |
| ss_100C_0v50 | A0 -> X | 75 | 20.16 | 110.9 | 153.4 |
| ff_n40C_0v50 | A0 -> X | 3000 | 20.16 | 3390 | 2915 |
| ff_100C_0v50 | A0 -> X | 7.5 | 20.16 | 12.95 | 16.99 |
| ss_n40C_0v45 | A0 -> X | 7.5e+04 | 20.16 | 1.089e+05 | 1.099e+05 |
| ff_n40C_0v55 | A0 -> X | 1500 | 20.16 | 1483 | 1383 |
| tt_025C_1v80 | A0 -> X | 0.15 | 20.16 | 0.2377 | 0.2046 |
| ss_n40C_1v60 | A0 -> X | 0.3 | 20.16 | 0.418 | 0.3629 |
| ff_n40C_1v95 | A0 -> X | 0.15 | 20.16 | 0.1881 | 0.1649 |

## Leakage

| state | 0.5 V (pW) | 1.8 V (pW) |
|---|---|---|
| !A0&!A1&!S | 8.655 | 766.3 |
| !A0&!A1&S | 12.67 | 1145 |
| !A0&A1&!S | 8.777 | 769.1 |
| !A0&A1&S | 12.64 | 1144 |
| A0&!A1&!S | 8.656 | 766.3 |
| A0&!A1&S | 12.79 | 1148 |
| A0&A1&!S | 8.777 | 769.1 |
| A0&A1&S | 12.76 | 1147 |

## Where the figures come from

`python -m ovgate sim`: one ngspice session per corner on the Magic RC extraction `build/ext/ovgate__mux2_1/ovgate__mux2_1_rc.spice` (kit models, corners tt_025C_0v50, tt_025C_1v80, ss_100C_0v50, ss_n40C_0v50, ss_100C_1v80, ss_n40C_1v80); results in `build/sim/<corner>/results.json`. Area from the drawn cell boundary. Leakage: `.op` per input state with gmin 1e-18.
