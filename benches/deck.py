import argparse
import sys
from pathlib import Path

from . import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description="one bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    try:
        changes = spice.parse_changes(args.set)
    except spice.SpiceError as error:
        parser.error(str(error))
    path = Path(args.deck).resolve()
    if not path.is_file():
        parser.error(f"no deck {args.deck}")
    lines = path.read_text().split("\n")
    body = spice.absolute_includes("\n".join(lines[1:]), path.parent)
    entry = spice.corner(args.corner, **changes)
    text = f"{lines[0]}\n{spice.header(entry)}{body}"
    folder = Path(args.out or spice.ROOT / "build" / "bench" / f"{path.stem}.{args.corner}")
    try:
        log = spice.run(text, folder, path.stem)
    except spice.SpiceError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in spice.measures(log).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
