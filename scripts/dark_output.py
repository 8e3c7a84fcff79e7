"""The engine's dark output and quiescent current at every corner that the tables hold, for the note "Sizing engine".

    PYTHONPATH=. .venv/bin/python scripts/dark_output.py

The DC loop is solved on the committed sizes at I_IN = 0 (predict.quiescent, as for the iq row) and V_OUT midway between 0.75 V and VDD, at the kit's
nominal VDD: the tables hold ss at -40 C and ff at 85 C beside the three sign-off corners, and no supply other
than the nominal one. One line a kit and corner; a loop that does not solve fails with exit status 1.
"""

import sys

from ginpix import kits, sizes
from ginpix.dcloop import Block, LoopError
from ginpix.predict import quiescent, vout_mid


def main():
    status = 0
    print(f"{'kit':<8}{'corner':<11}{'dark (nA)':>10}{'10 I_P5 (nA)':>14}{'iq (uA)':>9}")
    for kit_name in ("sky130", "sg13g2"):
        data = sizes.load(kit_name)
        for corner in kits.TABLE_CORNERS:
            block = Block(kit_name, data, corner)
            try:
                iq, quantities = quiescent(block, vout_mid(block.kit))
            except LoopError as error:
                print(f"FAIL {kit_name} {corner}: {error}", file=sys.stderr)
                status = 1
                continue
            print(f"{kit_name:<8}{corner:<11}{quantities['dark_output_na']:>10.1f}"
                  f"{10 * quantities['i_s_na']:>14.1f}{iq:>9.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
