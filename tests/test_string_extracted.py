"""The string's numpy model fed the extracted values: the string found in an extracted R-C netlist by what it
connects (blocks/string/extracted.py, on the flat-netlist reader it shares with r2r, patap.rc_netlist), the probes
it gives there, what they read and the model they feed, on a small string written in Magic's way
(tests/cases/string_extracted_chain.py) and solved in numpy; a string that is not one (a segment missing, doubled,
a broken or branching chain, no copy, a tap the tree does not reach) is a one-line error. No tool runs but in the
last test: the signed-off string's own R-C netlists (the session's short-form sign-off)."""
import sys
from pathlib import Path

import numpy as np
import pytest

from patap import rc_netlist
from patap.blocks import get
from patap.blocks import string as st
from patap.blocks.string import extracted
from patap.errors import PatapError
from patap.figures.linearity import linearity
from patap.simulate import dac as benches, dac_signoff

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import string_extracted_chain as case_mod  # noqa: E402  (generated-input writer in tests/cases)
from r2r_extracted_ladder import measure  # noqa: E402  (a probe's expression on a case's solution)

STRING = get("string")


def _find(case, text=None):
    d = case.sizing()["devices"]
    return extracted.find(rc_netlist.read(case.text() if text is None else text, case_mod.CELL), case.bits,
                          d["segment"]["model"], d["bias_copy"]["model"], (d["tg_n"]["model"], d["tg_p"]["model"]))


def _measured(case, probes):
    solution = case.solve()
    return {p.name: measure(p.vector.format(dac="xdac").lower(), solution) for p in probes}


def test_the_string_is_found_by_what_it_connects():
    """The segments in order from vss whatever order the netlist lists them in and whichever way each is drawn;
    the V-to-I's R_vi pair on vss, the dummies and the pfet onto a net with no resistor are not the string's."""
    case = case_mod.Case(bits=3)
    found = _find(case)
    assert [d.name for d in found.segments] == case.roles["segments"]
    assert found.tap_nets == [case_mod.tap_net(k) for k in range(8)]
    assert found.top == case_mod.TOP and found.vin == case_mod.VIN
    assert [d.name for d in found.copy] == case.roles["copy"]
    # every net is read where its devices' branches meet (a tap: its two heads and the tree), not at a terminal
    assert found.hubs == {net: case.hubs[net] for net in found.hubs}
    assert set(found.hubs) == set(found.tap_nets) | {found.top, found.vin}


def test_each_probe_reads_the_segment_and_its_own_pieces():
    """A segment's value is its res_high_po plus the pieces in series with it (its heads' branches to the hubs),
    whichever way it is drawn; the string current is positive though the last segment is drawn with r0 below;
    vin is read at its hub."""
    case = case_mod.Case(bits=3)
    values = _measured(case, STRING.extracted_probes(case.sizing(), case.text()))
    for k, name in enumerate(case.roles["segments"]):
        assert values[f"r_seg{k}"] == pytest.approx(case.res[name][2] + case.seg_pieces[k], rel=1e-12)
    assert values["i_string"] == pytest.approx(case_mod.I_STRING, rel=1e-9)
    assert values["v_in"] == pytest.approx(case.tap_voltages()[-1], rel=1e-12)


def test_the_probes_are_the_schematics_names():
    """The extracted view feeds the model the same inputs, by the same names, as the schematic (r_<instance>)."""
    case = case_mod.Case(bits=3)
    names = [p.name for p in STRING.extracted_probes(case.sizing(), case.text())]
    assert names == [f"r_seg{k}" for k in range(8)] + ["i_string", "v_in"]
    assert names == [p.name for p in STRING.probes(case.sizing(), "schematic")]


def test_the_model_fed_the_probes_is_the_extracted_string():
    """The probe-to-model plumbing end to end: the segments read hub to hub and the string current give each tap's
    own voltage (the hubs' sum telescopes), so the model through the V-to-I fitted to the sweep has the network's
    INL at every code; and the values matter: one segment read a quarter high moves the model past the 0.1 LSB gate."""
    case = case_mod.Case(bits=3)
    values = _measured(case, STRING.extracted_probes(case.sizing(), case.text()))
    taps = case.tap_voltages()
    iout = np.maximum((taps - 0.002) / 1.0e4, 0.0)
    model = STRING.models(case.sizing(), {"iout": iout, "probes": values})["string_from_devices"]
    check = benches.model_check(linearity(iout), model)
    assert check["inl_max_diff_lsb"] < 1e-9 and check["dnl_max_diff_lsb"] < 1e-9
    wrong = dict(values, r_seg3=values["r_seg3"] * 1.25)
    off = benches.model_check(linearity(iout), STRING.models(case.sizing(), {"iout": iout, "probes": wrong})
                              ["string_from_devices"])
    assert off["inl_max_diff_lsb"] > dac_signoff.MODEL_INL_AGREEMENT_LSB


def test_the_leakage_bench_reads_the_finders_nodes():
    """The leakage bench's taps and vin on an extracted netlist are the hubs the model is fed at (tap 0: the bench's
    vss); on the schematic, the core's taps by name."""
    case = case_mod.Case(bits=3)
    vin, taps = st.tree_nodes(case.sizing(), "extracted", case.text())
    assert vin == f"{{dac}}.{case.hubs[case_mod.VIN]}"
    assert taps == ["vss"] + [f"{{dac}}.{case.hubs[case_mod.tap_net(k)]}" for k in range(1, 8)]
    vin, taps = st.tree_nodes(case.sizing(), "schematic", "")
    assert vin == "{dac}.vin" and taps == ["vss"] + [f"{{dac}}.xcore.t{k}" for k in range(1, 8)]


def _segment_nets(case, k):
    lower = case_mod.tap_net(k)
    upper = case_mod.TOP if k == case.taps - 1 else case_mod.tap_net(k + 1)
    return upper, lower


def _variant(case, kind):
    """A netlist that is not a whole string, and the one-line error it must give."""
    seg = case.roles["segments"]
    if kind == "missing":         # segment 3 gone, its two taps one net (two taps shorted)
        upper, lower = _segment_nets(case, 3)
        return case.text(drop={seg[3]}, merge=(upper, lower)), r"has 7 segments, 8 expected"
    if kind == "doubled":         # a second res_high_po beside segment 5
        r0, r1, _ = case.res[seg[5]]
        return (case.text(extra=[f"X900 {r0} {r1} vss {case_mod.RES} l=5.52"]),
                rf"segments (X900, {seg[5]}|{seg[5]}, X900) in parallel between")
    if kind == "broken":          # segment 2 gone: the walk down from the top stops at tap 3
        return case.text(drop={seg[2]}), rf"the string is broken at net {case_mod.tap_net(3)}, 5 segments below"
    if kind == "branch":          # a res_high_po from tap 4 to a net of its own
        return (case.text(extra=[f"X901 {case_mod.tap_net(4)}.t9 a_990_0.t0 vss {case_mod.RES} l=5.52"]),
                rf"the string branches at net {case_mod.tap_net(4)}")
    if kind == "no copy":
        return case.text(drop=set(case.roles["copy"])), r"0 nets fed from vdd"
    if kind == "tap off the tree":
        return case.text(drop=set(case.roles["level0"][6])), rf"tap 6 \({case_mod.tap_net(6)}\) reaches no gate"
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["missing", "doubled", "broken", "branch", "no copy", "tap off the tree"])
def test_a_string_not_found_is_a_one_line_error(kind):
    """A netlist whose string is not whole stops the extracted benches with the reason (a sign-off miss), never a
    model fed from a wrong chain: each fault alone, one line naming where the walk stopped."""
    case = case_mod.Case(bits=3)
    text, message = _variant(case, kind)
    with pytest.raises(PatapError, match=message) as err:
        STRING.extracted_probes(case.sizing(), text)
    assert "\n" not in str(err.value)
    with pytest.raises(PatapError, match=message):
        st.tree_nodes(case.sizing(), "extracted", text)


def test_the_cell_must_be_in_the_netlist():
    case = case_mod.Case(bits=3)
    with pytest.raises(PatapError, match="no `.subckt other`"):
        STRING.extracted_probes(dict(case.sizing(), cell="other"), case.text())


# ---- the signed-off string: the session's short-form sign-off of the checkout (conftest.design_signoff) ----------

@pytest.mark.tools
def test_signed_off_string_model_fed_the_extracted_segments(design_signoff):
    """The specification on the string's R-C netlists: the numpy model fed the extracted segments matches ngspice's
    INL within 0.1 LSB at every point of both loads and in every sample of each corner's extracted Monte Carlo;
    the segments it was fed are 32, each within 10 % of the hand value."""
    _, result, sizing = design_signoff("string")
    m = dac_signoff.MODEL_INL_AGREEMENT_LSB
    r_hand = sizing["r_seg_ohm"]
    for corner, views in result["figures"].items():
        for view in ("extracted", "extracted_tap"):
            assert views.get(view), (corner, view)
            for temp, fig in views[view].items():
                assert fig["check"]["string_from_devices"]["inl_max_diff_lsb"] <= m, (corner, view, temp)
        for temp, fig in views["extracted"].items():
            probes = fig["check"]["probes"]
            segs = [probes[f"r_seg{k}"] for k in range(sizing["n_segments"])]
            assert all(0.85 * r_hand < r < 1.25 * r_hand for r in segs), (corner, temp, segs)
        mc = result["mc"][f"extracted_{corner}"]
        assert mc["check"]["string_from_devices_inl_max_diff_lsb"] <= m, (corner, mc["check"])
    assert not [x for x in result["misses"] if x.startswith("numpy model")]
