# ovgate__nor2_2

Row logic cell, characterized in lib/ovgate__tt_025C_0v50.lib and lib/ovgate__tt_025C_1v80.lib.

Layout picture: `build/datasheets/ovgate__nor2_2.png` (`python -m ovgate datasheets`).

| | |
|---|---|
| area | 22.5216 um2 (4.14 x 5.44 um) |
| function | Y = `!(A\|B)` |

## Pins

| pin | direction | capacitance 0.5 V (fF) | capacitance 1.8 V (fF) |
|---|---|---|---|
| A | input | 4.952 | 6.487 |
| B | input | 5.16 | 6.701 |
| Y | output | - | - |
| VPWR | supply | - | - |
| VGND | supply | - | - |
| VPB | well | - | - |
| VNB | well | - | - |

## Key delays and energy

Interpolated in the characterization tables at a fan-out-of-4 load (4 x the cell's own input capacitance) and the second slew index; energy = supply energy per output transition, internal plus C V^2 / 2.

| corner | arc | load (fF) | input slew (ns) | delay rise (ns) | delay fall (ns) | transition rise (ns) | transition fall (ns) | energy per transition (fJ) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | A->Y | 19.81 | 40 | 195 | 111.7 | 199.9 | 110.2 | 3.381 |
| tt_025C_0v50 | B->Y | 20.64 | 40 | 181.3 | 108.3 | 206.6 | 108.5 | 3.224 |
| tt_025C_1v80 | A->Y | 25.95 | 0.04 | 0.1423 | 0.1055 | 0.1616 | 0.1082 | 57.44 |
| tt_025C_1v80 | B->Y | 26.8 | 0.04 | 0.132 | 0.09566 | 0.1654 | 0.09921 | 52.78 |

## Rise and fall at 0.5 V

Vector run (every input transition), output loaded with 5 fF, input edges 50 ns: mean 50 % delay of the steps in which the input moves the output.

| corner | arc | rise (ns) | fall (ns) | rise / fall |
|---|---|---|---|---|
| tt_025C_0v50 | A->Y | 96.49 | 55.01 | 1.75 |
| tt_025C_0v50 | B->Y | 78 | 49.89 | 1.56 |
| ss_100C_0v50 | A->Y | 25.4 | 60.45 | 0.42 |
| ss_100C_0v50 | B->Y | 19.17 | 49.09 | 0.39 |
| ss_n40C_0v50 | A->Y | 9710 | 3281 | 2.96 |
| ss_n40C_0v50 | B->Y | 8874 | 3011 | 2.95 |

## Sign-off corners

The first delay arc at the middle point of each corner's table in lib/ovgate__<corner>.lib (`make corners`; each corner's own slew index, the same loads).

| corner | arc | input slew (ns) | load (fF) | delay rise (ns) | delay fall (ns) |
|---|---|---|---|---|---|
| tt_025C_0v50 | A -> Y | 150 | 40.32 | 386.3 | 251.1 |
| ss_n40C_0v50 | A -> Y | 3e+04 | 40.32 | 5.83e+04 | 3.509e+04 |
| ss_100C_0v50 | A -> Y | 75 | 40.32 | 76.96 | 201.9 |
| ff_n40C_0v50 | A -> Y | 3000 | 40.32 | 6259 | 2203 |
| ff_100C_0v50 | A -> Y | 7.5 | 40.32 | 11.63 | 15.55 |
| ss_n40C_0v45 | A -> Y | 7.5e+04 | 40.32 | 1.458e+05 | 1.18e+05 |
| ff_n40C_0v55 | A -> Y | 1500 | 40.32 | 2976 | 1019 |
| tt_025C_1v80 | A -> Y | 0.15 | 40.32 | 0.2299 | 0.1764 |
| ss_n40C_1v60 | A -> Y | 0.3 | 40.32 | 0.4549 | 0.2896 |
| ff_n40C_1v95 | A -> Y | 0.15 | 40.32 | 0.1983 | 0.1344 |

## Leakage

| state | 0.5 V (pW) | 1.8 V (pW) |
|---|---|---|
| !A&!B | 0.455 | 5.976 |
| !A&B | 8.494 | 1222 |
| A&!B | 5.592 | 496 |
| A&B | 1.567 | 13.97 |

## Where the figures come from

`python -m ovgate sim`: one ngspice session per corner on the Magic RC extraction `build/ext/ovgate__nor2_2/ovgate__nor2_2_rc.spice` (kit models, corners tt_025C_0v50, tt_025C_1v80, ss_100C_0v50, ss_n40C_0v50, ss_100C_1v80, ss_n40C_1v80); results in `build/sim/<corner>/results.json`. Area from the drawn cell boundary. Leakage: `.op` per input state with gmin 1e-18.
