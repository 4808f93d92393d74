"""Fast tier, ramp_gen: the schematic draws sizing.yaml with kit devices only, the frozen table,
the hand analysis' equations, the behavioural single-slope converter against known answers, and
the bench's reducer on synthetic results (bad inputs included)."""

import re

import numpy as np
import pytest
import yaml

from urvik import BLOCKS, spec
from urvik.corners import parse
from urvik.errors import SpecError
from urvik.hand import load_block_module
from urvik.milestone import check_frozen, read_milestone

RG = BLOCKS / "ramp_gen"
N = 256
TCLK = 100e-9


@pytest.fixture(scope="module")
def hand():
    return load_block_module("ramp_gen", "hand")


@pytest.fixture(scope="module")
def adc():
    return load_block_module("ramp_gen", "behavioural")


@pytest.fixture(scope="module")
def benches():
    return load_block_module("ramp_gen", "benches")


def instances(path):
    text = path.read_text()
    out = {}
    for m in re.finditer(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*?)\}\s*$", text, re.M | re.S):
        kv = dict(re.findall(r"(\w+)=([^\s\"]+|\"[^\"]*\")", m[2]))
        out.setdefault(m[1], []).append(kv)
    return out


# ---------------------------------------------------------------- schematic
def test_schematic_draws_sizing_yaml():
    sz = yaml.safe_load((RG / "sizing.yaml").read_text())
    devs = {kv["name"]: (sym, kv) for sym, items in instances(RG / "xschem" / "ramp_gen.sch").items()
            for kv in items if "name" in kv}
    for role, d in sz["devices"].items():
        for name in d["devices"]:
            sym, kv = devs[name]
            assert sym == f"sky130_fd_pr/{d['type']}_g5v0d10v5.sym", (role, name)
            assert float(kv["W"]) == d["w"] and float(kv["L"]) == d["l"], (role, name)
            assert int(kv["mult"]) == sz["mult"].get(name, 1), name
    sym, r1 = devs["R1"]
    assert sym == "sky130_fd_pr/res_xhigh_po_0p35.sym" and float(r1["L"]) == sz["r1"]["l"]
    sym, c1 = devs["C1"]
    assert sym == "sky130_fd_pr/cap_mim_m3_1.sym"
    assert (float(c1["W"]), float(c1["L"]), int(c1["MF"])) == (sz["c1"]["w"], sz["c1"]["l"], sz["c1"]["mf"])
    for q in sz["pnp"]["devices"]:
        sym, kv = devs[q]
        assert sym == "sky130_fd_pr/pnp_05v5.sym" and kv["model"] == sz["pnp"]["model"]


def test_block_has_no_ideal_element_and_its_pins():
    inst = instances(RG / "xschem" / "ramp_gen.sch")
    pins = ("lab_pin.sym", "ipin.sym", "opin.sym", "iopin.sym")
    for sym in inst:
        assert sym.startswith("sky130_fd_pr/") or sym in pins or sym == "../../rrio_amp/xschem/rrio_amp.sym", sym
    assert len(inst["../../rrio_amp/xschem/rrio_amp.sym"]) == 1
    names = [kv["lab"] for s in pins[1:] for kv in inst.get(s, [])]
    assert sorted(names) == sorted(spec.load(RG / "spec.yaml").conditions["pins"])


def test_benches_carry_no_absolute_path_and_load_models_through_the_kit():
    for sch in (RG / "xschem").glob("*.sch"):
        text = sch.read_text()
        assert not re.search(r"(/work/|/home/|/usr/|/opt/|sky130A/libs)", text), sch.name
    tb = (RG / "xschem" / "tb_ramp.sch").read_text()
    assert ".include corner.spice" in tb and ".include params.spice" in tb and ".include dut.spice" in tb
    assert len(re.findall(r"^echo URVIK ", tb, re.M)) == 1            # one result line per run


# ---------------------------------------------------------------- spec and milestone
def test_spec_rows_have_reasons_and_hand_figures_and_are_frozen():
    s = spec.load(RG / "spec.yaml")
    for kind in ("ramp_start", "ramp_end", "slope_", "ramp_inl", "reset_", "startup", "idd_", "idis", "area",
                 "dnl_lsb", "inl_lsb", "missing_codes"):
        assert any(r.name.startswith(kind) for r in s.rows), kind
    for r in s.rows:
        assert r.decision == "added" and r.hand and len(r.reason) > 40, r.name
    assert set(read_milestone(RG / "milestone1.md")) == {r.name for r in s.rows}
    check_frozen(s)


def test_moving_a_ramp_limit_breaks_the_freeze(tmp_path):
    text = (RG / "spec.yaml").read_text()
    changed = text.replace('limit: "<= 65"', 'limit: "<= 70"')
    assert changed != text
    p = tmp_path / "spec.yaml"
    p.write_text(changed)
    with pytest.raises(SpecError, match="slope_spread_pct"):
        check_frozen(spec.load(p), RG / "milestone1.md")


def test_malformed_sizing_is_one_clear_error(hand, tmp_path):
    p = tmp_path / "sizing.yaml"
    p.write_text("clock_mhz: 10\ncodes: 256\n")
    with pytest.raises(SpecError, match="missing 'unit_ua'"):
        hand.load_sizing(p)
    p.write_text("a: [\n")
    with pytest.raises(SpecError, match="cannot read sizing"):
        hand.load_sizing(p)


# ---------------------------------------------------------------- hand analysis equations
def test_unit_current_fixed_point(hand):
    assert hand.solve_unit_current(0.66, 0.0, 1.32e6, 0.5e-6) == pytest.approx(0.5e-6)
    i = hand.solve_unit_current(0.70, 0.026, 1.2e6, 0.5e-6)
    assert i * 1.2e6 == pytest.approx(0.70 + 0.026 * np.log(i / 0.5e-6), rel=1e-6)


def test_ramp_of_a_constant_current_is_straight(hand):
    v = np.linspace(0, 3, 61)
    vk = hand.ramp_at_edges(v, np.full_like(v, 1e-6), 25e-12, 0.5, TCLK, N, 2.9)
    assert vk == pytest.approx(0.5 + 1e-6 / 25e-12 * TCLK * np.arange(N + 1), abs=1e-9)
    lin = hand.linearity(vk)
    assert lin["inl_lsb"] < 1e-6 and lin["dnl_lsb"] < 1e-6 and lin["missing"] == 0
    with pytest.raises(Exception, match="does not reach"):
        hand.ramp_at_edges(v, np.full_like(v, 1e-6), 25e-12, 0.5, TCLK, N, 1.0)


def test_hand_linearity_of_a_bent_ramp(hand):
    k = np.arange(N + 1, dtype=float)
    vk = 0.5 + 4e-3 * k - 1e-6 * (k - 1) * (k - 255)       # a parabola through the end points
    lin = hand.linearity(vk)
    lsb = (vk[255] - vk[1]) / 254
    assert lin["inl_lsb"] == pytest.approx(1e-6 * 127 ** 2 / lsb, rel=1e-3)


def test_compliance_is_where_the_source_loses_half_a_percent(hand):
    v = np.linspace(0, 3.0, 301)
    i = np.where(v < 2.5, 1e-6, 1e-6 * (1 - (v - 2.5)))
    assert hand.compliance_v(v, i, 3.0) == pytest.approx(2.505, abs=0.011)


# ---------------------------------------------------------------- behavioural converter
def waveform(vk, dt=5e-9, t0=1e-6):
    """A ramp through the given edge voltages (linear between edges), sampled every dt."""
    t = np.arange(0, t0 + (len(vk) + 2) * TCLK, dt)
    tk = t0 + np.arange(len(vk)) * TCLK
    v = np.interp(t, tk, vk, left=vk[0], right=vk[-1] + (vk[-1] - vk[-2]))
    return t, v, t0


def test_ideal_ramp_gives_every_code_evenly(adc):
    t, v, t0 = waveform(0.5 + 4e-3 * np.arange(N + 1))
    lin = adc.characterise(t, v, t0, TCLK, N, 64)
    assert lin.missing == [] and lin.lsb == pytest.approx(4e-3, rel=1e-3)
    assert lin.dnl_max <= 1.5 / 64 and lin.inl_max <= 1.0 / 64         # the input sweep's own step
    assert list(adc.convert(t, v, [0.4, 0.5 + 4e-3 * 10.5, 9.0], t0, TCLK, N)) == [0, 10, 255]


def test_a_stalled_clock_period_is_a_missing_code(adc):
    vk = 0.5 + 4e-3 * np.arange(N + 1)
    vk[101:] -= 4e-3                                                     # the ramp stands still over code 100
    t, v, t0 = waveform(vk)
    lin = adc.characterise(t, v, t0, TCLK, N, 64)
    assert lin.missing == [100]
    assert lin.dnl[100 - 1] == pytest.approx(-1, abs=0.02)


def test_converter_inl_is_the_ramps_at_its_transitions(adc, hand):
    k = np.arange(N + 1, dtype=float)
    vk = 0.5 + 4e-3 * k - 2e-7 * (k - 1) * (k - 255)
    t, v, t0 = waveform(vk)
    lin = adc.characterise(t, v, t0, TCLK, N, 64)
    assert lin.inl_max == pytest.approx(hand.linearity(vk)["inl_lsb"], abs=0.03)
    assert lin.missing == []


def test_comparator_offset_and_delay_move_codes_not_linearity(adc):
    t, v, t0 = waveform(0.5 + 4e-3 * np.arange(N + 1))
    base = adc.characterise(t, v, t0, TCLK, N, 64)
    moved = adc.characterise(t, v, t0, TCLK, N, 64, comp_offset=10e-3, comp_delay=30e-9)
    assert moved.transitions[10] == pytest.approx(base.transitions[10] - 10e-3 - 30e-9 * 4e-3 / TCLK, abs=1e-4)
    assert moved.dnl_max <= 1.5 / 64 and moved.missing == []


def test_bad_waveforms_are_refused(adc):
    t, v, t0 = waveform(0.5 + 4e-3 * np.arange(N + 1))
    short = t < t0 + 100 * TCLK
    with pytest.raises(ValueError, match="before the conversion's end"):
        adc.characterise(t[short], v[short], t0, TCLK, N)
    with pytest.raises(ValueError, match="does not rise"):
        adc.characterise(t, np.full_like(t, 1.0), t0, TCLK, N)


# ---------------------------------------------------------------- the bench's reducer
def record(vk, te0):
    lsb = (vk[255] - vk[1]) / 254
    rec = {"idis_na": 0.1, "idis_gen_na": 0.03, "vstart": vk[0], "vend": vk[256],
           "slope_v_per_us": (vk[256] - vk[0]) / (N * TCLK) * 1e-6, "lsb_mv": lsb * 1e3, "ramp_inl_lsb": 0.0,
           "dnl_major_lsb": 0.0, "startup_us": 1.0, "reset_us": 0.5, "idd_gen_ua": 12.0, "idd_buf_ua": 110.0,
           "idd_total_ua": 122.0, "te0": te0, "tclk": TCLK, "terr64_clk": 0.0, "terr128_clk": 0.0,
           "terr192_clk": 0.0}
    rec.update({f"v{k}": vk[k] for k in (0, 1, 63, 64, 127, 128, 191, 192, 255)})
    rec.update({f"w{k}": 1.0 for k in (1, 63, 127, 191, 254)})
    return rec


def test_reduce_runs_the_converter_on_the_waveform(benches, tmp_path):
    vk = 0.68 + 3.92e-3 * np.arange(N + 1)
    t, v, t0 = waveform(vk)
    np.savetxt(tmp_path / "ramp.txt", np.column_stack([t, v]), header="time v(ramp)", comments="")
    out = benches.reduce_ramp(parse("tt_27C_3v3"), [record(vk, t0)], tmp_path)
    assert out["missing_codes"] == 0 and out["dnl_lsb"] < 0.03 and out["inl_lsb"] < 0.02
    assert out["slope_nom_err_pct"] == pytest.approx(0, abs=0.1) and out["idis_27c_na"] == 0.1
    assert "slope_nom_err_pct" not in benches.reduce_ramp(parse("ss_125C_3v0"), [record(vk, t0)], tmp_path)
    spread = benches.across_corners({"tt_27C_3v3": {"slope_v_per_us": 0.04}, "ll_m40C_3v0": {"slope_v_per_us": 0.06}})
    assert spread["ll_m40C_3v0"]["slope_spread_pct"] == pytest.approx(50)


def test_reduce_refuses_a_missing_waveform_or_extra_lines(benches, tmp_path):
    vk = 0.68 + 3.92e-3 * np.arange(N + 1)
    with pytest.raises(ValueError, match="not written"):
        benches.reduce_ramp(parse("tt_27C_3v3"), [record(vk, 1e-6)], tmp_path)
    with pytest.raises(ValueError, match="one URVIK line"):
        benches.reduce_ramp(parse("tt_27C_3v3"), [record(vk, 1e-6)] * 2, tmp_path)


def test_ci_corners_of_the_block(benches):
    ci = [c.name for c in benches.corners("ci")]
    assert ci[:3] == ["tt_27C_3v3", "ss_125C_3v0", "ff_m40C_3v6"] and {"ll_m40C_3v0", "hh_125C_3v0"} <= set(ci)
    full = benches.corners("full")
    assert len(full) == 45 + 36 and {c.process for c in full} == {"tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh"}


def test_datasheet_splits_a_wide_bench_into_the_blocks_tables(benches):
    from urvik.bench import Bench, BenchRun, Outcome
    from urvik.datasheet import _per_corner
    b = Bench("ramp", "x.sch", (), lambda w: [])
    runs = [BenchRun(b, parse(c), {"ramp_start_v": 0.68, "v_code0": 0.68, "startup_us": 1.1, "adc_lsb_mv": 3.9},
                     [], RG, 0) for c in ("tt_27C_3v3", "ss_125C_3v0")]
    text = "\n".join(_per_corner(Outcome(runs=runs), "schematic", benches.DATASHEET_TABLES))
    assert "### ramp: range, slope and linearity (schematic)" in text and "### ramp: other values" in text
    assert text.count("| ss_125C_3v0 |") == 4 and "adc_lsb_mv" in text
    plain = "\n".join(_per_corner(Outcome(runs=runs), "schematic"))
    assert plain.count("### ") == 1 and plain.count("| tt_27C_3v3 |") == 1
