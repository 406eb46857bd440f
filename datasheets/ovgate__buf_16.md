# ovgate__buf_16

Row logic cell, characterized in lib/ovgate__tt_025C_0v50.lib and lib/ovgate__tt_025C_1v80.lib.

Layout picture: `build/datasheets/ovgate__buf_16.png` (`python -m ovgate datasheets`).

| | |
|---|---|
| area | 37.5360 um2 (6.9 x 5.44 um) |
| function | X = `A` |

## Pins

| pin | direction | capacitance 0.5 V (fF) | capacitance 1.8 V (fF) |
|---|---|---|---|
| A | input | 5.539 | 7.384 |
| X | output | - | - |
| VPWR | supply | - | - |
| VGND | supply | - | - |
| VPB | well | - | - |
| VNB | well | - | - |

## Key delays and energy

Interpolated in the characterization tables at a fan-out-of-4 load (4 x the cell's own input capacitance) and the second slew index; energy = supply energy per output transition, internal plus C V^2 / 2.

| corner | arc | load (fF) | input slew (ns) | delay rise (ns) | delay fall (ns) | transition rise (ns) | transition fall (ns) | energy per transition (fJ) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_0v50 | A->X | 22.15 | 40 | 117.8 | 179.1 | 42.3 | 43.02 | 7.746 |
| tt_025C_1v80 | A->X | 29.54 | 0.04 | 0.0996 | 0.1203 | 0.04255 | 0.03629 | 126.1 |

## Rise and fall at 0.5 V

Vector run (every input transition), output loaded with 5 fF, input edges 50 ns: mean 50 % delay of the steps in which the input moves the output.

| corner | arc | rise (ns) | fall (ns) | rise / fall |
|---|---|---|---|---|
| tt_025C_0v50 | A->X | 101.6 | 163 | 0.62 |
| ss_100C_0v50 | A->X | 57.92 | 43.33 | 1.34 |
| ss_n40C_0v50 | A->X | 5698 | 1.686e+04 | 0.34 |

## Sign-off corners

The first delay arc at the middle point of each corner's table in lib/ovgate__<corner>.lib (`make corners`; each corner's own slew index, the same loads).

| corner | arc | input slew (ns) | load (fF) | delay rise (ns) | delay fall (ns) |
|---|---|---|---|---|---|
| tt_025C_0v50 | A -> X | 150 | 161.3 | 289.4 | 300.2 |
| ss_n40C_0v50 | A -> X | 3e+04 | 161.3 | 4.068e+04 | 4.182e+04 |
| ss_100C_0v50 | A -> X | 75 | 161.3 | 112.3 | 107 |
| ff_n40C_0v50 | A -> X | 3000 | 161.3 | 3339 | 3779 |
| ff_100C_0v50 | A -> X | 7.5 | 161.3 | 12.76 | 12.79 |
| ss_n40C_0v45 | A -> X | 7.5e+04 | 161.3 | 1.092e+05 | 1.118e+05 |
| ff_n40C_0v55 | A -> X | 1500 | 161.3 | 1489 | 1762 |
| tt_025C_1v80 | A -> X | 0.15 | 161.3 | 0.203 | 0.2199 |
| ss_n40C_1v60 | A -> X | 0.3 | 161.3 | 0.339 | 0.3788 |
| ff_n40C_1v95 | A -> X | 0.15 | 161.3 | 0.165 | 0.186 |

## Leakage

| state | 0.5 V (pW) | 1.8 V (pW) |
|---|---|---|
| !A | 34.43 | 4898 |
| A | 10.27 | 1256 |

## Where the figures come from

`python -m ovgate sim`: one ngspice session per corner on the Magic RC extraction `build/ext/ovgate__buf_16/ovgate__buf_16_rc.spice` (kit models, corners tt_025C_0v50, tt_025C_1v80, ss_100C_0v50, ss_n40C_0v50, ss_100C_1v80, ss_n40C_1v80); results in `build/sim/<corner>/results.json`. Area from the drawn cell boundary. Leakage: `.op` per input state with gmin 1e-18.
