import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# the files that make a folder of tests/cases a drawn case, by kind: what draws it and its schematic
CASE_FILES = {"gated": ("plan.toml", "gt9.spice"), "always-on": ("plan.toml", "schematic.spice"),
              "foreign": ("draw.py", "schematic.spice")}
# signoff's abutment check lays at most this many side-by-side junctions in a row height, and samples beyond it
JUNCTIONS = 500
MISS_KEYS = {"case", "library", "item", "reason"}
# signoff's notes that say a check judged less than it was given
SHORT_NOTES = (re.compile(r"side-by-side junctions were laid"), re.compile(r"not laid out, so not checked"))


class VerdictError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Miss:
    case: str
    library: str
    item: str
    reason: str

    @property
    def key(self):
        return self.case, self.library, self.item


@dataclasses.dataclass(frozen=True)
class Result:
    """A failing item of one case: item is the check, then signoff's item name without the cell, as in drc:npc.2."""

    case: str
    library: str
    item: str
    text: str

    @property
    def key(self):
        return self.case, self.library, self.item


def cell_name(library, case):
    return f"sky130_gt_sc_{library}__{case}"


def discover(folder):
    """{case: kind} of every drawn case under folder, by the files it holds."""
    found = {}
    for case in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
        kinds = [kind for kind, names in CASE_FILES.items() if all((case / name).is_file() for name in names)]
        drawer = [name for name in ("plan.toml", "draw.py") if (case / name).is_file()]
        if len(kinds) > 1:
            raise VerdictError(f"{case}: holds the files of both a {kinds[0]} and a {kinds[1]} case")
        if drawer and not kinds:
            raise VerdictError(f"{case}: has {drawer[0]} but no schematic, so its layout can't be judged")
        if kinds:
            found[case.name] = kinds[0]
    if not found:
        raise VerdictError(f"{folder}: holds no drawn case")
    return found


def junctions(names, others):
    """Side-by-side junctions that signoff's abutment check asks for among names row cells of one height: each edge
    of each meets each edge of itself, of the names after it and of the others, row cells that fit the height."""
    return 2 * names * names + 4 * names * others + names


def abutment_batches(cases, kit, taller=0, limit=JUNCTIONS):
    """Lists of one-row cases, each checked in one abutment run with tap_1, so that every two cases share a run and
    no run asks for more junctions than signoff lays. kit is the number of kit cells beside them, taller the number
    of two-row cases in each run, which meet every one-row cell of the run."""
    def fits(size):
        return junctions(size + 1, kit) <= limit and (not taller or junctions(taller, size + 1 + kit) <= limit)

    cases = list(cases)
    if fits(len(cases)):
        return [cases]
    for count in range(2, len(cases) + 1):
        groups = [cases[start::count] for start in range(count)]
        if fits(len(groups[0]) + len(groups[1])):
            return [first + second for first, second in itertools.combinations(groups, 2)]
    raise VerdictError(f"no two cases fit one abutment run of {limit} junctions")


def write_configuration(path, layout, lefs, library, cells):
    """A scratch configuration of kind cells that holds the library's tap_1 and cells, {name: (schematic, [ports],
    whether VGND is joined above)}."""
    tap = cell_name(library, "tap_1")
    cells = {**cells, tap: (f"cells/tap_1/{library}.spice", ["VGND", "VPWR"], False)}
    lines = ['kind = "cells"', 'kit = "sky130"', "", "[library]", f"cells = {json.dumps(list(cells))}",
             f'layout = "{layout}"', f"lef = {json.dumps(lefs)}", f'tap = "{tap}"']
    for name, (spice, ports, joined) in cells.items():
        lines += ["", "[[cell]]", f'name = "{name}"', f'schematic = "{spice}"', f'ports = "{" ".join(ports)}"']
        if joined:
            lines.append('joined = ["VGND"]')
    Path(path).write_text("\n".join(lines) + "\n")


def load_misses(path):
    """The expected misses, [[miss]] rows of case, library, item and reason, each given once."""
    path = Path(path)
    if not path.is_file():
        raise VerdictError(f"{path}: no such list of expected misses")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise VerdictError(f"{path}: not TOML: {error}") from None
    if set(data) - {"miss"} or not isinstance(data.get("miss", []), list):
        raise VerdictError(f"{path}: holds only [[miss]] rows, found {', '.join(sorted(data))}")
    misses, seen = [], set()
    for number, row in enumerate(data.get("miss", []), 1):
        where = f"{path}: miss {number}"
        if not isinstance(row, dict) or set(row) != MISS_KEYS:
            keys = sorted(row) if isinstance(row, dict) else []
            raise VerdictError(f"{where} has {', '.join(keys) or 'no keys'}, where case, library, item and reason are needed")
        if not all(isinstance(row[key], str) and row[key].strip() for key in MISS_KEYS):
            raise VerdictError(f"{where}: case, library, item and reason are each a string that is not empty")
        if not re.fullmatch(r"[a-z_]+(:\S+)?", row["item"]):
            raise VerdictError(f"{where}: item {row['item']!r} is not CHECK or CHECK:ITEM")
        miss = Miss(row["case"], row["library"], row["item"], row["reason"].strip())
        if miss.key in seen:
            raise VerdictError(f"{where} lists {' '.join(miss.key)} again")
        seen.add(miss.key)
        misses.append(miss)
    return misses


def read_report(path):
    """signoff's report.json: {check: its result}, each result with a status and items of name, status and text."""
    path = Path(path)
    if not path.is_file():
        raise VerdictError(f"{path}: signoff wrote no report")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise VerdictError(f"{path}: not JSON: {error}") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, dict) or not isinstance(data.get("verdict"), str):
        raise VerdictError(f"{path}: has no verdict and checks")
    for check, result in checks.items():
        items = result.get("items") if isinstance(result, dict) else None
        if not isinstance(items, list) or not isinstance(result.get("status"), str) or not isinstance(result.get("notes", []), list):
            raise VerdictError(f"{path}: check {check} has no status and items")
        for item in items:
            if not (isinstance(item, dict) and isinstance(item.get("name"), str) and item.get("status") in ("pass", "fail", "error")
                    and isinstance(item.get("text"), str)):
                raise VerdictError(f"{path}: check {check} holds an item without name, text and a status of pass, fail or error: {item!r}")
    return checks


def results(run, checks):
    """(failing Results, problems) of one run's report: each failing item charged to its case, and what the report
    leaves unjudged. run holds library, only (the checks asked for), cases ({case: cell}), heights ({case: nm})
    and an optional prefix of its items."""
    found, problems = [], []
    library, prefix = run["library"], run.get("prefix", "")
    cells = {cell: case for case, cell in run["cases"].items()}
    for check in run["only"].split(","):
        result = checks.get(check)
        where = f"{run['config']}: {check}"
        if result is None:
            problems.append(f"{where} has no result in the report")
            continue
        if result["status"] not in ("pass", "fail", "error"):
            problems.append(f"{where} ended {result['status']}, having judged nothing")
        for note in result.get("notes", []):
            if any(pattern.search(note) for pattern in SHORT_NOTES):
                problems.append(f"{where} judged less than it was given: {note}")
        judged, failing = set(), 0
        for item in result["items"]:
            head, _, rest = item["name"].partition("/")
            if check == "abutment" and (match := re.fullmatch(r"rows_([\d.]+)um", head)):
                height = round(float(match.group(1)) * 1000)
                charged = sorted(case for case, nm in run["heights"].items() if nm == height)
                if not charged:
                    problems.append(f"{where}: item {item['name']} is of a row height that no case of the run has")
                # a row height's item names no cell, so it is charged to every case of that height in the run
                head, rest = "", item["name"]
            elif head in cells:
                charged = [cells[head]]
            else:
                charged = [head]
            judged.update(charged)
            if item["status"] != "pass":
                failing += 1
                name = f"{prefix}{check}" + (f":{rest}" if rest else "")
                found += [Result(case, library, name, f"{item['status']}: {item['text']}") for case in charged]
        if result["status"] != "pass" and not failing:
            problems.append(f"{where} ended {result['status']} with no failing item")
        if missing := sorted(set(run["cases"]) - judged):
            problems.append(f"{where} gave no item for {', '.join(missing)}")
    return found, problems


def judge(found, misses):
    """Problems of failing Results against the expected misses: each failure that is not listed, and each listed miss
    that no longer fails."""
    listed = {miss.key: miss for miss in misses}
    failing = {result.key for result in found}
    unlisted = {}
    for result in found:
        if result.key not in listed:
            unlisted.setdefault((result.library, result.item, result.text), []).append(result.case)
    problems = [f"{', '.join(dict.fromkeys(cases))} in {library} fail {item}, which is not listed: {text}"
                for (library, item, text), cases in unlisted.items()]
    problems += [f"{miss.case} in {miss.library} is listed as failing {miss.item} but does not fail it"
                 for miss in misses if miss.key not in failing]
    return problems


def verdict(runs, misses, report_of, exits):
    """Every problem of a set of runs: runs is the list that the drawing step writes, report_of gives the path of a
    run's report.json and exits holds signoff's exit status of each run, by its configuration."""
    found, problems = [], []
    for failure in runs.get("failed", []):
        found.append(Result(failure["case"], failure["library"], "draw", failure["reason"]))
    for run in runs["runs"]:
        if exits.get(run["config"]) not in (0, 1):
            problems.append(f"{run['config']}: signoff ended with status {exits.get(run['config'])}")
        try:
            checks = read_report(report_of(run))
        except VerdictError as error:
            problems.append(str(error))
            continue
        more, trouble = results(run, checks)
        found += more
        problems += trouble
    return problems + judge(found, misses), found


def main(argv=None):
    """Run signoff on each run that the drawing step wrote, then judge the reports against the expected misses."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("runs", help="runs.json written by the drawing step")
    parser.add_argument("misses", help="the TOML list of expected misses")
    parser.add_argument("--cores", help="cores for each signoff run (default: signoff's own)")
    parser.add_argument("--jobs", type=int, default=2, help="signoff runs at once (default 2)")
    args = parser.parse_args(argv)
    try:
        misses = load_misses(args.misses)
        runs = json.loads(Path(args.runs).read_text())
    except (VerdictError, OSError, json.JSONDecodeError) as error:
        print(f"verdicts: {error}", file=sys.stderr)
        return 1

    def report_of(run):
        return Path("build", "signoff", Path(run["config"]).stem, "report.json")

    def signoff(run):
        report_of(run).unlink(missing_ok=True)
        command = ["signoff", "run", run["config"], "--only", run["only"]] + (["-j", args.cores] if args.cores else [])
        done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        return done.returncode, " ".join(command) + "\n" + done.stdout + done.stderr

    exits = {}
    # one run's DRC decks hold a core for long stretches while the other stays idle, so two runs share the cores
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
        for run, (code, output) in zip(runs["runs"], pool.map(signoff, runs["runs"])):
            print(output, flush=True)
            exits[run["config"]] = code
    problems, found = verdict(runs, misses, report_of, exits)
    listed = {miss.key: miss for miss in misses}
    print(f"\n{len(found)} failing items in {len(runs['runs'])} runs, of which {sum(result.key in listed for result in found)} are listed")
    for key in sorted({result.key for result in found if result.key in listed}):
        print(f"  listed  {' '.join(key)}: {listed[key].reason}")
    for problem in problems:
        print(f"  FAIL    {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
