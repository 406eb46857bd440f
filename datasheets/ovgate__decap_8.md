# ovgate__decap_8

Decoupling capacitor between VPWR and VGND. Liberty: area, leakage and pins only.

Layout picture: `build/datasheets/ovgate__decap_8.png` (`python -m ovgate datasheets`).

| | |
|---|---|
| area | 20.0192 um2 (3.68 x 5.44 um) |

## Pins

| pin | direction | capacitance 0.5 V (fF) | capacitance 1.8 V (fF) |
|---|---|---|---|
| VPWR | supply | - | - |
| VGND | supply | - | - |
| VPB | well | - | - |
| VNB | well | - | - |

## Stated DC figures

Re-measured by `tests/test_nologic.py` on the Magic RC extraction (check/nologic.py), within 10 % of these; copies just past each limit fail the same check.

Capacitance VPWR-VGND: small-signal, `ac` at 1 MHz on the DC bias, VPB on VPWR and VNB on VGND. Leakage: `.op`, the current returned through VGND and VNB. The kit's models have no gate tunnelling and each device's source, drain and bulk sit on one net: nothing leaks.

| corner | VPWR (V) | capacitance (fF) | leakage |
|---|---|---|---|
| tt_025C_0v50 | 0.5 | 33.6 | below 1e-16 A (0) |
| tt_025C_1v80 | 1.8 | 58.9 | below 1e-16 A (0) |
| ss_n40C_0v50 | 0.5 | 32.2 | below 1e-16 A (0) |
| ss_n40C_1v80 | 1.8 | 59.1 | below 1e-16 A (0) |

## Leakage

| state | 0.5 V (pW) | 1.8 V (pW) |
|---|---|---|
| (no inputs) | 0 | 0 |

## Where the figures come from

`python -m ovgate sim`: one ngspice session per corner on the Magic RC extraction `build/ext/ovgate__decap_8/ovgate__decap_8_rc.spice` (kit models, corners tt_025C_0v50, tt_025C_1v80, ss_100C_0v50, ss_n40C_0v50, ss_100C_1v80, ss_n40C_1v80); results in `build/sim/<corner>/results.json`. Area from the drawn cell boundary. Leakage: `.op` per input state with gmin 1e-18.
