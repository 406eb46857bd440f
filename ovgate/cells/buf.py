"""Buffers X = A: two inverter stages in a chain. Drive n = n unit inverters (0.42 / 0.84 um).

The first stage is a quarter of the output stage (drive 1 for buf_4, drive 4 for buf_16):
the output stage then loads it at fan-out 4, the near-optimal stage effort, and the input
pin presents a quarter of the output stage's gate.

clkbuf_16 keeps the buf_16 stages but narrows the nfet fingers to 0.44 um so that rise and
fall match at 0.5 V; with the 0.84 um nfets of buf_16 the output falls in 65 ns and rises
in 88 ns there.
Measured (tt, extracted RC netlist, 50 fF load, input edge 120 ns / 120 ps 0-100 %, about
the buffer's own output edge; 10-90 % edges, 50 % delays):
  0.5 V: rise 94.7 ns, fall 95.2 ns; A->X rising 188 ns, falling 193 ns
  1.8 V: rise 95.0 ps, fall 93.7 ps; A->X rising 145 ps, falling 154 ps
(nfet 0.42: fall 4 % slower than rise at 0.5 V; 0.46: 2.5 % faster.)
"""
from functools import partial

from ..devices import chain, chain_sites, input_pin, output_pin
from ..template import frame
from .inv import UNIT_N, UNIT_P

FN, FP = 2 * UNIT_N, 2 * UNIT_P     # a finger of two units: the tallest the template allows
CLK_WN = 0.44                       # clkbuf nfet finger width (pfet fingers stay FP)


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
