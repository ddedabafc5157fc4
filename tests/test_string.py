"""string: the transmission-gate and settling/leakage hand equations, the string model and the hand sizing, each
against ngspice.

One module fixture runs every ngspice process (at most 3 at once): the string and tree alone, an ideal current into
the top, at tt/27 C, ss/1.62 V/125 C (slowest gates) and ff/1.98 V/125 C (most leakage), with a segment and a gate
alone beside them; and the whole DAC's schematic on the common benches at tt (-40, 27, 125 C). The string bench's
segments are set to deliberately unequal lengths (5 %, fixed seed) by an edit of its netlist text, so that the
string's INL is large enough to predict.
"""
import numpy as np
import pytest

from patap import kit
from patap.blocks import string as st
from patap.blocks.string import model, sizing
from patap.errors import PatapError
from patap.figures import linearity as lin
from patap.simulate.ngspice import Run, read_wrdata
from patap.sizing import resistor

from conftest import whole_dac_beside
from faults.netlist import with_lengths

from test_r2r import STANDIN_VTOI

BITS = 5
LENGTH_SPREAD = 0.05
LENGTH_SEED = 5
POINTS = [("tt", "tt", 1.8, [27.0]), ("ss", "ss", 1.62, [125.0]), ("ff", "ff", 1.98, [125.0])]
WORKERS = 3


@pytest.fixture(scope="module")
def sized():
    return sizing.size(BITS, 40e-6, STANDIN_VTOI)


@pytest.fixture(scope="module")
def lengths(sized):
    rng = np.random.default_rng(LENGTH_SEED)
    seg = sized["devices"]["segment"]["l"]
    return {name: round(seg * (1 + LENGTH_SPREAD * rng.standard_normal()), 2) for name, _, _ in st.segments(sized)}


@pytest.fixture(scope="module")
def spice(sized, lengths, tmp_path_factory):
    root = tmp_path_factory.mktemp("string")
    lib = str(kit.model_lib())
    runs = [Run(f"string_{name}", root / f"string_{name}",
                with_lengths(st.string_bench(sized, name, section, vdd, temps, lib), lengths),
                ("string.txt", "devices.txt"))
            for name, section, vdd, temps in POINTS]
    dac, done = whole_dac_beside("string", runs, root, WORKERS)
    out = {}
    for name, section, _, temps in POINTS:
        rows = read_wrdata(done[f"string_{name}"].files["string.txt"])
        devices = read_wrdata(done[f"string_{name}"].files["devices.txt"])
        for t in temps:
            out[(section, t)] = {"vin": np.array([r["vin"] for r in rows if r["temp_c"] == t]),
                                 "v_tap": np.array([r["v_tap"] for r in rows if r["temp_c"] == t]),
                                 "devices": next(r for r in devices if r["temp_c"] == t)}
    return {"string": out, "dac": dac}


def hand_params(sized, lengths, process, temp):
    return {"r_seg": np.array([resistor.r_ohm(lengths[name], temp, process) for name, _, _ in st.segments(sized)]),
            "i_string": sized["i_string"], "r_vi": 1.0}


# ---- hand equations --------------------------------------------------------------------------------------------
def test_settling_and_leakage_equations():
    # the top tap settles through 31 segments below it; the gates add little
    tau = sizing.settling_tau_s(7e3, 5e3, BITS, 50e-15)
    assert tau == pytest.approx(31 * 7e3 * (5 * sizing.TG_NODE_CAP_F + 50e-15) + 5e3 * 5 * 50e-15
                                + 5e3 * sizing.TG_NODE_CAP_F * (1 + 2 + 3 + 4 + 5), rel=1e-9)
    assert sizing.string_thevenin_ohm(7e3, 31) == 31 * 7e3
    assert sizing.leak_error_v(5e3, BITS, 0.42) == pytest.approx(5 * 42e-12 * 0.42 * 5 * 5e3)


@pytest.mark.tools
@pytest.mark.parametrize("point", [("tt", 27.0), ("ss", 125.0), ("ff", 125.0)])
def test_gate_and_segment_against_ngspice(spice, sized, point):
    """The gate at the full-scale input voltage: its nfet's on-resistance (the pfet is off there)."""
    d = spice["string"][point]["devices"]
    v_fs = sized["vtoi"]["v_fs"]
    assert d["ron_tg"] == pytest.approx(sizing.tg_ron_ohm(sizing.TG_W_UM, v_fs, *point), rel=0.08)
    assert d["r_seg"] == pytest.approx(resistor.r_ohm(sized["devices"]["segment"]["l"], point[1], point[0]),
                                       rel=0.005)


@pytest.mark.tools
def test_leakage_at_125c_stays_inside_the_hand_bound(spice, sized):
    """ff/125 C, the leakiest point: vin differs from the selected tap by less than the hand bound, which is
    itself far below an LSB."""
    s = spice["string"][("ff", 125.0)]
    assert np.max(np.abs(s["vin"] - s["v_tap"])) <= sized["design"]["leak_error_v_125c"]
    assert sized["design"]["leak_error_lsb_125c"] < 0.01


# ---- the string model ------------------------------------------------------------------------------------------
def test_model_is_the_cumulative_string():
    p = {"r_seg": np.full(32, 7e3), "i_string": 2e-6, "r_vi": 11e3}
    assert np.allclose(model.tap_voltages(p), 2e-6 * 7e3 * np.arange(32))
    assert np.allclose(model.currents(dict(p, v_os=1e-3)) - model.currents(p), 1e-3 / 11e3)
    with pytest.raises(PatapError, match="2\\^N"):
        model.tap_voltages({"r_seg": np.ones(31), "i_string": 1e-6})


@pytest.mark.tools
@pytest.mark.parametrize("point", [("tt", 27.0), ("ss", 125.0), ("ff", 125.0)])
def test_string_model_against_ngspice(spice, sized, lengths, point):
    sim = spice["string"][point]["vin"]
    hand = model.vin(hand_params(sized, lengths, *point))
    assert np.max(np.abs(lin.inl(sim))) > 0.1                       # the perturbed string has INL to predict
    assert np.max(np.abs(lin.inl(hand) - lin.inl(sim))) <= 0.1     # the specification's figure
    assert np.max(np.abs(lin.inl(hand) - lin.inl(sim))) <= 0.005
    assert sim[-1] == pytest.approx(hand[-1], rel=0.005)


# ---- the sizing ----------------------------------------------------------------------------------------------
def test_sizing_meets_its_own_budgets(sized):
    p = sized["predicted"]
    d = sized["design"]
    assert sized["n_tgs"] == 62
    assert sized["i_string"] * 31 * sized["r_seg_ohm"] / STANDIN_VTOI["r_vi_ohm"] == pytest.approx(40e-6, rel=1e-3)
    assert p["full_scale"]["nominal"] == pytest.approx(40e-6, rel=0.005)
    assert d["settling_to_half_lsb_s"] <= sizing.SETTLE_MAX_S
    # a string's DNL is one segment's mismatch; its INL sigma peaks at mid-scale
    assert p["sigma_dnl_lsb"]["15->16"] == pytest.approx(p["sigma_segment"], rel=0.05)
    assert p["sigma_inl_lsb"]["max"] == pytest.approx(p["sigma_segment"] * np.sqrt(16 * 16 / 32), rel=0.1)
    split = p["supply_split"]
    assert p["supply_current"] == pytest.approx(sum(split.values()))
    assert p["area_um2"] == pytest.approx(sum(v for k, v in p["area_split"].items() if k != "total"))


def test_schematic_has_the_segments_and_the_tree(sized):
    text = st.core_netlist(sized)
    lines = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert sum("res_high_po_0p35" in ln for ln in lines) == 32 + sized["n_dummy_units"]
    assert sum("nfet_01v8" in ln for ln in lines) == 62 and sum("pfet_01v8" in ln for ln in lines) == 62
    # each code's path: exactly one gate per level conducts, and it leads from the code's tap to vin
    gates = {}
    for ln in lines:
        if ln.startswith("Xtn"):
            name, drain, gate, source = ln.split()[:4]
            gates[name] = (drain, gate, source)
    for code in range(32):
        node, level_nodes = ("vss" if code == 0 else f"t{code}"), []
        for level in range(BITS):
            on = [g for g in gates.values()
                  if g[2] == node and g[1] == (f"d{level}" if (code >> level) & 1 else f"db{level}")]
            assert len(on) == 1, (code, level)
            node = on[0][0]
            level_nodes.append(node)
        assert node == "vin", code


@pytest.mark.parametrize("bits", [1, 7])
def test_unsupported_bits(bits):
    with pytest.raises(PatapError, match="not supported"):
        sizing.size(bits, 40e-6, STANDIN_VTOI)


# ---- the whole DAC on the common benches (patap.simulate.dac) ------------------------------------------------------------------------
@pytest.mark.tools
def test_whole_dac_full_scale_and_supply_against_hand(spice):
    dac = spice["dac"]
    p = dac["sizing"]["predicted"]
    f = dac["figures"]["27"]
    assert f["full_scale_current"] == pytest.approx(p["full_scale"]["nominal"], rel=0.02)
    assert f["supply_current"] == pytest.approx(p["supply_current"], rel=0.03)
    assert f["monotonic"] and f["check"]["full_scale_agrees"]
    assert f["compliance_check"]["found"]
    assert f["output_compliance_v"] == pytest.approx(p["output_compliance_v"], abs=0.05)


@pytest.mark.tools
def test_whole_dac_inl_against_the_model(spice):
    dac = spice["dac"]
    for t, f in dac["figures"].items():
        assert f["check"]["string_from_devices"]["inl_max_diff_lsb"] <= 0.1, t
