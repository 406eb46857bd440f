# Clock gates and latches beside sky130_fd_sc_hd dlclkp and dlxtp

Written by `python -m ovgate icg-compare` (`make icg-compare`); plot of the ratios: `build/icg_compare.png`. Both sides are Magic RC extractions (ours from build/gds, the kit's copied out of the kit GDS into build/icg_compare/kit/; the chain dlclkp_4+clkbuf_16 is the two extracted kit cells wired in a subcircuit), simulated on the same bench with the kit models (tt, 25 C), one interactive ngspice session per corner sourcing the bench, constraint and leakage circuits one after the other.

## Bench

- Inputs: ramps of 150 ns (0.5 V) and 150 ps (1.8 V) 20-80 % (full ramp 1.67x that), the middle slew of our Liberty index: the slews our own cells produce at 0.5 V.
- Loads: 4 fF per drive unit: our drive-4 gates 16 fF, drive-16 gates 64 fF, drive-1 latches 4 fF, drive-4 latches 16 fF; dlclkp_1/2/4 4/8/16 fF, dlxtp_1 4 fF. Beside our drive-16 gates: dlclkp_4 at 64 fF, and dlclkp_4 driving the kit's clkbuf_16 at 64 fF (what a user would otherwise build); beside our drive-4 latches: dlxtp_1 at 16 fF (the kit has no larger dlxtp).
- Clock: 50 % duty, period 8 us (0.5 V) and 4 ns (1.8 V) for ours; the kit's time plans are 10x (0.5 V) and 1x (1.8 V) longer, as its hvt pfets are about 10x slower at 0.5 V (dlclkp_4 on 64 fF: ~4 us), with the same slews and loads. Two cycles; the second is measured.
- Delays: 50 % of VDD to 50 % of VDD. Gates: CLK -> GCLK rise and fall with GATE held high. Latches: D -> Q with GATE held high; GATE -> Q on the GATE rise, D set while GATE was low.
- Energy per cycle: from the cell's supply over one period, plus VDD times the charge the toggling input draws on its rise (what its driver pays: a gate whose CLK drives only transistor gates draws almost nothing from its own supply), less the leakage of the two states the cycle passes through over the period. Gates: one CLK cycle with GATE = 1 ('E on') and with GATE = 0 ('E off', the gated-off cycle). Latches: one D cycle with GATE = 1 ('E on', Q follows) and GATE = 0 ('E off', Q holds).
- Setup and hold: bisection (9 steps) with `ovgate.sim.constraints.Bench` in the same session, on the loads above and the same slew for the tested input and the clock; a full pulse reaches 90% of VDD no later than 1.1x its delay with the input set early, a blocked one stays below 10%; the passing bound is reported, the larger of the rise and fall values. Gates: GATE to the CLK rise; hold to the CLK rise for the latch-based gates and the kit's, to the CLK fall for the domino gates (GATE must not change while CLK is high). Latches: D to the GATE fall. Resolution: 1/284 of the bracket, 10.5 ns for ours and 105 ns for the kit's at 0.5 V, 7.03 ps at 1.8 V.
- Leakage: `op` with gmin 1e-18, started from the node voltages at the end of a transient that writes each state and then moves the clock pin and the enable to their held values; the mean over four states: gates CLK = 0 and 1 with GATE = 0 and 1, GATE stable through the CLK rise (GCLK = CLK & GATE); latches GATE = 0 and 1 with D = 0 and 1, Q holding D. A fifth latch state (closed on Q = 0 with D = 1) enters only the leakage taken off its 'E off'. Every state's output is read back. The `op` stops within its tolerance at a point that depends on its start: the leakage, the energies less it and their ratios hold to 2.5e-04 of themselves (`ovgate/char/precision.py`), and this report keeps its committed digits within that.
- Clock pin capacitance: the charge into CLK on its rise with GATE = 1, over VDD (latches: GATE, on the rise that raises Q). 'clock gate width' is the transistor gate width on that pin.
- Area: ours from the drawn boundary (5.44 um rows), the kit's from its LEF (2.72 um rows), the chain the sum of both cells.
- Step limit: 10 ns (0.5 V) and 10 ps (1.8 V) on our time plan, scaled with the kit's; halving it moves no figure by 1 %.
- Every cell is checked on the bench: GCLK (Q) reaches 90 % of VDD in the enabled cycle and returns below 10 %, stays below 10 % in the disabled one, and every leakage state holds its output.

Ratios are ours / kit; the geometric mean is over the figures of that row (a setup at or below zero is left out: there is no time to compare).

## tt_025C_0v50

### Clock gates

| cell | load fF | CLK->GCLK rise ns | fall ns | E on fJ | E off fJ | setup ns | hold ns | leakage pW | C CLK fF | CLK gate width um | area um2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ovgate__icg_cfb_16 | 64 | 418.2 | 463.4 | 28.71 | 3.093 | 337.5 | -158.2 | 34.32 | 8.05 | 4.2 | 82.58 |
| ovgate__icg_cfb_4 | 16 | 343.5 | 233.7 | 9.893 | 3.016 | 337.5 | -147.7 | 14.81 | 7.625 | 3.78 | 67.56 |
| ovgate__icg_dom_16 | 64 | 319.9 | 332.7 | 29.2 | 1.042 | -31.64 | -253.1 | 29.57 | 4.966 | 3.36 | 65.06 |
| ovgate__icg_dom_4 | 16 | 286.1 | 289.1 | 9.549 | 0.6052 | -31.64 | -242.6 | 8.78 | 2.871 | 1.68 | 47.55 |
| ovgate__icg_domcf_16 | 64 | 326.5 | 340.3 | 29.37 | 2.825 | -31.64 | -253.1 | 29.26 | 7.735 | 4.2 | 67.56 |
| ovgate__icg_domcf_4 | 16 | 295.5 | 299.7 | 9.562 | 2.38 | -31.64 | -232 | 8.473 | 5.635 | 2.52 | 50.05 |
| ovgate__icg_jam_16 | 64 | 416.8 | 463.4 | 27.99 | 2.38 | 580.1 | -21.09 | 32.83 | 5.834 | 2.94 | 82.58 |
| ovgate__icg_jam_4 | 16 | 342.5 | 233.7 | 9.163 | 2.303 | 559 | -21.09 | 13.32 | 5.41 | 2.52 | 67.56 |
| ovgate__icg_tg_16 | 64 | 416.9 | 463.5 | 27.9 | 2.294 | 664.5 | -179.3 | 34.58 | 6.769 | 3.78 | 92.59 |
| ovgate__icg_tg_4 | 16 | 342.3 | 233.7 | 9.081 | 2.217 | 664.5 | -179.3 | 15.06 | 6.344 | 3.36 | 77.57 |
| dlclkp_1 | 4 | 2147 | 1339 | 5.497 | 2.917 | 2531 | -949.2 | 0.01831 | 3.776 | 2.12 | 17.52 |
| dlclkp_2 | 8 | 2462 | 1739 | 7.132 | 2.941 | 2426 | -949.2 | 0.01987 | 3.762 | 2.12 | 18.77 |
| dlclkp_4 | 16 | 2184 | 3443 | 11.26 | 3.233 | 2320 | -632.8 | 0.0218 | 4.429 | 2.71 | 21.27 |
| dlclkp_4 @64fF | 64 | 4184 | 3944 | 23.3 | 3.233 | 2004 | -632.8 | 0.0218 | 4.429 | 2.71 | 21.27 |
| dlclkp_4+clkbuf_16 | 64 | 4048 | 6443 | 37.1 | 3.632 | 1898 | -632.8 | 0.05877 | 4.429 | 2.71 | 46.29 |

### Latches

| cell | load fF | D->Q rise ns | fall ns | GATE->Q rise ns | fall ns | E on fJ | E off fJ | setup ns | hold ns | leakage pW | C GATE fF | GATE gate width um | area um2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ovgate__dlx_cfb_1 | 4 | 365.6 | 388.2 | 345.5 | 452.3 | 5.047 | 0.5091 | 337.5 | -210.9 | 8.308 | 6.071 | 2.52 | 55.05 |
| ovgate__dlx_cfb_4 | 16 | 470.9 | 475 | 451.7 | 538.7 | 9.46 | 0.511 | 400.8 | -274.2 | 10.67 | 6.064 | 2.52 | 57.56 |
| ovgate__dlx_jam_1 | 4 | 305.7 | 784.3 | 280 | 750.3 | 9.394 | 1.563 | 421.9 | -284.8 | 4.697 | 2.304 | 1.68 | 47.55 |
| ovgate__dlx_jam_4 | 16 | 370.4 | 989.1 | 348.1 | 955.7 | 13.76 | 1.565 | 453.5 | -327 | 7.052 | 2.304 | 1.68 | 50.05 |
| ovgate__dlx_tg_1 | 4 | 379.1 | 822.3 | 329 | 811.9 | 9.942 | 1.597 | 685.5 | -316.4 | 8.561 | 3.393 | 1.68 | 65.06 |
| ovgate__dlx_tg_4 | 16 | 478.7 | 933.2 | 433.5 | 922.2 | 14.72 | 1.599 | 801.6 | -358.6 | 10.92 | 3.394 | 1.68 | 67.56 |
| dlxtp_1 | 4 | 4899 | 3658 | 4729 | 4220 | 4.982 | 1.243 | 2637 | -210.9 | 0.02392 | 1.554 | 1.06 | 15.01 |
| dlxtp_1 @16fF | 16 | 6891 | 3987 | 6721 | 4550 | 7.994 | 1.243 | 2637 | -210.9 | 0.02392 | 1.554 | 1.06 | 15.01 |

### Ratios, clock gates (ours / kit)

| cell | beside | delay | E on | E off | setup | leakage | C clock pin | area | geometric mean |
|---|---|---|---|---|---|---|---|---|---|
| ovgate__icg_cfb_16 | dlclkp_4 @64fF | 0.108 | 1.23 | 0.957 | 0.168 | 1.57e+03 | 1.82 | 3.88 | 2.19 |
| ovgate__icg_cfb_16 | dlclkp_4+clkbuf_16 | 0.084 | 0.774 | 0.852 | 0.178 | 584 | 1.82 | 1.78 | 1.52 |
| ovgate__icg_cfb_4 | dlclkp_4 | 0.103 | 0.879 | 0.933 | 0.145 | 679 | 1.72 | 3.18 | 1.73 |
| ovgate__icg_dom_16 | dlclkp_4 @64fF | 0.0803 | 1.25 | 0.322 | n/a | 1.36e+03 | 1.12 | 3.06 | 2.31 |
| ovgate__icg_dom_16 | dlclkp_4+clkbuf_16 | 0.0622 | 0.787 | 0.287 | n/a | 503 | 1.12 | 1.41 | 1.49 |
| ovgate__icg_dom_4 | dlclkp_4 | 0.102 | 0.848 | 0.187 | n/a | 403 | 0.648 | 2.24 | 1.45 |
| ovgate__icg_domcf_16 | dlclkp_4 @64fF | 0.082 | 1.26 | 0.874 | n/a | 1.34e+03 | 1.75 | 3.18 | 2.96 |
| ovgate__icg_domcf_16 | dlclkp_4+clkbuf_16 | 0.0636 | 0.792 | 0.778 | n/a | 498 | 1.75 | 1.46 | 1.92 |
| ovgate__icg_domcf_4 | dlclkp_4 | 0.106 | 0.849 | 0.736 | n/a | 389 | 1.27 | 2.35 | 2.06 |
| ovgate__icg_jam_16 | dlclkp_4 @64fF | 0.108 | 1.2 | 0.736 | 0.289 | 1.51e+03 | 1.32 | 3.88 | 2.15 |
| ovgate__icg_jam_16 | dlclkp_4+clkbuf_16 | 0.0839 | 0.754 | 0.655 | 0.306 | 559 | 1.32 | 1.78 | 1.49 |
| ovgate__icg_jam_4 | dlclkp_4 | 0.102 | 0.814 | 0.712 | 0.241 | 611 | 1.22 | 3.18 | 1.65 |
| ovgate__icg_tg_16 | dlclkp_4 @64fF | 0.108 | 1.2 | 0.71 | 0.332 | 1.59e+03 | 1.53 | 4.35 | 2.28 |
| ovgate__icg_tg_16 | dlclkp_4+clkbuf_16 | 0.0839 | 0.752 | 0.632 | 0.35 | 588 | 1.53 | 2 | 1.58 |
| ovgate__icg_tg_4 | dlclkp_4 | 0.102 | 0.807 | 0.686 | 0.286 | 691 | 1.43 | 3.65 | 1.79 |

### Ratios, latches (ours / kit)

| cell | beside | delay | GATE->Q | E on | E off | setup | leakage | C clock pin | area | geometric mean |
|---|---|---|---|---|---|---|---|---|---|---|
| ovgate__dlx_cfb_1 | dlxtp_1 | 0.0881 | 0.0891 | 1.01 | 0.41 | 0.128 | 347 | 3.91 | 3.67 | 1.1 |
| ovgate__dlx_cfb_4 | dlxtp_1 @16fF | 0.087 | 0.0879 | 1.18 | 0.411 | 0.152 | 446 | 3.9 | 3.83 | 1.18 |
| ovgate__dlx_jam_1 | dlxtp_1 | 0.127 | 0.115 | 1.89 | 1.26 | 0.16 | 196 | 1.48 | 3.17 | 1.23 |
| ovgate__dlx_jam_4 | dlxtp_1 @16fF | 0.125 | 0.116 | 1.72 | 1.26 | 0.172 | 295 | 1.48 | 3.33 | 1.29 |
| ovgate__dlx_tg_1 | dlxtp_1 | 0.14 | 0.127 | 2 | 1.28 | 0.26 | 358 | 2.18 | 4.33 | 1.59 |
| ovgate__dlx_tg_4 | dlxtp_1 @16fF | 0.13 | 0.12 | 1.84 | 1.29 | 0.304 | 456 | 2.18 | 4.5 | 1.63 |

## tt_025C_1v80

### Clock gates

| cell | load fF | CLK->GCLK rise ps | fall ps | E on fJ | E off fJ | setup ps | hold ps | leakage pW | C CLK fF | CLK gate width um | area um2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ovgate__icg_cfb_16 | 64 | 245.1 | 365.8 | 420.5 | 43.71 | 253.1 | -77.34 | 4341 | 9.161 | 4.2 | 82.58 |
| ovgate__icg_cfb_4 | 16 | 192.1 | 181.8 | 138.3 | 42.99 | 253.1 | -77.34 | 1583 | 8.595 | 3.78 | 67.56 |
| ovgate__icg_dom_16 | 64 | 188.3 | 278 | 427.1 | 17.4 | -14.06 | -126.6 | 3887 | 6.196 | 3.36 | 65.06 |
| ovgate__icg_dom_4 | 16 | 158.6 | 225.6 | 142.9 | 9.777 | -7.031 | -112.5 | 1034 | 3.487 | 1.68 | 47.55 |
| ovgate__icg_domcf_16 | 64 | 182.6 | 278.7 | 425.3 | 46.11 | -14.06 | -126.6 | 3882 | 9.276 | 4.2 | 67.56 |
| ovgate__icg_domcf_4 | 16 | 153 | 230.3 | 138.1 | 38.36 | -7.031 | -112.5 | 1029 | 6.563 | 2.52 | 50.05 |
| ovgate__icg_jam_16 | 64 | 244.4 | 365.5 | 412.9 | 34.89 | 203.9 | -63.28 | 4261 | 6.864 | 2.94 | 82.58 |
| ovgate__icg_jam_4 | 16 | 191.6 | 181.7 | 130.7 | 34.16 | 196.9 | -56.25 | 1503 | 6.298 | 2.52 | 67.56 |
| ovgate__icg_tg_16 | 64 | 244.6 | 365.3 | 410.8 | 33.19 | 358.6 | -147.7 | 4559 | 7.756 | 3.78 | 92.59 |
| ovgate__icg_tg_4 | 16 | 191.9 | 181.7 | 128.3 | 32.46 | 351.6 | -147.7 | 1801 | 7.19 | 3.36 | 77.57 |
| dlclkp_1 | 4 | 172.8 | 185.5 | 74.09 | 39.24 | 196.9 | -70.31 | 9.582 | 4.643 | 2.12 | 17.52 |
| dlclkp_2 | 8 | 198.9 | 219.2 | 97.27 | 39.3 | 175.8 | -70.31 | 11.64 | 4.628 | 2.12 | 18.77 |
| dlclkp_4 | 16 | 216.3 | 237 | 154.5 | 42.78 | 161.7 | -63.28 | 15.81 | 5.522 | 2.71 | 21.27 |
| dlclkp_4 @64fF | 64 | 328.1 | 296.6 | 312.4 | 42.78 | 154.7 | -63.28 | 15.81 | 5.521 | 2.71 | 21.27 |
| dlclkp_4+clkbuf_16 | 64 | 358.4 | 397 | 524 | 42.78 | 154.7 | -63.28 | 51.46 | 5.521 | 2.71 | 46.29 |

### Latches

| cell | load fF | D->Q rise ps | fall ps | GATE->Q rise ps | fall ps | E on fJ | E off fJ | setup ps | hold ps | leakage pW | C GATE fF | GATE gate width um | area um2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ovgate__dlx_cfb_1 | 4 | 197.2 | 268 | 195.6 | 285.2 | 72.91 | 7.799 | 175.8 | -126.6 | 663.7 | 6.955 | 2.52 | 55.05 |
| ovgate__dlx_cfb_4 | 16 | 242 | 339.4 | 240.9 | 355.3 | 138.5 | 7.799 | 232 | -175.8 | 1088 | 6.944 | 2.52 | 57.56 |
| ovgate__dlx_jam_1 | 4 | 144.6 | 357.7 | 140.7 | 298.7 | 109.6 | 22.76 | 196.9 | -98.44 | 393.3 | 2.869 | 1.68 | 47.55 |
| ovgate__dlx_jam_4 | 16 | 172.6 | 453 | 166.9 | 393.7 | 179.5 | 22.76 | 232 | -126.6 | 817.9 | 2.868 | 1.68 | 50.05 |
| ovgate__dlx_tg_1 | 4 | 247.9 | 351.1 | 217.6 | 331.6 | 129 | 23.4 | 337.5 | -218 | 881.9 | 3.964 | 1.68 | 65.06 |
| ovgate__dlx_tg_4 | 16 | 295.7 | 406.2 | 264.9 | 386.6 | 207.8 | 23.4 | 393.8 | -253.1 | 1307 | 3.964 | 1.68 | 67.56 |
| dlxtp_1 | 4 | 394.1 | 308 | 376.5 | 348.6 | 70.66 | 16.24 | 189.8 | -14.06 | 8.99 | 1.981 | 1.06 | 15.01 |
| dlxtp_1 @16fF | 16 | 491.8 | 357.2 | 474.3 | 397.7 | 109.8 | 16.24 | 189.8 | -14.06 | 8.99 | 1.981 | 1.06 | 15.01 |

### Ratios, clock gates (ours / kit)

| cell | beside | delay | E on | E off | setup | leakage | C clock pin | area | geometric mean |
|---|---|---|---|---|---|---|---|---|---|
| ovgate__icg_cfb_16 | dlclkp_4 @64fF | 0.978 | 1.35 | 1.02 | 1.64 | 275 | 1.66 | 3.88 | 3.26 |
| ovgate__icg_cfb_16 | dlclkp_4+clkbuf_16 | 0.809 | 0.802 | 1.02 | 1.64 | 84.4 | 1.66 | 1.78 | 2.23 |
| ovgate__icg_cfb_4 | dlclkp_4 | 0.825 | 0.895 | 1 | 1.57 | 100 | 1.56 | 3.18 | 2.48 |
| ovgate__icg_dom_16 | dlclkp_4 @64fF | 0.746 | 1.37 | 0.407 | n/a | 246 | 1.12 | 3.06 | 2.66 |
| ovgate__icg_dom_16 | dlclkp_4+clkbuf_16 | 0.617 | 0.815 | 0.407 | n/a | 75.5 | 1.12 | 1.41 | 1.7 |
| ovgate__icg_dom_4 | dlclkp_4 | 0.848 | 0.925 | 0.229 | n/a | 65.4 | 0.631 | 2.24 | 1.6 |
| ovgate__icg_domcf_16 | dlclkp_4 @64fF | 0.738 | 1.36 | 1.08 | n/a | 246 | 1.68 | 3.18 | 3.35 |
| ovgate__icg_domcf_16 | dlclkp_4+clkbuf_16 | 0.611 | 0.812 | 1.08 | n/a | 75.4 | 1.68 | 1.46 | 2.15 |
| ovgate__icg_domcf_4 | dlclkp_4 | 0.846 | 0.894 | 0.897 | n/a | 65.1 | 1.19 | 2.35 | 2.23 |
| ovgate__icg_jam_16 | dlclkp_4 @64fF | 0.976 | 1.32 | 0.815 | 1.32 | 270 | 1.24 | 3.88 | 2.92 |
| ovgate__icg_jam_16 | dlclkp_4+clkbuf_16 | 0.807 | 0.788 | 0.815 | 1.32 | 82.8 | 1.24 | 1.78 | 1.99 |
| ovgate__icg_jam_4 | dlclkp_4 | 0.824 | 0.846 | 0.799 | 1.22 | 95.1 | 1.14 | 3.18 | 2.18 |
| ovgate__icg_tg_16 | dlclkp_4 @64fF | 0.976 | 1.32 | 0.776 | 2.32 | 288 | 1.4 | 4.35 | 3.28 |
| ovgate__icg_tg_16 | dlclkp_4+clkbuf_16 | 0.807 | 0.784 | 0.776 | 2.32 | 88.6 | 1.4 | 2 | 2.24 |
| ovgate__icg_tg_4 | dlclkp_4 | 0.824 | 0.83 | 0.759 | 2.17 | 114 | 1.3 | 3.65 | 2.5 |

### Ratios, latches (ours / kit)

| cell | beside | delay | GATE->Q | E on | E off | setup | leakage | C clock pin | area | geometric mean |
|---|---|---|---|---|---|---|---|---|---|---|
| ovgate__dlx_cfb_1 | dlxtp_1 | 0.662 | 0.663 | 1.03 | 0.48 | 0.926 | 73.8 | 3.51 | 3.67 | 1.93 |
| ovgate__dlx_cfb_4 | dlxtp_1 @16fF | 0.685 | 0.684 | 1.26 | 0.48 | 1.22 | 121 | 3.5 | 3.83 | 2.21 |
| ovgate__dlx_jam_1 | dlxtp_1 | 0.715 | 0.606 | 1.55 | 1.4 | 1.04 | 43.7 | 1.45 | 3.17 | 1.93 |
| ovgate__dlx_jam_4 | dlxtp_1 @16fF | 0.737 | 0.643 | 1.63 | 1.4 | 1.22 | 91 | 1.45 | 3.33 | 2.22 |
| ovgate__dlx_tg_1 | dlxtp_1 | 0.853 | 0.757 | 1.83 | 1.44 | 1.78 | 98.1 | 2 | 4.33 | 2.67 |
| ovgate__dlx_tg_4 | dlxtp_1 @16fF | 0.827 | 0.747 | 1.89 | 1.44 | 2.07 | 145 | 2 | 4.5 | 2.87 |

## Where ours is worse, and why

Geometric mean over our cells of each ratio (ours / kit), tt_025C_0v50 and tt_025C_1v80:

- delay: 0.0968, 0.789 (better)
- GATE->Q: 0.108, 0.681 (better)
- E on: 1.07, 1.11 (worse). an enabled cycle charges the load, the clock pin and the internal nodes; with the loads equal, the difference is in the clock pin and the internal nodes.
- E off: 0.68, 0.801 (better)
- setup: 0.219, 1.52 (worse). worse at 1.8 V only (at 0.5 V ours need a fifth of the kit's): the latches are sized for 0.5 V, where the lvt nfet is 5-14x a pfet of the same width, so their writes go through minimum clocked stacks (the tg latch's writer fights its always-on feedback, the jam latch's set/reset nfet stacks, the clocked-CMOS input of cfb); at 1.8 V, where the lvt advantage is small, those writes take longer than through the kit's larger hvt/svt devices. The ratioed tg write is the slowest (2.2x dlclkp_4), the jam latch closest (1.2x), cfb between (1.6x).
- leakage: 600, 112 (worse). our devices are nfet_01v8_lvt and pfet_01v8 (the request's choice), the kit's nfet_01v8 and pfet_01v8_hvt: every off device leaks more, by about 100x (1.8 V) to 200x (0.5 V) on the row cells (reports/kit_compare.md). The same thresholds make ours about 10x faster at 0.5 V.
- C clock pin: 1.6, 1.5 (worse). the clock pin drives 2.76 um of transistor gate on average in ours against 2.05 um in the kit cells beside them, and our nfets are lvt with the same L.
- area: 2.89, 2.89 (worse). our rows are 5.44 um high, the kit's 2.72 um; our cells are 12 um wide on average against 8.74 um for the kit cells they are compared with (contact columns and gates on a 0.46 um site grid, every drain an li1 pin on a routing track).
