"""The datasheets (patap.report.datasheet, `patap datasheet`): every number of a page is the value of its block's
committed summary at the path it came from; a page and its plots are what the command writes now (never edited by
hand); a missing, garbled or hand-edited summary is a one-line error with exit status 2 that leaves what was written
before; every worst, least or greatest the page prints is picked right on unequal inputs in both orders.

Without the tools: the committed pages against the committed summaries (docs/signoff/, docs/datasheet/), and pages
of synthetic summaries (tests/cases/synthetic_signoff.py with the per-code vectors the datasheets plot added here:
hand-made numbers) that carry every plot. With the tools (KLayout): the layout picture and the whole command.
"""
import copy
import json
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthetic_signoff as syn  # noqa: E402
from patap import blocks, cli, spec  # noqa: E402
from patap import check as spec_check  # noqa: E402
from patap.errors import PatapError  # noqa: E402
from patap.figures import linearity  # noqa: E402
from patap.report import datasheet as D  # noqa: E402
from patap.report import plots  # noqa: E402
from patap.report import signoff_summary as S  # noqa: E402
from patap.simulate import dac as dac_benches  # noqa: E402

DRAWN = [n for n in blocks.BLOCKS if blocks.get(n).cells is not None]
SUMMARIES = ROOT / "docs" / "signoff"
PAGES = ROOT / "docs" / "datasheet"
PLOT_MAX_BYTES = 60_000          # the issue: "small PNGs (dpi ~100, under ~60 KB each)"
PICTURE_MAX_BYTES = 100_000      # the layout picture, 800 px wide, tens of KB


# ---- synthetic summaries that hold every plotted vector ------------------------------------------------------------
def _envelope(i: int, load: str, count: int) -> dict:
    """A hand-made envelope of one point and load: least under greatest, zero at the end codes."""
    w = 0.01 * (1 + 0.1 * i + (0.05 if load == "tap" else 0.0))
    inl = [w * math.sin(math.pi * k / 31) for k in range(32)]
    dnl = [w * (1 + (k % 4)) for k in range(31)]
    return {"inl_min": [-x for x in inl], "inl_max": inl, "inl_sigma": [x / 3 for x in inl] if count > 1 else None,
            "dnl_min": [-x for x in dnl], "dnl_max": dnl, "dnl_sigma": [x / 3 for x in dnl] if count > 1 else None}


def _bode(i: int, code: str) -> dict:
    f = D.LOOP_F_HZ[0] * 10 ** (np.arange(46) / 5)
    dc, pole = (64.0 if code == "code_1" else 165.0) * (1 + 0.01 * i), 2e4 * (1 + 0.02 * i)
    t = dc / (1 + 1j * f / pole) / (1 + 1j * f / 1e7)
    return {"f_hz": f.tolist(), "gain": np.abs(t).tolist(), "phase_deg": np.degrees(np.angle(t)).tolist()}


def _with_vectors(result: dict) -> dict:
    result = copy.deepcopy(result)
    for view, mc in result["mc"].items():
        for point, p in mc["points"].items():
            for load in mc.get("loads", []):
                p[load][S.ENVELOPE] = _envelope(syn.POINTS.index(point), load, mc["count"])
    if result["block"] == "vtoi":
        for corner, views in result["figures"].items():
            for view, temps in views.items():
                for temp, fig in temps.items():
                    for code in fig["loop"]:
                        fig["loop"][code]["bode"] = _bode(syn.POINTS.index(f"{corner}/{temp}"), code)
    return result


def _summary(result: dict) -> dict:
    """The summary `patap signoff` would write of a synthetic result, keyed with the sizing patap gives it."""
    block = blocks.get(result["block"])
    sizing = json.loads(json.dumps(block.size(result["bits"], 40e-6)))
    key = {"sha256": "k" * 64, "parts": {"sizing": S.sizing_sha256(sizing)}, "files": [],
           "versions": {"ngspice": "ngspice-45"}}
    result = dict(result, misses=[], passed=True)
    return S.summarise(result, sizing, key, f"patap signoff {block.name}", result["geometry_sha256"])


@pytest.fixture(scope="module")
def synthetic():
    """{name: summary}: cs with 40 samples a point on every Monte Carlo (each point's sigma judged) and with 8 (the
    sigmas pooled over a view), the V-to-I with 40 and 8, each with every plotted vector."""
    return {"cs40": _summary(_with_vectors(syn.cs_result(mc_count=40))),
            "cs8": _summary(_with_vectors(syn.cs_result(mc_count=8))),
            "vtoi40": _summary(_with_vectors(syn.vtoi_result(mc_count=40))),
            "vtoi8": _summary(_with_vectors(syn.vtoi_result(mc_count=8)))}


@pytest.fixture(scope="module")
def synthetic_pages(synthetic):
    return {name: D.page(summary) for name, summary in synthetic.items()}


def _committed(block: str) -> dict:
    return D.read_summary(block, SUMMARIES)


def _all_summaries(synthetic):
    return {**{f"committed {b}": _committed(b) for b in DRAWN}, **synthetic}


# ---- the readings are the check's ------------------------------------------------------------------------------------
def test_each_rows_readings_are_the_values_patap_check_judges_it_on(synthetic):
    """readings() files the summary's values under the rows as patap.check.measured_values does: per row the same
    values, the same number of times (pooled sigmas included), so the table's extremes are the sign-off's."""
    for name, summary in _all_summaries(synthetic).items():
        judged = spec_check.measured_values(dict(summary["result"], block=summary["block"]))
        mine = D.readings(summary)
        assert set(mine) == set(summary["rows"]), name
        for rid, rs in mine.items():
            assert sorted(map(repr, (r.value for r in rs))) == sorted(map(repr, (v for v, _ in judged[rid]))), \
                (name, rid)


def test_every_reading_is_the_summarys_value_at_its_path(synthetic):
    """A reading's value is the summary's at its path; a pooled one is the rms of the values at its parts."""
    for name, summary in _all_summaries(synthetic).items():
        for rid, rs in D.readings(summary).items():
            for r in rs:
                if r.parts:
                    values = [D.value_at(summary, p) for p in r.parts]
                    assert r.path == () and math.isclose(r.value, math.sqrt(sum(v * v for v in values) / len(values)),
                                                         rel_tol=1e-12), (name, rid)
                else:
                    assert D.value_at(summary, r.path) == r.value, (name, rid, r.path)


def test_the_synthetic_short_runs_pool_their_sigmas_and_the_full_ones_do_not(synthetic):
    pooled = {n: [r for rs in D.readings(s).values() for r in rs if r.parts] for n, s in synthetic.items()}
    assert pooled["cs40"] == [] and pooled["vtoi40"] == []
    assert {r.view for r in pooled["cs8"]} == {"schematic", D.RC} and all(len(r.parts) == 9 for r in pooled["cs8"])
    assert {r.view for r in pooled["vtoi8"]} == {"schematic", D.RC}


# ---- least, greatest, typical: unequal inputs, both orders -------------------------------------------------------------
def _r(value, point="tt/27", view="schematic", load="vdd2", mc=None, sample=None):
    return D.Reading(value, ("x",), point, view, load, mc, sample)


@pytest.mark.parametrize("order", ["as-given", "reversed"])
def test_least_and_greatest_pick_the_extremes_whatever_the_order(order):
    rs = [_r(0.3, "ss/-40"), _r(-0.2, "ff/125"), _r(0.1, "tt/27"), _r(0.45, "ff/-40", sample=3)]
    rs = rs if order == "as-given" else rs[::-1]
    assert (D.least(rs).value, D.least(rs).point) == (-0.2, "ff/125")
    assert (D.greatest(rs).value, D.greatest(rs).point) == (0.45, "ff/-40")


@pytest.mark.parametrize("order", ["as-given", "reversed"])
def test_a_nan_is_both_the_least_and_the_greatest(order):
    rs = [_r(0.3), _r(float("nan"), "ss/125"), _r(-0.1)]
    rs = rs if order == "as-given" else rs[::-1]
    assert math.isnan(D.least(rs).value) and math.isnan(D.greatest(rs).value)


@pytest.mark.parametrize("order", ["as-given", "reversed"])
def test_a_truth_row_reads_no_as_its_least(order):
    rs = [_r(True), _r(False, "ss/-40")]
    rs = rs if order == "as-given" else rs[::-1]
    assert D.least(rs).value is False and D.greatest(rs).value is True


@pytest.mark.parametrize("order", ["as-given", "reversed"])
def test_typical_is_the_nominal_schematic_at_tt_27(order):
    rs = [_r(1.0, "tt/27", mc=(40, 11)), _r(2.0, "tt/27", load="tap"), _r(3.0, "tt/27", view=D.RC),
          _r(4.0, "tt/-40"), _r(5.0, "tt/27", mc=(40, 11), sample=0), _r(6.0, "tt/27")]
    rs = rs if order == "as-given" else rs[::-1]
    assert D.typical(rs).value == 6.0
    # a sigma row: no nominal reading, its Monte Carlo's own figure at tt/27 on the schematic's vdd2 load
    assert D.typical([r for r in rs if r.value != 6.0]).value == 1.0
    assert D.typical([_r(7.0, None, mc=(8, 11))]) is None
    assert D.typical([D.Reading(1724.0, ("result", "area_um2"), None, D.DESIGN)]).value == 1724.0


@pytest.mark.parametrize("order", ["as-given", "reversed"])
def test_the_monte_carlo_envelope_is_the_least_greatest_and_sigma_of_each_code(order):
    """mc_point_statistics' envelope on three hand-made samples of a 2-bit DAC (INL and DNL worked out by hand):
    the order of the samples changes nothing."""
    samples = [[0.0, 1.0, 2.0, 3.0], [0.0, 1.2, 2.1, 3.0], [0.0, 0.9, 1.8, 3.0]]
    samples = samples if order == "as-given" else samples[::-1]
    env = dac_benches.mc_point_statistics(np.array(samples), np.array(samples))[dac_benches.ENVELOPE]
    # LSB 1 in each: INL = I - k; DNL = step - 1
    assert np.allclose(env["inl_min"], [0, -0.1, -0.2, 0]) and np.allclose(env["inl_max"], [0, 0.2, 0.1, 0])
    assert np.allclose(env["dnl_min"], [-0.1, -0.1, -0.1]) and np.allclose(env["dnl_max"], [0.2, 0.0, 0.2])
    assert np.allclose(env["inl_sigma"], np.std([[0, 0, 0, 0], [0, 0.2, 0.1, 0], [0, -0.1, -0.2, 0]], axis=0, ddof=1))
    assert np.allclose(env["dnl_sigma"], np.std([[0, 0, 0], [0.2, -0.1, -0.1], [-0.1, -0.1, 0.2]], axis=0, ddof=1))
    one = dac_benches.mc_point_statistics(np.array(samples[:1]), np.array(samples[:1]))[dac_benches.ENVELOPE]
    assert one["inl_sigma"] is None and one["inl_min"] == one["inl_max"]


def test_the_summary_and_the_monte_carlo_name_the_envelope_alike():
    assert S.ENVELOPE == dac_benches.ENVELOPE


# ---- the committed pages against the committed summaries --------------------------------------------------------------
def _split_row(line: str) -> list[str]:
    """The cells of a markdown table line ("\\|" inside a cell is text)."""
    cells = re.split(r"(?<!\\)\|", line.strip())[1:-1]
    return [c.strip().replace("\\|", "|") for c in cells]


def _parameter_lines(text: str) -> dict[str, list[str]]:
    """{row id: its cells} of a page's parameter table."""
    section = text.split("## Parameters", 1)[1].split("\n## ", 1)[0]
    out = {}
    for line in section.splitlines():
        m = re.search(r"\(`([a-z0-9_]+)`\)", line)
        if line.startswith("|") and m:
            out[m.group(1)] = _split_row(line)
    return out


COLUMNS = ("parameter", "unit", "conditions", "min", "typ", "max", "limit", "the brief", "status")


def _check_page_numbers(text: str, summary: dict) -> int:
    """Every number of the page's parameter table is the summary's value at the path its reading names, written as
    the page writes it; returns how many numbers were held."""
    lines = _parameter_lines(text)
    table = {r["id"]: r for r in D.parameters(summary)}
    assert list(lines) == list(table) == [r["id"] for r in spec.rows() if r["id"] in summary["rows"]]
    held = 0
    for rid, cells in lines.items():
        row, r = spec.row(rid), table[rid]
        assert len(cells) == len(COLUMNS), (rid, cells)
        for column in ("min", "typ", "max"):
            text_cell = cells[COLUMNS.index(column)].split("<br>")[0]
            number = r[column]
            if number.reading is None:      # not measured; or typ of a row a short run only pools
                assert text_cell == "-", rid
                assert summary["rows"][rid]["status"] == spec_check.NOT_MEASURED or (
                    column == "typ" and all(x.parts for x in D.readings(summary)[rid])), (rid, column)
                continue
            reading = number.reading
            value = (math.sqrt(sum(D.value_at(summary, p) ** 2 for p in reading.parts) / len(reading.parts))
                     if reading.parts else D.value_at(summary, reading.path))
            assert text_cell == D.number(row, value), (rid, column, text_cell, value)
            held += 1
        assert cells[COLUMNS.index("status")].startswith(summary["rows"][rid]["status"]), rid
        assert cells[COLUMNS.index("limit")] == D.limit(row)
        # the extremes span every reading, and the sign-off's worst is one of them
        values = [x.value for x in D.readings(summary)[rid]]
        if values and not any(isinstance(v, float) and math.isnan(v) for v in values):
            lo, hi = table[rid]["min"].reading.value, table[rid]["max"].reading.value
            assert lo == min(values) and hi == max(values), rid
            worst = summary["rows"][rid]["worst"]
            assert any(worst == v or (isinstance(v, float) and math.isclose(worst, v, rel_tol=1e-12))
                       for v in (lo, hi)), rid
    return held


@pytest.mark.parametrize("block", DRAWN)
def test_every_number_of_the_committed_page_is_the_summarys(block):
    text = (PAGES / f"{block}.md").read_text()
    summary = _committed(block)
    assert _check_page_numbers(text, summary) >= 3 * len([r for r in summary["rows"].values()
                                                          if r["status"] != spec_check.NOT_MEASURED])
    assert f"at commit {summary['commit']}" in text and f"`{summary['command']}`" in text
    assert f"drawn area: {summary['area_um2']:.1f} um2" in text
    assert f"DRC: KLayout (the kit's full deck) {summary['drc']['klayout']}, Magic {summary['drc']['magic']}" in text


def test_every_number_of_a_synthetic_page_is_the_summarys(synthetic, synthetic_pages):
    for name, summary in synthetic.items():
        assert _check_page_numbers(synthetic_pages[name].text, summary) > 0, name


@pytest.mark.parametrize("block", DRAWN)
def test_the_committed_page_and_plots_are_what_the_command_writes_now(block, tmp_path):
    """Generated, never hand-edited: the page and every plot regenerated from the committed summary into another
    folder equal the committed ones byte for byte (the layout picture: with the tools, below); the folder holds no
    other file of the block's."""
    pg = D.page(_committed(block))
    D.write_page(pg, tmp_path)
    assert (tmp_path / f"{block}.md").read_text() == (PAGES / f"{block}.md").read_text()
    for name, data in pg.pngs.items():
        assert (PAGES / name).read_bytes() == data, name
    named = set(re.findall(r"\]\(([^)]+\.png)\)", pg.text))
    assert {p.name for p in PAGES.glob(f"{block}-*.png")} == named
    assert {p.name for p in PAGES.glob(f"{block}*")} == named | {f"{block}.md"}


@pytest.mark.parametrize("block", DRAWN)
def test_the_committed_pictures_are_small(block):
    for png in PAGES.glob(f"{block}-*.png"):
        limit_bytes = PICTURE_MAX_BYTES if png.name.endswith("-layout.png") else PLOT_MAX_BYTES
        assert png.stat().st_size <= limit_bytes, (png.name, png.stat().st_size)


def test_every_page_names_its_pins_in_the_blocks_order_with_a_meaning():
    for block in DRAWN:
        summary = _committed(block)
        sizing = D.signed_off_sizing(summary)
        text = (PAGES / f"{block}.md").read_text()
        section = text.split("## Pins", 1)[1].split("\n## ", 1)[0]
        pins = [_split_row(line)[0].strip("`") for line in section.splitlines()
                if line.startswith("| `")]
        assert pins == blocks.get(block).pins(sizing), block
        for pin in pins:
            assert D.pin_meaning(block, pin, sizing) in section


def test_a_pin_the_datasheet_does_not_know_is_an_error():
    sizing = blocks.get("vtoi").size(5, 40e-6)
    with pytest.raises(PatapError, match="no meaning of pin 'vx'"):
        D.pin_meaning("vtoi", "vx", sizing)


# ---- the plots ------------------------------------------------------------------------------------------------------
def test_a_synthetic_summary_with_every_vector_draws_every_plot(synthetic, synthetic_pages):
    for name, summary in synthetic.items():
        pg = synthetic_pages[name]
        wanted = {"transfer", "inl", "dnl", "full-scale"} if name.startswith("cs") else \
            {"transfer", "inl", "loop", "offset"}
        assert {n[len(summary["block"]) + 1:-4] for n in pg.pngs} == wanted, name
        assert "not drawn" not in pg.text
        for name_, data in pg.pngs.items():
            assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) <= PLOT_MAX_BYTES, name_


def test_a_plot_is_the_same_bytes_every_time(synthetic, synthetic_pages):
    a, b = synthetic_pages["cs8"], D.page(copy.deepcopy(synthetic["cs8"]))
    assert a.pngs == b.pngs and a.text == b.text


def test_a_summary_without_the_per_code_vectors_says_which_plot_it_cannot_draw(synthetic):
    summary = copy.deepcopy(synthetic["cs8"])
    for views in summary["result"]["figures"].values():
        for temps in views.values():
            for fig in temps.values():
                fig.pop("inl")
    summary["digest"] = S.digest(summary)
    pg = D.page(summary)
    assert "cs-transfer.png" not in pg.pngs and "cs-full-scale.png" in pg.pngs
    assert "not drawn: docs/signoff/cs.json holds no INL per code" in pg.text


def test_the_transfer_curve_is_the_end_point_line_plus_inl():
    currents = [0.0, 1.1e-6, 1.9e-6, 3.2e-6]
    lin = linearity.linearity(currents)
    fig = {"zero_code_current": currents[0], "lsb": lin["lsb"], "inl": lin["inl"]}
    assert np.allclose(D.transfer_currents(fig), currents, rtol=0, atol=1e-18)


# ---- the table's words ---------------------------------------------------------------------------------------------
def test_a_revised_row_shows_the_briefs_figure_beside_the_tables():
    row = dict(spec.row("dnl_abs_max"), max=0.7, revised_because="hand analysis")
    assert D.brief_text(row) == ("|DNL| <= 0.5 LSB over 40 Monte Carlo samples (revised: the brief's <= 0.5 LSB, "
                                 "the table's <= 0.7 LSB)")
    assert D.brief_text(spec.row("dnl_abs_max")) == spec.row("dnl_abs_max")["brief"]
    assert D.brief_text(spec.row("output_compliance_v")) == "derived (milestone 1)"


@pytest.mark.parametrize("rid, value, text", [("full_scale_current", 3.7667002e-05, "37.67"),
                                               ("full_scale_sigma_rel", 0.0193389, "1.934"),
                                               ("resolution_bits", 5, "5"), ("monotonic", True, "yes"),
                                               ("area_um2", 4880.9844, "4881")])
def test_numbers_are_written_in_the_rows_display_unit(rid, value, text):
    assert D.number(spec.row(rid), value) == text


def test_limits_are_written_in_the_rows_display_unit():
    assert D.limit(spec.row("full_scale_current")) == "36 .. 44 uA"
    assert D.limit(spec.row("full_scale_sigma_rel")) == "<= 2.5 %"
    assert D.limit(spec.row("phase_margin_deg")) == ">= 60 deg"
    assert D.limit(spec.row("monotonic")) == "== yes"


# ---- bad input: one line, exit 2, nothing written ---------------------------------------------------------------------
def _tampered(summary: dict) -> str:
    s = copy.deepcopy(summary)
    s["result"]["figures"]["tt"]["schematic"]["27"]["full_scale_current"] *= 1.01
    return json.dumps(s)


@pytest.mark.parametrize("write, word", [
    (None, "no committed full sign-off of cs"),
    (lambda p, s: p.write_text('{"block": "cs", '), "not a readable summary"),
    (lambda p, s: p.write_text("[]"), "not a summary patap writes"),
    (lambda p, s: p.write_text(json.dumps(dict(s, block="r2r"))), "the summary of 'r2r', not of 'cs'"),
    (lambda p, s: p.write_text(_tampered(s)), "its digest does not match its content"),
])
def test_a_missing_garbled_or_edited_summary_is_a_one_line_error_and_leaves_the_pages(tmp_path, capsys, write, word):
    summaries, out = tmp_path / "signoff", tmp_path / "datasheet"
    shutil.copytree(SUMMARIES, summaries)
    out.mkdir()
    (out / "cs.md").write_text("the page written before\n")
    (out / "r2r.md").write_text("the page written before\n")
    cs = summaries / "cs.json"
    original = json.loads(cs.read_text())
    cs.unlink()
    if write is not None:
        write(cs, original)
    # r2r comes first and is sound: nothing is written for it either, since cs is read before anything is drawn
    code = cli.main(["datasheet", "r2r", "cs", "--from", str(summaries), "--out", str(out)])
    err = capsys.readouterr().err
    assert code == 2 and word in err and err.count("\n") == 1, err
    assert sorted(p.name for p in out.iterdir()) == ["cs.md", "r2r.md"]
    assert (out / "cs.md").read_text() == (out / "r2r.md").read_text() == "the page written before\n"


def test_an_unknown_block_is_a_one_line_error(tmp_path, capsys):
    assert cli.main(["datasheet", "dac9", "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert "unknown block 'dac9'" in err and err.count("\n") == 1 and not any(tmp_path.iterdir())


def test_a_sizing_patap_gives_otherwise_now_is_refused(synthetic):
    summary = copy.deepcopy(synthetic["cs8"])
    summary["key"]["parts"]["sizing"] = "0" * 64
    summary["digest"] = S.digest(summary)
    with pytest.raises(PatapError, match="sizes cs differently now"):
        D.page(summary)


# ---- with the tools: the layout picture and the whole command ---------------------------------------------------------
@pytest.mark.tools
@pytest.mark.parametrize("block", DRAWN)
def test_the_layout_picture_is_klayouts_of_the_signed_off_layout(block, design_signoff, monkeypatch):
    """The drawn design (the session's sign-off drew it) pictured by KLayout: a PNG whose longer side is as long as
    asked, the same bytes as the committed picture."""
    design_signoff(block)
    monkeypatch.chdir(ROOT)
    summary = _committed(block)
    data = D.layout_picture(summary, D.signed_off_sizing(summary))
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and max(width, height) == D.PICTURE_SIZE_PX
    assert len(data) <= PICTURE_MAX_BYTES
    assert data == (PAGES / f"{block}-layout.png").read_bytes()


def test_a_drawn_layout_other_than_the_signed_off_one_is_refused(tmp_path, monkeypatch):
    """A GDS in build/<block>/layout whose geometry is not the summary's: a one-line error, before KLayout runs
    (the layout is drawn by patap's generators, no tool)."""
    monkeypatch.chdir(tmp_path)
    summary = _committed("vtoi")
    sizing = D.signed_off_sizing(summary)
    gds = D.drawn_layout(summary, sizing)            # missing here: drawn from the signed-off sizing
    assert gds.is_file()
    other = dict(summary, geometry_sha256="3" * 64)
    with pytest.raises(PatapError, match="is not the layout signed off"):
        D.layout_picture(other, sizing)


@pytest.mark.tools
def test_the_command_writes_every_block_as_committed(tmp_path, design_signoff):
    """`patap datasheet` on every drawn block into another folder: the pages, plots and pictures committed."""
    for block in DRAWN:
        design_signoff(block)
    from conftest import run_patap
    run = run_patap(["datasheet", "--out", str(tmp_path)], ROOT)
    assert run.returncode == 0, run.stderr
    for block in DRAWN:
        names = {p.name for p in PAGES.glob(f"{block}*")}
        assert {p.name for p in tmp_path.glob(f"{block}*")} == names
        for name in names:
            assert (tmp_path / name).read_bytes() == (PAGES / name).read_bytes(), name
