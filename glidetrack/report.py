import dataclasses
import subprocess
import tempfile
from pathlib import Path

from . import cell, plan, reader, retarget, writers
from .errors import GlidetrackError
from .files import read_text


@dataclasses.dataclass
class Row:
    cell: str
    source: int | None
    target: int | None
    reason: str = ""
    sleep: list = dataclasses.field(default_factory=list)  # (device, fingers, source finger, target finger) in nm

    @property
    def ratio(self):
        return self.target / self.source if self.source and self.target else None

    @property
    def miss(self):
        if self.reason:
            return self.reason
        if self.target > self.source:
            return f"the target is {(self.target - self.source) / 1000:g} um wider than the source"
        return ""


def measure(name, source_gds, target, rules, schematic=None):
    """The width row of one cell: its source layout's width and that of its retargeted layout."""
    read_back = reader.Layout(source_gds)
    try:
        found = reader.recover(read_back, schematic)
        grown = retarget.plan_for(found, target)
        drawn = retarget.retarget(found, target, rules)
    except GlidetrackError as error:
        return Row(name, read_back.width, None, f"fails to retarget: {error}")
    sleep = [(device.name, device.fingers, device.width, after.width)
             for device, after in zip(found.plan.devices, grown.devices) if device.role == "sleep"]
    return Row(name, read_back.width, drawn.width, sleep=sleep)


def measure_plan(name, path, source, target, rules):
    """The width row of a plan drawn in the source template and retargeted."""
    try:
        drawn = cell.build(plan.load(path), source, rules)
    except GlidetrackError as error:
        return Row(name, None, None, f"is not drawn in {source.name}: {error}")
    with tempfile.TemporaryDirectory() as folder:
        return measure(name, writers.gds(drawn, Path(folder) / f"{drawn.name}.gds"), target, rules)


def measure_drawing(name, script, target, rules, python):
    """The width row of a layout that a script under tests/cases draws without the generator."""
    with tempfile.TemporaryDirectory() as folder:
        gds = Path(folder) / f"{name}.gds"
        result = subprocess.run([python, str(script), str(gds)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if result.returncode or not gds.is_file():
            raise reader.ReadError(f"{script} wrote no layout: {(result.stderr or result.stdout).strip()[-300:]}")
        return measure(name, gds, target, rules)


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Source (um)", "     - Target (um)", "     - Ratio"]
    for row in rows:
        lines += [f"   * - {row.cell}", f"     - {_um(row.source)}", f"     - {_um(row.target)}",
                  f"     - {row.ratio:.2f}" if row.ratio else "     - none"]
    return lines


def misses(rows):
    found = [row for row in rows if row.miss]
    if not found:
        return ["None of these cells is a miss."]
    return [f"- {row.cell} {row.miss}." for row in found]


def _um(value):
    return f"{value / 1000:.2f}" if value is not None else "none"


# library cells with a counterpart of the same function among the kit's hd cells
KIT_CELLS = {"inv_1": "sky130_fd_sc_hd__inv_1", "dff_1": "sky130_fd_sc_hd__dfxtp_1"}


def kit_widths(path):
    """{kit cell: width in nm} of the cells of KIT_CELLS, read from the SIZE lines of the kit's LEF."""
    path = Path(path)
    text = read_text(path, "LEF of the kit", reader.ReadError)
    found, macro = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) > 1:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro in KIT_CELLS.values():
            try:
                found[macro] = round(float(words[1]) * 1000)
            except (IndexError, ValueError):
                raise reader.ReadError(f"{path}: the SIZE of {macro} is not a number: {line.strip()}") from None
    missing = sorted(set(KIT_CELLS.values()) - set(found))
    if missing:
        raise reader.ReadError(f"{path}: has no SIZE for {', '.join(missing)}")
    return found


def document(command, library, cases, source, target, kit=None):
    lines = [f".. {command}", "", "Width report", "============", "",
             f"Each cell is drawn in {source.name} and read back from its layout, then drawn again in {target.name} by "
             f"retarget. The widths are those of the two layouts, and the ratio is the target's over the source's. A cell "
             f"whose target is wider than its source, or that fails to retarget, is a miss.", "",
             "Library cells", "-------------", ""]
    lines += table(library) + ["", "Misses among the library cells:", ""] + misses(library)
    if kit is not None:
        lines += ["", "Against the kit", "---------------", "",
                  f"Each cell with a counterpart among the kit's sky130_fd_sc_hd cells, in {source.name}, which abuts them, "
                  f"against the counterpart's width in the kit's LEF.", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Kit cell", f"     - {source.name} (um)",
                  "     - Kit (um)", "     - Ratio"]
        for row in library:
            if row.cell in KIT_CELLS and row.source:
                width = kit[KIT_CELLS[row.cell]]
                lines += [f"   * - {row.cell}", f"     - {KIT_CELLS[row.cell]}", f"     - {_um(row.source)}", f"     - {_um(width)}",
                          f"     - {row.source / width:.2f}"]
    sleepers = [(row.cell, *device) for row in library for device in row.sleep]
    if sleepers:
        lines += ["", "Sleep devices", "-------------", "",
                  f"A sleep device keeps its fingers and grows to the height of its band in {target.name}, so its width is "
                  f"that of its fingers in each template.", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Device", "     - Fingers",
                  f"     - Finger in {source.name} (um)", f"     - Finger in {target.name} (um)",
                  f"     - Width in {source.name} (um)", f"     - Width in {target.name} (um)"]
        for cell_name, device, fingers, before, after in sleepers:
            lines += [f"   * - {cell_name}", f"     - {device}", f"     - {fingers}", f"     - {_um(before)}", f"     - {_um(after)}",
                      f"     - {_um(before * fingers)}", f"     - {_um(after * fingers)}"]
    lines += ["", "Test cases", "----------", "",
              "The plans under ``tests/cases`` are cells that the library does not hold, and are measured the same way. A case "
              "with a script ``draw.py`` in place of a plan is a layout that the generator did not draw, and is read from the "
              "layout that its script writes.", ""]
    lines += table(cases) + ["", "Misses among the test cases:", ""] + misses(cases)
    return "\n".join(lines) + "\n"
