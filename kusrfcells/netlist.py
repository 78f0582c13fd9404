"""Render every cell's schematic netlist with jinja2."""

import argparse
import sys
from pathlib import Path

import jinja2

from .cells import catalogue
from .cut import cuts

GENERATOR = "python -m kusrfcells.netlist"


def render(spec):
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("kusrfcells", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    schematic = spec.schematic()
    used = {node for device in schematic.devices for node in device.nodes}
    unused = [port for port in schematic.ports if port not in used and port not in getattr(spec, "kept", ())]
    if unused:
        raise ValueError(f"{spec.name}: ports without a device: {unused}")
    generator = GENERATOR + " --cut" if hasattr(spec, "kept") else GENERATOR
    text = environment.get_template("subckt.spice.j2").render(cell=schematic, generator=generator)
    # a block's file carries every cell that it instantiates, so that it stands alone
    done = {spec.name}
    for cell in getattr(spec, "subcells", lambda: [])():
        if cell.name not in done:
            done.add(cell.name)
            text += render(cell)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="netlist")
    parser.add_argument("--cut", action="store_true", help="the cut views of the cells that hold inductors")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    cells = cuts(catalogue()) if args.cut else catalogue()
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
