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
from patap.simulate import dac as benches, ngspice, plan

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import cs_dac_shuffled  # noqa: E402  (generated-input writer beside its output in tests/cases)

BITS = 5
WORKERS = 3


CS = blocks.get("cs")


@pytest.fixture(scope="module")
def sizing():
    return CS.size(BITS, 40e-6)


def _mc_deck_set_once(sizing, schematic, out: Path) -> ngspice.Run:
    """A planted bench fault: the Monte Carlo deck with its temperature set once, before the sample loop, instead
    of before every sweep: the first sample runs all its sweeps at -40 C, and every redraw (mc_source) puts the
    temperature back to 27 C for the samples after it."""
    run = benches.mc_run(CS, sizing, schematic, sizing["cell"], 3, 11, out, corner_name="tt", loads=("vdd2",))
    deck = run.deck.replace("set temp = $t\n", "").replace("let sample_index = 0\n",
                                                             "let sample_index = 0\nset temp = -40\n")
    assert deck != run.deck and "set temp" in deck
    return ngspice.Run(run.name, run.run_dir, deck, run.results, seed=run.seed)


@pytest.fixture(scope="module")
def sims(sizing, tmp_path_factory):
    """Every ngspice run of this module: tt figures on both loads with both cross-check benches, the
    shuffled-pin copy, three short Monte Carlo runs at tt (seed 11 twice, seed 12 once), a Monte Carlo deck with a
    planted temperature fault, and an independent operating point at the compliance voltage the sweep found."""
    root = tmp_path_factory.mktemp("sim")
    cell = sizing["cell"]
    schematic = root / f"{cell}.spice"
    schematic.write_text(CS.schematic(sizing))
    shuffled = cs_dac_shuffled.write(BITS)
    mc = spec.monte_carlo()
    n = mc["count_short"]
    one = {"tt": spec.temperatures()}
    jobs = {
        "tt": lambda: benches.figures(CS, sizing, schematic, cell, one, out_dir=root / "tt", workers=1),
        "shuffled": lambda: benches.figures(CS, sizing, shuffled, cell, one, out_dir=root / "shuffled",
                                            rc_tag="shuffled", checks=False, workers=1),
        "mc_a": lambda: benches.mc_figures(CS, sizing, schematic, cell, count=n, seed=mc["seed"],
                                           out_dir=root / "mc_a", points=one),
        "mc_b": lambda: benches.mc_figures(CS, sizing, schematic, cell, count=n, seed=mc["seed"],
                                           out_dir=root / "mc_b", points=one),
        "mc_c": lambda: benches.mc_figures(CS, sizing, schematic, cell, count=n, seed=mc["seed"] + 1,
                                           out_dir=root / "mc_c", points=one, loads=("vdd2",)),
        "temp_fault": lambda: ngspice.run_many([_mc_deck_set_once(sizing, schematic, root / "temp_fault")]),
    }
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {k: pool.submit(f) for k, f in jobs.items()}
        done = {k: f.result() for k, f in futures.items()}
    done["compliance_op"] = _op_at_compliance(sizing, schematic, done["tt"]["tt"], root / "compliance_op")
    return done | {"root": root, "schematic": schematic, "shuffled_path": shuffled}


def _op_at_compliance(sizing, schematic, figs: dict, out: Path) -> dict:
    """The op bench (other ammeters) with the outputs held at the compliance_1pct voltage the sweep found at 27 C
    instead of VDD/2: full scale there must be 1 % below its value at VDD/2."""
    c = spec.corner("tt")
    v = figs["27"]["compliance_1pct_v"]
    b = render.bench_context(sizing, CS.pins(sizing), schematic, sizing["cell"], "tt", c.vdd, v / c.vdd,
                             "schematic", "tt", temps=[27.0], tap=dict(spec.bench()["tap_input"]))
    done = ngspice.run_many([ngspice.Run("op_at_compliance", out, render.op_bench(b), (b["results"],))])
    return benches.parse_op(done["op_at_compliance"].files[render.RESULTS], [27.0])["27"]


# ---- ngspice -------------------------------------------------------------------------------------------------
@pytest.mark.tools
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


@pytest.mark.tools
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


@pytest.mark.tools
def test_op_bench_agrees_with_sweep_full_scale(sims):
    for t, f in sims["tt"]["tt"].items():
        c = f["check"]
        fs = f["full_scale_current"]
        assert c["full_scale_current_op_meter"] == pytest.approx(fs, rel=0.005), t
        assert c["full_scale_current_op_kcl"] == pytest.approx(fs, rel=0.005), t
        assert c["supply_current_op"] == pytest.approx(f["supply_current"], rel=0.005), t
        assert c["full_scale_agrees"]


@pytest.mark.tools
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


@pytest.mark.tools
def test_bench_connects_by_pin_name(sims, sizing):
    # the shuffled copy has another pin order, upper-case names and a VSUBS pin: same circuit, same numbers
    a, b = sims["tt"]["tt"], sims["shuffled"]["tt"]
    for t in a:
        for key in ("full_scale_current", "supply_current", "v_iref", "inl_abs_max", "dnl_abs_max"):
            assert b[t][key] == pytest.approx(a[t][key], rel=1e-6, abs=1e-9), (t, key)
        # code 0 carries only leakage (28 pA): there the two solves agree to ngspice's current tolerance, 1 pA
        assert np.array(b[t]["iout"]) == pytest.approx(np.array(a[t]["iout"]), rel=1e-6, abs=1e-12)
    deck = (sims["root"] / "shuffled" / "shuffled_tt_sweep" / "bench.cir").read_text()
    xdac = [line for line in deck.splitlines() if line.startswith("Xdac ")]
    pins = render.subckt_pins(sims["shuffled_path"], "cs_dac_b5")
    node = {"vdd": "vdd_dac", "vsubs": "vss"}
    assert xdac == ["Xdac " + " ".join(node.get(p.lower(), p.lower()) for p in pins) + " cs_dac_b5"]
    assert pins != CS.pins(sizing) and "VSUBS" in pins


@pytest.mark.tools
def test_tap_bench_at_tt(sims, sizing):
    """The DAC sinking its current from the tap mirror's diode-connected input: the output voltage falls as the
    code rises (more current through the diode), the input at full scale is the one patap.characterise measured
    for 40 uA with an ideal source (another bench), and full scale and linearity barely move (a current source)."""
    from patap import characterise
    for t, f in sims["tt"]["tt"].items():
        tap = f["tap"]
        v = np.array(tap["v_out"])
        assert np.all(np.diff(v[1:]) < 0), t          # code 1 on: more current, lower node (code 0 carries ~0)
        assert tap["tap_input_v"] == v[-1]
        assert tap["tap_input_v"] == pytest.approx(characterise.tap_input_v(f"tt/{t}"), abs=0.003), t
        assert tap["full_scale_current"] == pytest.approx(f["full_scale_current"], rel=0.01), t
        assert tap["full_scale_current"] != f["full_scale_current"]        # really another load
        assert tap["monotonic"] and tap["dnl_abs_max"] < 0.02 and tap["inl_abs_max"] < 0.02, t
        assert tap["tap_margin_v"] == pytest.approx(tap["tap_input_v"] - f["compliance_1pct_v"]), t
        assert tap["tap_margin_v"] > 0.3, t
        # the tap bench feeds the numpy model too: its bit currents predict its own INL/DNL
        assert tap["check"]["model_from_bits"]["inl_max_diff_lsb"] < 0.1


@pytest.mark.tools
def test_compliance_1pct_against_an_operating_point(sims):
    """Held at the compliance_1pct voltage by the op bench (other ammeters), the full scale is 1 % below its value
    at VDD/2 (to 0.05 %, the 5 mV sweep step's interpolation); above the window criterion's compliance."""
    f = sims["tt"]["tt"]["27"]
    op = sims["compliance_op"]
    tolerance = spec.bench()["compliance_tolerance"]
    assert op["iout_meter"] == pytest.approx((1 - tolerance) * f["full_scale_current"], rel=5e-4)
    assert f["output_compliance_v"] < f["compliance_1pct_v"] < spec.corner("tt").vdd / 2


@pytest.mark.tools
def test_monte_carlo_same_seed_same_numbers(sims):
    a, b = sims["mc_a"], sims["mc_b"]
    assert a["count"] == spec.monte_carlo()["count_short"] and a["seed"] == spec.monte_carlo()["seed"]
    for point in a["points"]:
        for load in ("vdd2", "tap"):
            assert a["points"][point][load] == b["points"][point][load]


@pytest.mark.tools
def test_monte_carlo_samples_differ_and_seeds_differ(sims):
    a, c = sims["mc_a"], sims["mc_c"]
    fs = np.array(a["points"]["tt/27"]["vdd2"]["full_scale_current"])
    assert len(set(fs.tolist())) == len(fs), "mismatch was not redrawn between samples"
    assert np.std(fs) > 1e-3 * np.mean(fs)
    assert not np.allclose(fs, c["points"]["tt/27"]["vdd2"]["full_scale_current"])
    assert c["loads"] == ["vdd2"] and "tap" not in c["points"]["tt/27"]


@pytest.mark.tools
def test_monte_carlo_one_draw_serves_every_temperature(sims):
    """A sample keeps its mismatch over temperature (one draw, three temperatures): the full scales of a sample
    at -40 and 125 C correlate almost perfectly, and differ (the temperature really changed)."""
    points = sims["mc_a"]["points"]
    cold = np.array(points["tt/-40"]["vdd2"]["full_scale_current"])
    hot = np.array(points["tt/125"]["vdd2"]["full_scale_current"])
    assert np.corrcoef(cold, hot)[0, 1] > 0.9
    assert not np.allclose(cold, hot, rtol=1e-4)


@pytest.mark.tools
def test_monte_carlo_figures(sims, sizing):
    a = sims["mc_a"]
    assert sorted(a["points"]) == sorted(f"tt/{benches.temp_key(t)}" for t in spec.temperatures())
    assert a["loads"] == ["vdd2", "tap"]
    for name, point in a["points"].items():
        for load in ("vdd2", "tap"):
            s = point[load]
            assert s["count"] == a["count"] and s["monotonic_count"] == a["count"]
            assert s["dnl_abs_max"] == max(s["sample_dnl_abs_max"])
            assert s["inl_abs_max"] == max(s["sample_inl_abs_max"])
            assert s["major_carry"] == "15->16" and s["sigma_dnl_major_carry_lsb"] > 0
            fs = np.array(s["full_scale_current"])
            assert s["full_scale_min"] == fs.min() and s["full_scale_max"] == fs.max()
            assert s["full_scale_sigma_rel"] == pytest.approx(np.std(fs, ddof=1) / np.mean(fs))
            assert s["inl_abs_max"] > 0.01   # mismatch is really there
        assert point["predicted"] == sizing["predicted"]["per_point"][name]
    pooled = a["pooled"]["vdd2"]
    sigmas = [p["vdd2"]["sigma_dnl_major_carry_lsb"] for p in a["points"].values()]
    assert pooled["sigma_dnl_major_carry_lsb"] == pytest.approx(math.sqrt(np.mean(np.square(sigmas))))
    assert pooled["samples"] == a["count"] * len(a["points"])
    # the numpy model fed each sample's unit currents predicts that sample's ngspice INL/DNL
    assert a["check"]["model_from_units_inl_max_diff_lsb"] < 0.1
    assert a["check"]["model_from_units_dnl_max_diff_lsb"] < 0.1


@pytest.mark.tools
def test_monte_carlo_unit_spread_against_the_characterised_unit(sims, sizing):
    """The 31 units of each sample, each against that sample's mean (the reference's draw cancels), pooled over
    the samples (248 values, about 5 % standard error): the unit mismatch the sizing took from patap.characterise
    at each point, within 20 %. A unit drawn at another geometry, or mismatch not redrawn per unit, fails."""
    from patap import characterise
    d = sizing["devices"]
    for name, point in sims["mc_a"]["points"].items():
        predicted = characterise.cs_unit_sigma_rel(d["cs"]["w"], d["cs"]["l"] + d["cas"]["l"], name)
        assert point["sigma_unit_rel"] == pytest.approx(predicted, rel=0.2), name
        assert point["predicted"]["sigma_unit"] == pytest.approx(predicted)


@pytest.mark.tools
def test_monte_carlo_temperature_is_checked(sims):
    """Planted: the deck sets its temperature once, before the samples, so every redraw puts it back to 27 C.
    The circuit's own temperature written beside each result, and the log's analysis temperatures, both catch it."""
    done = sims["temp_fault"]
    (run,) = done.values()
    with pytest.raises(PatapError, match=r"asked for -?\d+ C ran at (-40|27) C"):
        benches.parse_mc(run.files, BITS, 3, spec.temperatures(), [], ("vdd2",))
    with pytest.raises(PatapError, match="analyses ran at"):
        benches.check_log_temperatures(run.run_dir / ngspice.LOG, spec.temperatures() * 3)
    # the good decks pass the same log check
    good = sims["root"] / "mc_a" / f"mc_schematic_tt_seed{plan.run_seed(11, 'tt', 0)}_n8" / ngspice.LOG
    assert benches.check_log_temperatures(good, spec.temperatures() * 8) == spec.temperatures() * 8


def test_monte_carlo_processes_and_their_seeds():
    """Samples go 20 to a process whatever the machine, each process with its own seed, distinct over seeds,
    corners and parts; the parts' results are stacked in order."""
    assert plan.MC_SAMPLES_PER_PROCESS == 20
    assert plan.sample_parts(40) == [20, 20] and plan.sample_parts(8) == [8]
    assert plan.sample_parts(45) == [20, 20, 5] and sum(plan.sample_parts(1234)) == 1234
    seeds = {plan.run_seed(s, c.name, k) for s in (11, 12, 21) for c in spec.corners() for k in range(200)}
    assert len(seeds) == 3 * 3 * 200
    assert plan.run_seed(11, "ss", 2) == 111002
    with pytest.raises(PatapError):
        plan.run_seed(11, "tt", 1000)
    a = {"27": {"vdd2": {"iout": np.ones((2, 4)), "i_supply": np.ones((2, 4))}, "probes": [{"x": 1}, {"x": 2}]}}
    b = {"27": {"vdd2": {"iout": 2 * np.ones((1, 4)), "i_supply": np.ones((1, 4))}, "probes": [{"x": 3}]}}
    merged = benches._merge_parts([a, b])
    assert merged["27"]["vdd2"]["iout"][:, 0].tolist() == [1, 1, 2]
    assert [p["x"] for p in merged["27"]["probes"]] == [1, 2, 3]


OFFSET_PROBES = ["v_in", "v_rail"]


def _offset_lines(path: Path, lines: list[dict]) -> Path:
    """An offsets file as the Monte Carlo deck appends it: a header before each line (wrdata with appendwrite)."""
    cols = ["temp_c", "temp_circuit", "sample", "code", "iout"] + OFFSET_PROBES
    path.write_text("".join(" " + " ".join(cols) + "\n " + " ".join(f"{r[c]:.9e}" for c in cols) + "\n"
                            for r in lines))
    return path


def _offset_line(t: float, s: int, code: int, **kw) -> dict:
    # values that name their place: iout = code + sample/10 + temperature/1000
    return {"temp_c": t, "temp_circuit": t, "sample": s, "code": code, "iout": code + s / 10 + t / 1000,
            "v_in": 0.1 * code + s, "v_rail": 0.4 + s, **kw}


def test_offset_lines_are_read_sample_by_sample(tmp_path):
    """The offset probes' lines of a Monte Carlo run (dac.OFFSETS), in any order: per temperature and code, each
    quantity as an array over the samples, sample k at index k."""
    temps, codes, count = [-40.0, 27.0], (4, 28), 3
    lines = [_offset_line(t, s, c) for s in range(count) for t in temps for c in codes]
    got = benches.parse_offsets(_offset_lines(tmp_path / "o.txt", lines[::-1]), temps, codes, OFFSET_PROBES, count)
    assert sorted(got) == ["-40", "27"] and sorted(got["27"]) == [4, 28]
    for k, t in (("-40", -40.0), ("27", 27.0)):
        for c in codes:
            assert got[k][c]["iout"].tolist() == pytest.approx([c + s / 10 + t / 1000 for s in range(count)])
            assert got[k][c]["v_in"].tolist() == pytest.approx([0.1 * c + s for s in range(count)])
            assert got[k][c]["v_rail"].tolist() == pytest.approx([0.4 + s for s in range(count)])


def test_offset_lines_missing_repeated_or_foreign_are_refused(tmp_path):
    """Every sample at every code once per temperature: a missing line (the bench stopped early), a line twice in
    place of another, a code or a sample not asked for, and a line whose circuit ran at another temperature are
    each refused by name."""
    temps, codes, count = [27.0], (4, 28), 2
    good = [_offset_line(27.0, s, c) for s in range(count) for c in codes]
    cases = {
        "missing": (good[:-1], "3 offset lines at 27 C, 4 expected; the bench stopped early"),
        "twice": (good[:-1] + [good[0]], r"a line of sample 0 at code 4; 2 samples at codes \[4, 28\] expected, "
                                         r"each once"),
        "code": (good[:-1] + [_offset_line(27.0, 1, 5)], "at code 5"),
        "sample": (good[:-1] + [_offset_line(27.0, 2, 28)], "a line of sample 2"),
        "temperature": (good[:-1] + [_offset_line(27.0, 1, 28, temp_circuit=-40.0)], "ran at -40 C"),
    }
    for name, (lines, message) in cases.items():
        with pytest.raises(PatapError, match=message):
            benches.parse_offsets(_offset_lines(tmp_path / f"{name}.txt", lines), temps, codes, OFFSET_PROBES, count)
    # one temperature's lines read alone: a line short is the bench stopping early
    with pytest.raises(PatapError, match="3 lines, 4 expected; the bench stopped early"):
        benches.offset_samples(good[:-1], codes, OFFSET_PROBES, count, "o.txt")
    assert benches.offset_samples(good, codes, OFFSET_PROBES, count, "o.txt")[28]["iout"].tolist() == \
        pytest.approx([28.027, 28.127])


def test_log_temperature_check(tmp_path):
    log = tmp_path / "ngspice.log"
    line = "Doing analysis at TEMP = {} and TNOM = 27.000000\n"
    log.write_text("".join(line.format(t) for t in ("-40.000000", "-40.000000", "125.000000", "-40.0", "125.0")))
    assert benches.check_log_temperatures(log, [-40, 125, -40, 125]) == [-40, 125, -40, 125]
    for wrong in ([-40, 125], [-40, 125, 27, 125], [125, -40, 125, -40], [-40, 125, -40, 125, -40]):
        with pytest.raises(PatapError, match="analyses ran at"):
            benches.check_log_temperatures(log, wrong)


def test_log_temperature_check_reads_through_an_interleaved_stderr_note(tmp_path):
    """ngspice's stderr note can land inside a stdout line when both share one stream (measured on the V-to-I: the
    TEMP = 125 line read as 1): the parser takes the note out, at the line's start and inside it."""
    log = tmp_path / "ngspice.log"
    log.write_text("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
                   "Note: Starting dynamic gmin stepping\n"
                   "Doing analysis at TEMP = 1Note: Starting dynamic gmin stepping\n25.000000 and TNOM = 27.000000\n"
                   "Warning: Dynamic gmin stepping failed\n"
                   "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert benches.check_log_temperatures(log, [-40, 125, 27]) == [-40, 125, 27]
    # the reading is still checked: without the note's removal the middle analysis would read 1 C
    with pytest.raises(PatapError, match="analyses ran at"):
        benches.check_log_temperatures(log, [-40, 1, 27])


@pytest.mark.tools
def test_ngspice_stdout_and_stderr_are_kept_apart(tmp_path):
    """The run's log holds ngspice's stdout only; what it writes to stderr goes to a file of its own."""
    deck = ("* writes to both streams\nV1 a 0 1\nR1 a 0 1k\n.control\nset temp = 125\nop\n"
            "echo patap-stdout\nwrdata out.txt v(a)\n.endc\n.end\n")
    done = ngspice.run_many([ngspice.Run("streams", tmp_path / "streams", deck, ("out.txt",))])["streams"]
    log = (done.run_dir / ngspice.LOG).read_text()
    assert "patap-stdout" in log and "Doing analysis at TEMP = 125.000000" in log
    assert (done.run_dir / ngspice.ERR).is_file()
    assert benches.check_log_temperatures(done.run_dir / ngspice.LOG, [125]) == [125]


@pytest.mark.tools
def test_a_node_without_a_dc_path_fails_the_run(tmp_path):
    """A net joined to the circuit by capacitors only (floating metal in an R-C netlist) has no operating point:
    ngspice warns of a singular matrix and falls back to a transient; the run is refused, naming the node."""
    deck = ("* a floating node\nV1 a 0 1\nR1 a 0 1k\nC1 a float 1f\nC2 float 0 1f\n.control\nop\n"
            "wrdata out.txt v(a)\n.endc\n.end\n")
    with pytest.raises(PatapError, match="singular matrix at node float"):
        ngspice.run_many([ngspice.Run("floating", tmp_path / "floating", deck, ("out.txt",))])
    # the same deck with the node tied down runs
    tied = deck.replace("C2 float 0 1f", "R2 float 0 1meg")
    assert ngspice.run_many([ngspice.Run("tied", tmp_path / "tied", tied, ("out.txt",))])["tied"].files


@pytest.mark.tools
def test_run_without_results_fails_with_log_tail(tmp_path):
    deck = "* runs, writes nothing\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho patap-marker\n.endc\n.end\n"
    run = ngspice.Run("quiet", tmp_path / "quiet", deck, ("results.txt",))
    with pytest.raises(PatapError, match="(?s)wrote no results.txt.*patap-marker"):
        ngspice.run_many([run])


@pytest.mark.tools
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
    # a line of words with no numbers under it (garbled, or a row cut to its header) is damage, not a header to skip:
    # at the end, and before another header
    for text in (" vdd a b\n 1.8 1.0 2.0\n garbled line\n", " vdd a b\n vdd a b\n 1.8 1.0 2.0\n"):
        p.write_text(text)
        with pytest.raises(PatapError, match="no numbers under it"):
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
    # every code in one DC sweep on each load, one op at full scale for the unit currents, all inside the
    # temperature loop; the bits come from one swept source
    assert sweep.count("\ndc vcode 0 31 1\n") == 2 and sweep.count("\nop\n") == 1
    assert "foreach t -40 27 125" in sweep and "Bd4 d4 0 V = 1.62 *" in sweep
    assert "iu_b0u0" in sweep and "meas dc v_at_ratio when ratio=0.99" in sweep
    assert "Xtap otap otap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.0 l=0.5 m=4" in sweep
    # the Monte Carlo deck sets the temperature again after every redraw (mc_source resets it to 27 C)
    mc_deck = files["mc"].read_text()
    loop = mc_deck.index("while const.sample_index")
    assert loop < mc_deck.index("foreach t -40 27 125") < mc_deck.index("set temp = $t") < mc_deck.index("\nmc_source\n")
    assert "temp_circuit" in mc_deck and "Btemp tmon 0 V = temper" in mc_deck
    assert files["spiceinit"].read_text().count("ngbehavior=hsa") == 1
    # KLU only for extracted netlists
    assert ".option klu" not in sweep and benches.solver("extracted_tt") == "klu"


def test_the_offset_probes_ride_on_the_monte_carlo_deck(sizing, tmp_path):
    """A block that names offsets (r2r: Block.offsets) has its offset probes read in the Monte Carlo deck itself: at
    each offset code, on the vdd2 load, after the sweeps of every temperature and before the redraw, into a file of
    their own; a block that names none (cs) gets no such lines, and a Monte Carlo without the vdd2 load cannot
    carry them."""
    r2r = blocks.get("r2r")
    r2r_sizing = r2r.size(BITS, 40e-6)
    files = benches.netlist_decks(r2r, r2r_sizing, "tt", tmp_path / "r2r")
    deck = files["mc"].read_text()
    offsets = r2r.offsets(r2r_sizing, "schematic", files["dac"])
    for code in offsets.codes:
        at = deck.index(f"\nalter vcode dc = {code}\nop\n")
        assert deck.index("set temp = $t") < deck.rindex("dc vcode 0 31 1") < at < deck.index("\nmc_source\n")
    assert deck.count("wrdata mc_offsets.txt temp_c temp_circuit sample code iout "
                      + " ".join(p.name for p in offsets.probes)) == len(offsets.codes)
    block = deck[deck.rindex("alter rhold"):]
    assert block.startswith("alter rhold = 1\nalter rtap = 1e+12")        # the vdd2 load is on
    assert "let v_x = v(xdac.xvi.x)" in deck and "let v_rail = v(xdac.rail)" in deck
    assert "offsets" not in benches.netlist_decks(CS, sizing, "tt", tmp_path / "cs")["mc"].read_text()
    with pytest.raises(PatapError, match="vdd2 load"):
        benches.mc_run(r2r, r2r_sizing, files["dac"], r2r_sizing["cell"], 2, 11, tmp_path / "run", loads=("tap",),
                       offsets=offsets)


def test_every_klu_deck_raises_the_pivot_threshold(sizing, tmp_path):
    """KLU at ngspice's pivrel 1e-3 returned a wrong point inside an extracted DC sweep (render.KLU_PIVREL):
    every DAC bench that runs KLU sets pivrel right after it, and a schematic deck sets neither."""
    files = benches.netlist_decks(CS, sizing, "tt", tmp_path)
    b = render.bench_context(sizing, CS.pins(sizing), files["dac"], sizing["cell"], "tt", 1.8, 0.5,
                             "extracted_tt", "tt", temps=[27.0], solver=benches.solver("extracted_tt"),
                             tap=dict(spec.bench()["tap_input"]))
    for deck in (render.sweep_bench(b), render.op_bench(b)):
        assert f".option klu\n* KLU's relative pivot threshold" in deck
        assert deck.count(f"\n.option pivrel={render.KLU_PIVREL:g}\n") == 1 and render.KLU_PIVREL == 0.1
    schematic = files["sweep"].read_text()
    assert ".option klu" not in schematic and "pivrel" not in schematic


def test_unknown_corner_and_missing_kit_are_named(sizing, tmp_path, monkeypatch):
    with pytest.raises(PatapError, match="^unknown corner 'xx': the spec table has tt, ss, ff$"):
        benches.netlist_decks(CS, sizing, "xx", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PatapError, match="no sky130A kit under PDK_ROOT=.*nokit"):
        benches.netlist_decks(CS, sizing, "tt", tmp_path)
