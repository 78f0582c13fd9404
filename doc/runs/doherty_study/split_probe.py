"""Quick power probe of the Doherty schematic with either split, outside the power bench.

Each drive level is one batch transient of 70 periods without thermal presets; the figures come from the
last 10 periods, and the drift is the fundamental's move from the 10 periods before. The auxiliary's
current into the combining node is the sum of its common-base collector currents, and its phase is taken
against the combining node's differential voltage.

    python doc/runs/doherty_study/split_probe.py HEADER FOLDER {section,branchline} PIN_DBM...

HEADER is a corner's models and parameters as signoff writes them (signoff sim ... --out DIR leaves one in
DIR/spec/power/CORNER/header.spice).
"""

import argparse
import math
import os
import subprocess
from pathlib import Path

import numpy

from kusrfcells.blocks.doherty_pa import DohertyPA
from kusrfcells.cells import catalogue
from kusrfcells.netlist import render
from kusrfcells.rf import power

F0 = 28e9
PERIODS = 70
WINDOW = 10
ROOT = Path(__file__).resolve().parents[3]
AUX_COLLECTORS = ["xqcbp0", "xqcbp1", "xqcbn0", "xqcbn1"]

DECK = """power probe
.include {header}
.include {root}/models/inductor2.lib
.include {netlist}
XDUT rfin_p rfin_n rfout_p rfout_n vcc vdd_bias iref 0 doherty_pa
VCC vcc 0 {{vdd}}
VDDB vdd_bias 0 {{vdd_bias}}
IREF vdd_bias iref 100u
VSP sp 0 dc 0 sin(0 {half:.9g} {f0:.9g})
VSN sn 0 dc 0 sin(0 {minus:.9g} {f0:.9g})
RSP sp rfin_p 50
RSN sn rfin_n 50
RLP rfout_p 0 50
RLN rfout_n 0 50
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran {step:.6g} {stop:.9g} 0 {step:.6g}
wrdata waves.txt {vectors}
.endc
.end
"""


def phasor(time, wave, inside):
    return numpy.trapezoid(wave[inside] * numpy.exp(-2j * math.pi * F0 * time[inside]), time[inside]) * 2 * F0 / WINDOW


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("header", type=Path)
    parser.add_argument("folder", type=Path)
    parser.add_argument("split", choices=["section", "branchline"])
    parser.add_argument("pins", type=float, nargs="+")
    args = parser.parse_args()
    cells = catalogue()
    netlist = args.folder / f"doherty_pa_{args.split}.spice"
    args.folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text(render(DohertyPA(main=cells["cascode_main"], aux=cells["cascode_aux"], split=args.split)))
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    collectors = [f"@q.xdut.xaux.{name}.qnpn13g2[ic]" for name in AUX_COLLECTORS]
    vectors = ["v(rfout_p)", "v(rfout_n)", "v(vcc)", "i(vcc)", "v(vdd_bias)", "i(vddb)", "v(xdut.c_p)", "v(xdut.c_n)"]
    vectors += collectors
    for pin in args.pins:
        amp = math.sqrt(8 * 100 * 1e-3 * 10 ** (pin / 10))
        folder = args.folder / f"{args.split}_{pin:g}"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit.read_text())
        (folder / "run.sp").write_text(DECK.format(
            header=args.header.resolve(), root=ROOT, netlist=netlist.resolve(), half=amp / 2, minus=-amp / 2,
            f0=F0, vectors=" ".join(vectors), step=1 / F0 / 40, stop=PERIODS / F0))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
        if result.returncode:
            raise SystemExit(f"ngspice failed in {folder}")
        data = numpy.loadtxt(folder / "waves.txt", skiprows=1)
        time = data[:, 0]
        wave = dict(zip(vectors, data[:, 1:].T))
        end = PERIODS / F0
        pout = power.fundamental_power(time, wave["v(rfout_p)"], wave["v(rfout_n)"], F0, WINDOW, end, 100.0)
        before = power.fundamental_power(time, wave["v(rfout_p)"], wave["v(rfout_n)"], F0, WINDOW,
                                         end - WINDOW / F0, 100.0)
        pdc = (abs(power.dc_power_fft(time, wave["v(vcc)"], -wave["i(vcc)"], F0, WINDOW, end))
               + abs(power.dc_power_fft(time, wave["v(vdd_bias)"], -wave["i(vddb)"], F0, WINDOW, end)))
        inside = time >= end - WINDOW / F0
        # collector currents flow out of the combining node
        aux = -(wave[collectors[0]] + wave[collectors[1]] - wave[collectors[2]] - wave[collectors[3]]) / 2
        node = wave["v(xdut.c_p)"] - wave["v(xdut.c_n)"]
        current, voltage = phasor(time, aux, inside), phasor(time, node, inside)
        pin_w = 1e-3 * 10 ** (pin / 10)
        pout_dbm = 10 * math.log10(pout / 1e-3)
        print(f"{args.split} pin {pin:6.1f} dBm  pout {pout_dbm:7.3f} dBm  gain {pout_dbm - pin:6.2f} dB  "
              f"PAE {100 * (pout - pin_w) / pdc:6.2f} %  PDC {pdc * 1e3:6.1f} mW  "
              f"drift {10 * math.log10(pout / before):+.3f} dB  auxiliary {abs(current) * 1e3:5.2f} mA at "
              f"{math.degrees(math.remainder(numpy.angle(current) - numpy.angle(voltage), 2 * math.pi)):+6.1f} deg "
              f"to the combining node", flush=True)


if __name__ == "__main__":
    main()
