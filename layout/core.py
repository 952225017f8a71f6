# Draws one block of the VCO core from the kit's PCells.
# klayout -zz -r layout/core.py -rd cell=vco_pair -rd out=build/gds/vco_pair.gds
import importlib
import os
import sys

import pya

BLOCKS = ("vco_pair", "varactor_pair", "band_bank", "tail_dac")

here = os.path.dirname(os.path.abspath(__file__))
if here not in sys.path:
    sys.path.insert(0, here)


def main(block, out):
    if block not in BLOCKS:
        raise SystemExit(f"core.py: unknown block {block!r}, expected one of {', '.join(BLOCKS)}")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = importlib.import_module(block).draw(layout)
    if top.name != block:
        raise SystemExit(f"core.py: {block} drew a top cell named {top.name}")

    # PCell variants are written as plain cells, so the GDS reads without the kit library
    directory = os.path.dirname(out)
    if directory:
        os.makedirs(directory, exist_ok=True)
    layout.write(out)
    print(f"core.py: wrote {out}")


main(globals().get("cell", ""), globals().get("out", ""))
