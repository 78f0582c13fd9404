# klayout -zz -r scripts/build_gds.py -rd outdir=build/gds [-rd cells="a b"] [-rd cut=1]
import os
import sys
import traceback

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, root)

import pya  # noqa: E402

from kusrfcells.cells import catalogue  # noqa: E402
from kusrfcells.cut import cuts  # noqa: E402
from kusrfcells.draw import Canvas  # noqa: E402
from kusrfcells.kit import Kit  # noqa: E402


def build(spec, path):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(spec.name)
    canvas = Canvas(layout, top)
    drawn = spec.draw(canvas, Kit(layout))
    missing = [port for port in spec.ports if port not in drawn["ports"]]
    if missing:
        raise RuntimeError(f"{spec.name}: ports not drawn: {missing}")
    for port in spec.ports:
        metal, box = drawn["ports"][port]
        canvas.pin(metal, port, box)
    # no $$$CONTEXT_INFO$$$ cell: the GDS holds plain cells only
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


def main():
    outdir = globals().get("outdir") or "build/gds"
    wanted = (globals().get("cells") or "").split()
    cells = catalogue()
    if globals().get("cut"):
        cells = cuts(cells)
    unknown = [name for name in wanted if name not in cells]
    if unknown:
        raise SystemExit(f"unknown cells: {unknown}")
    os.makedirs(outdir, exist_ok=True)
    for name in wanted or list(cells):
        # a block drawn only as a schematic so far
        if not hasattr(cells[name], "draw"):
            if name in wanted:
                raise SystemExit(f"{name} has no layout yet")
            print(f"no layout yet: {name}")
            continue
        build(cells[name], os.path.join(outdir, name + ".gds"))
        print(f"wrote {outdir}/{name}.gds")


try:
    main()
except SystemExit:
    raise
except Exception:
    traceback.print_exc()
    sys.exit(1)
