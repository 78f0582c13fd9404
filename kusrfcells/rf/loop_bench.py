"""Loop bench: the sp deck on the extracted cell with its loop inductances inserted.

Runs as a signoff command bench. The loop scale comes from $SIGNOFF_LOOP_SCALE
(1 when unset), and every figure is printed with a loops_ prefix, so it is
never read as one of the plain sp figures.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import loops, measure, sparams, tuning
from .power_bench import BenchError, add_signoff_options, missing_signoff_option, ngspice_run

PREFIX = "loops_"


def loop_scale(environment=os.environ):
    text = environment.get("SIGNOFF_LOOP_SCALE")
    if text is None:
        return 1.0
    try:
        value = loops.spice_number(text)
    except loops.LoopError:
        raise BenchError(f"SIGNOFF_LOOP_SCALE is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"SIGNOFF_LOOP_SCALE must be above 0, got {text!r}")
    return value


def deck_params(lines):
    names = []
    for line in lines:
        if line.strip().lower().startswith(".param"):
            names += [name.lower() for name in re.findall(r"([A-Za-z_][A-Za-z0-9_]*)\s*=", line)]
    return names


def deck(sp_deck, header, netlist, environment=os.environ):
    """The sp deck with the corner's header and the modified netlist; signoff's parameters override its own."""
    lines = Path(sp_deck).read_text().splitlines()
    if not lines or not any(line.strip().lower() == ".end" for line in lines):
        raise BenchError(f"{sp_deck}: no .end line")
    overrides = []
    for name in deck_params(lines[1:]):
        value = environment.get("SIGNOFF_" + name.upper())
        if value is not None:
            overrides.append(f".param {name}={value}")

    # the last .param wins in ngspice, so the overrides go just above .end, as signoff puts them in a deck bench
    stop = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    body = lines[:1] + [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    body += lines[1:stop] + overrides + lines[stop:]
    text = "\n".join(body) + "\n"
    if "rusage" not in text:
        text = text.replace(".endc", "rusage all\n.endc")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sp_deck")
    parser.add_argument("table")
    add_signoff_options(parser)
    args = parser.parse_args(argv)
    if missing_signoff_option(args, "loop bench"):
        return 2
    try:
        scale = loop_scale()
        folder = Path(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = loops.write(args.netlist, args.table, scale, folder / f"loops_x{scale:g}.spice")
        ngspice_run(folder / "sp", deck(args.sp_deck, args.header, netlist))
        values = measure.sp_tuned(folder / "sp" / "sp.txt")
    except (BenchError, loops.LoopError, sparams.SparamError, tuning.TuningError, OSError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    print(f"{PREFIX}scale = {scale:g}")
    for figure, value in values.items():
        print(f"{PREFIX}{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
