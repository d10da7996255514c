from pathlib import Path

import pytest

from glidetrack import plan, rules, template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# cases whose plans list no devices, which come from their schematics and an ordering search instead
SCHEMATIC_CASES = ["router_aoi211", "router_clocked_inverter", "router_majority", "router_oai221", "router_tg_latch",
                   "strips_o2bb2ai"]


@pytest.fixture(scope="session")
def table():
    return rules.load(ROOT / "rules" / "sky130.toml")


@pytest.fixture(scope="session")
def gt9(table):
    return template.load(ROOT / "templates" / "gt9.toml", table)


@pytest.fixture(scope="session")
def gt12(table):
    return template.load(ROOT / "templates" / "gt12.toml", table)


def cell_plan(name):
    return plan.load(ROOT / "cells" / name / "plan.toml")


def table_without(folder, name):
    """A copy of the kit's rule table with one row left out."""
    blocks = (ROOT / "rules" / "sky130.toml").read_text().split("[[rule]]")
    kept = [block for block in blocks if f'name = "{name}"\n' not in block]
    assert len(kept) == len(blocks) - 1
    path = folder / f"without_{name}.toml"
    path.write_text("[[rule]]".join(kept))
    return rules.load(path)

# inv_1 written in the plan form with device tables, which the plans of the test cases use
INV_1_DEVICES = """\
name = "inv_1"
domain = "gated"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
pins = ["A", "Y"]

[[device]]
name = "MP"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
fingers = 1
width = 1.0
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
width = 0.42
length = 0.19
source = "VGND"
gate = "A"
drain = "Y"
body = "VNB"
under = "MP.0"
"""
