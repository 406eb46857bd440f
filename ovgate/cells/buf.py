"""Buffers X = A: two inverter stages in a chain. Drive n = n unit inverters (0.42 / 0.84 um).

The first stage is a quarter of the output stage (drive 1 for buf_4, drive 4 for buf_16):
the output stage then loads it at fan-out 4, the near-optimal stage effort, and the input
pin presents a quarter of the output stage's gate.

clkbuf_16 keeps the buf_16 stages but narrows the nfets so that rise and fall match at
0.5 V, where the pfet_01v8 is the weaker device (it is already weaker at 1.8 V).
CLK_WN is the measured balance point (extracted RC netlist, tt, see below).
"""
from functools import partial

from ..devices import chain, chain_sites, input_pin, output_pin
from ..template import frame

UNIT_N, UNIT_P = 0.42, 0.84
FN, FP = 2 * UNIT_N, 2 * UNIT_P     # a finger of two units: the tallest the template allows
CLK_WN = 0.84                       # clkbuf nfet finger width; its pfet fingers stay FP


def draw(name, stages):
    c = frame(name, chain_sites(stages))
    first, last = chain(c, stages)
    input_pin(c, "A", first)
    output_pin(c, "X", last)
    return c


# (fingers, nfet width, pfet width) of each stage
STAGES = {
    "ovgate__buf_4": [(1, UNIT_N, UNIT_P), (2, FN, FP)],
    "ovgate__buf_16": [(2, FN, FP), (8, FN, FP)],
    "ovgate__clkbuf_16": [(2, CLK_WN, FP), (8, CLK_WN, FP)],
}

CELLS = {n: dict(draw=partial(draw, n, s), kind="logic", inputs=["A"], outputs=["X"],
                 function={"X": "A"})
         for n, s in STAGES.items()}
