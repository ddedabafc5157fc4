"""The spec table against the user's own words (tests/fixtures/BRIEF.md): every row, every figure, the corners and
the RC pairs."""
import re

import pytest

from patap import blocks, kit, spec
from patap.errors import PatapError
from conftest import FIXTURES, ROOT

BRIEF = (FIXTURES / "BRIEF.md").read_text()


def test_fixture_is_the_brief_in_shared():
    """The fixture is a true copy of the brief CI lays beside the checkout (../shared/BRIEF.md). Without that
    brief nothing holds the fixture, and so the spec table, to the user's text: a missing brief fails."""
    shared = ROOT.parent / "shared" / "BRIEF.md"
    assert shared.is_file(), f"no brief at {shared}: CI lays shared/ beside the checkout"
    assert shared.read_text() == BRIEF


def _bullets(heading: str) -> list[str]:
    block = BRIEF.split(heading, 1)[1].split("\n", 1)[1].split("\n\n", 1)[0]
    return [line[2:].rstrip(";.") for line in block.splitlines() if line.startswith("- ")]


def test_every_row_the_user_wrote_is_a_row_of_the_table():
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
    # the specification's rows are about each rival DAC
    for row in spec.rows("binding") + spec.rows("stretch"):
        assert tuple(row.get("applies_to", spec.APPLIES_TO_DEFAULT)) == blocks.DACS


def _number(text: str) -> float:
    return float(re.search(r"[-+]?\d+(?:\.\d+)?", text).group())


# (row, side, the figure as the user wrote it, the unit it is written in)
@pytest.mark.parametrize("row_id, side, figure, scale", [
    ("resolution_bits", "min", 5, 1), ("dnl_abs_max", "max", 0.5, 1), ("inl_abs_max", "max", 1.0, 1),
    ("full_scale_current", "min", 40 * 0.9, 1e-6), ("full_scale_current", "max", 40 * 1.1, 1e-6),
    ("supply_current", "max", 60, 1e-6), ("area_um2", "max", 3000.0, 1), ("envelope_fwhm_ns", "max", 1.2, 1),
    ("gaussian_correlation", "min", 0.9, 1), ("average_psd_dbm_per_mhz", "max", -41.3, 1),
    ("diff_vpp", "min", 0.4, 1),
])
def test_the_users_figures(row_id, side, figure, scale):
    row = spec.row(row_id)
    assert row[f"brief_{side}"] == pytest.approx(figure * scale, rel=1e-9)
    brief_text = row["brief"]
    assert brief_text in BRIEF
    if row_id == "full_scale_current":  # 40 uA within +/-10%
        nominal, tol = map(float, re.search(r"(\d+) uA within \+/-(\d+)%", brief_text).groups())
        assert figure == pytest.approx(nominal * (1 - tol / 100) if side == "min" else nominal * (1 + tol / 100))
    else:  # the figure typed above is the one in the user's own words
        assert _number(brief_text) == pytest.approx(figure)


def test_limits_equal_the_users_figures_unless_revised_once_within_2x():
    for row in spec.rows("binding") + spec.rows("stretch"):
        for side in ("min", "max"):
            if side not in row:
                continue
            brief, limit = row[f"brief_{side}"], row[side]
            if limit != brief:
                assert row.get("revised_because"), f"{row['id']}: limit differs from the user's figure without a reason"
                assert 0.5 <= limit / brief <= 2.0, f"{row['id']}: revised by more than 2x"
            else:
                assert "revised_because" not in row, f"{row['id']}: a reason for a revision that did not happen"


def test_derived_rows_say_why_and_where():
    derived = spec.rows("derived")
    assert derived
    for row in derived:
        assert len(row.get("derived_because", "")) > 80, row["id"]
        assert row["applies_to"] and set(row["applies_to"]) <= set(blocks.BLOCKS), row["id"]
        assert not any(k.startswith("brief_") for k in row), row["id"]   # no figure of the user's to print beside it
        assert ("min" in row) != ("max" in row), row["id"]


# The table as milestone 1 fixed it (docs/milestone-1.md). After the milestone no limit moves: a change here or
# in spec/spec.toml fails this test.
MILESTONE_1 = {
    "resolution_bits": {"min": 5},
    "monotonic": {"equals": True},
    "dnl_abs_max": {"max": 0.5},
    "inl_abs_max": {"max": 1.0},
    "full_scale_current": {"min": 36e-6, "max": 44e-6},
    "supply_current": {"max": 60e-6},
    "area_um2": {"max": 3000.0},
    "dnl_sigma_major_carry": {"max": 0.125},
    "full_scale_sigma_rel": {"max": 0.025},
    "output_compliance_v": {"max": 0.6},
    "phase_margin_deg": {"min": 60.0},
    "offset_sigma_lsb": {"max": 0.125},
    "vtoi_inl_lsb": {"max": 0.1},
    "envelope_fwhm_ns": {"max": 1.2},
    "gaussian_correlation": {"min": 0.9},
    "average_psd_dbm_per_mhz": {"max": -41.3},
    "diff_vpp": {"min": 0.4},
}


def test_table_is_fixed_at_milestone_1():
    table = {r["id"]: {k: r[k] for k in ("min", "max", "equals") if k in r} for r in spec.rows()}
    assert table == MILESTONE_1
    # milestone 1 confirmed every row the user wrote (docs/milestone-1.md says why) and revised none
    assert [r["id"] for r in spec.rows() if "revised_because" in r] == []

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
    assert 2 <= mc["count_short"] <= mc["count"]
    # a point's own sigma gates at the specification's count; the short form gates the sigma pooled over the points
    assert mc["sigma_per_point_min_count"] == mc["count"]
    # the Monte Carlo runs at every PVT point: no corner or temperature of its own
    assert "corner" not in mc and "temp_c" not in mc


def test_tap_load_is_the_characterised_tap_input():
    """The tap bench's load is the device milestone 1 chose and patap.characterise measured (its node voltage
    is the tap's input voltage the compliance row is derived from)."""
    from patap.characterise import benches as kit_benches
    tap = spec.bench()["tap_input"]
    measured = {f"sky130_fd_pr__{m}": (w, l, n) for m, w, l, n in kit_benches.TAP_DIODES}
    assert tap["model"] == "sky130_fd_pr__pfet_01v8_lvt"
    assert (tap["w"], tap["l"], tap["m"]) == measured[tap["model"]]
    assert "pfet_01v8_lvt, 4 x 5/0.5 um at 40 uA" in spec.row("output_compliance_v")["derived_because"]


def test_unknown_corner_names_the_corner_and_the_tables():
    """A corner is not a kit: the error names the corner asked for and the corners the spec table has."""
    with pytest.raises(PatapError, match=r"^unknown corner 'xx': the spec table has tt, ss, ff$"):
        spec.corner("xx")


def test_missing_kit_says_nokit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(PatapError, match="nokit"):
        kit.model_lib()


def test_kit_name_from_pdk(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    assert kit.name() == "sky130A" and kit.model_lib().is_file()
    monkeypatch.setenv("PDK", "sky130A")
    assert kit.pdk_root().name == "sky130A"
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(PatapError, match="^nokit: .*PDK=nokit"):
        kit.pdk_root()


def test_require_refuses_another_kit_and_with_files_a_missing_folder(monkeypatch):
    """kit.require: the one check every command that reads the kit or its numbers makes first (each command's
    refusal: tests/test_commands.py)."""
    monkeypatch.setenv("PDK", "nokit")
    for files in (False, True):
        with pytest.raises(PatapError, match="^nokit: .*PDK=nokit"):
            kit.require(files=files)
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    assert kit.require() == "sky130A"            # the kit's numbers are patap's own: no folder needed
    with pytest.raises(PatapError, match="no sky130A kit under PDK_ROOT='/nokit'"):
        kit.require(files=True)
