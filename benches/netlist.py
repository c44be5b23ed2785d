import sys
from pathlib import Path

from . import deckparts, spice


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m benches.netlist OUTPUT", file=sys.stderr)
        return 2
    text = "* thrisk_tx with its cells, written by benches/netlist.py\n" + spice.cell_netlist() + deckparts.blocks("thrisk_tx")
    Path(argv[0]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
