"""Copy Magic's extraction of a cell and give every npn13G2 the schematic's selft=0.

Magic keeps only the geometric parameters of a device, so the extracted npn13G2 fall back
to the kit's self-heating network, which returns NaN when cold and fails the operating point.
"""

import argparse
import re
import sys
from pathlib import Path


class SelftError(Exception):
    pass


def keep_selft(text):
    lines, changed = [], 0
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and any(word.lower() == "npn13g2" for word in words[1:]):
            if re.search(r"\bselft\s*=", line, re.IGNORECASE):
                raise SelftError(f"'{line.strip()}' already sets selft")
            line = f"{line.rstrip()} selft=0"
            changed += 1
        lines.append(line)
    if not changed:
        raise SelftError("no npn13G2 instance in the netlist")
    return "\n".join(lines), changed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if not arguments.source.is_file():
            raise SelftError(f"{arguments.source}: no such file")
        text, changed = keep_selft(arguments.source.read_text())
    except SelftError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(text)
    print(f"wrote {arguments.target}: selft=0 on {changed} npn13G2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
