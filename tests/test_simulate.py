"""The DAC benches (one set for every rival) in ngspice, on the cs DAC: figures at tt over temperature, the
cross-check benches, the output compliance sweep, connection by pin name, Monte Carlo reproducibility. All
ngspice runs happen once, in parallel (3 processes at a time), in one fixture."""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from patap import blocks, spec
from patap.errors import PatapError
from patap.netlist import render
from patap.simulate import dac as benches, ngspice

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import cs_dac_shuffled  # noqa: E402  (generated-input writer beside its output in tests/cases)

BITS = 5
WORKERS = 3


CS = blocks.get("cs")


@pytest.fixture(scope="module")
def sizing():
    return CS.size(BITS, 40e-6)


@pytest.fixture(scope="module")
def sims(sizing, tmp_path_factory):
    """Every ngspice run of this module: tt figures with both cross-check benches, the shuffled-pin copy,
    and three short Monte Carlo runs (seed 11 twice, seed 12 once)."""
    root = tmp_path_factory.mktemp("sim")
    cell = sizing["cell"]
    schematic = root / f"{cell}.spice"
    schematic.write_text(CS.schematic(sizing))
    shuffled = cs_dac_shuffled.write(BITS)
    mc = spec.monte_carlo()
    n = mc["count_short"]
    jobs = {
        "tt": lambda: benches.figures(CS, sizing, schematic, cell, corners=["tt"], out_dir=root / "tt", workers=1),
        "shuffled": lambda: benches.figures(CS, sizing, shuffled, cell, corners=["tt"], out_dir=root / "shuffled",
                                            rc_tag="shuffled", checks=False, workers=1),
        "mc_a": lambda: benches.mc_figures(CS, sizing, schematic, cell, count=n, seed=mc["seed"],
                                           out_dir=root / "mc_a"),
        "mc_b": lambda: benches.mc_figures(CS, sizing, schematic, cell, count=n, seed=mc["seed"],
                                           out_dir=root / "mc_b"),
        "mc_c": lambda: benches.mc_figures(CS, sizing, schematic, cell, count=n, seed=mc["seed"] + 1,
                                           out_dir=root / "mc_c"),
    }
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {k: pool.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futures.items()} | {"root": root, "schematic": schematic,
                                                               "shuffled_path": shuffled}


# ---- ngspice -------------------------------------------------------------------------------------------------
def test_sweep_bench_figures_at_tt(sims, sizing):
    tt = sims["tt"]["tt"]
    assert sorted(tt, key=float) == [benches.temp_key(t) for t in spec.temperatures()]
    for t, f in tt.items():
        fs = f["full_scale_current"]
        # a factor of 2 or a sign error in the bench would land far outside +/-20 % of the design current
        assert 0.8 * sizing["full_scale_current"] < fs < 1.2 * sizing["full_scale_current"], t
        # supply = vdd + reference + both outputs; the cs DAC takes nothing from vdd and at full scale ioutn
        # carries only leakage
        assert f["supply_current"] == pytest.approx(fs + sizing["reference_current"], rel=0.01), t
        assert abs(f["vdd_current"]) < 1e-9, t
        assert f["supply_current"] > fs
        assert f["zero_code_current"] < 1e-3 * fs
        assert f["monotonic"] and len(f["inl"]) == 2 ** BITS and len(f["dnl"]) == 2 ** BITS - 1
        assert f["lsb"] == pytest.approx((fs - f["zero_code_current"]) / (2 ** BITS - 1))
        assert np.all(np.diff(f["iout"]) > 0)


def test_compliance_sweep(sims, sizing):
    """The compliance sweeps end where the sweep bench holds the output, and a unit array loses its current at
    0 V: the compliance point (found: the 5-bit units are current sources) lies between, and the current at the
    bench voltage is the full scale."""
    vout = spec.corner("tt").vdd * spec.bench()["output_voltage_fraction_of_vdd"]
    for t, f in sims["tt"]["tt"].items():
        c = f["compliance_check"]
        assert c["iout_at_bench_voltage"] == pytest.approx(f["full_scale_current"], rel=1e-6), t
        assert c["iout_at_zero_volt"] < 0.5 * f["full_scale_current"], t
        assert c["found"] and 0.0 < f["output_compliance_v"] < vout - spec.bench()["compliance_window_v"], t
        # the hand equation: the composite unit's saturation voltage plus its switch's drop
        assert f["output_compliance_v"] == pytest.approx(sizing["predicted"]["output_compliance_v"], abs=0.06), t
    lines = (sims["root"] / "tt" / "schematic_tt_sweep" / render.COMPLIANCE).read_text().splitlines()
    assert len(lines) == 2 * len(spec.temperatures())       # a header and one line per temperature


def test_op_bench_agrees_with_sweep_full_scale(sims):
    for t, f in sims["tt"]["tt"].items():
        c = f["check"]
        fs = f["full_scale_current"]
        assert c["full_scale_current_op_meter"] == pytest.approx(fs, rel=0.005), t
        assert c["full_scale_current_op_kcl"] == pytest.approx(fs, rel=0.005), t
        assert c["supply_current_op"] == pytest.approx(f["supply_current"], rel=0.005), t
        assert c["full_scale_agrees"]


def test_numpy_model_fed_unit_currents_matches_ngspice(sims, sizing):
    for t, f in sims["tt"]["tt"].items():
        c = f["check"]
        for model in ("model_from_bits", "model_from_units"):
            assert c[model]["inl_max_diff_lsb"] < 0.1, (t, model)
            assert c[model]["dnl_max_diff_lsb"] < 0.1, (t, model)
        # bit i carries 2^i units: a halved or doubled unit would show here
        i = np.array(f["iout"])
        bit_currents = np.array([i[1 << b] - i[0] for b in range(BITS)])
        assert bit_currents / f["lsb"] == pytest.approx(2.0 ** np.arange(BITS), rel=0.02), t
        units = c["probes"]
        assert len(units) == 2 ** BITS - 1 and all(k.startswith("iu_") for k in units)
        assert sum(units.values()) == pytest.approx(f["full_scale_current"], rel=0.01)


def test_bench_connects_by_pin_name(sims, sizing):
    # the shuffled copy has another pin order, upper-case names and a VSUBS pin: same circuit, same numbers
    a, b = sims["tt"]["tt"], sims["shuffled"]["tt"]
    for t in a:
        for key in ("full_scale_current", "supply_current", "v_iref", "inl_abs_max", "dnl_abs_max"):
            assert b[t][key] == pytest.approx(a[t][key], rel=1e-6, abs=1e-9), (t, key)
        assert np.array(b[t]["iout"]) == pytest.approx(np.array(a[t]["iout"]), rel=1e-6, abs=1e-15)
    deck = (sims["root"] / "shuffled" / "shuffled_tt_sweep" / "bench.cir").read_text()
    xdac = [line for line in deck.splitlines() if line.startswith("Xdac ")]
    pins = render.subckt_pins(sims["shuffled_path"], "cs_dac_b5")
    node = {"vdd": "vdd_dac", "vsubs": "vss"}
    assert xdac == ["Xdac " + " ".join(node.get(p.lower(), p.lower()) for p in pins) + " cs_dac_b5"]
    assert pins != CS.pins(sizing) and "VSUBS" in pins


def test_monte_carlo_same_seed_same_numbers(sims):
    a, b = sims["mc_a"], sims["mc_b"]
    assert a["count"] == spec.monte_carlo()["count_short"] and a["seed"] == spec.monte_carlo()["seed"]
    assert a["full_scale_current"] == b["full_scale_current"]
    assert [s["dnl"] for s in a["samples"]] == [s["dnl"] for s in b["samples"]]


def test_monte_carlo_samples_differ_and_seeds_differ(sims):
    a, c = sims["mc_a"], sims["mc_c"]
    fs = np.array(a["full_scale_current"])
    assert len(set(fs.tolist())) == len(fs), "mismatch was not redrawn between samples"
    assert np.std(fs) > 1e-3 * np.mean(fs)
    assert not np.allclose(fs, c["full_scale_current"])


def test_monte_carlo_figures(sims, sizing):
    a = sims["mc_a"]
    assert len(a["samples"]) == a["count"]
    assert a["dnl_abs_max"] == max(s["dnl_abs_max"] for s in a["samples"])
    assert a["inl_abs_max"] == max(s["inl_abs_max"] for s in a["samples"])
    assert a["major_carry"] == "15->16" and a["sigma_dnl_major_carry_lsb"] > 0
    assert a["predicted_sigma_dnl_lsb"] == sizing["predicted"]["sigma_dnl_lsb"]
    assert a["temp"] == "27" and a["corner"] == "tt"
    # the numpy model fed each sample's unit currents predicts that sample's ngspice INL/DNL
    assert a["check"]["model_from_units_inl_max_diff_lsb"] < 0.1
    assert a["check"]["model_from_units_dnl_max_diff_lsb"] < 0.1
    assert a["inl_abs_max"] > 0.01   # mismatch is really there, so the comparison above means something


def test_monte_carlo_unit_spread_against_the_characterised_unit(sims, sizing):
    """The 31 units of each sample, each against that sample's mean (the reference's draw cancels), pooled over
    the samples (248 values, about 5 % standard error): the unit mismatch the sizing took from patap.characterise
    at tt/27 C, within 20 %. A unit drawn at another geometry, or mismatch not redrawn per unit, fails."""
    from patap import characterise
    units = np.array([[v for k, v in sorted(p.items())] for p in sims["mc_a"]["probes"]])
    rel = units / units.mean(axis=1, keepdims=True) - 1.0
    n = units.shape[1]
    pooled = math.sqrt(np.sum(rel ** 2) / (units.shape[0] * (n - 1)))
    d = sizing["devices"]
    predicted = characterise.cs_unit_sigma_rel(d["cs"]["w"], d["cs"]["l"] + d["cas"]["l"], "tt/27")
    assert pooled == pytest.approx(predicted, rel=0.2)


def test_run_without_results_fails_with_log_tail(tmp_path):
    deck = "* runs, writes nothing\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho patap-marker\n.endc\n.end\n"
    run = ngspice.Run("quiet", tmp_path / "quiet", deck, ("results.txt",))
    with pytest.raises(PatapError, match="(?s)wrote no results.txt.*patap-marker"):
        ngspice.run_many([run])


def test_failed_ngspice_exit_is_reported(tmp_path):
    run = ngspice.Run("empty", tmp_path / "empty", "* no circuit\n.end\n", ("results.txt",))
    with pytest.raises(PatapError, match="(?s)exited 1.*empty netlist"):
        ngspice.run_many([run])


# ---- decks and connection, no ngspice --------------------------------------------------------------------------
def test_two_runs_in_one_folder_are_refused(tmp_path):
    runs = [ngspice.Run(n, tmp_path / "same", "*\n", ("r",)) for n in ("a", "b")]
    with pytest.raises(PatapError, match="own folder"):
        ngspice.run_many(runs)


def test_read_wrdata_by_name(tmp_path):
    p = tmp_path / "r.txt"
    p.write_text(" vdd a b\n 1.8 1.0 2.0\n vdd b a\n 1.8 3.0 4.0\n")
    assert ngspice.read_wrdata(p) == [{"vdd": 1.8, "a": 1.0, "b": 2.0}, {"vdd": 1.8, "a": 4.0, "b": 3.0}]
    p.write_text(" vdd a b\n 1.8 1.0\n")
    with pytest.raises(PatapError, match="damaged"):
        ngspice.read_wrdata(p)


def test_subckt_pins_read_over_continuation_lines(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text("* x\n.SUBCKT other a b\n.ends\n.subckt DAC vss iref\n+ iout ioutn\n* c\n+ d0 db0 w=1 l=2\nX1 a\n")
    assert render.subckt_pins(p, "dac") == ["vss", "iref", "iout", "ioutn", "d0", "db0"]
    with pytest.raises(PatapError, match="no `.subckt nope`"):
        render.subckt_pins(p, "nope")


def test_bench_nodes_by_name_and_clear_failures():
    wanted = blocks.dac_pins(1, steers=True)
    pins = ["IOUTN", "vsubs", "d0", "vss", "VDD", "db0", "iref", "iout"]
    assert render.bench_nodes(pins, wanted) == ["ioutn", "vss", "d0", "vss", "vdd_dac", "db0", "iref", "iout"]
    with pytest.raises(PatapError, match="does not know: gnd2"):
        render.bench_nodes(pins + ["gnd2"], wanted)
    with pytest.raises(PatapError, match="lacks pin.*db0"):
        render.bench_nodes([p for p in pins if p != "db0"], wanted)
    with pytest.raises(PatapError, match="repeats"):
        render.bench_nodes(pins + ["d0"], wanted)
    # a DAC that does not steer has no ioutn: the same pins without it, and ioutn is then unknown
    plain = blocks.dac_pins(1, steers=False)
    assert "ioutn" not in plain and render.bench_nodes([p for p in pins if p != "IOUTN"], plain)
    with pytest.raises(PatapError, match="does not know: IOUTN"):
        render.bench_nodes(pins, plain)


def test_netlist_decks_for_one_corner(sizing, tmp_path):
    files = benches.netlist_decks(CS, sizing, "ss", tmp_path)
    for name in ("sweep", "op", "mc"):
        deck = files[name].read_text()
        libs = [line for line in deck.splitlines() if line.lower().startswith(".lib")]
        assert len(libs) == 1 and libs[0].endswith(" ss_mm" if name == "mc" else " ss"), (name, libs)
        assert "Vdd vdd 0 1.62" in deck
        assert f".include {files['dac'].resolve()}" in deck
        script = files[f"{name}_script"].read_text()
        assert script.index("\nset ngbehavior=hsa") < script.index("\nsetseed ") < script.index("\nsource ")
    sweep = files["sweep"].read_text()
    # every code, then one more op at full scale for the unit currents, all inside the temperature loop
    assert sweep.count("\nop\n") == 2 ** BITS + 1 and "foreach t -40 27 125" in sweep
    assert "iu_b0u0" in sweep and "meas dc v_at_ratio when ratio=0.99" in sweep
    # the Monte Carlo deck sets the temperature again after every redraw (mc_source resets it to 27 C)
    mc_deck = files["mc"].read_text()
    assert mc_deck.index("set temp = 27") > mc_deck.index("while const.sample_index")
    assert files["spiceinit"].read_text().count("ngbehavior=hsa") == 1


def test_unknown_corner_and_missing_kit_say_nokit(sizing, tmp_path, monkeypatch):
    with pytest.raises(PatapError, match="nokit"):
        benches.netlist_decks(CS, sizing, "nokit", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PatapError, match="nokit"):
        benches.netlist_decks(CS, sizing, "tt", tmp_path)
