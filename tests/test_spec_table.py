"""The spec table against the user's brief: every row, every figure, the corners and the RC pairs."""
import re

import pytest

from patap import kit, spec
from conftest import FIXTURES, ROOT

BRIEF = (FIXTURES / "BRIEF.md").read_text()


def test_fixture_is_the_brief_in_shared():
    shared = ROOT.parent / "shared" / "BRIEF.md"
    if shared.exists():  # CI lays shared/ beside the clone; the fixture must be a true copy of it
        assert shared.read_text() == BRIEF


def _bullets(heading: str) -> list[str]:
    block = BRIEF.split(heading, 1)[1].split("\n", 1)[1].split("\n\n", 1)[0]
    return [line[2:].rstrip(";.") for line in block.splitlines() if line.startswith("- ")]


def test_every_brief_row_is_a_row_of_the_table():
    binding = _bullets("The binding rows apply")
    stretch = _bullets("The stretch rows are:")
    assert len(binding) == 6 and len(stretch) == 4
    rows = {r["brief"]: r for r in spec.rows()}
    for text in stretch:
        assert rows[text]["kind"] == "stretch"
    # "5 bits, monotonic" is two rows; every other bullet is one row, quoted verbatim
    assert rows["5 bits"]["kind"] == rows["monotonic"]["kind"] == "binding"
    for text in binding[1:]:
        assert rows[text]["kind"] == "binding", text
    assert len(spec.rows("binding")) == 7 and len(spec.rows("stretch")) == 4


def _number(text: str) -> float:
    return float(re.search(r"[-+]?\d+(?:\.\d+)?", text).group())


# (row, side, the figure as the brief writes it, the unit it writes it in)
@pytest.mark.parametrize("row_id, side, figure, scale", [
    ("resolution_bits", "min", 5, 1), ("dnl_abs_max", "max", 0.5, 1), ("inl_abs_max", "max", 1.0, 1),
    ("full_scale_current", "min", 40 * 0.9, 1e-6), ("full_scale_current", "max", 40 * 1.1, 1e-6),
    ("supply_current", "max", 60, 1e-6), ("area_um2", "max", 3000.0, 1), ("envelope_fwhm_ns", "max", 1.2, 1),
    ("gaussian_correlation", "min", 0.9, 1), ("average_psd_dbm_per_mhz", "max", -41.3, 1),
    ("diff_vpp", "min", 0.4, 1),
])
def test_brief_figures(row_id, side, figure, scale):
    row = spec.row(row_id)
    assert row[f"brief_{side}"] == pytest.approx(figure * scale, rel=1e-9)
    brief_text = row["brief"]
    assert brief_text in BRIEF
    if row_id == "full_scale_current":  # 40 uA within +/-10%
        nominal, tol = map(float, re.search(r"(\d+) uA within \+/-(\d+)%", brief_text).groups())
        assert figure == pytest.approx(nominal * (1 - tol / 100) if side == "min" else nominal * (1 + tol / 100))
    else:  # the figure typed above is the one in the brief's own words
        assert _number(brief_text) == pytest.approx(figure)


def test_limits_equal_brief_unless_revised_once_within_2x():
    for row in spec.rows():
        for side in ("min", "max"):
            if side not in row:
                continue
            brief, limit = row[f"brief_{side}"], row[side]
            if limit != brief:
                assert row.get("revised_because"), f"{row['id']}: limit differs from the brief without a reason"
                assert 0.5 <= limit / brief <= 2.0, f"{row['id']}: revised by more than 2x"


def test_corners_supplies_temperatures():
    by_name = {c.name: c for c in spec.corners()}
    assert {n: (c.process, c.vdd) for n, c in by_name.items()} == {
        "tt": ("tt", 1.8), "ss": ("ss", 1.62), "ff": ("ff", 1.98)}
    assert "ss/1.62 V and ff/1.98 V, from -40 to 125 C" in BRIEF
    assert spec.temperatures() == [-40, 27, 125]


def test_corner_rc_pairs():
    """Slow process with high R and C, fast with low R and C, typical with the nominal style; all in the kit."""
    pairs = {c.name: c.rc_style for c in spec.corners()}
    assert pairs == {"tt": "ngspice()", "ss": "ngspice(hrhc)", "ff": "ngspice(lrlc)"}
    tech = (kit.pdk_root() / "libs.tech" / "magic" / "sky130A.tech").read_text()
    variants = re.search(r"style ngspice variants (.*)", tech).group(1)
    for style in pairs.values():
        assert style[len("ngspice"):] in variants


def test_monte_carlo_count_and_seed():
    mc = spec.monte_carlo()
    assert mc["count"] == 40 and "40 Monte Carlo samples" in BRIEF
    assert mc["seed"] == 11 and "--mc 40 --seed 11" in BRIEF
    assert mc["count_short"] <= mc["count"] and mc["corner"] == "tt"


def test_unknown_corner_says_nokit():
    with pytest.raises(Exception, match="nokit"):
        spec.corner("sf")


def test_missing_kit_says_nokit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(Exception, match="nokit"):
        kit.model_lib()
