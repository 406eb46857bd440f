# ovgate row cells beside the sky130_fd_sc_hd cells

Written by `python -m ovgate kit-compare`. Both sides are Magic RC extractions (ours from
build/gds, the kit's copied out of the kit GDS into build/kit/), simulated together on one
bench per supply (ngspice, kit models tt, 25 C; one session per supply):

- FO4 delay: a shaping copy of the cell drives it, it drives four copies of itself
  (each loaded with 2 fF); mean of rise and fall 50 % delays.
- Energy: from the cell's own supply over a full input cycle less its mean leakage over
  that time, halved (per output transition; includes charging its four loads' inputs).
- Leakage: mean of the two input states, `.op` with gmin 1e-18 (the kit cells leak tens of fA at 0.5 V; gmin 1e-15 added 2-13 %).
- Area: ours from the drawn boundary (5.44 um row), the kit's from its LEF (2.72 um row).

Ratio = ours / kit.

## tt_025C_1v80

| cell | area um2 | kit | ratio | FO4 delay ps | kit | ratio | energy fJ | kit | ratio | leakage pW | kit | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ovgate__buf_16 vs buf_16 | 37.54 | 27.53 | 1.36 | 103.2 | 121.9 | 0.85 | 125.7 | 205.2 | 0.61 | 3077 | 31.96 | 96.29 |
| ovgate__buf_4 vs buf_4 | 20.02 | 7.507 | 2.67 | 106.4 | 129.9 | 0.82 | 36.69 | 42.47 | 0.86 | 806.2 | 7.277 | 110.77 |
| ovgate__clkbuf_16 vs clkbuf_16 | 37.54 | 25.02 | 1.50 | 115.8 | 139 | 0.83 | 104.2 | 143.7 | 0.73 | 3064 | 27.52 | 111.33 |
| ovgate__inv_16 vs inv_16 | 27.53 | 20.02 | 1.37 | 74.58 | 93.42 | 0.80 | 227 | 312.1 | 0.73 | 2461 | 23.22 | 106.02 |
| ovgate__inv_2 vs inv_2 | 10.01 | 3.754 | 2.67 | 71.34 | 80.56 | 0.89 | 32.15 | 38.56 | 0.83 | 307.7 | 2.912 | 105.66 |
| ovgate__inv_4 vs inv_4 | 12.51 | 6.256 | 2.00 | 66.86 | 89.13 | 0.75 | 58.73 | 79.65 | 0.74 | 615.4 | 5.81 | 105.92 |

Geometric mean of the ratios: area 1.85, delay 0.82, energy 0.75, leakage 105.88.

## tt_025C_0v50

| cell | area um2 | kit | ratio | FO4 delay ns | kit | ratio | energy fJ | kit | ratio | leakage pW | kit | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ovgate__buf_16 vs buf_16 | 37.54 | 27.53 | 1.36 | 136.6 | 1797 | 0.08 | 7.666 | 12.42 | 0.62 | 22.36 | 0.1359 | 164.49 |
| ovgate__buf_4 vs buf_4 | 20.02 | 7.507 | 2.67 | 132.8 | 2147 | 0.06 | 2.342 | 2.626 | 0.89 | 6.588 | 0.03259 | 202.15 |
| ovgate__clkbuf_16 vs clkbuf_16 | 37.54 | 25.02 | 1.50 | 152.2 | 2088 | 0.07 | 6.292 | 8.783 | 0.72 | 21.84 | 0.03189 | 685.03 |
| ovgate__inv_16 vs inv_16 | 27.53 | 20.02 | 1.37 | 72.91 | 1133 | 0.06 | 13.7 | 18.55 | 0.74 | 17.88 | 0.09714 | 184.09 |
| ovgate__inv_2 vs inv_2 | 10.01 | 3.754 | 2.67 | 87.69 | 1131 | 0.08 | 1.985 | 2.266 | 0.88 | 2.235 | 0.01306 | 171.22 |
| ovgate__inv_4 vs inv_4 | 12.51 | 6.256 | 2.00 | 75.73 | 1161 | 0.07 | 3.551 | 4.727 | 0.75 | 4.47 | 0.02514 | 177.82 |

Geometric mean of the ratios: area 1.85, delay 0.07, energy 0.76, leakage 224.39.

Why: our cells use nfet_01v8_lvt with pfet_01v8 and 5.44 um rows (wider devices); the kit's
hd cells use nfet_01v8 with pfet_01v8_hvt. The low-threshold devices buy speed near 0.5 V
at the price of leakage.
