# klayout -zz -r scripts/wide_space.py -rd gds="build/gds/a.gds build/gds/b.gds"
# Width-dependent metal spacing (kusrfcells.widespace) of each layout's top cell. Prints one line per
# cell and rule that fails and a last line "WIDE SPACING PASS" or "WIDE SPACING FAIL"; exits 1 on a
# fault, on a layout that can't be read and on an empty list.
import os
import sys
import traceback

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, root)

from kusrfcells import widespace  # noqa: E402


def main():
    paths = (globals().get("gds") or "").split()
    if not paths:
        print("no layouts given (-rd gds=...)")
        return 1
    failed = 0
    faults = []
    for path in paths:
        try:
            found = widespace.check_file(path)
        except widespace.WideSpaceError as error:
            print(f"error: {error}")
            failed += 1
            continue
        faults += found
    for line in widespace.report(faults):
        print(line)
    print(f"{len(paths)} layouts, {len(faults)} faults, {failed} unreadable")
    print("WIDE SPACING PASS" if not faults and not failed else "WIDE SPACING FAIL")
    return 1 if faults or failed else 0


try:
    status = main()
except Exception:
    traceback.print_exc()
    print("WIDE SPACING FAIL")
    status = 1
sys.exit(status)
