"""Render every cell's schematic netlist with jinja2."""

import argparse
import sys
from pathlib import Path

import jinja2

from .cells import catalogue

GENERATOR = "python -m kusrfcells.netlist"


def render(spec):
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("kusrfcells", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    schematic = spec.schematic()
    used = {node for device in schematic.devices for node in device.nodes}
    unused = [port for port in schematic.ports if port not in used]
    if unused:
        raise ValueError(f"{spec.name}: ports without a device: {unused}")
    return environment.get_template("subckt.spice.j2").render(cell=schematic, generator=GENERATOR)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="netlist")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    cells = catalogue()
    unknown = [name for name in args.cells if name not in cells]
    if unknown:
        parser.error(f"unknown cells: {unknown}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or list(cells):
        (out / f"{name}.spice").write_text(render(cells[name]))
        print(f"wrote {out}/{name}.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
