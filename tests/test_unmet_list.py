"""The one unmet list holds every item of the specification not yet built, and nothing built: each item of the spec
table ([[item]]: commands, planted faults, measurements, release items) is decided built or not from its
`built_when`, here, against what the checkout holds; check.item_problems holds that against spec/unmet.toml both
ways. The rows' half of the list is held by check.problems on each sign-off (tests/test_check.py, patap check)."""
import ast
import dataclasses
import glob
import importlib
import json

import pytest

from conftest import ROOT
from patap import blocks, check, cli, flow, spec
from patap.errors import PatapError

DRAWN_COMMANDS = ("layout", "signoff")     # a command that needs the block drawn (Block.cells)


def cli_built(args: str) -> bool:
    """patap's parser takes the arguments, and a command that draws or signs off has the block drawn."""
    try:
        parsed = cli._parser().parse_args(args.split())
    except PatapError:
        return False
    if parsed.command in DRAWN_COMMANDS:
        return blocks.get(parsed.block).cells is not None
    return True


def fault_built(where: str) -> bool:
    """A record of the fault ("block:name", tests/faults: faults.ALL) exists, and the parametrized sign-off test of
    tests/test_faults.py covers it (it signs the fault's copy off and holds it to its catching step)."""
    import faults
    import test_faults
    record = faults.BY_ID.get(where)
    marks = getattr(test_faults.test_planted_fault_fails_in_its_step, "pytestmark", [])
    covered = {f.id for m in marks if m.name == "parametrize" and m.args[0] == "fault" for f in m.args[1]}
    return record is not None and record.id in covered


def defined_test(where: str) -> bool:
    """The test function exists in that file."""
    path, name = where.split("::")
    file = ROOT / path
    if not file.is_file():
        return False
    tree = ast.parse(file.read_text())
    return any(isinstance(node, ast.FunctionDef) and node.name == name for node in tree.body)




def file_built(pattern: str) -> bool:
    return bool(glob.glob(str(ROOT / pattern)))


def function_built(where: str) -> bool:
    module, name = where.split(":")
    try:
        return hasattr(importlib.import_module(module), name)
    except ModuleNotFoundError:
        return False


def ci_run_built(path: str) -> bool:
    """A recorded run of the tests on a fresh clone (benchmarks/ci_2cores.json) on the spec's CI cores that passed
    within its minutes, naming the commit it ran."""
    record = ROOT / path
    if not record.is_file():
        return False
    run = json.loads(record.read_text())
    limit = spec.ci()
    return (run["cores"] == limit["cores"] and run["passed"] is True and run["minutes"] <= limit["minutes_max"]
            and len(run["commit"]) == 40 and run["command"].startswith("HOME=$(mktemp -d)"))


def prediction_held(names: str) -> bool:
    """Every named rival's committed full sign-off holds its Monte-Carlo-free prediction within the agreement at
    every point of its schematic Monte Carlo (simulate.dac_signoff.prediction_disagreements), and has a prediction to
    hold: a summary without one is not met."""
    from patap.report import signoff_summary
    from patap.simulate import dac_signoff
    for name in names.split():
        result = signoff_summary.read(name)["result"]
        points = ((result.get("mc") or {}).get("schematic") or {}).get("points") or {}
        if not points or dac_signoff.prediction_disagreements(result):
            return False
    return True


PROBES = {"cli": cli_built, "fault": fault_built, "test": defined_test, "file": file_built,
          "function": function_built, "ci_run": ci_run_built, "prediction_held": prediction_held}


def built(item: dict) -> bool:
    (kind, what), = item["built_when"].items()
    return PROBES[kind](what)


def test_every_item_says_how_it_is_decided_or_why_it_does_not_apply():
    ids = [i["id"] for i in spec.items()]
    assert len(ids) == len(set(ids))
    for i in spec.items():
        assert i["kind"] in spec.ITEM_KINDS and i["brief"].strip(), i
        if spec.item_applies(i):
            assert len(i["built_when"]) == 1 and set(i["built_when"]) <= set(PROBES), i
        else:
            assert i["why_not"].strip() and "built_when" not in i, i


def test_the_unmet_list_holds_every_item_not_built_and_no_item_built():
    decided = {i["id"]: built(i) for i in spec.items() if spec.item_applies(i)}
    assert check.item_problems(spec.items(), spec.unmet_items(), decided) == []


def test_the_specifications_commands_faults_and_release_items_are_all_items():
    """The user's commands, the faults the specification plants and the release items are each an item."""
    briefs = {i["brief"] for i in spec.items()}
    for command in ("patap size cs --bits 5 --ifs 40u", "patap size r2r", "patap size string",
                    "patap netlist r2r --corner ss", "patap layout cs", "patap signoff cs",
                    "patap dnl string --mc 40 --seed 11", "patap pulse --dac r2r --weights gauss4", "patap compare"):
        assert command in briefs
    kinds = {k: [i for i in spec.items() if i["kind"] == k] for k in spec.ITEM_KINDS}
    assert len(kinds["release"]) == 5 and len(kinds["fault"]) >= 5


def test_patap_check_prints_every_row_item_and_what_does_not_apply():
    text = flow.unmet_list_text()
    for entry in spec.unmet_entries():
        assert entry["id"] in text and entry["why"] in text
    for i in spec.items():
        if not spec.item_applies(i):
            assert i["id"] in text and i["why_not"] in text


# ---- the gate itself, on synthetic items: each side of "built" against "listed" -------------------------------
ITEMS = [{"id": "a", "kind": "command", "brief": "patap a"}, {"id": "b", "kind": "fault", "brief": "b fault"},
         {"id": "n", "kind": "check", "brief": "memory test", "applies": False, "why_not": "no memory"}]


@pytest.mark.parametrize("unmet, decided, expected", [
    ({"b": "not built"}, {"a": True, "b": False}, []),                          # just right
    ({}, {"a": True, "b": False}, ["b fault) is not built and not on"]),         # a miss missing from the list
    ({"a": "x", "b": "y"}, {"a": True, "b": False}, ["patap a) is built: take it off"]),   # a listed item built
    ({"b": "y"}, {"a": False, "b": False}, ["patap a) is not built"]),          # the other item, the other way
    ({"b": "y", "zz": "?"}, {"a": True, "b": False}, ["item 'zz', which is no item"]),
    ({"b": "y", "n": "?"}, {"a": True, "b": False}, ["n does not apply: take it off"]),
    ({"b": "y"}, {"a": True}, ["item b: nothing decides"]),
])
def test_item_problems_each_side(unmet, decided, expected):
    found = check.item_problems(ITEMS, unmet, decided)
    assert len(found) == len(expected) and all(e in f for e, f in zip(expected, found)), found


def test_an_item_that_does_not_apply_must_say_why():
    found = check.item_problems([{"id": "n", "kind": "check", "brief": "x", "applies": False}], {}, {})
    assert len(found) == 1 and "says no why" in found[0]


def test_probes_on_what_is_and_is_not_there(monkeypatch):
    assert cli_built("size cs --bits 5 --ifs 40u") and not cli_built("pulse --dac r2r --weights gauss4")
    assert cli_built("signoff cs") and cli_built("signoff r2r") and cli_built("signoff string")
    assert fault_built("cs:missize") and fault_built("r2r:leg-at-r") and not fault_built("cs:nothing")
    assert not fault_built("string:nothing")
    # a block with no layout generator: its drawing commands are not built (every rival is drawn now, so one is
    # made undrawn for the test)
    drawn = blocks.get
    monkeypatch.setattr(blocks, "get", lambda name: dataclasses.replace(drawn(name), cells=None)
                        if name == "string" else drawn(name))
    assert not cli_built("signoff string") and not cli_built("layout string") and cli_built("size string")
    assert file_built("spec/spec.toml") and not file_built("release/*.lef")
    assert function_built("patap.pulse.figures:vpp_to_dbm") and not function_built("patap.pulse.former:simulate")
    assert defined_test("tests/test_unmet_list.py::test_probes_on_what_is_and_is_not_there")
    assert not defined_test("tests/test_unmet_list.py::no_such_test")


GOOD_RUN = {"commit": "a" * 40, "command": "HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run", "cores": 2,
            "minutes": 29.5, "passed": True}


@pytest.mark.parametrize("edit, is_built", [
    ({}, True),
    ({"minutes": spec.ci()["minutes_max"]}, True),                    # just inside: at the limit
    ({"minutes": spec.ci()["minutes_max"] + 0.01}, False),            # just past
    ({"cores": 8}, False), ({"cores": 1}, False),                      # another machine than CI's
    ({"passed": False}, False), ({"commit": "abc"}, False),
    ({"command": "make test"}, False),                                 # not a fresh clone's run
])
def test_the_ci_time_item_is_built_only_by_a_passing_run_on_cis_cores_within_the_limit(tmp_path, edit, is_built):
    record = tmp_path / "ci.json"
    record.write_text(json.dumps({**GOOD_RUN, **edit}))
    assert ci_run_built(str(record)) is is_built


def test_the_ci_time_item_with_no_record_or_a_garbled_one_is_not_built(tmp_path):
    assert ci_run_built(str(tmp_path / "none.json")) is False
    (tmp_path / "bad.json").write_text("{ minutes: 29")
    with pytest.raises(ValueError):
        ci_run_built(str(tmp_path / "bad.json"))
    (tmp_path / "short.json").write_text(json.dumps({k: v for k, v in GOOD_RUN.items() if k != "minutes"}))
    with pytest.raises(KeyError):
        ci_run_built(str(tmp_path / "short.json"))
