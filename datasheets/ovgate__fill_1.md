# ovgate__fill_1

Filler: rails and wells only. No transistors.

Layout picture: `build/datasheets/ovgate__fill_1.png` (`python -m ovgate datasheets`).

| | |
|---|---|
| area | 2.5024 um2 (0.46 x 5.44 um) |

## Pins

| pin | direction | capacitance 0.5 V (fF) | capacitance 1.8 V (fF) |
|---|---|---|---|
| VPWR | supply | - | - |
| VGND | supply | - | - |
| VPB | well | - | - |
| VNB | well | - | - |

## Stated DC figures

Re-measured by `tests/test_nologic.py` on the Magic RC extraction (check/nologic.py), within 10 % of these; copies just past each limit fail the same check.

Capacitance VPWR-VGND: small-signal, `ac` at 1 MHz on the DC bias, VPB on VPWR and VNB on VGND. Leakage: `.op`, the current returned through VGND and VNB. No devices: its extraction (the test's own: `make` extracts only the cells LVS checks) is six linear capacitors among its four ports, the same at every corner (between the rails: VPWR to the substrate, the nwell to the substrate, VGND to the nwell, rail to rail), and nothing conducts between them.

| corner | VPWR (V) | capacitance (fF) | leakage |
|---|---|---|---|
| tt_025C_0v50 | 0.5 | 0.319 | below 1e-16 A (0) |
| tt_025C_1v80 | 1.8 | 0.319 | below 1e-16 A (0) |
| ss_n40C_0v50 | 0.5 | 0.319 | below 1e-16 A (0) |
| ss_n40C_1v80 | 1.8 | 0.319 | below 1e-16 A (0) |

## Where the figures come from

Area from the drawn cell boundary; no transistors: its capacitance and leakage between the rails are measured on its extraction (above).
