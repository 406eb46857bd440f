# ovgate__tap_1

Well tap: ties the nwell to VPWR and the substrate to VGND. No transistors.

Layout picture: `build/datasheets/ovgate__tap_1.png` (`python -m ovgate datasheets`).

| | |
|---|---|
| area | 5.0048 um2 (0.92 x 5.44 um) |

## Pins

| pin | direction | capacitance 0.5 V (fF) | capacitance 1.8 V (fF) |
|---|---|---|---|
| VPWR | supply | - | - |
| VGND | supply | - | - |
| VPB | well | - | - |
| VNB | well | - | - |

## Stated DC figures

Re-measured by `tests/test_nologic.py` on the Magic RC extraction (check/nologic.py), within 10 % of these; copies just past each limit fail the same check.

Ties: ovgate__inv_2 between two taps, flattened, its RC extraction's resistance from each rail's port to the device bulk it ties (1 mV between them, every corner the same); without the taps' contacts the bulks float.

| rail | reaches | resistance (Ohm) |
|---|---|---|
| VPWR | pfet bulk (nwell) | 450 |
| VGND | nfet bulk (substrate) | 1558 |

## Where the figures come from

Area from the drawn cell boundary; no transistors: its ties are measured in a row with an inverter (above).
