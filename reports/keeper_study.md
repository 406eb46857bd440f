# Keeper study: conventional vs contention-free keeper on the 8-input domino NOR

Regenerate with `python -m ovgate study` (plots in `build/study/`: `noise_margin.png`, `overlap_current.png`, `delay_energy.png`, `keeper_curve.png`, `late_data.png`). All figures below are from the Magic RC extraction (`build/ext/<cell>/<cell>_rc.spice`) unless marked schematic.

Cells: `ovgate__dnor8_conv` (keeper gate = inverter of D) and `ovgate__dnor8_cf` (keeper gate = NAND2(D, CLK), clock devices 0.42/0.15). Both: precharge pfet 0.84/0.15, pull-downs nfet_01v8_lvt 0.84/0.15 x 8, output inverter 0.42/1.68, keeper pfet_01v8 W/L = 0.42/1.2 um.

Slow corner: **ss_n40C_0v50** (chain delay at 0.5 V ss_n40C_0v50: 36.1 us, ss_100C_0v50: 166 ns); at 1.8 V its twin ss_n40C_1v80.

## Keeper sizing (noise margin, paper's definition)

Margin = the tied-input voltage at which D first drops 10 % of VDD in evaluation, quasi-static transient (CLK up slowly, inputs ramped 0 -> VDD over 10 us at 1.8 V, 10 s at 0.5 V; repeated 10x slower, the change is given). Target: >= 10 % of VDD.

Schematic sweep of the keeper length (W = 0.42 um, hand-written schematic, default junction areas), conventional cell; the contention-free cell is within 1 mV of it:

| L (um) | tt_025C_1v80 | tt_025C_0v50 | ss_n40C_0v50 | ss_100C_0v50 | ss_n40C_1v80 | ss_100C_1v80 |
|---|---|---|---|---|---|---|
| 1.0 | 512 mV | 90 mV | 138 mV | 132 mV | 633 mV | 507 mV |
| 1.1 | 508 mV | 82 mV | 121 mV | 125 mV | 631 mV | 503 mV |
| 1.2 | 505 mV | 74 mV | 99 mV | 118 mV | 628 mV | 499 mV |
| 1.3 | 502 mV | 67 mV | 62 mV | 111 mV | 626 mV | 495 mV |
| 1.4 | 499 mV | 61 mV | 0 mV FAIL | 105 mV | 624 mV | 491 mV |
| 1.6 | 493 mV | 50 mV FAIL | 0 mV FAIL | 94 mV | 620 mV | 484 mV |
| 2.0 | 484 mV | 34 mV FAIL | 0 mV FAIL | 77 mV | 613 mV | 471 mV |

Chosen: **L = 1.2 um** for both cells. The margin is bound at ss_n40C_0v50 (cold pfet_01v8 against lvt leakage): there the keeper holds 10 % up to L = 1.3 um and at 1.4 um it can no longer hold D at all, a cliff, not a slope. 1.2 um is the weakest keeper of the sweep one step clear of that cliff; at 1.8 V every length holds far above 10 %.

Extracted re-measurement (margin at the ramp / change with the 10x slower ramp):

| corner | conventional | contention-free | conv, keeper L=2.0 (fault) | cf, keeper L=2.0 (fault) |
|---|---|---|---|---|
| tt_025C_1v80 | 503.5 mV = 28.0 % (-0.1 mV) | 503.5 mV = 28.0 % (-0.1 mV) | 482.9 mV = 26.8 % (-0.2 mV) | 482.9 mV = 26.8 % (-0.2 mV) |
| tt_025C_0v50 | 74.4 mV = 14.9 % (+0.0 mV) | 74.4 mV = 14.9 % (+0.0 mV) | 33.9 mV = 6.8 % (+0.0 mV) **FAIL** | 33.9 mV = 6.8 % (+0.0 mV) **FAIL** |
| ss_n40C_0v50 | 131.7 mV = 26.3 % (-0.9 mV) | 131.7 mV = 26.3 % (-0.9 mV) | 80.3 mV = 16.1 % (-3.6 mV) | 80.3 mV = 16.1 % (-3.6 mV) |
| ss_100C_0v50 | 117.6 mV = 23.5 % (+0.0 mV) | 117.2 mV = 23.4 % (+0.0 mV) | 77.1 mV = 15.4 % (+0.0 mV) | 76.8 mV = 15.4 % (+0.0 mV) |
| ss_n40C_1v80 | 627.1 mV = 34.8 % (-0.1 mV) | 627.1 mV = 34.8 % (-0.1 mV) | 612.5 mV = 34.0 % (-0.2 mV) | 612.5 mV = 34.0 % (-0.2 mV) |
| ss_100C_1v80 | 497.2 mV = 27.6 % (-0.2 mV) | 497.2 mV = 27.6 % (-0.2 mV) | 470.8 mV = 26.2 % (-0.3 mV) | 470.8 mV = 26.2 % (-0.3 mV) |

Extracted keeper-length sweep (layouts drawn with each length, margin at the 10x slower ramp; conventional, the contention-free cell within a few mV):

| L (um) | tt_025C_1v80 | tt_025C_0v50 | ss_n40C_0v50 | ss_100C_0v50 | ss_n40C_1v80 | ss_100C_1v80 |
|---|---|---|---|---|---|---|
| 1.2 | 503 mV | 74 mV | 132 mV | 118 mV | 627 mV | 497 mV |
| 1.4 | 497 mV | 61 mV | 115 mV | 104 mV | 623 mV | 490 mV |
| 1.6 | 492 mV | 50 mV | 102 mV | 93 mV | 619 mV | 483 mV |
| 1.8 | 487 mV | 41 mV FAIL | 90 mV | 84 mV | 616 mV | 476 mV |
| 2.0 | 483 mV | 34 mV FAIL | 80 mV | 77 mV | 613 mV | 471 mV |

On the extracted layouts (drain junctions smaller than the schematic's default areas, so less leakage) the weakest keeper of the sweep that holds 10 % at every corner is L = 1.6 um (its worst margin 50.0 mV, at the target); the binding corner there is tt_025C_0v50, not the cold one. The library keeper stays at 1.2 um: the schematic's cliff at ss_n40C_0v50 shows how abruptly the margin is lost once leakage wins, and the layout headroom covers neighbours and wiring the cell alone does not see. The shrunk keeper (L = 2.0 um, planted fault) fails the 10 % test on its extracted layout.

## Overlap current (discharging evaluation, stage 1 of each chain)

Channel currents (`@m.<path>[id]` of the BSIM4 device: conduction only, no displacement current) of the keeper and the A0 pull-down. Data-to-clock skew **0**: A0 rises with the CLK edge (same ramp). The paper's contention is the keeper's current flowing into D while the pull-down discharges it, so: **discharge** = the time the pull-down's current exceeds 1 % of its own peak; **contention** = the keeper's charge delivered into D in the discharge over the charge the pull-down removes in it. Both charges are the corner's own, so the measure scales with the corner's currents. Pass mark (the request's zero overlap): contention < **1e-05** for the contention-free cell, i.e. the keeper adds under that fraction to the charge the pull-down must move (and so to the discharge time); the conventional cell and the NAND-as-inverter fault must exceed it; the tests ask each to stay 10x clear of the mark. (In the chains, stages 2 and 3 see their data one and two stage delays after the common clock edge; the overlap figures are stage 1's.) Plot: `build/study/overlap_current.png` (top: the currents; bottom: the keeper's charge so far in the discharge over the pull-down's, against the mark).

Per version: contention (keeper charge / pull-down charge in the discharge), **over** = past the mark; then how far the good cell sits below the mark and the fault above it; then the old measure.

| corner | contention-free | conventional | cf, NAND->inverter (fault) | cf below, fault above the mark | old: 1 % overlap time cf / conv / fault | old: keeper peak / pull-down peak cf / conv / fault |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 4.4e-08 (1.01e-06 fC / 23.1 fC) | 0.042 **over** (1.15 fC / 27.1 fC) | 0.042 **over** (1.15 fC / 27 fC) | 230x, 4,230x | 0 fs / 101 ps / 101 ps | 1e-07 / 0.034 / 0.034 |
| tt_025C_0v50 | 2.7e-10 (1.6e-09 fC / 5.92 fC) | 0.001 **over** (0.00651 fC / 6.2 fC) | 0.001 **over** (0.00651 fC / 6.2 fC) | 37,100x, 105x | 0 fs / 0 fs / 0 fs | 2.6e-10 / 0.0012 / 0.0012 |
| ss_n40C_0v50 | 1e-12 (6.24e-12 fC / 6.1 fC) | 0.0014 **over** (0.00864 fC / 6.18 fC) | 0.0014 **over** (0.00864 fC / 6.18 fC) | 9,770,000x, 140x | 0 fs / 0 fs / 0 fs | 7.1e-13 / 0.0015 / 0.0015 |
| ss_100C_0v50 | 1.1e-07 (6.6e-07 fC / 6.23 fC) | 0.0069 **over** (0.0453 fC / 6.58 fC) | 0.0069 **over** (0.0453 fC / 6.58 fC) | 94.4x, 688x | 0 fs / 0 fs / 0 fs | 9.7e-08 / 0.0093 / 0.0093 |
| ss_n40C_1v80 | 2.3e-11 (5.31e-10 fC / 23 fC) | 0.051 **over** (1.37 fC / 26.9 fC) | 0.051 **over** (1.37 fC / 26.9 fC) | 432,000x, 5,090x | 0 fs / 119 ps / 119 ps | 6.7e-11 / 0.037 / 0.037 |
| ss_100C_1v80 | 1.9e-07 (4.51e-06 fC / 23.7 fC) | 0.043 **over** (1.2 fC / 28 fC) | 0.043 **over** (1.2 fC / 27.9 fC) | 52.6x, 4,300x | 0 fs / 134 ps / 134 ps | 3.9e-07 / 0.036 / 0.036 |

Across the corners the contention-free keeper delivers at most 1.9e-07 of the pull-down's charge and the fault at least 0.001: the mark 1e-05 sits 52.6x above the one and 105x below the other (the gap's geometric middle: 1.4e-05). The conventional cell reads as the fault does: the fault is its keeper drive in the contention-free cell's layout.

Why the old measure (time with both currents above 1 % of the pull-down's peak) read zero for the fault at 0.5 V: the fault's keeper is fully on from the CLK edge (its gate, the inverter of the precharged D, is low) until D has fallen, but its peak is only 0.0012 (tt_025C_0v50), 0.0015 (ss_n40C_0v50), 0.0093 (ss_100C_0v50) of the pull-down's (0.034 at tt_025C_1v80, 0.037 at ss_n40C_1v80, 0.036 at ss_100C_1v80). At 0.5 V both devices are below threshold, the keeper (a regular-Vt pfet_01v8, drawn 1.2 um long to hold D against the lvt leakage at the cold corner) much deeper than the lvt pull-down, so a level fixed at 1 % of the pull-down's peak lies above anything the keeper can give, on or off, and the check could not fail. The charge share has no such level: it counts whatever the keeper delivers while the pull-down discharges D, 0.001 for the fault at tt_025C_0v50 (0.00651 fC), 0.0014 for the fault at ss_n40C_0v50 (0.00864 fC), 0.0069 for the fault at ss_100C_0v50 (0.0453 fC), and the contention-free keeper, off, stays far below.

## 3-stage chain at fan-out 3: delay and energy

Each stage's output drives A0 of three gates (next stage + two dummies; the last stage three dummies), all on one clock; other inputs low. Delay: CLK rise (50 %) to stage-3 output rise (50 %). Energy per cycle (evaluate + following precharge) of the three chain gates from VPWR and their CLK pins; switching = stage-1 A0 high, idle = all inputs low. Half period 2 ns at 1.8 V, 200 us at 0.5 V.

| corner | version | delay | energy switching (of it CLK) | energy idle (of it CLK) |
|---|---|---|---|---|
| tt_025C_1v80 | conventional | 271 ps | 372 fJ (1.59 fJ) | 0.82 fJ (0.871 fJ) |
| tt_025C_1v80 | contention-free | 255 ps | 347 fJ (9.52 fJ) | 71 fJ (8.47 fJ) |
| tt_025C_0v50 | conventional | 399 ns | 35.1 fJ (0.0967 fJ) | 9.3 fJ (0.0432 fJ) |
| tt_025C_0v50 | contention-free | 397 ns | 33.8 fJ (0.701 fJ) | 13.8 fJ (0.599 fJ) |
| ss_n40C_0v50 | conventional | 36.1 us | 29.3 fJ (0.102 fJ) | 0.0708 fJ (0.0391 fJ) |
| ss_n40C_0v50 | contention-free | 36.1 us | 28.6 fJ (0.713 fJ) | 4.3 fJ (0.595 fJ) |
| ss_100C_0v50 | conventional | 166 ns | 232 fJ (0.098 fJ) | 252 fJ (0.0415 fJ) |
| ss_100C_0v50 | contention-free | 165 ns | 214 fJ (0.675 fJ) | 257 fJ (0.581 fJ) |
| ss_n40C_1v80 | conventional | 316 ps | 370 fJ (1.45 fJ) | 0.674 fJ (0.689 fJ) |
| ss_n40C_1v80 | contention-free | 301 ps | 347 fJ (9.23 fJ) | 68.7 fJ (7.76 fJ) |
| ss_100C_1v80 | conventional | 322 ps | 387 fJ (1.77 fJ) | 0.879 fJ (0.987 fJ) |
| ss_100C_1v80 | contention-free | 301 ps | 358 fJ (9.91 fJ) | 73.1 fJ (8.71 fJ) |

At 1.8 V the contention-free chain is faster (no keeper fight) and its switching energy lower, as in the paper; its idle cycle costs more, because the NAND output (the keeper gate) swings every cycle whenever D stays high, and its clock pins add the NAND's clock gates. At 0.5 V the half period is set by the slowest corner, so idle energy there is mostly leakage, and the keepers, far below the pull-downs' strength, no longer set the delay.

## Leakage (one gate, VPWR current at op, loop state preset and checked)

States: pre = CLK low, inputs low; hold = CLK high, inputs low (D kept high); eval = CLK high, A0 high (D low); `.op` with gmin and abstol 1e-18 as in the corner sessions. At ss_n40C_0v50 the currents are tens of fA and below the solvers' agreement (KLU and Sparse 1.3 differed by up to 20 fA there): read them as an order of magnitude. Read from an `.op`, every figure of this table holds to 2.5e-04 of itself between hosts (`ovgate/char/precision.py`), and this report keeps its committed digits within that.

| corner | version | pre | hold | eval |
|---|---|---|---|---|
| tt_025C_1v80 | conventional | 371 pA | 371 pA | 214 pA |
| tt_025C_1v80 | contention-free | 359 pA | 383 pA | 214 pA |
| tt_025C_0v50 | conventional | 14.9 pA | 16.2 pA | 8.72 pA |
| tt_025C_0v50 | contention-free | 12.3 pA | 19 pA | 8.72 pA |
| ss_n40C_0v50 | conventional | 19.8 fA | 20.5 fA | 20.6 fA |
| ss_n40C_0v50 | contention-free | 22.1 fA | 22.1 fA | 21.4 fA |
| ss_100C_0v50 | conventional | 410 pA | 430 pA | 281 pA |
| ss_100C_0v50 | contention-free | 353 pA | 489 pA | 281 pA |
| ss_n40C_1v80 | conventional | 3.4 pA | 3.4 pA | 2.11 pA |
| ss_n40C_1v80 | contention-free | 1.11 pA | 5.7 pA | 2.12 pA |
| ss_100C_1v80 | conventional | 2.84 nA | 2.84 nA | 1.83 nA |
| ss_100C_1v80 | contention-free | 2.71 nA | 2.98 nA | 1.83 nA |

## Keeper-strength curve: delay and energy at equal noise margin

Every gate of both chains (the three stages and their loads) with its keeper length set to each of 0.15, 0.3, 0.6, 1.2, 2 um (W 0.42 um as drawn), in a copy of the extracted netlist whose keeper length is a parameter (`variants.swept`: every parasitic and drain area as extracted, `alterparam` + `reset` in each chain's circuit), and the margin bench of each length; the 1.2 um row is the library cells'. Noise margin at the ramp (the 10x slower ramp moves it by 0.2 mV at most). Contention = the keeper's charge over the pull-down's in the stage-1 discharge, skew 0 (as in the overlap table). Plot: `build/study/keeper_curve.png`.

tt_025C_1v80:

| L (um) | noise margin conv / cf | delay conv | delay cf | cf / conv | energy switching conv / cf | energy idle conv / cf | contention conv / cf | conv keeper peak / pull-down peak |
|---|---|---|---|---|---|---|---|---|
| 0.15 | 574.8 / 574.8 mV (31.9 %) | 290 ps | 279 ps | 0.961 | 371 fJ / 358 fJ | 0.786 fJ / 51 fJ | 0.19 / 0.00035 | 0.18 |
| 0.3 | 553.1 / 553.1 mV (30.7 %) | 278 ps | 268 ps | 0.965 | 360 fJ / 348 fJ | 0.813 fJ / 54.2 fJ | 0.11 / 1.1e-05 | 0.1 |
| 0.6 | 530.5 / 530.5 mV (29.5 %) | 273 ps | 261 ps | 0.959 | 361 fJ / 345 fJ | 0.8 fJ / 59.4 fJ | 0.07 / 7.3e-07 | 0.062 |
| 1.2 | 503.6 / 503.6 mV (28.0 %) | 271 ps | 255 ps | 0.942 | 372 fJ / 347 fJ | 0.82 fJ / 71 fJ | 0.042 / 4.4e-08 | 0.034 |
| 2 | 483.1 / 483.1 mV (26.8 %) | 273 ps | 251 ps | 0.921 | 392 fJ / 351 fJ | 0.819 fJ / 85.8 fJ | 0.03 / 2e-09 | 0.022 |

At equal noise margin (the two versions' margins differ by 0.00 mV at most, so equal margin is equal keeper; the cf delay is interpolated at the conventional point's margin) the contention-free chain is 3.5 to 7.9 % faster, most at L = 2 um (5.8 % at the library keeper). The conventional chain is fastest at L = 1.2 um and slower again at 2 um (+0.5 %); the contention-free chain's switching energy is -3 %, -3 %, -4 %, -7 %, -11 % and its idle energy 64.9 to 105x the conventional's (L as in the table).

Every length holds more than 10 % of VDD here (the weakest 26.8 %).

Zero-overlap mark (1e-05) along the curve: the contention-free keeper exceeds it at L = 0.15 um (0.00035, 543x below the conventional keeper's), 0.3 um (1.1e-05, 9,870x below the conventional keeper's): the NAND output dips at the CLK edge before D falls, and a keeper that strong conducts a little in the dip; the weakest conventional keeper (L = 2 um) reads 0.03, 2,960x past the mark.

tt_025C_0v50:

| L (um) | noise margin conv / cf | delay conv | delay cf | cf / conv | energy switching conv / cf | energy idle conv / cf | contention conv / cf | conv keeper peak / pull-down peak |
|---|---|---|---|---|---|---|---|---|
| 0.15 | 321.5 / 321.5 mV (64.3 %) | 560 ns | 497 ns | 0.887 | 42.1 fJ / 38.7 fJ | 9.03 fJ / 12.7 fJ | 0.43 / 8e-05 | 0.43 |
| 0.3 | 215.9 / 215.9 mV (43.2 %) | 406 ns | 402 ns | 0.989 | 34.8 fJ / 33.7 fJ | 9.04 fJ / 12.8 fJ | 0.033 / 2.3e-07 | 0.034 |
| 0.6 | 126.3 / 126.2 mV (25.3 %) | 400 ns | 397 ns | 0.993 | 34.7 fJ / 33.6 fJ | 9.08 fJ / 13.1 fJ | 0.0042 / 2e-09 | 0.0047 |
| 1.2 | 74.4 / 74.4 mV (14.9 %) | 399 ns | 397 ns | 0.995 | 35.1 fJ / 33.8 fJ | 9.3 fJ / 13.8 fJ | 0.001 / 2.7e-10 | 0.0012 |
| 2 | 33.9 / 33.9 mV (6.8 %) | 398 ns | 397 ns | 0.997 | 35.7 fJ / 34.1 fJ | 9.82 fJ / 15.3 fJ | 0.00032 / 8.1e-11 | 0.00034 |

At equal noise margin (the two versions' margins differ by 0.03 mV at most, so equal margin is equal keeper; the cf delay is interpolated at the conventional point's margin) the contention-free chain is 0.3 to 11.3 % faster, most at L = 0.15 um (0.5 % at the library keeper). The conventional chain is fastest at L = 2 um, the weakest keeper; the contention-free chain's switching energy is -8 %, -3 %, -3 %, -4 %, -5 % and its idle energy 1.41 to 1.56x the conventional's (L as in the table).

At the paper's 10 % of VDD (50 mV, interpolated): conventional 399 ns, contention-free 397 ns (0.4 % faster).

Zero-overlap mark (1e-05) along the curve: the contention-free keeper exceeds it at L = 0.15 um (8e-05, 5,340x below the conventional keeper's): the NAND output dips at the CLK edge before D falls, and a keeper that strong conducts a little in the dip; the weakest conventional keeper (L = 2 um) reads 0.00032, 32.2x past the mark.

Planted fault: the conventional cell's copy with the length parameter on the precharge pfet instead of the keeper; its margins over the same lengths, tt_025C_1v80: 503.6, 503.6, 503.6, 503.6, 503.6 mV; tt_025C_0v50: 74.4, 70.8, 70.8, 70.8, 70.8 mV, do not fall step by step, and the check that passes both curves above (a weaker keeper: a lower margin at every step, by more than 1 mV) fails it.

Against the paper (0.25 um, 2.5 V, Vt scaled from 450 to 200 mV: 20 % less delay and 13 % less dynamic power at constant noise margin): the contention-free chain is faster at equal noise margin at every point here, by the percentages above, and its dynamic energy is lower only in the switching cycle. The gain follows the keeper's peak current against the pull-down's (last column): it is large only where the keeper is a good part of the pull-down (the 0.15 um keeper at 0.5 V), and the library keeper, sized for the cold corner's leakage, is a few percent of it at 1.8 V and a tenth of a percent at 0.5 V. Two effects bend the curves: a longer keeper brings more gate capacitance onto D (its channel charge, coupled to the keeper gate, which swings against D), which is why the conventional chain slows again past its fastest length; and in a chain on one clock, stages 2 and 3 get their data a stage delay after the CLK edge, late enough for the contention-free keeper to be on already (next section), so its delay too depends on the keeper. Its idle cycle costs more at every length: the NAND output, the keeper gate, swings every cycle in which D stays high, and the keeper's gate grows with L.

## Late data: when the contention-free keeper overlaps again

One stage of each version at fan-out 3 (conventional loads), on a clock of its own; in cycle k the data (A0) rises the k-th skew of the table after the CLK edge starts, with the same ramp, and falls with CLK. The contention-free keeper turns on one NAND delay after CLK if D is still high; data arriving later discharges D against it. Per skew: the contention (the keeper's charge over the pull-down's in the discharge, as in the overlap table; **over** = past the zero-overlap mark) and the data-to-Y delay (50 %). Threshold: the skew at which the contention-free keeper's contention reaches 50 % of the conventional's (linear between the skews). The NAND-as-inverter fault runs beside them. Plot: `build/study/late_data.png`.

tt_025C_1v80:

| data after CLK | conv: contention, delay | cf: contention, delay | cf / conv | fault: contention |
|---|---|---|---|---|
| 0 fs | 0.042, 80.3 ps | 4.4e-08, 77.6 ps | 1e-06 | 0.042 |
| 10 ps | 0.043, 80.4 ps | 1.6e-05 **over**, 77 ps | 0.00037 | 0.043 |
| 20 ps | 0.043, 80.2 ps | 0.00051 **over**, 76.2 ps | 0.012 | 0.043 |
| 30 ps | 0.043, 80.1 ps | 0.0029 **over**, 75.3 ps | 0.068 | 0.043 |
| 40 ps | 0.043, 80.1 ps | 0.0077 **over**, 74.8 ps | 0.18 | 0.043 |
| 50 ps | 0.043, 80.1 ps | 0.014 **over**, 74.4 ps | 0.32 | 0.043 |
| 60 ps | 0.043, 80.1 ps | 0.02 **over**, 74.1 ps | 0.47 | 0.043 |
| 80 ps | 0.043, 79.9 ps | 0.03 **over**, 73.9 ps | 0.7 | 0.043 |
| 100 ps | 0.043, 79.9 ps | 0.037 **over**, 73.8 ps | 0.86 | 0.043 |
| 150 ps | 0.043, 79.7 ps | 0.044 **over**, 74.1 ps | 1 | 0.043 |

The contention-free keeper's gate (the NAND output) crosses VDD/2 56.8 ps after the CLK edge starts; the overlap is back (cf contention 50 % of conv) for data 63 ps after the CLK edge starts, and its contention is over the zero-overlap mark (1e-05) from data 10 ps after it. In the library chain stage 2 gets its data 78.2 ps after CLK (50 %) and stage 3 166 ps: both past the threshold. The NAND-as-inverter fault overlaps at every skew, as the conventional keeper does; at skew 0 it reads a contention of 0.0423 here (step limit h/10), 0.0423 in its bench of the overlap table (h/100).

tt_025C_0v50:

| data after CLK | conv: contention, delay | cf: contention, delay | cf / conv | fault: contention |
|---|---|---|---|---|
| 0 fs | 0.001, 102 ns | 2.7e-10, 105 ns | 2.6e-07 | 0.001 |
| 20 ns | 0.0011, 102 ns | 4.8e-09, 104 ns | 4.5e-06 | 0.0011 |
| 40 ns | 0.0011, 102 ns | 7.2e-08, 103 ns | 6.8e-05 | 0.0011 |
| 60 ns | 0.0011, 101 ns | 8.1e-07, 102 ns | 0.00077 | 0.0011 |
| 80 ns | 0.0011, 102 ns | 8e-06, 101 ns | 0.0076 | 0.0011 |
| 100 ns | 0.0011, 102 ns | 5.5e-05 **over**, 101 ns | 0.052 | 0.0011 |
| 120 ns | 0.0011, 102 ns | 0.00026 **over**, 101 ns | 0.25 | 0.0011 |
| 160 ns | 0.0011, 102 ns | 0.00081 **over**, 101 ns | 0.77 | 0.0011 |
| 200 ns | 0.0011, 102 ns | 0.00089 **over**, 98.9 ns | 0.84 | 0.0011 |
| 300 ns | 0.0011, 102 ns | 0.00092 **over**, 100 ns | 0.87 | 0.0011 |

The contention-free keeper's gate (the NAND output) crosses VDD/2 90.1 ns after the CLK edge starts; the overlap is back (cf contention 50 % of conv) for data 139 ns after the CLK edge starts, and its contention is over the zero-overlap mark (1e-05) from data 100 ns after it. In the library chain stage 2 gets its data 105 ns after CLK (50 %) and stage 3 250 ns: stage 3 past the threshold. The NAND-as-inverter fault overlaps at every skew, as the conventional keeper does; at skew 0 it reads a contention of 0.00105 here (step limit h/10), 0.00105 in its bench of the overlap table (h/100).

So the contention-free keeper protects only data that arrives within about a NAND delay of the clock edge, as the paper says in words (it delays the clock by two inverters between stages and never lets it arrive after the data). With one clock for the whole chain, as here, the later stages get their data past the threshold and lose part of the advantage (the curve above: the contention-free chain's delay follows the keeper too).

## Vector checks

Precharge/evaluate cycles with all inputs low, each input high alone, all low; Y sampled at the end of every phase, full swing = within 5 % of the rail.

- tt_025C_1v80: conventional pass, contention-free pass
- tt_025C_0v50: conventional pass, contention-free pass
- ss_n40C_0v50: conventional pass, contention-free pass
- ss_100C_0v50: conventional pass, contention-free pass
- ss_n40C_1v80: conventional pass, contention-free pass
- ss_100C_1v80: conventional pass, contention-free pass

The other ss corner (ss_100C_0v50) is in the tables for completeness.
