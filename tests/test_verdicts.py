import itertools
import json
import sys

import pytest

from conftest import CASES

sys.path.insert(0, str(CASES))
import verdicts  # noqa: E402
from verdicts import Miss, VerdictError  # noqa: E402

MISS = """[[miss]]
case = "always_on_buffer"
library = "gt9"
item = "abutment:rows_5.44um/nwell.4"
reason = "tool: the check stacks gated cells beside the case with no tap between."
"""


def signoff_count(names, others):
    """The junctions as signoff's abutment check lists them: each edge of names with itself and every edge after it."""
    edges = [(name, right) for name in [f"n{k}" for k in range(names)] + [f"o{k}" for k in range(others)] for right in (False, True)]
    return len([(a, b) for n, a in enumerate(edges[:2 * names]) for b in edges[n:]])


@pytest.mark.parametrize("names,others", [(1, 0), (2, 3), (9, 3), (15, 0), (2, 14)])
def test_junctions_count_as_signoff_lists_them(names, others):
    assert verdicts.junctions(names, others) == signoff_count(names, others)


@pytest.mark.parametrize("kit", [0, 3])
def test_cases_that_fill_the_limit_share_one_run_and_one_more_splits_them(kit):
    cases = [f"case_{k}" for k in range(13)]
    limit = verdicts.junctions(len(cases) + 1, kit)
    assert verdicts.abutment_batches(cases, kit, limit=limit) == [cases]
    batches = verdicts.abutment_batches(cases, kit, limit=limit - 1)
    assert len(batches) > 1
    assert all(verdicts.junctions(len(batch) + 1, kit) <= limit - 1 for batch in batches)
    for first, second in itertools.combinations(cases, 2):
        assert any(first in batch and second in batch for batch in batches), (first, second)


def test_two_row_cases_that_pass_the_limit_split_the_one_row_cases():
    cases = [f"case_{k}" for k in range(6)]
    limit = verdicts.junctions(8, len(cases) + 1 + 3)
    assert verdicts.junctions(len(cases) + 1, 3) < limit
    assert verdicts.abutment_batches(cases, 3, taller=8, limit=limit) == [cases]
    assert len(verdicts.abutment_batches(cases, 3, taller=8, limit=limit - 1)) > 1


def test_no_run_fits_two_cases_fails():
    with pytest.raises(VerdictError, match="no two cases"):
        verdicts.abutment_batches(["a", "b", "c"], 3, limit=verdicts.junctions(2, 3))


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_miss_list_reads_each_row(tmp_path):
    assert verdicts.load_misses(write(tmp_path, "misses.toml", MISS)) == [
        Miss("always_on_buffer", "gt9", "abutment:rows_5.44um/nwell.4", "tool: the check stacks gated cells beside the case with no tap between.")]
    assert verdicts.load_misses(write(tmp_path, "empty.toml", "")) == []


@pytest.mark.parametrize("text,message", [
    (MISS.replace('case = "always_on_buffer"', "case = always_on_buffer"), "not TOML"),
    (MISS.replace('reason = "tool: the check stacks gated cells beside the case with no tap between."\n', ""), "where case, library, item and reason"),
    (MISS.replace('reason = "tool', 'reasons = "tool'), "where case, library, item and reason"),
    (MISS.replace('reason = "tool: the check stacks gated cells beside the case with no tap between."', 'reason = "  "'), "not empty"),
    (MISS.replace('library = "gt9"', "library = 9"), "not empty"),
    (MISS.replace("abutment:rows", "abutment rows"), "is not CHECK or CHECK:ITEM"),
    (MISS + "\n" + MISS, "again"),
    ("[miss]\ncase = 'a'\n", "holds only"),
    ("misses = 1\n", "holds only"),
    ("\xff\xfe", "not TOML"),
])
def test_garbled_miss_list_fails(tmp_path, text, message):
    path = tmp_path / "misses.toml"
    path.write_bytes(text.encode("latin-1") if text.startswith("\xff") else text.encode())
    with pytest.raises(VerdictError, match=message):
        verdicts.load_misses(path)


def test_missing_miss_list_fails(tmp_path):
    with pytest.raises(VerdictError, match="no such list"):
        verdicts.load_misses(tmp_path / "misses.toml")


def report(checks, verdict="PARTIAL"):
    return json.dumps({"verdict": verdict, "checks": checks})


def check(*items, status=None, notes=()):
    items = [{"name": name, "status": state, "text": f"{name} {state}"} for name, state in items]
    status = status or ("pass" if all(item["status"] == "pass" for item in items) else "fail")
    return {"status": status, "seconds": 1.0, "items": items, "figures": {}, "notes": list(notes)}


@pytest.mark.parametrize("text,message", [
    (None, "wrote no report"),
    ("{", "not JSON"),
    (json.dumps({"verdict": "PARTIAL"}), "no verdict and checks"),
    (json.dumps({"checks": {}}), "no verdict and checks"),
    (report({"drc": {"status": "pass"}}), "no status and items"),
    (report({"drc": check(("cell", "passed"))}), "without name, text and a status"),
    (report({"drc": {"status": "pass", "items": [{"name": "cell", "status": "pass"}]}}), "without name, text and a status"),
])
def test_missing_or_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(VerdictError, match=message):
        verdicts.read_report(path)


GT9 = {"pads_nand3": "sky130_gt_sc_gt9__pads_nand3", "always_on_buffer": "sky130_gt_sc_gt9__always_on_buffer"}
DRAWN = {"config": "build/cases_gt9_drawn.toml", "library": "gt9", "only": "drc,lvs", "cases": GT9}
ABUTMENT = {"config": "build/cases_gt9_abutment_1.toml", "library": "gt9", "only": "abutment", "cases": GT9,
            "heights": {"pads_nand3": 2720, "always_on_buffer": 5440}}


def run(tmp_path, reports, misses, exits=None, failed=()):
    """The problems of runs whose reports are given as text by configuration."""
    runs = {"runs": [entry for entry in (DRAWN, ABUTMENT) if entry["config"] in reports], "failed": list(failed)}
    for number, text in enumerate(reports.values()):
        write(tmp_path, f"report_{number}.json", text)
    paths = {config: tmp_path / f"report_{number}.json" for number, config in enumerate(reports)}
    exits = exits or {config: 0 for config in reports}
    problems, _ = verdicts.verdict(runs, misses, lambda entry: paths[entry["config"]], exits)
    return problems


CLEAN_DRAWN = report({"drc": check((GT9["pads_nand3"], "pass"), (GT9["always_on_buffer"], "pass")),
                      "lvs": check((GT9["pads_nand3"], "pass"), (GT9["always_on_buffer"], "pass"), (GT9["pads_nand3"] + "/port_order", "pass"))})
NWELL = report({"abutment": check(("rows_2.72um", "pass"), ("rows_5.44um/nwell.4", "fail"))}, "FAIL")
LISTED = [Miss("always_on_buffer", "gt9", "abutment:rows_5.44um/nwell.4", "tool: stacks without taps")]


def test_clean_runs_with_every_failure_listed_pass(tmp_path):
    assert run(tmp_path, {DRAWN["config"]: CLEAN_DRAWN, ABUTMENT["config"]: NWELL}, LISTED) == []


def test_a_failure_that_is_not_listed_fails(tmp_path):
    problems = run(tmp_path, {DRAWN["config"]: CLEAN_DRAWN, ABUTMENT["config"]: NWELL}, [])
    assert len(problems) == 1 and "always_on_buffer in gt9 fail abutment:rows_5.44um/nwell.4, which is not listed" in problems[0]


def test_a_listed_miss_that_passes_fails(tmp_path):
    clean = report({"abutment": check(("rows_2.72um", "pass"), ("rows_5.44um", "pass"))})
    problems = run(tmp_path, {DRAWN["config"]: CLEAN_DRAWN, ABUTMENT["config"]: clean}, LISTED)
    assert problems == ["always_on_buffer in gt9 is listed as failing abutment:rows_5.44um/nwell.4 but does not fail it"]


def test_a_listed_miss_of_another_library_does_not_cover_a_failure(tmp_path):
    other = [Miss("always_on_buffer", "gt12", "abutment:rows_5.44um/nwell.4", "tool: stacks without taps")]
    problems = run(tmp_path, {ABUTMENT["config"]: NWELL}, other)
    assert len(problems) == 2


def test_a_cell_item_is_charged_to_its_case_and_rule(tmp_path):
    failing = report({"drc": check((GT9["pads_nand3"] + "/npc.2", "fail"), (GT9["always_on_buffer"], "pass")),
                      "lvs": check((GT9["pads_nand3"], "pass"), (GT9["always_on_buffer"], "pass"))})
    listed = [Miss("pads_nand3", "gt9", "drc:npc.2", "a reason")]
    assert run(tmp_path, {DRAWN["config"]: failing}, listed) == []
    assert len(run(tmp_path, {DRAWN["config"]: failing}, [Miss("pads_nand3", "gt9", "drc", "a reason")])) == 2


def test_a_row_item_is_charged_to_every_case_of_its_height(tmp_path):
    two = dict(GT9, always_on_fanout="sky130_gt_sc_gt9__always_on_fanout")
    entry = dict(ABUTMENT, cases=two, heights={"pads_nand3": 2720, "always_on_buffer": 5440, "always_on_fanout": 5440})
    path = write(tmp_path, "report.json", NWELL)
    found, problems = verdicts.results(entry, verdicts.read_report(path))
    assert problems == [] and sorted(result.case for result in found) == ["always_on_buffer", "always_on_fanout"]
    problems, _ = verdicts.verdict({"runs": [entry]}, LISTED, lambda _: path, {entry["config"]: 1})
    assert len(problems) == 1 and problems[0].startswith("always_on_fanout in gt9 fail")


@pytest.mark.parametrize("exit", [2, -9, None])
def test_a_crash_fails_even_with_a_report(tmp_path, exit):
    problems = run(tmp_path, {DRAWN["config"]: CLEAN_DRAWN}, [], exits={DRAWN["config"]: exit})
    assert problems == [f"{DRAWN['config']}: signoff ended with status {exit}"]


def test_a_missing_report_fails(tmp_path):
    runs = {"runs": [DRAWN]}
    problems, _ = verdicts.verdict(runs, [], lambda _: tmp_path / "absent.json", {DRAWN["config"]: 0})
    assert len(problems) == 1 and "wrote no report" in problems[0]


@pytest.mark.parametrize("checks,message", [
    ({"drc": check((GT9["pads_nand3"], "pass"), (GT9["always_on_buffer"], "pass"))}, "lvs has no result"),
    ({"drc": check((GT9["pads_nand3"], "pass"), (GT9["always_on_buffer"], "pass")), "lvs": check((GT9["pads_nand3"], "pass"))},
     "gave no item for always_on_buffer"),
    ({"drc": check((GT9["pads_nand3"], "pass"), (GT9["always_on_buffer"], "pass"), status="fail"),
      "lvs": check((GT9["pads_nand3"], "pass"), (GT9["always_on_buffer"], "pass"))}, "ended fail with no failing item"),
    ({"drc": check(status="n/a"), "lvs": check((GT9["pads_nand3"], "pass"), (GT9["always_on_buffer"], "pass"))}, "having judged nothing"),
])
def test_a_report_that_leaves_a_check_or_a_case_unjudged_fails(tmp_path, checks, message):
    problems = run(tmp_path, {DRAWN["config"]: report(checks)}, [])
    assert any(message in problem for problem in problems), problems


def test_an_abutment_run_that_samples_its_junctions_fails(tmp_path):
    sampled = report({"abutment": check(("rows_2.72um", "pass"), ("rows_5.44um/nwell.4", "fail"),
                                        notes=["rows_2.72um: 500 of 574 side-by-side junctions were laid; a release lays up to 5000"])})
    problems = run(tmp_path, {ABUTMENT["config"]: sampled}, LISTED)
    assert len(problems) == 1 and "judged less than it was given" in problems[0]


def test_an_error_item_counts_as_a_failure(tmp_path):
    broken = report({"drc": check((GT9["pads_nand3"], "error"), (GT9["always_on_buffer"], "pass")),
                     "lvs": check((GT9["pads_nand3"], "pass"), (GT9["always_on_buffer"], "pass"))})
    problems = run(tmp_path, {DRAWN["config"]: broken}, [])
    assert len(problems) == 1 and "pads_nand3 in gt9 fail drc" in problems[0] and "error:" in problems[0]


def test_a_case_that_is_not_drawn_fails_unless_listed(tmp_path):
    failed = [{"case": "pads_nor4", "library": "gt12", "reason": "the router found no track"}]
    assert len(run(tmp_path, {DRAWN["config"]: CLEAN_DRAWN}, [], failed=failed)) == 1
    assert run(tmp_path, {DRAWN["config"]: CLEAN_DRAWN}, [Miss("pads_nor4", "gt12", "draw", "a reason")], failed=failed) == []


def test_a_folder_with_a_plan_and_no_schematic_fails(tmp_path):
    (tmp_path / "half_case").mkdir()
    (tmp_path / "half_case" / "plan.toml").write_text("")
    with pytest.raises(VerdictError, match="no schematic"):
        verdicts.discover(tmp_path)


def test_cases_are_found_by_their_files():
    found = verdicts.discover(CASES)
    assert found["router_nand2"] == "gated" and found["always_on_buffer"] == "always-on" and found["foreign_nand2"] == "foreign"
    assert "header_between_taps" not in found and "benches" not in found
