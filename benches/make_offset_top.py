#!/usr/bin/env python3
# ============================================================================
#  make_offset_top.py      channel top level with an inserted offset
# ============================================================================
"""Write a bench copy of the readout subcircuit with an offset source.

The copy is named readout_offset and differs from cells/readout.spice only
by a source of vos_mv in series with the main amplifier's non-inverting
gate, placed after the node that the nulling amplifier senses.
"""

import re
import sys
from pathlib import Path

MAIN_LINE = re.compile(r"^(Xmain\s+\S+\s+\S+\s+)inp(\s)")


class TopLevelError(ValueError):
    pass


def offset_copy(text):
    """The readout subcircuit of text, renamed, with the offset source."""
    start = re.search(r"^\.subckt readout\s", text, re.MULTILINE)
    end = re.search(r"^\.ends readout\s*$", text, re.MULTILINE)
    if not start or not end or end.start() < start.start():
        raise TopLevelError("no .subckt readout ... .ends readout block")
    lines = text[start.start():end.end()].splitlines()

    lines[0] = lines[0].replace(".subckt readout", ".subckt readout_offset", 1)
    lines[-1] = ".ends readout_offset"
    mains = [k for k, line in enumerate(lines) if MAIN_LINE.match(line)]
    if len(mains) != 1:
        raise TopLevelError(f"{len(mains)} main amplifier lines on inp, expected one")
    main = mains[0]
    lines[main] = MAIN_LINE.sub(r"\1inp_main\2", lines[main])
    lines.insert(main, "Vos     inp_main inp dc {vos_mv*1m}")
    return lines


def main(source, output):
    lines = [
        "* " + "=" * 76,
        "*  readout_offset.spice    channel with an inserted main-amplifier offset",
        "* " + "=" * 76,
        "* Written by benches/make_offset_top.py from cells/readout.spice; edit",
        "* those, not this file.  Bench use only.",
        "",
    ]
    lines += offset_copy(Path(source).read_text())
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: make_offset_top.py cells/readout.spice OUTPUT")
    try:
        main(sys.argv[1], sys.argv[2])
    except TopLevelError as error:
        print(f"make_offset_top: {error}", file=sys.stderr)
        sys.exit(1)
