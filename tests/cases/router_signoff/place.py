import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from glidetrack import cell, compactor, plan, reader, retarget, router, rules, schematic, template, writers  # noqa: E402
from verdicts import CASE_FILES, abutment_batches, cell_name, discover, write_configuration  # noqa: E402

LIBRARIES = ("gt9", "gt12")
DRAWING_ERRORS = (reader.ReadError, plan.PlanError, compactor.CompactionError, router.RouteError, template.TemplateError,
                  schematic.SchematicError, writers.LefError)


def draw(case, kind, library, folder, table, rows):
    """The case's GDS in gt9, drawn by the generator or by its script, or in gt12, retargeted from the gt9 layout."""
    gds = Path(folder, library, f"{cell_name(library, case)}.gds")
    if library != "gt9":
        source = Path(folder, "gt9", f"{cell_name('gt9', case)}.gds")
        again = retarget.retarget(reader.recover(source, Path("tests/cases", case, CASE_FILES[kind][1])), rows[library], table)
        return writers.gds(again, gds)
    if kind == "foreign":
        result = subprocess.run([sys.executable, f"tests/cases/{case}/draw.py", str(gds)], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        if result.returncode or not gds.is_file():
            raise reader.ReadError(f"tests/cases/{case}/draw.py wrote no layout: {(result.stderr or result.stdout).strip()[-300:]}")
        return gds
    return writers.gds(cell.build(plan.load(f"tests/cases/{case}/plan.toml"), rows[library], table), gds)


def schematic_text(case, kind, library):
    """The case's schematic under the library's cell name: its own gt12.spice where it has one."""
    own = Path("tests/cases", case, f"{library}.spice")
    if kind == "gated" and own.is_file():
        return own.read_text()
    return Path("tests/cases", case, CASE_FILES[kind][1]).read_text().replace("sky130_gt_sc_gt9__", f"sky130_gt_sc_{library}__")


def between_taps(library, folder, taller):
    """The run that stands in for the abutment check's two-row stacks: signoff's drc on each two-row case between two
    tap_1 stacks with neighbours beyond them, as the headers are placed by tests/cases/header_between_taps."""
    arrays = {}
    for case, gds in taller.items():
        arrays[case] = f"{case}_between_taps_{library}"
        subprocess.run([sys.executable, "tests/cases/header_between_taps/place.py", library,
                        str(Path(folder, library, f"{arrays[case]}.gds")), str(gds)], check=True)
    config = Path(folder, f"cases_{library}_between_taps.toml")
    config.write_text(f'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = {json.dumps(list(arrays.values()))}\n'
                      f'layout = "{folder}/{library}/{{cell}}.gds"\n')
    return {"config": str(config), "library": library, "only": "drc", "cases": arrays, "prefix": "between_taps:"}


def library_runs(library, folder, row, cases, drawn):
    """The runs of one library's drawn cases: drc and lvs of all, abutment in batches, and the two-row stand-in."""
    tap = cell_name(library, "tap_1")
    Path(folder, library, f"{tap}.gds").write_bytes(Path(f"build/gds/{library}/{tap}.gds").read_bytes())
    layout = f"{folder}/{library}/{{cell}}.gds"
    lefs = [f"lef/{library}.lef", "lef/gt12_site.lef", f"{folder}/{library}/cases.lef"]
    entries, abstracts, heights = {}, [], {}
    for case, gds in drawn.items():
        name = cell_name(library, case)
        spice = Path(folder, library, f"{name}.spice")
        spice.write_text(schematic_text(case, cases[case], library))
        pins = schematic.pins(spice, name)
        read_back = reader.Layout(gds)
        abstracts.append((read_back, pins))
        heights[case] = read_back.height
        entries[case] = (spice, [port for port, _ in pins], cases[case] == "always-on")
    writers.lef(abstracts, row.site, Path(folder, library, "cases.lef"), "tests/cases/router_signoff/place.py")

    def run(config, only, chosen):
        write_configuration(config, layout, lefs, library, {cell_name(library, case): entries[case] for case in chosen})
        return {"config": str(config), "library": library, "only": only, "cases": {case: cell_name(library, case) for case in chosen},
                "heights": {case: heights[case] for case in chosen}}

    runs = [run(Path(folder, f"cases_{library}_drawn.toml"), "drc,lvs", list(drawn))]
    single = [case for case in drawn if heights[case] == row.height]
    taller = [case for case in drawn if heights[case] != row.height]
    kit = 3 if row.site == "unithd" else 0
    for number, batch in enumerate(abutment_batches(single, kit, len(taller)), 1):
        runs.append(run(Path(folder, f"cases_{library}_abutment_{number}.toml"), "abutment", [*batch, *taller]))
    if taller:
        runs.append(between_taps(library, folder, {case: drawn[case] for case in taller}))
    return runs


def main(folder):
    folder = Path(folder)
    table = rules.load("rules/sky130.toml")
    rows = {library: template.load(f"templates/{library}.toml", table) for library in LIBRARIES}
    cases = discover(Path("tests/cases"))
    runs, drawn, failed = [], {library: {} for library in LIBRARIES}, []
    for case, kind in cases.items():
        for library in LIBRARIES:
            try:
                drawn[library][case] = draw(case, kind, library, folder, table, rows)
            except DRAWING_ERRORS as error:
                failed.append({"case": case, "library": library, "reason": str(error)})
                break
    for library in LIBRARIES:
        runs += library_runs(library, folder, rows[library], cases, drawn[library])
    Path(folder, "runs.json").write_text(json.dumps({"runs": runs, "failed": failed}, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: place.py FOLDER")
    main(sys.argv[1])
