"""Write the deliberate test bug that halves one internal_power entry of the typical Liberty file."""

import argparse
import difflib
import re
import sys
from pathlib import Path

HEADER = """Deliberate test bug, written by scripts/fault_internal_power.py from {lib}.
It halves the precharge-edge energy of one CLK internal_power group, which the clock group test of the energy bench must catch.
"""


def halve(text, cell, pin, when, key):
    """The Liberty text with every value of one table halved."""
    cell_at = text.index(f"  cell ({cell}) {{")
    pin_at = text.index(f"    pin ({pin}) {{", cell_at)
    group_at = text.index(f'        when : "{when}";', pin_at)
    table_at = text.index(f"        {key} (", group_at)
    end = text.index("        }", table_at)
    block = text[table_at:end]
    values_at = block.index("values (")

    def half(match):
        return f"{float(match.group(0)) / 2:.6g}"

    changed = block[:values_at] + re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", half, block[values_at:])
    if changed == block:
        raise ValueError("no value to halve")
    return text[:table_at] + changed + text[end:]


def one_sided(text, cell, pin, key):
    """when-string of the group whose key table starts highest, the most one-sided state."""
    from ulpmemtest.char import reader

    library = reader.parse(text)
    groups = library.find("cell", cell)[0].find("pin", pin)[0].find("internal_power")
    if not groups:
        raise ValueError(f"{cell}/{pin} has no internal_power")
    best = max(groups, key=lambda g: reader.table(g.find(key)[0])[1][0][0])
    return best.attributes["when"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--lib", default="lib/ulm_tt_1p20V_25C.lib")
    parser.add_argument("--cell", default="ulm_orp8_x1")
    parser.add_argument("--pin", default="CLK")
    parser.add_argument("--key", default="fall_power", help="the precharge edge of the N-block's clock")
    args = parser.parse_args(argv)
    text = Path(args.lib).read_text()
    try:
        bad = halve(text, args.cell, args.pin, one_sided(text, args.cell, args.pin, args.key), args.key)
    except ValueError as error:
        print(f"fault_internal_power: {error}", file=sys.stderr)
        return 1
    diff = difflib.unified_diff(text.splitlines(keepends=True), bad.splitlines(keepends=True),
                                f"a/{args.lib}", f"b/{args.lib}", n=3)
    sys.stdout.write(HEADER.format(lib=args.lib) + "".join(diff))
    return 0


if __name__ == "__main__":
    sys.exit(main())
