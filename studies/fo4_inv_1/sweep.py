import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parent.parent
CELL = "sky130_gt_sc_gt9__inv_1"
KIT_CELL = "sky130_fd_sc_hd__inv_1"
CORNERS = {"tt": (25, 1.8), "ss": (100, 1.6)}
FIGURES = ("rise_ps", "fall_ps", "fo4_skew", "rise_slew_ps", "fall_slew_ps", "fanout_ff", "supply_ff", "switching_fj")
SKEW_LIMIT = 0.18
WIDTH_GAIN = 0.05

# PMOS fingers, PMOS finger width, NMOS width, NMOS length, in um
# no NMOS length of 0.18 um, the edge of two of the models' length bins
SIZINGS = [
    (4, 1.00, 0.42, 0.15),
    (2, 0.70, 0.42, 0.19),
    (2, 0.70, 0.42, 0.15),
    (2, 0.70, 0.42, 0.17),
    (2, 0.70, 0.42, 0.22),
    (2, 0.60, 0.42, 0.17),
    (2, 0.60, 0.42, 0.19),
    (2, 0.80, 0.42, 0.17),
    (2, 1.00, 0.42, 0.15),
    (3, 0.70, 0.42, 0.15),
    (1, 1.00, 0.42, 0.17),
    (1, 1.00, 0.42, 0.19),
    (1, 1.00, 0.42, 0.21),
    (1, 0.90, 0.42, 0.19),
]

PLAN = """name = "inv_1"
domain = "gated"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
pins = ["A", "Y"]

[[device]]
name = "MP"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = {fingers}
width = {p_width}
length = 0.15
source = "VPWR"
gate = "A"
drain = "Y"
body = "VPB"

[[device]]
name = "MN"
model = "sky130_fd_pr__nfet_01v8"
band = "n"
fingers = 1
width = {n_width}
length = {n_length}
source = "VGND"
gate = "A"
drain = "Y"
body = "VNB"
under = "MP.{under}"
"""

CONFIG = """kind = "cells"
kit = "sky130"

[library]
cells = [{cells}]
layout = "{cell}.gds"

{entry}"""

ENTRY = """[[cell]]
name = "{cell}"
schematic = "{cell}.spice"
ports = "A VGND VNB VPB VPWR Y"
"""


class SweepError(Exception):
    pass


@dataclasses.dataclass
class Point:
    label: str
    fingers: int = 0
    p_width: float = 0
    n_width: float = 0
    n_length: float = 0
    width_um: float = 0
    sites: int = 0
    corners: dict = dataclasses.field(default_factory=dict)

    @property
    def gate_area(self):
        return self.fingers * self.p_width * 0.15 + self.n_width * self.n_length

    def mean(self, corner):
        figures = self.corners[corner]
        return (figures["rise_ps"] + figures["fall_ps"]) / 2


def label_of(sizing):
    fingers, p_width, n_width, n_length = sizing
    return f"p{fingers}x{p_width:.2f}_n{n_width:.2f}_l{n_length:.2f}"


def schematic(sizing):
    fingers, p_width, n_width, n_length = sizing
    # one line for each finger, since an m= on an instance changes the multiplier of every instance in ngspice
    names = ["XMP"] if fingers == 1 else [f"XMP{n}" for n in range(fingers)]
    lines = [f".subckt {CELL} A VGND VNB VPB VPWR Y"]
    lines += [f"{name} Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={p_width:g} l=0.15" for name in names]
    lines += [f"XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={n_width:g} l={n_length:g}", ".ends", ""]
    return "\n".join(lines)


def read_figures(log):
    """The deck's figures from an ngspice log; an error, a failed measure, or a figure missing or not a number fails."""
    text = log.read_text(errors="replace") if log.is_file() else None
    if text is None:
        raise SweepError(f"{log}: no such log")
    for line in text.splitlines():
        if re.match(r"(?i)^error|.*measure.*failed|.*failed!|.*simulation interrupted", line):
            raise SweepError(f"{log}: {line.strip()}")
    figures = {}
    for name in FIGURES:
        found = re.search(rf"^{name} = (.*)$", text, re.MULTILINE)
        if not found:
            raise SweepError(f"{log}: {name} is missing")
        try:
            value = float(found.group(1))
        except ValueError:
            raise SweepError(f"{log}: {name} = {found.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{log}: {name} = {found.group(1)} is not finite")
        figures[name] = value
    return figures


def meets(point, limit=SKEW_LIMIT):
    if set(point.corners) != set(CORNERS):
        raise SweepError(f"{point.label} has figures for {', '.join(sorted(point.corners)) or 'no corner'}, not tt and ss")
    return all(point.corners[corner]["fo4_skew"] <= limit for corner in CORNERS)


def choose(points, limit=SKEW_LIMIT, gain=WIDTH_GAIN):
    """The sizing that meets the skew limit at both corners with the least tt mean delay, unless one of fewer sites is
    within gain of that delay; then the fastest of the fewest such sites."""
    passing = [point for point in points if meets(point, limit)]
    if not passing:
        raise SweepError(f"no sizing meets fo4_skew <= {limit} at tt and ss")
    fastest = min(point.mean("tt") for point in passing)
    near = [point for point in passing if point.mean("tt") <= fastest * (1 + gain)]
    fewest = min(point.sites for point in near)
    return min((point for point in near if point.sites == fewest), key=lambda point: point.mean("tt"))


def simulate(netlist, cell, folder, corner):
    temp, vdd = CORNERS[corner]
    folder.mkdir(parents=True)
    shutil.copy(STUDY / "fo4.sp", folder)
    shutil.copy(netlist, folder / f"{cell}.spice")
    pdk = os.environ["PDK_ROOT"]
    (folder / "kit.spice").write_text(f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" {corner}\n'
                                      f".temp {temp}\n.param vdd={vdd}\n")
    # the deck instantiates inv_1, whichever cell stands behind it
    (folder / "inv_1.spice").write_text(f'.include "{cell}.spice"\n.subckt inv_1 A VGND VNB VPB VPWR Y\n'
                                        f"X1 A VGND VNB VPB VPWR Y {cell}\n.ends\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with open(folder / "fo4.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "fo4.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        raise SweepError(f"ngspice ended with {status}, see {folder / 'fo4.log'}")
    return read_figures(folder / "fo4.log")


def extract(folder, cell, schematic_text=None):
    cells = f'"{cell}"' if schematic_text else ""
    entry = ENTRY.format(cell=cell) if schematic_text else ""
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "signoff" / "sweep.toml").write_text(CONFIG.format(cells=cells, cell=cell, entry=entry))
    if schematic_text:
        (folder / f"{cell}.spice").write_text(schematic_text)
    result = subprocess.run(["signoff", "extract", "signoff/sweep.toml", cell], cwd=folder, capture_output=True, text=True)
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    if result.returncode or not netlist.is_file():
        raise SweepError(f"signoff extract failed for {folder.name}: {(result.stdout + result.stderr).strip()}")
    return netlist


def draw(sizing, folder):
    from glidetrack import cell, compactor, plan, router, rules, template, writers
    fingers, p_width, n_width, n_length = sizing
    # a plan is named after its folder
    (folder / "inv_1").mkdir(parents=True)
    (folder / "inv_1" / "plan.toml").write_text(PLAN.format(fingers=fingers, p_width=p_width, n_width=n_width, n_length=n_length,
                                                            under=(fingers - 1) // 2))
    table = rules.load(ROOT / "rules" / "sky130.toml")
    row = template.load(ROOT / "templates" / "gt9.toml", table)
    try:
        drawn = cell.build(plan.load(folder / "inv_1" / "plan.toml"), row, table)
    except (plan.PlanError, compactor.CompactionError, router.RouteError, ValueError) as error:
        raise SweepError(f"{folder.name} can't be drawn: {error}") from None
    writers.gds(drawn, folder / f"{drawn.name}.gds")
    return drawn.width / 1000, drawn.width // row.site_width


def run_point(sizing, runs):
    folder = runs / label_of(sizing)
    point = Point(label_of(sizing), *sizing)
    point.width_um, point.sites = draw(sizing, folder)
    netlist = extract(folder, CELL, schematic(sizing))
    for corner in CORNERS:
        point.corners[corner] = simulate(netlist, CELL, folder / corner, corner)
    return point


def kit_width(lef, cell):
    """The SIZE of a macro in the kit's LEF, in um."""
    found = re.search(rf"^MACRO {cell}\n(?:(?!END {cell}).*\n)*?\s*SIZE ([0-9.]+) BY", lef.read_text(), re.MULTILINE)
    if not found:
        raise SweepError(f"{lef}: no SIZE for {cell}")
    return float(found.group(1))


def run_kit(runs):
    folder = runs / "kit"
    folder.mkdir(parents=True)
    netlist = extract(folder, KIT_CELL)
    width = kit_width(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef", KIT_CELL)
    point = Point(KIT_CELL, 1, 1.0, 0.65, 0.15, width, round(width / 0.46))
    for corner in CORNERS:
        point.corners[corner] = simulate(netlist, KIT_CELL, folder / corner, corner)
    return point


def table(points, chosen, commit):
    lines = [f"# studies/fo4_inv_1/sweep.py at commit {commit}, extracted, tt 25 C 1.80 V and ss 100 C 1.60 V",
             "# sizing  fingers  p_width  n_width  n_length  gate_um2  width_um  sites  "
             + "  ".join(f"{corner}_{name}" for corner in CORNERS for name in ("rise_ps", "fall_ps", "mean_ps", "fo4_skew", "switching_fj"))
             + "  meets  chosen"]
    for point in points:
        row = [point.label, str(point.fingers), f"{point.p_width:.2f}", f"{point.n_width:.2f}", f"{point.n_length:.2f}",
               f"{point.gate_area:.4f}", f"{point.width_um:.2f}", str(point.sites)]
        for corner in CORNERS:
            figures = point.corners[corner]
            row += [f"{figures['rise_ps']:.1f}", f"{figures['fall_ps']:.1f}", f"{point.mean(corner):.1f}",
                    f"{figures['fo4_skew']:.3f}", f"{figures['switching_fj']:.2f}"]
        row += ["yes" if meets(point) else "no", "yes" if point is chosen else ""]
        lines.append("  ".join(row))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the sizing of inv_1 through the FO4 deck after extraction.")
    parser.add_argument("--jobs", type=int, default=4, help="points run at once, one ngspice thread each")
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        print("fo4_inv_1: PDK_ROOT is not set", file=sys.stderr)
        return 1
    sys.path.insert(0, str(ROOT))
    runs = Path(os.environ.get("STUDY_RUN_DIR", ROOT / "build" / "studies")) / "fo4_inv_1_sweep"
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    try:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            kit = pool.submit(run_kit, runs)
            points = list(pool.map(lambda sizing: run_point(sizing, runs), SIZINGS))
            kit = kit.result()
        chosen = choose(points)
    except SweepError as error:
        print(f"fo4_inv_1: {error}", file=sys.stderr)
        return 1
    text = table(points + [kit], chosen, commit or "unknown")
    (runs / "sweep.txt").write_text(text)
    print(text, end="")
    print(f"chosen: {chosen.label}, {chosen.sites} sites; table in {runs / 'sweep.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
