# Simulation, vector checks and Liberty (issue 3)

Commands: `python -m ovgate sim` (all corners: vectors, characterization, leakage; Liberty into
build/lib/), `python -m ovgate lib --install` (copy into lib/), `python -m ovgate verilog`,
`python -m ovgate datasheets [--install]`, `python -m ovgate kit-compare`.
Tests: tests/test_sim.py, tests/test_liberty.py (one simulation of all corners per test run).

## What one corner session runs

`ovgate/sim/corner.py` builds one deck per corner with every cell instantiated from its Magic
RC extraction (`build/ext/<cell>/<cell>_rc.spice`), one ngspice session each, corners in parallel:

- vector instances (logic, tie, study cells): a PWL per input through `sim/vectors.py`'s
  sequence, output loaded with 5 fF, sampled at the end of every step; the delay of every output
  change is measured too. Logic cells: every input state and every single-input flip from it.
  Study cells (footless domino): precharge, evaluate with all data low, then one data input
  raised during evaluate, for all-zero and each input alone; data never rises while CLK is low.
- characterization instances (tt corners, logic cells): one per arc and load (5 loads, scaled by
  the output transistor width: 0.1 pF per um at the largest), five transients, one per input
  slew, the PWLs changed with `alter` (no `reset`);
- leakage instances: one per cell and input state, `.op` with gmin 1e-18, abstol 1e-18
  (our leakages moved < 0.2 % from gmin 1e-15; the kit cells' 0.5 V leakage, tens of fA, 2-13 %).

Indices: 1.8 V slews 0.01-1.5 ns; 0.5 V slews 10-1500 ns (the cells are ~1000x slower there).
Slews are 20-80 %, delays at 50 %, as the kit's Liberty. Internal energy per transition =
supply energy in the edge's window, less leakage over that window, less C V^2 / 2 (the kit's
split: its fall_power is about -C V^2 / 2 at large loads, so is ours).

## Slow corner

Both ss corners run at each supply. Mean delay of the output changes on the vector bench
(5 fF load), ns:

| cell | tt 0.5 V | ss 100C 0.5 V | ss -40C 0.5 V | tt 1.8 V | ss 100C 1.8 V | ss -40C 1.8 V |
|---|---|---|---|---|---|---|
| inv_2 | 50.7 | 27.0 | 3518 | 0.0381 | 0.0426 | 0.0433 |
| inv_16 | 29.8 | 18.1 | 1261 | 0.0297 | 0.0320 | 0.0332 |
| buf_16 | 120 | 47.7 | 10530 | 0.0863 | 0.0994 | 0.0997 |
| clkbuf_16 | 135 | 63.7 | 13340 | 0.0963 | 0.1162 | 0.1135 |
| dnor8_cf | 184 | 78.1 | 16960 | 0.135 | 0.160 | 0.161 |

At 0.5 V the slow corner is **ss_n40C_0v50**, by far: hot silicon is *faster* than tt near
threshold, cold ss is 30-100x slower than tt (the pfet_01v8 is then well below threshold).
Vector steps there are 100 us. At 1.8 V the two ss corners are within 3 %, ss_n40C slower for
most cells (clkbuf_16: ss_100C). Every vector passes at all six corners, within 10 % of the
rails at every sample.

## Run time (8 cores, wall)

| run | time |
|---|---|
| model load floor (`.lib` tt + one resistor) | 3.1 s |
| tt_025C_1v80 alone (all row cells: 6 logic cells x 25 points x 2 edges, vectors, leakage) | 23 s |
| tt_025C_0v50 alone | 28.5 s |
| one vector-only corner (ss) | 7 s alone |
| all six corners in parallel (`python -m ovgate sim`) | 36-50 s, depending on machine load |
| tests/test_sim.py + tests/test_liberty.py, `pytest -n 8` | 52 s |

A characterization corner is ~7-9x the model-load floor. Of tt_025C_1v80's 23 s: five
characterization transients ~3 s each, the vector transient ~3 s, deck load ~3.5 s. Found on
the way: the default Sparse solver was 2.3x slower than KLU on these decks (`.options klu`);
`reset` per slew cost ~2 s each (replaced by `alter @V[pwl]`); `meas` on a plot holding every node
cost more than the transients (only the measured vectors are now saved: same Liberty, 41 -> 27 s).

## Checks of the Liberty

- regenerated equals committed (the test reruns every corner); two reruns gave identical text,
  and so did two independent extractions once the netlists are simulated in a canonical
  order (`sim/netlist.py`: Magic writes the coupling capacitors in a varying order, which moved
  the 4th digit of small internal energies at 0.5 V).
- OpenSTA 3.1 reads both files with no warning; `report_lib_cell` for every cell and
  `report_checks` through a chain of all logic cells.
- one arc per cell re-simulated at its middle table point in a bench of its own: worst
  difference 1.4 % (1.8 V) and 2.2 % (0.5 V); a copy with one cell_rise table halved fails.

## Known limits

- The tie's leakage is at the solver's resolution (|I| ~ 0.01-0.02 fA, sign varying with gmin:
  -2e-9 / -3e-8 nW printed as measured); decap_8 leaks 0.6 fA (0.5 V) and 4 fA (1.8 V).
  Tap and fill cells have no transistors and are given 0.
- Input capacitance is measured at the middle slew and smallest load (charge into the pin over
  the edge, Miller included), one value for all loads.
- Multi-input logic cells would get one arc per input with the first sensitizing side state;
  all current row cells have one input.
