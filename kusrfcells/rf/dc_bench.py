"""DC bench: every emitter's collector current at the quiescent point, and their spread.

Runs as a signoff command bench, once for each corner and mismatch sample. The
circuit is the sp deck's, cut before its control block, so the bias is the
one the small-signal figures are taken at.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from .power_bench import BenchError, add_signoff_options, missing_signoff_option, ngspice_run, read_hbts


def deck(sp_deck, header, netlist, hbts):
    lines = Path(sp_deck).read_text().splitlines()
    try:
        stop = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    except StopIteration:
        raise BenchError(f"{sp_deck}: no .control block") from None
    probes = [f"@q.{hbt.key}.qnpn13g2[ic]" for hbt in hbts]
    body = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"] + lines[1:stop]
    control = [".control", "set num_threads=1", "op"] + [f"print {probe}" for probe in probes] + ["rusage all", ".endc", ".end"]
    return "\n".join(body + control) + "\n", probes


def read_currents(log, probes):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(@q\.[^\s=]+\[ic\])\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [probe for probe in probes if probe.lower() not in found]
    if missing:
        raise BenchError(f"ngspice printed no current for {', '.join(missing[:3])}")
    return [found[probe.lower()] for probe in probes]


def spread(groups):
    """Largest deviation of one current from its group's mean, in percent of that mean, and where."""
    worst = (0.0, None)
    for name, currents in groups.items():
        if len(currents) < 2:
            raise BenchError(f"group {name} has {len(currents)} emitter, a spread needs two")
        mean = sum(currents) / len(currents)
        if mean <= 0:
            raise BenchError(f"group {name} has a mean collector current of {mean:g} A")
        for index, current in enumerate(currents):
            deviation = abs(current - mean) / mean * 100.0
            if deviation > worst[0] or worst[1] is None:
                worst = (deviation, (name, index))
    return worst


def array_emitters(hbts, collectors):
    """The single-emitter devices on the named collector nets; a net with none fails."""
    wanted = [net.lower() for net in collectors]
    chosen = [hbt for hbt in hbts if hbt.nx == 1 and hbt.collector in wanted]
    empty = [net for net in wanted if not any(hbt.collector == net for hbt in chosen)]
    if empty:
        raise BenchError(f"no single-emitter npn13G2 on collector net {', '.join(empty)}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("sp_deck")
    parser.add_argument("--collectors", nargs="+", required=True, help="collector nets of the array's emitters")
    add_signoff_options(parser)
    args = parser.parse_args(argv)
    if missing_signoff_option(args, "dc bench"):
        return 2
    try:
        _, hbts = read_hbts(args.netlist, args.cell)
        # bias devices sit on other collector nets and stay out of the spread
        emitters = array_emitters(hbts, args.collectors)
        text, probes = deck(args.sp_deck, args.header, args.netlist, emitters)
        log, _ = ngspice_run(Path(args.folder) / "dc", text)
        currents = read_currents(log, probes)
        groups = defaultdict(list)
        for hbt, current in zip(emitters, currents):
            groups[hbt.collector].append(current)
        worst, (group, index) = spread(groups)
    except (BenchError, OSError) as error:
        print(f"dc bench: {error}", file=sys.stderr)
        return 1
    for name, values in sorted(groups.items()):
        print(f"collector net {name}: " + " ".join(f"{value * 1e3:.4f}" for value in values) + " mA")
    print(f"worst emitter: number {index} on {group}")
    print(f"ic_spread_pct = {worst:.4f}")
    print(f"ic_mean_ma = {sum(currents) / len(currents) * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
