"""Fill cells: the row frame alone (rails, nwell, boundary, areaid), to close gaps in a row.

They carry the logic cells' full-width implant and lvtn bands: a fill without them leaves a
notch in the band, and where the flipped row beside it has its notch on the other side the
two rows' psdm bands meet corner to corner across the shared rail (psdm.1/psdm.2).
"""
from functools import partial

from ..template import frame

CELLS = {f"ovgate__fill_{n}": dict(draw=partial(frame, f"ovgate__fill_{n}", n),
                                   kind="fill", inputs=[], outputs=[])
         for n in (1, 2, 4)}
