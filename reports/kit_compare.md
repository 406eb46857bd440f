# ovgate row cells beside the sky130_fd_sc_hd cells

Written by `python -m ovgate kit-compare`. Both sides are Magic RC extractions (ours from
build/gds, the kit's copied out of the kit GDS into build/kit/), simulated on one bench
per supply (ngspice, kit models tt, 25 C; one session per supply sources a circuit per cell,
one for the leakage of every cell, and the flip-flops' circuits):

- FO4 delay: a shaping copy of the cell drives it, it drives four copies of itself
  (each loaded with 2 fF); mean of rise and fall 50 % delays.
- Energy: from the cell's own supply over a full input cycle less its mean leakage over
  that time, halved (per output transition; includes charging its four loads' inputs).
- Leakage: mean of the two input states, `.op` with gmin 1e-18 (the kit cells leak tens of fA at 0.5 V; gmin 1e-15 added 2-13 %).
- The `.op` stops within its tolerance at a point that depends on its start: the leakage, the energy less it, its
  parts and their ratios hold to 2.5e-04 of themselves (`ovgate/char/precision.py`), and this
  report keeps its committed digits within that.
- Area: ours from the drawn boundary (5.44 um row), the kit's from its LEF (2.72 um row).
- Cells of several inputs: the first arc of `sim/vectors.arcs` switches, the other inputs
  held where the output follows it (nand2: B = 1; nor2: B = 0; mux2: A0 -> X with A1 = S = 0);
  leakage over that input's two states.
- Not on this bench: inv_1, nand2_2 and nor2_2 (kit_compare=False in the registry: inv_2,
  nand2_1 and nor2_1 show what they would), and ovgate__dfxtp_1, on a clocked bench of its
  own (last section).
- Step limit: 10 ps (1.8 V) and 10 ns (0.5 V); the kit's 10x that at 0.5 V, where its edges are 10x longer.

Ratio = ours / kit.

## tt_025C_1v80

| cell | area um2 | kit | ratio | FO4 delay ps | kit | ratio | energy fJ | kit | ratio | leakage pW | kit | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ovgate__buf_16 vs buf_16 | 37.54 | 27.53 | 1.36 | 105.3 | 123.8 | 0.85 | 126.4 | 207.7 | 0.61 | 3077 | 31.96 | 96.29 |
| ovgate__buf_4 vs buf_4 | 20.02 | 7.507 | 2.67 | 109.9 | 133 | 0.83 | 37.03 | 43.19 | 0.86 | 806.2 | 7.277 | 110.77 |
| ovgate__clkbuf_16 vs clkbuf_16 | 37.54 | 25.02 | 1.50 | 119.9 | 142.9 | 0.84 | 106 | 144.5 | 0.73 | 3064 | 27.52 | 111.33 |
| ovgate__inv_16 vs inv_16 | 27.53 | 20.02 | 1.37 | 69.83 | 85.79 | 0.81 | 213.3 | 288.7 | 0.74 | 2461 | 23.22 | 106.02 |
| ovgate__inv_2 vs inv_2 | 10.01 | 3.754 | 2.67 | 65.69 | 74.13 | 0.89 | 29.8 | 35.87 | 0.83 | 307.7 | 2.912 | 105.66 |
| ovgate__inv_4 vs inv_4 | 12.51 | 6.256 | 2.00 | 62.4 | 81.31 | 0.77 | 54.98 | 73.46 | 0.75 | 615.4 | 5.81 | 105.92 |
| ovgate__mux2_1 vs mux2_1 | 40.04 | 11.26 | 3.56 | 140.6 | 234.8 | 0.60 | 32.56 | 22.98 | 1.42 | 766.3 | 3.643 | 210.34 |
| ovgate__nand2_1 vs nand2_1 | 12.51 | 3.754 | 3.33 | 97 | 99.4 | 0.98 | 24.36 | 20.23 | 1.20 | 381.7 | 2.809 | 135.89 |
| ovgate__nor2_1 vs nor2_1 | 12.51 | 3.754 | 3.33 | 123.5 | 149.9 | 0.82 | 27.47 | 21.43 | 1.28 | 125.5 | 0.2669 | 470.22 |

Geometric mean of the ratios: area 2.27, delay 0.81, energy 0.90, leakage 138.65.

## tt_025C_0v50

| cell | area um2 | kit | ratio | FO4 delay ns | kit | ratio | energy fJ | kit | ratio | leakage pW | kit | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ovgate__buf_16 vs buf_16 | 37.54 | 27.53 | 1.36 | 143.6 | 1873 | 0.08 | 7.744 | 12.72 | 0.61 | 22.36 | 0.1359 | 164.49 |
| ovgate__buf_4 vs buf_4 | 20.02 | 7.507 | 2.67 | 141.3 | 2246 | 0.06 | 2.384 | 2.713 | 0.88 | 6.588 | 0.0326 | 202.13 |
| ovgate__clkbuf_16 vs clkbuf_16 | 37.54 | 25.02 | 1.50 | 164 | 2242 | 0.07 | 6.499 | 9.003 | 0.72 | 21.84 | 0.03189 | 685.01 |
| ovgate__inv_16 vs inv_16 | 27.53 | 20.02 | 1.37 | 66.15 | 994.3 | 0.07 | 12.63 | 16.77 | 0.75 | 17.88 | 0.09714 | 184.09 |
| ovgate__inv_2 vs inv_2 | 10.01 | 3.754 | 2.67 | 78.4 | 1004 | 0.08 | 1.811 | 2.059 | 0.88 | 2.235 | 0.01306 | 171.22 |
| ovgate__inv_4 vs inv_4 | 12.51 | 6.256 | 2.00 | 68.59 | 1017 | 0.07 | 3.266 | 4.257 | 0.77 | 4.47 | 0.02514 | 177.82 |
| ovgate__mux2_1 vs mux2_1 | 40.04 | 11.26 | 3.56 | 175.4 | 3657 | 0.05 | 2.137 | 1.501 | 1.42 | 8.661 | 0.01288 | 672.55 |
| ovgate__nand2_1 vs nand2_1 | 12.51 | 3.754 | 3.33 | 111.5 | 1417 | 0.08 | 1.519 | 1.209 | 1.26 | 4.22 | 0.006873 | 614.02 |
| ovgate__nor2_1 vs nor2_1 | 12.51 | 3.754 | 3.33 | 159.5 | 2778 | 0.06 | 1.603 | 1.211 | 1.32 | 1.512 | 0.01278 | 118.30 |

Geometric mean of the ratios: area 2.27, delay 0.07, energy 0.92, leakage 264.03.

Why: our cells use nfet_01v8_lvt with pfet_01v8 and 5.44 um rows (wider devices); the kit's
hd cells use nfet_01v8 with pfet_01v8_hvt. The lvt nfet buys speed near 0.5 V; the leakage
comes from the standard-Vt pfet (next section).

## Where the leakage goes

Each device's BSIM4 terminal currents at the leakage `.op` (both sides extracted, both input
states): the channel current of the devices that are off (gate within VDD/2 of a diffusion),
and the junction, gate and GIDL currents of every device; mean over the two states, as a
share of their sum.
'accounted' = that sum / the measured supply current (an on device only passes what the
off one leaks, so the parts should add up to the supply current).

### tt_025C_1v80

| cell | leakage pW | pfet channel | nfet channel | junctions | gate and GIDL | accounted |
|---|---|---|---|---|---|---|
| ovgate__buf_16 | 3077 | 98.9 % | 0.7 % | 0.0 % | 0.4 % | 100.0 % |
| kit buf_16 | 31.96 | 0.3 % | 7.0 % | 0.0 % | 92.7 % | 100.2 % |
| ovgate__buf_4 | 806.2 | 99.0 % | 0.6 % | 0.0 % | 0.4 % | 100.0 % |
| kit buf_4 | 7.277 | 0.3 % | 7.0 % | 0.0 % | 92.7 % | 100.0 % |
| ovgate__clkbuf_16 | 3064 | 99.4 % | 0.3 % | 0.0 % | 0.4 % | 100.0 % |
| kit clkbuf_16 | 27.52 | 0.3 % | 2.0 % | 0.0 % | 97.7 % | 100.3 % |
| ovgate__inv_16 | 2461 | 98.9 % | 0.7 % | 0.0 % | 0.4 % | 100.0 % |
| kit inv_16 | 23.22 | 0.3 % | 7.0 % | 0.0 % | 92.7 % | 100.3 % |
| ovgate__inv_2 | 307.7 | 98.9 % | 0.7 % | 0.0 % | 0.4 % | 100.0 % |
| kit inv_2 | 2.912 | 0.3 % | 7.0 % | 0.0 % | 92.7 % | 100.0 % |
| ovgate__inv_4 | 615.4 | 98.9 % | 0.7 % | 0.0 % | 0.4 % | 100.0 % |
| kit inv_4 | 5.81 | 0.3 % | 7.0 % | 0.0 % | 92.7 % | 100.2 % |
| ovgate__mux2_1 | 766.3 | 98.6 % | 0.8 % | 0.0 % | 0.6 % | 100.0 % |
| kit mux2_1 | 3.643 | 2.2 % | 5.0 % | 0.1 % | 92.7 % | 102.1 % |
| ovgate__nand2_1 | 381.7 | 98.5 % | 0.8 % | 0.0 % | 0.6 % | 100.4 % |
| kit nand2_1 | 2.809 | 0.3 % | 3.6 % | 0.0 % | 96.1 % | 100.0 % |
| ovgate__nor2_1 | 125.5 | 99.4 % | 0.6 % | 0.0 % | 0.0 % | 198.8 % |
| kit nor2_1 | 0.2669 | 19.8 % | 61.9 % | 0.4 % | 18.0 % | 123.2 % |

### tt_025C_0v50

| cell | leakage pW | pfet channel | nfet channel | junctions | gate and GIDL | accounted |
|---|---|---|---|---|---|---|
| ovgate__buf_16 | 22.36 | 95.0 % | 5.0 % | 0.0 % | 0.0 % | 100.0 % |
| kit buf_16 | 0.1359 | 4.4 % | 94.3 % | 1.3 % | 0.0 % | 104.9 % |
| ovgate__buf_4 | 6.588 | 95.8 % | 4.2 % | 0.0 % | 0.0 % | 100.0 % |
| kit buf_4 | 0.0326 | 4.4 % | 93.6 % | 2.0 % | 0.0 % | 100.1 % |
| ovgate__clkbuf_16 | 21.84 | 97.3 % | 2.7 % | 0.0 % | 0.0 % | 100.0 % |
| kit clkbuf_16 | 0.03189 | 14.9 % | 81.2 % | 3.9 % | 0.0 % | 120.0 % |
| ovgate__inv_16 | 17.88 | 95.0 % | 5.0 % | 0.0 % | 0.0 % | 100.0 % |
| kit inv_16 | 0.09714 | 4.4 % | 94.3 % | 1.3 % | 0.0 % | 106.7 % |
| ovgate__inv_2 | 2.235 | 95.0 % | 5.0 % | 0.0 % | 0.0 % | 100.0 % |
| kit inv_2 | 0.01306 | 4.4 % | 94.3 % | 1.3 % | 0.0 % | 99.2 % |
| ovgate__inv_4 | 4.47 | 95.0 % | 5.0 % | 0.0 % | 0.0 % | 100.0 % |
| kit inv_4 | 0.02514 | 4.4 % | 94.3 % | 1.3 % | 0.0 % | 103.1 % |
| ovgate__mux2_1 | 8.661 | 94.5 % | 5.5 % | 0.0 % | 0.0 % | 100.8 % |
| kit mux2_1 | 0.01288 | 7.1 % | 85.4 % | 7.5 % | 0.0 % | 105.5 % |
| ovgate__nand2_1 | 4.22 | 95.5 % | 4.5 % | 0.0 % | 0.0 % | 102.3 % |
| kit nand2_1 | 0.006873 | 8.2 % | 88.6 % | 3.1 % | 0.0 % | 100.3 % |
| ovgate__nor2_1 | 1.512 | 96.1 % | 3.9 % | 0.0 % | 0.0 % | 192.5 % |
| kit nor2_1 | 0.01278 | 4.0 % | 93.5 % | 2.5 % | 0.0 % | 102.2 % |

In our cells the pfet_01v8 channel (subthreshold) current carries 94-99 % of the leakage at both supplies; the rest is the lvt nfets' channel, junctions and GIDL. The kit's hd cells use pfet_01v8_hvt, whose off-current is far lower; their leakage is 0.2669-31.96 pW at tt_025C_1v80, 0.006873-0.1359 pW at tt_025C_0v50. So the 100-200x leakage ratio comes from the pfet choice (pfet_01v8 against the kit's pfet_01v8_hvt), not from the lvt nfet.

## A longer pfet (schematic level, 0.5 V)

`ovgate__inv_2`'s schematic with its pfet length swept (W unchanged) on the FO4 bench above (each load 2 fF, input edge 50 ns), leakage the mean of the two input states; ratios to L = 0.15 um. Schematic netlists carry default junction areas, so the absolute values are not the extracted ones: the data for a low-leakage variant family, not a datasheet.

| pfet L um | tt_025C_0v50 FO4 delay | rise delay | leakage | ss_n40C_0v50 FO4 delay | rise delay | leakage | ff_n40C_0v50 FO4 delay | rise delay | leakage |
|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 51.81 ns (1.00x) | 1.00x | 2.24 pW (1.00x) | 5125 ns (1.00x) | 1.00x | 0.005104 pW (1.00x) | 426.9 ns (1.00x) | 1.00x | 0.03532 pW (1.00x) |
| 0.16 | 76.26 ns (1.47x) | 1.63x | 0.6131 pW (0.27x) | 8043 ns (1.57x) | 1.68x | 0.005058 pW (0.99x) | 851.2 ns (1.99x) | 2.17x | 0.01161 pW (0.33x) |
| 0.18 | 156.2 ns (3.01x) | 3.74x | 0.1598 pW (0.07x) | 18083 ns (3.53x) | 4.09x | 0.005048 pW (0.99x) | 2554 ns (5.98x) | 7.23x | 0.008781 pW (0.25x) |
| 0.20 | 289.9 ns (5.60x) | 7.36x | 0.1221 pW (0.05x) | 45797 ns (8.94x) | 10.95x | 0.005047 pW (0.99x) | 6184 ns (14.49x) | 18.60x | 0.008699 pW (0.25x) |
| 0.25 | 1021 ns (19.71x) | 27.76x | 0.1161 pW (0.05x) | 305512 ns (59.61x) | 78.50x | 0.005046 pW (0.99x) | 41916 ns (98.18x) | 138.56x | 0.008694 pW (0.25x) |

One step, L = 0.16 um, costs 1.47x delay for 0.27x leakage at tt_025C_0v50; 1.57x delay for 0.99x leakage at ss_n40C_0v50; 1.99x delay for 0.33x leakage at ff_n40C_0v50. The pfet_01v8 threshold rises steeply with L just above the minimum: the leakage falls until the pfet channel stops dominating and then levels off, while the delay keeps growing; where the leakage hardly moves at all, the pfet channel was not what leaked at that corner.

## The flip-flop: ovgate__dfxtp_1 beside dfxtp_1

A clocked bench of its own (`ovgate/char/flop_compare.py`; the FO4 chain above needs a combinational arc), run in the same session per corner, both sides extracted as above:

- CLK and D: ramps of 150 ns (0.5 V) and 150 ps (1.8 V) 20-80 %, the middle slew of our Liberty index, as on the icg-compare bench; Q drives 4 fF (4 fF per drive unit, as dlxtp_1 there).
- Clock: 50 % duty, period 8 us (0.5 V) and 4 ns (1.8 V) for ours, 10x longer for the kit's at 0.5 V (its hvt pfets), four periods; D moves a quarter period after a CLK rise; the last two periods are measured.
- CLK->Q: 50 % to 50 %, Q rising and Q falling.
- Setup and hold of D to the CLK rise: bisection (9 steps, `sim/constraints.py`, the flip-flop bench of our Liberty) in the same session; the passing bound, the larger of D rising and D falling (a negative hold: D may change before the edge); resolution 7.03 ps at 1.8 V, 10.5 ns (ours) and 105 ns (the kit's) at 0.5 V.
- Energy per clock cycle: from the cell's supply over the two measured periods, plus VDD times the charge CLK and D draw on their rises (what their drivers pay), less the leakage of the states passed through, halved; with D toggling once a cycle (Q toggles every cycle) and with D held low.
- C CLK: the charge into CLK on its rise with D idle, over VDD; 'CLK gate width' is the transistor gate width on CLK.
- Leakage: `op` with gmin 1e-18 in four states, CLK = 0 and 1 with D = Q = 0 and 1, started from the node voltages at the end of a transient that wrote each (its Q read back); the mean.
- Q is checked on the bench: it takes D at the measured rises and stays low with D held low.

### tt_025C_1v80

| cell | CLK->Q rise ps | CLK->Q fall ps | setup ps | hold ps | E/cycle, D toggling fJ | E/cycle, D idle fJ | C CLK fF | leakage pW | CLK gate width um | area um2 |
|---|---|---|---|---|---|---|---|---|---|---|
| ovgate__dfxtp_1 | 397 | 337.5 | 63.28 | -21.09 | 134.6 | 74.75 | 2.313 | 1137 | 1.26 | 100.1 |
| dfxtp_1 | 370.8 | 382.1 | 126.6 | -56.25 | 95.32 | 47.36 | 2.037 | 15.14 | 1.06 | 20.02 |
| ours / kit | 1.07 | 0.883 | 0.5 | n/a | 1.41 | 1.58 | 1.14 | 75.1 | 1.19 | 5 |

### tt_025C_0v50

| cell | CLK->Q rise ns | CLK->Q fall ns | setup ns | hold ns | E/cycle, D toggling fJ | E/cycle, D idle fJ | C CLK fF | leakage pW | CLK gate width um | area um2 |
|---|---|---|---|---|---|---|---|---|---|---|
| ovgate__dfxtp_1 | 629.9 | 514.1 | 168.8 | 10.55 | 9.752 | 5.352 | 1.871 | 14.51 | 1.26 | 100.1 |
| dfxtp_1 | 4492 | 4728 | 2109 | -632.8 | 7.125 | 3.757 | 1.608 | 0.02615 | 1.06 | 20.02 |
| ours / kit | 0.14 | 0.109 | 0.08 | n/a | 1.37 | 1.42 | 1.16 | 555 | 1.19 | 5 |

### Where ours is worse, and why

- CLK->Q rise (tt_025C_1v80 397 against 370.8 ps, tt_025C_0v50 629.9 against 4492 ns): Q rises when the slave's MB falls, through the clocked inverter's two stacked 0.42 um nfets, behind two clock inverters (CLK -> CN -> CP), and our output pfet is 0.84 um against the kit's 1.0 um; at 1.8 V the lvt nfet's advantage is small.
- hold (tt_025C_1v80 -21.09 against -56.25 ps, tt_025C_0v50 10.55 against -632.8 ns): D drives the master's clocked inverter directly (the kit's D passes an inverter before its transmission gate, which delays a late change past the edge), and that inverter's pfet side is closed by CP, two clock inverters after the CLK rise: D falling in that window still writes the master; D rising meets the nfet side, closed by CN one inverter earlier (our hold for D rising / falling: -56.25 / -21.09 ps at tt_025C_1v80, -158.2 / 10.55 ns at tt_025C_0v50).
- E/cycle, D toggling fJ (tt_025C_1v80 134.6 against 95.32, tt_025C_0v50 9.752 against 7.125): every clock cycle charges and discharges the two inner clock phases (CLK inverted, then inverted again): in ours they carry 10.2 fF of wire and diffusion (the capacitance-only extraction) and 6.3 um of transistor gate, in the kit's 5.38 fF and 4.18 um (its clocked devices are 0.36 um special nfets and 0.42 um pfets, ours 0.42 um nfets and 0.84 um pfets, in a cell 2.5x as wide); with D toggling, the master, slave and Q nodes swing too, on the same devices.
- E/cycle, D idle fJ (tt_025C_1v80 74.75 against 47.36, tt_025C_0v50 5.352 against 3.757): every clock cycle charges and discharges the two inner clock phases (CLK inverted, then inverted again): in ours they carry 10.2 fF of wire and diffusion (the capacitance-only extraction) and 6.3 um of transistor gate, in the kit's 5.38 fF and 4.18 um (its clocked devices are 0.36 um special nfets and 0.42 um pfets, ours 0.42 um nfets and 0.84 um pfets, in a cell 2.5x as wide); their extracted capacitance alone, C VDD^2 a cycle, accounts for 15.6 of the 27.4 fJ by which ours exceeds the kit's at tt_025C_1v80; the gates on them add to it.
- C CLK fF (tt_025C_1v80 2.313 against 2.037, tt_025C_0v50 1.871 against 1.608): CLK drives our unit inverter (0.42 um lvt nfet, 0.84 um pfet: 1.26 um of gate) against the kit's 0.42 um nfet and 0.64 um hvt pfet (1.06 um).
- leakage pW (tt_025C_1v80 1137 against 15.14, tt_025C_0v50 14.51 against 0.02615): our devices are nfet_01v8_lvt and pfet_01v8, the kit's nfet_01v8 and pfet_01v8_hvt: the choice that gives the row cells 100-700x the kit's leakage, carried by the off pfet_01v8 channels (above).
- area um2 (tt_025C_1v80 100.1 against 20.02, tt_025C_0v50 100.1 against 20.02): our rows are 5.44 um, twice the kit's, and the cell is 18.4 um wide against 7.36 um: nine diffusion runs on the 0.46 um column plan, every net on a routing track of its own, and the four clocked inverters staggered (nfet and pfet on different gate lines, so the two clock phases never share a poly line: cells/latch.py), against the kit's hand layout.
