"""Tests of the model bench's own code (tools/model_bench.py), without simulation: the parameter file refuses what
the model's contract refuses, the log check catches a failed run, and the pure functions give known answers."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import model_bench as mb  # noqa: E402


# --- the parameter file ----------------------------------------------------------------------------------

def good_params():
    p = {n: 1e-13 for n in mb.SCALARS}
    p["vref"] = 0.4
    p["ota1_a0"] = [(-0.4, 1200.0), (0.0, 1900.0), (0.4, 1250.0)]
    p["ota2_a0"] = [(-0.4, 440.0), (0.4, 440.0)]
    return p


def test_params_known_case():
    text = mb.format_params(good_params(), ["a comment"])
    lines = [l for l in text.splitlines() if l and not l.startswith("#")]
    names = [l.split("=")[0].strip() for l in lines]
    # every scalar once, each table's rows under its name, in order
    assert sorted(set(names)) == sorted(mb.SCALARS + mb.TABLES)
    assert names.count("vref") == 1 and names.count("ota1_a0") == 3 and names.count("ota2_a0") == 2
    assert "vref = 0.4" in lines
    assert "ota1_a0 = -0.4 1200" in lines and "ota1_a0 = 0.4 1250" in lines


@pytest.mark.parametrize("name", ["dw1i", "cp2", "n1_vrms", "ota2_a0"])
def test_params_refuse_missing(name):
    p = good_params()
    del p[name]
    with pytest.raises(mb.MeasurementError, match=name):
        mb.format_params(p, [])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), None, "1e-3"])
def test_params_refuse_non_finite(value):
    p = good_params()
    p["settle1"] = value
    with pytest.raises(mb.MeasurementError, match="settle1"):
        mb.format_params(p, [])


def test_params_refuse_bad_tables_and_unknown():
    p = good_params()
    p["ota1_a0"] = [(0.0, 1900.0)]
    with pytest.raises(mb.MeasurementError, match="ota1_a0"):
        mb.format_params(p, [])
    p = good_params()
    p["ota2_a0"] = [(0.1, 400.0), (0.1, 410.0)]
    with pytest.raises(mb.MeasurementError, match="ota2_a0"):
        mb.format_params(p, [])
    p = good_params()
    p["ota2_a0"] = [(0.1, 400.0), (0.2, float("nan"))]
    with pytest.raises(mb.MeasurementError, match="ota2_a0"):
        mb.format_params(p, [])
    p = good_params()
    p["cp3"] = 1e-12
    with pytest.raises(mb.MeasurementError, match="cp3"):
        mb.format_params(p, [])


# --- logs and figures -----------------------------------------------------------------------------------------

CLEAN_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
No. of Data Rows : 1234
w1i_2               =  -1.016799e-03
w1i_2 = -1.016799000e-03
cap_0 = 3.0020742710e-13
"""


def test_log_clean_passes_and_parses():
    mb.check_log(CLEAN_LOG, "blk")
    figs = mb.parse_figures(CLEAN_LOG)
    assert mb.figure(figs, "w1i_2", "blk") == pytest.approx(-1.016799e-3, rel=1e-12)
    assert mb.figure(figs, "cap_0", "blk") == pytest.approx(3.002074271e-13, rel=1e-12)


@pytest.mark.parametrize("bad, what", [
    ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n",
     "operating point"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-21: trouble with node \"vdd\"\n",
     "timestep"),
    ("Error: measure  x2  when(WHEN) : out of interval\n meas tran x2 when v(a)=5 cross=1 failed!\n", "measure"),
    ("Error: no such plot named noise2\n", "error"),
])
def test_log_faults_name_the_block(bad, what):
    with pytest.raises(mb.MeasurementError, match="comparators") as e:
        mb.check_log(CLEAN_LOG + bad, "comparators")
    assert what in str(e.value).lower()


@pytest.mark.parametrize("text", ["x = \n", "x = nan\n", "x = inf\n", "x = 1.2.3\n", "y = 1\n"])
def test_figure_refuses_missing_or_non_finite(text):
    with pytest.raises(mb.MeasurementError, match="blk"):
        mb.figure(mb.parse_figures(text), "x", "blk")


# --- netlists -----------------------------------------------------------------------------------------------

def s1net_text(drop_cf=False, extra_dummy=True):
    lines = [".subckt s1net VDD VSS INP INN VREFP VREFN vgcm vgb vgip vgin oip oin vgqp vgqn oqp oqn",
             "+ ph1 ph1b"]
    n = 100
    for j in range(3):
        for plus, minus in ((f"ra_p", f"lap{j}"), ("ra_n", f"lan{j}"), ("rb_p", f"lbp{j}"), ("rb_n", f"lbn{j}")):
            lines.append(f"X{n} {plus} {minus} cap_cmim l=14.1u w=14.1u")
            n += 1
    for plus, minus in (("vgip", "oip"), ("vgin", "oin"), ("vgqp", "oqp"), ("vgqn", "oqn")):
        for k in range(7 if (drop_cf and plus == "vgqn") else 8):
            lines.append(f"X{n} {plus} {minus} cap_cmim l=14.1u w=14.1u")
            n += 1
    if extra_dummy:
        lines.append("X999 VSS VSS cap_cmim l=14.1u w=14.1u")
        lines.append("Cw0 vgip VSS 1e-15")
        lines.append("XM1 ra_p a_ip vgip VSS sg13_lv_nmos w=32u l=0.13u")
    lines.append(".ends s1net")
    return "\n".join(lines)


S2NET_TEXT = "\n".join(
    [".subckt s2net VDD VSS w1p w1n vgp vgn outp outn VREFP VREFN vgcm vgb"]
    + [f"XC1P{k} c1rp c1lp cap_cmim w=5.72u l=5.72u ; unit" for k in range(5)]
    + [f"XC1N{k} c1rn c1ln cap_cmim w=5.72u l=5.72u" for k in range(5)]
    + [f"XCD{s.upper()}{k} dr{s} ld{s}{k} cap_cmim w=5.72u l=5.72u" for s in "pn" for k in range(3)]
    + [f"XCF{s.upper()}{k} vg{s} out{s} cap_cmim w=5.72u l=5.72u" for s in "pn" for k in range(7)]
    + [".ends s2net"])


def test_die_capacitors_known_case():
    caps = mb.die_capacitors(s1net_text() + "\n" + S2NET_TEXT)
    assert len(caps) == 12 + 32 + 2 * (10 + 6 + 14)
    d = dict(caps)
    assert d["ca0p/0"] == "c.xs1.x100.c1" and d["cb2n/0"] == "c.xs1.x111.c1"
    assert d["cf1ip/0"] == "c.xs1.x112.c1" and d["cf1qn/7"] == "c.xs1.x143.c1"
    assert d["c1pq/4"] == "c.xs2q.xc1p4.c1" and d["cd2ni/0"] == "c.xs2i.xcdn2.c1"
    assert dict(mb.die_capacitors(s1net_text() + "\n" + S2NET_TEXT, "xf."))["cf2pi/6"] == "c.xf.xs2i.xcfp6.c1"


def test_die_capacitors_refuses_a_missing_unit():
    with pytest.raises(mb.MeasurementError, match="s1net: 7 .*vgqn-oqn"):
        mb.die_capacitors(s1net_text(drop_cf=True) + "\n" + S2NET_TEXT)
    with pytest.raises(mb.MeasurementError, match="s2net"):
        mb.die_capacitors(s1net_text())


def test_cap_groups_known_case():
    caps = mb.die_capacitors(s1net_text() + "\n" + S2NET_TEXT)
    # every unit 300 fF (s1net) or 50 fF (s2net), then CF1 of Q's n side 1% larger and array A's unit 1 p side 2%
    vals = {label: (300e-15 if dev.startswith("c.xs1") else 50e-15) for label, dev in caps}
    for k in range(8):
        vals[f"cf1qn/{k}"] *= 1.01
    vals["ca1p/0"] *= 1.02
    c = mb.cap_groups(vals)
    assert c["ca1"] == pytest.approx(303e-15)
    assert c["ca0"] == pytest.approx(300e-15)
    assert c["cf1i"] == pytest.approx(2.4e-12)
    assert c["cf1q"] == pytest.approx(2.4e-12 * 1.005)
    assert c["c1i"] == pytest.approx(250e-15) and c["cf2q"] == pytest.approx(350e-15)
    assert c["cdq2"] == pytest.approx(50e-15) and c["cdi_p"] == pytest.approx(150e-15)
    assert c["ca_p"] == pytest.approx(906e-15) and c["ca_n"] == pytest.approx(900e-15)


def test_subckt_text_takes_only_the_level():
    text = (".subckt ota1_amp VDD VSS inp\nXM1 a b c d sg13_lv_pmos\n.ends ota1_amp\n"
            ".subckt ota1 VDD VSS inp inn\nxamp VDD VSS inp ota1_amp\n.ends ota1\n")
    got = mb.subckt_text(text, "ota1")
    assert got.startswith(".subckt ota1 VDD") and "XM1" not in got and got.rstrip().endswith(".ends ota1")
    with pytest.raises(mb.MeasurementError):
        mb.subckt_text(text, "ota2")


def test_nominal_header():
    text = ("* tt sample 3\n.lib /k/cornerMOSlv.lib mos_tt_mismatch\n.lib /k/cornerCAP.lib cap_wcs_mismatch\n"
            ".lib /k/cornerDIO.lib dio_tt\n.option seed=3 method=gear\n.temp 27\n")
    got = mb.nominal_header(text)
    assert ".lib /k/cornerMOSlv.lib mos_tt\n" in got and ".lib /k/cornerCAP.lib cap_wcs\n" in got
    assert "mismatch" not in got and ".lib /k/cornerDIO.lib dio_tt" in got and ".temp 27" in got


# --- measurements -------------------------------------------------------------------------------------------

def test_settle_fraction_known_case():
    # 0.3 V step, 0.1% short at the end of the phase, and a drift of 10 uV each 3.5 ns of hold
    figs = {"w1i_old": "0.0", "w1i_e": "0.2997", "w1i_h1": "0.30001", "w1i_h2": "0.30002"}
    s, raw = mb.settle_fraction(figs, 1)
    assert s == pytest.approx(0.001)
    assert raw == pytest.approx((0.30002 - 0.2997) / 0.30002)
    # overshoot reads negative
    figs = {"w1i_old": "0.0", "w1i_e": "0.3003", "w1i_h1": "0.3", "w1i_h2": "0.3"}
    assert mb.settle_fraction(figs, 1)[0] == pytest.approx(-0.001)
    with pytest.raises(mb.MeasurementError, match="no step"):
        mb.settle_fraction({"w2i_old": "0.1", "w2i_e": "0.1", "w2i_h1": "0.1", "w2i_h2": "0.1"}, 2)


def test_noise_vrms_known_case():
    # kT/C alone: 2kT/C at 26.85 C (300 K) on 1 pF is 91.0 uV rms differential
    assert mb.noise_vrms(26.85, 1e-12, 2e-12, 0.0) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 1e-12))
    # the phase-2 term alone is referred to the input by c_fb / c_sample
    v = mb.noise_vrms(-273.15, 1e-12, 2e-12, 50e-6)
    assert v == pytest.approx(100e-6)


def synthetic_sample(dw=(1e-4, -2e-4), gain=(0.375, 0.3765), dw2=(3e-5, -1e-5), settle=(2e-4, -1e-4)):
    """The sample deck's figures of a made-up die: known offsets, gains and settling, all capacitors nominal."""
    caps = mb.die_capacitors(s1net_text() + "\n" + S2NET_TEXT)
    figs = {f"cap_{k}": str(300e-15 if dev.startswith("c.xs1") else 50e-15) for k, (_, dev) in enumerate(caps)}
    g2 = 250 / 350
    # the IF at +0.4 V in cycles 3 to 6 and -0.4 V in cycles 7 to 10: A -> Q straight, I straight, Q crossed,
    # I crossed in each
    steps = {}
    for k0, u in ((3, 0.4), (7, -0.4)):
        steps.update({("q", k0): gain[1] * u, ("i", k0 + 1): gain[0] * u,
                      ("q", k0 + 2): -gain[1] * u, ("i", k0 + 3): -gain[0] * u})
    # each LO state's own charge (adding up to nothing over a period) and the DAC's charge d = 50 mV as the deck
    # sets it (I: -d, -d, +d, +d in states 3, 0, 1, 2; Q: +d, +d, -d, -d)
    own = {0: 40e-6, 1: -30e-6, 2: 10e-6, 3: -20e-6}
    dac = {"i": {3: -0.05, 0: -0.05, 1: 0.05, 2: 0.05}, "q": {3: 0.05, 0: 0.05, 1: -0.05, 2: -0.05}}
    for ci, ch in enumerate("iq"):
        w1, w2 = 0.0, 0.0
        for k in range(2, mb.OFF1 + 1):
            if k > 2:
                w2 += g2 * w1 + dw2[ci]  # stage 2 takes w1 of the cycle before
                w1 += dw[ci] + own[k % 4] + dac[ch][k % 4] + steps.get((ch, k), 0.0)
            figs[f"w1{ch}_{k}"] = repr(w1)
            figs[f"w2{ch}_{k}"] = repr(w2)
    # the held cycle: w_h2 is the settled value; w_e (the normal end) is short of it by settle x the step
    for sig, start, step, st in (("w1q", 0.001, 0.15, settle[0]), ("w2i", 0.002, 0.057, settle[1]),
                                 ("w2q", -0.001, 0.057, settle[1])):
        figs[f"{sig}_old"] = repr(start)
        # a drift over the hold of 20 uV each 3.5 ns, which the figure takes out
        figs[f"{sig}_h1"] = repr(start + step + 20e-6)
        figs[f"{sig}_h2"] = repr(start + step + 40e-6)
        figs[f"{sig}_e"] = repr(start + step - st * step)
    vth = 0.4 * 22 / 72
    for ch, tapd, acc in (("i", 0.1220, (5e-3, -2e-3, 1e-3)), ("q", 0.1225, (-3e-3, 4e-3, -6e-3))):
        figs[f"tapd_{ch}"] = repr(tapd)
        for j, a in zip("lmh", acc):
            figs[f"acc{j}_{ch}"] = repr(a)
    return figs, caps, vth


def test_stage_figures_known_die():
    figs, caps, vth = synthetic_sample()
    p, rows, notes, c = mb.stage_figures(figs, caps, 0.4)
    assert p["dw1i"] == pytest.approx(1e-4) and p["dw1q"] == pytest.approx(-2e-4)
    assert p["dw2i"] == pytest.approx(3e-5) and p["dw2q"] == pytest.approx(-1e-5)
    assert rows["s1_gain_i"] == pytest.approx(0.375) and rows["s1_gain_q"] == pytest.approx(0.3765)
    assert rows["s1_iq_gain_pct"] == pytest.approx(100 * abs(0.375 / 0.3765 - 1))
    oi, oq = 1e3 * 1e-4 / 0.375, 1e3 * -2e-4 / 0.3765
    mb.offset_rows(rows, p)
    assert rows["s1_offset_i_mv"] == pytest.approx(oi) and rows["s1_offset_q_mv"] == pytest.approx(oq)
    assert rows["s1_offset_mv"] == pytest.approx(2 * math.hypot(oi, oq))
    # comparators: the flip less the tap difference, signed; the worst magnitude printed positive
    assert p["vlad_i"] == pytest.approx(0.1220)
    assert p["offlo_i"] == pytest.approx(-vth + 5e-3 + 0.1220)
    assert p["offmid_q"] == pytest.approx(4e-3)
    assert p["offhi_q"] == pytest.approx(vth - 6e-3 - 0.1225)
    assert rows["comp_off_mid_mv"] == pytest.approx(-2.0)
    expect = 1e3 * max(abs(-vth + 5e-3 + 0.1220), 2e-3, abs(vth + 1e-3 - 0.1220))
    assert rows["comp_offset_mv"] == pytest.approx(expect)
    assert rows["comp_q_offset_mv"] == pytest.approx(1e3 * max(abs(-vth - 3e-3 + 0.1225), 4e-3,
                                                                 abs(vth - 6e-3 - 0.1225)))
    assert p["cf1i"] == pytest.approx(2.4e-12) and p["cdq1"] == pytest.approx(50e-15)
    # settling of the held phase: w_new = w_target - settle (w_target - w_old), an overshoot negative
    assert p["settle1"] == pytest.approx(2e-4) and p["settle2"] == pytest.approx(-1e-4)
    figs["w2i_h2"] = figs["w2i_old"]
    with pytest.raises(mb.MeasurementError, match="no step"):
        mb.stage_figures(figs, caps, 0.4)


def test_stage_figures_refuse_a_search_at_its_reach_and_a_missing_figure():
    figs, caps, _ = synthetic_sample()
    figs["acch_q"] = repr(0.052)
    with pytest.raises(mb.MeasurementError, match="comparators"):
        mb.stage_figures(figs, caps, 0.4)
    figs, caps, _ = synthetic_sample()
    del figs["w1q_7"]
    with pytest.raises(mb.MeasurementError, match="w1q_7"):
        mb.stage_figures(figs, caps, 0.4)
    figs, caps, _ = synthetic_sample()
    figs["cap_5"] = "nan"
    with pytest.raises(mb.MeasurementError, match="cap_5"):
        mb.stage_figures(figs, caps, 0.4)


def test_interp_table_is_the_models_reading():
    t = [(-0.4, 1000.0), (0.0, 2000.0), (0.4, 1200.0)]
    assert mb.interp_table(t, -1.0) == 1000.0 and mb.interp_table(t, 1.0) == 1200.0
    assert mb.interp_table(t, -0.2) == pytest.approx(1500.0) and mb.interp_table(t, 0.1) == pytest.approx(1800.0)


def test_leak_correct_recovers_the_offsets_of_a_finite_gain_die():
    """A die simulated by the model's own integrators (finite gain, stray capacitance, a DAC charge that the
    steering turns straight and crossed) at non-zero levels: the correction gives back the offsets it was given."""
    c = {"cf1i": 2.4e-12, "cf1q": 2.41e-12, "ca_p": 0.9e-12, "ca_n": 0.9e-12, "cf2i": 0.35e-12, "cf2q": 0.35e-12,
         "c1i": 0.25e-12, "c1q": 0.25e-12, "cdi_p": 0.15e-12, "cdi_n": 0.15e-12, "cdq_p": 0.15e-12,
         "cdq_n": 0.15e-12}
    cp1, cp2 = 1.45e-12, 0.6e-12
    a1 = [(-0.4, 1200.0), (0.0, 1900.0), (0.4, 1200.0)]
    a2 = [(-0.4, 400.0), (0.0, 500.0), (0.4, 400.0)]
    truth = {"dw1i": -160e-6, "dw1q": -80e-6, "dw2i": 540e-6, "dw2q": -840e-6}
    window = {}
    for ch, w1, w2, dac in (("i", -0.024, 0.09, (-1, 1, 1, -1)), ("q", -0.017, 0.10, (1, 1, -1, -1))):
        cf1, cin1 = c[f"cf1{ch}"], 0.9e-12
        cf2, c1 = c[f"cf2{ch}"], c[f"c1{ch}"]
        cin2 = c1 + 0.15e-12
        w1s, w2s = [w1], [w2]
        for k in range(4):
            den1 = cf1 + (cf1 + cin1 + cp1) / mb.interp_table(a1, w1s[-1])
            den2 = cf2 + (cf2 + cin2 + cp2) / mb.interp_table(a2, w2s[-1])
            q = dac[k] * 0.4 * 0.3e-12
            w2s.append((cf2 * w2s[-1] + c1 * w1s[-1]) / den2 + truth[f"dw2{ch}"])
            w1s.append((cf1 * w1s[-1] + q) / den1 + truth[f"dw1{ch}"])
        window[ch] = {"d1": (w1s[4] - w1s[0]) / 4, "d2": (w2s[4] - w2s[0]) / 4,
                      "w1": sum(w1s[:4]) / 4, "w2": sum(w2s[:4]) / 4}
    p = {"cp1": cp1, "cp2": cp2}
    notes = {k: "" for k in truth}
    mb.leak_correct(p, notes, window, c, a1, a2)
    for k, v in truth.items():
        # the gain's change over the period's +-50 mV is second order: within 2% of the offset
        assert p[k] == pytest.approx(v, rel=0.02), k
    # without the correction, stage 2's reading is off by far more
    assert abs(window["i"]["d2"] - 0.25 / 0.35 * window["i"]["w1"] - truth["dw2i"]) > 0.3 * abs(truth["dw2i"])
