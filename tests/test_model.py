"""Tests of the real-number model (rtl/qmod_model.sv, rtl/qmod_run.sv) and its runner (tools/qmod_model.py).

(a) With every non-ideality off, the model's codes are those of architecture section 1's difference equations,
    computed here from the same input and the steering table, cycle for cycle.
(b) Each non-ideality moves a figure the way its equation says.
(c) A missing, repeated, unknown or garbled parameter stops the model, naming the entry; the runner exits non-zero.
(d) The ideal model at -6 dBFS over 2^13 points.
Records are 2^11 points except (d).
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import qmod_model  # noqa: E402
import spectrum  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "ideal.params"
RUNNER = ROOT / "tools" / "qmod_model.py"
T = 15.0916           # ns
T_SAMPLE = 7.0        # ns after clk: array A holds the IF
FIN = 0.257169        # the sndr tone
FIN_IMAGE = 0.242831  # the irr tone
SHORT = 2 ** 11


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """The compiled model, and a function that runs it on the ideal parameters with some entries changed."""
    here = tmp_path_factory.mktemp("model")
    vvp = qmod_model.compile_model(here)
    count = [0]

    def run(changes=None, amp=0.4, fin=FIN, cycles=SHORT, warmup=8, phase=0.0, noise=0, seed=1, trace=False):
        count[0] += 1
        params = here / f"p{count[0]}.params"
        params.write_text(edited(IDEAL.read_text(), changes or {}))
        codes = here / f"c{count[0]}.txt"
        trace_file = here / f"t{count[0]}.txt" if trace else None
        output = qmod_model.simulate(vvp, params, codes, amp, fin, phase, warmup, cycles, noise, seed, trace_file)
        return qmod_model.record(codes, 0.4), output, trace_file

    return run


def edited(text, changes):
    """The parameter text with entries replaced; a table's value is a list of (x, a) rows."""
    for name, value in changes.items():
        if isinstance(value, list):
            text = re.sub(rf"^{name} = .*\n", "", text, flags=re.M)
            text += "".join(f"{name} = {x!r} {a!r}\n" for x, a in value)
        else:
            text, n = re.subn(rf"^{name} = .*$", f"{name} = {value!r}", text, flags=re.M)
            assert n == 1, name
    return text


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            name, _, value = line.partition("=")
            values.setdefault(name.strip(), []).append([float(x) for x in value.split()])
    return values


# ---- (a) the difference equations ---------------------------------------------------------------------------

def equations(params, amp, fin, phase, warmup, cycles, settle1=0.0, settle2=0.0):
    """Architecture section 1 as difference equations, with the drawn coefficients and the steering table.

    The codes of cycle c are the decisions at its PL from w2 as it stands; the integrators are held at zero
    until reset's release (2 ns into cycle 4), so the LO state is (c - 4) mod 4 from then. Incomplete settling
    leaves a fraction of each step: w += (1 - settle) x step."""
    p = {name: rows[0][0] for name, rows in params.items() if len(rows) == 1}
    vref = p["vref"]
    b1 = (p["ca0"] + p["ca1"] + p["ca2"]) / p["cf1i"]
    c1 = p["c1i"] / p["cf2i"]
    a2 = (p["cdi0"] + p["cdi1"] + p["cdi2"]) / p["cf2i"]
    thresholds = (-p["vlad_i"], 0.0, p["vlad_i"])
    w1 = [0.0, 0.0]
    w2 = [0.0, 0.0]
    codes = []
    for c in range(warmup + cycles):
        count = [sum(w > th for th in thresholds) for w in w2]
        if c >= warmup:
            codes.append(tuple(count))
        if c < 4:
            continue
        vI, vQ = (vref * (2 * k - 3) / 3 for k in count)
        u = amp * math.sin(2 * math.pi * fin * (c * T + T_SAMPLE) / T + phase)
        # The steering table: what I1 and Q1 get in each LO state.
        into = [(u - vI, -vQ), (-vI, -u - vQ), (-u - vI, -vQ), (-vI, u - vQ)][(c - 4) % 4]
        w2 = [w2[k] + (1 - settle2) * (c1 * w1[k] - a2 * (vI, vQ)[k]) for k in (0, 1)]
        w1 = [w1[k] + (1 - settle1) * b1 * into[k] for k in (0, 1)]
    return codes


@pytest.mark.parametrize("amp, phase", [(0.4, 0.0), (0.7, 1.3)])
def test_ideal_model_is_the_difference_equations(model, amp, phase):
    cycles = 400
    z, _, trace = model(amp=amp, phase=phase, cycles=cycles, trace=True)
    expected = equations(read_params(IDEAL), amp, FIN, phase, 8, cycles)
    got = [(int(round(1.5 * (x.real / 0.4 + 1))), int(round(1.5 * (x.imag / 0.4 + 1)))) for x in z]
    first = next((n for n in range(cycles) if got[n] != expected[n]), None)
    assert first is None, f"cycle {first}: model {got[first]}, equations {expected[first]}"
    assert {i for i, _ in got} == {0, 1, 2, 3}, "the record does not reach every level"
    # The trace holds the LO state of each cycle as the table counts it.
    states = [line.split()[3] for line in trace.read_text().splitlines()[1:]]
    assert states == [format(1 << ((n + 8 - 4) % 4), "04b") for n in range(cycles)]


def test_settling_leaves_a_fraction_of_each_step(model):
    cycles = 400
    z = model({"settle1": 0.25, "settle2": 0.1}, cycles=cycles)[0]
    expected = equations(read_params(IDEAL), 0.4, FIN, 0.0, 8, cycles, settle1=0.25, settle2=0.1)
    got = [(int(round(1.5 * (x.real / 0.4 + 1))), int(round(1.5 * (x.imag / 0.4 + 1)))) for x in z]
    assert got == expected
    assert got != equations(read_params(IDEAL), 0.4, FIN, 0.0, 8, cycles)


# ---- (b) each non-ideality ----------------------------------------------------------------------------------

def sndr(z, fin=FIN):
    return spectrum.sndr_db(z, fin - 0.25)


def test_input_memory_raises_the_noise_floor(model):
    # eps folds quantization noise from near fs/2 into the band: about 20 log10(eps) (design review R3).
    clean = sndr(model()[0])
    some = sndr(model({"eps_a": 1e-2})[0])
    more = sndr(model({"eps_a": 3e-2})[0])
    array_b = sndr(model({"eps_b": 3e-2})[0])
    print(f"sndr_db at eps_a = 0, 1e-2, 3e-2: {clean:.1f}, {some:.1f}, {more:.1f}; eps_b = 3e-2: {array_b:.1f}")
    assert some < clean - 5
    assert more < some - 4
    assert array_b < clean - 10


@pytest.mark.parametrize("error", [0.02, -0.05])
def test_iq_gain_error_makes_the_image(model, error):
    # CF1's mismatch e moves the in-band STF by e x |1 - STF| (0.077 at the band's edge): IRR ~ 20 log10(2 / (e 0.077)).
    fb = FIN_IMAGE - 0.25
    clean = spectrum.irr_db(model(fin=FIN_IMAGE)[0], fb)
    z = model({"cf1i": 2400e-15 * (1 + error)}, fin=FIN_IMAGE)[0]
    irr = spectrum.irr_db(z, fb)
    expected = 20 * math.log10(2 / (abs(error) * 0.077))
    print(f"irr_db: {clean:.1f} matched, {irr:.1f} at e = {error} (expected about {expected:.1f})")
    assert clean > 72
    assert expected - 6 < irr < expected + 6


def test_stage1_offset_is_the_dc(model):
    # At DC the loop holds the mean of v at dw1 / b1 (b1 = 3/8): c = dw1i / b1 + j dw1q / b1, offset 2 |c|.
    dwi, dwq = 0.3e-3, -0.2e-3
    z = model({"dw1i": dwi, "dw1q": dwq})[0]
    _, _, c = spectrum.tone_fit(z, FIN - 0.25)
    assert c.real == pytest.approx(dwi / 0.375, rel=0.05)
    assert c.imag == pytest.approx(dwq / 0.375, rel=0.05)
    assert spectrum.offset_mv(z, FIN - 0.25) == pytest.approx(2e3 * abs(complex(dwi, dwq)) / 0.375, rel=0.05)
    clean = spectrum.offset_mv(model()[0], FIN - 0.25)
    assert clean < 0.01


def test_finite_gain_leaks(model):
    # Stage 1's leak lam = (1 + Cin/CF1) / A lets stage 2's offset through to DC:
    # mean v = lam dw2 / (b1 c1) / (1 + lam a2 / (b1 c1)); with infinite gain stage 1 holds it off.
    dw2 = 1e-3
    held = spectrum.tone_fit(model({"dw2i": dw2})[0], FIN - 0.25)[2]
    a = 30.0
    z = model({"dw2i": dw2, "ota1_a0": [(-1.0, a), (1.0, a)]})[0]
    leaked = spectrum.tone_fit(z, FIN - 0.25)[2]
    lam = (1 + 3 / 8) / a
    k = lam / (0.375 * 5 / 7)
    expected = k * dw2 / (1 + k * 3 / 7)
    print(f"dc of dw2 = 1 mV: {held.real * 1e3:.4f} mV at A = 1e9, {leaked.real * 1e3:.4f} mV at A = {a} (expected {expected * 1e3:.4f})")
    assert abs(held) < 1e-6
    assert leaked.real == pytest.approx(expected, rel=0.1)
    # And the noise floor rises as the gain falls.
    assert sndr(model({"ota1_a0": [(-1.0, 10.0), (1.0, 10.0)]})[0]) < sndr(model()[0]) - 4


def test_gain_table_is_interpolated_and_flat_beyond_its_ends(model):
    flat = model({"dw2i": 1e-3, "ota1_a0": [(-1.0, 30.0), (1.0, 30.0)]})[0]
    # Points far beyond the swing change nothing; the table is held flat beyond its ends.
    wide = model({"dw2i": 1e-3, "ota1_a0": [(-3.0, 5.0), (-2.0, 30.0), (2.0, 30.0), (3.0, 1e9)]})[0]
    ends = model({"dw2i": 1e-3, "ota1_a0": [(5.0, 30.0), (6.0, 1e9)]})[0]
    assert np.array_equal(flat, wide) and np.array_equal(flat, ends)
    # Linear between points: a middle point on the line changes nothing, one off it does.
    line = model({"dw2i": 1e-3, "ota1_a0": [(-1.0, 20.0), (1.0, 40.0)]})[0]
    on_line = model({"dw2i": 1e-3, "ota1_a0": [(-1.0, 20.0), (0.0, 30.0), (1.0, 40.0)]})[0]
    off_line = model({"dw2i": 1e-3, "ota1_a0": [(-1.0, 20.0), (0.0, 60.0), (1.0, 40.0)]})[0]
    assert np.array_equal(line, on_line)
    assert not np.array_equal(line, flat) and not np.array_equal(line, off_line)


def test_comparator_offsets_move_the_thresholds(model):
    # A comparator trips at thr + off: offsets of +22.2 mV (low) and -22.2 mV (high) make a ladder of +-100 mV.
    vlad = 0.4 * 22 / 72
    ladder = model({"vlad_i": 0.1})[0]
    offsets = model({"offlo_i": vlad - 0.1, "offhi_i": 0.1 - vlad})[0]
    wrong_sign = model({"offlo_i": 0.1 - vlad, "offhi_i": vlad - 0.1})[0]
    assert np.array_equal(ladder, offsets)
    assert not np.array_equal(ladder, wrong_sign)
    # A ladder off its ratio (c2 a2 off by 18%) costs SNDR.
    assert sndr(ladder) < sndr(model()[0]) - 4


def test_noise_is_seeded_and_raises_the_floor(model):
    one = model({"n1_vrms": 1e-3}, noise=1, seed=7)[0]
    again = model({"n1_vrms": 1e-3}, noise=1, seed=7)[0]
    other = model({"n1_vrms": 1e-3}, noise=1, seed=8)[0]
    off = model({"n1_vrms": 1e-3}, noise=0)[0]
    assert np.array_equal(one, again)
    assert not np.array_equal(one, other)
    assert np.array_equal(off, model()[0])
    # 1 mV rms a sample per channel at the input, 2 x 0.007546 of its power in band, against the 0.2 V tone: SNR
    # 61.7 dB; on 2^11 points the band's noise bins are 12 of about 31 (the tone's and DC's are left out), so
    # the figure reads about 4 dB higher. Three times the noise is 9.5 dB less.
    more = model({"n1_vrms": 3e-3}, noise=1, seed=7)[0]
    print(f"sndr_db with n1_vrms = 0, 1 mV, 3 mV: {sndr(off):.1f}, {sndr(one):.1f}, {sndr(more):.1f}")
    assert 60 < sndr(one) < 70
    assert sndr(more) == pytest.approx(sndr(one) - 9.5, abs=3)


# ---- (c) the parameter file ---------------------------------------------------------------------------------

def ideal_lines():
    return IDEAL.read_text().splitlines(keepends=True)


def without(name):
    return "".join(line for line in ideal_lines() if not line.startswith(f"{name} ="))


BROKEN = {
    "missing": (without("cp2"), "cp2"),
    "repeated": (IDEAL.read_text() + "ca1 = 300e-15\n", "ca1"),
    "unknown": (IDEAL.read_text() + "cf3i = 1e-12\n", "cf3i"),
    "garbled number": (IDEAL.read_text().replace("ca0 = 300e-15", "ca0 = 300e-15x"), "ca0"),
    "comma": (IDEAL.read_text().replace("cb2 = 300e-15", "cb2 = 300,0e-15"), "cb2"),
    "not a number": (IDEAL.read_text().replace("eps_a = 0", "eps_a = nan"), "eps_a"),
    "not finite": (IDEAL.read_text().replace("dw1i = 0", "dw1i = 1e999"), "dw1i"),
    "two values": (IDEAL.read_text().replace("vref = 0.4", "vref = 0.4 0.5"), "vref"),
    "no value": (IDEAL.read_text().replace("offhi_q = 0", "offhi_q ="), "offhi_q"),
    "no equals sign": (IDEAL.read_text().replace("cf2q = 350e-15", "cf2q 350e-15"), "cf2q"),
    "one-row table": (without("ota2_a0") + "ota2_a0 = 0 1e9\n", "ota2_a0"),
    "table not increasing": (without("ota1_a0") + "ota1_a0 = 1 1e9\nota1_a0 = -1 1e9\n", "ota1_a0"),
    "table row of one value": (without("ota1_a0") + "ota1_a0 = -1 1e9\nota1_a0 = 1\n", "ota1_a0"),
    "negative capacitance": (IDEAL.read_text().replace("cf1q = 2400e-15", "cf1q = -2400e-15"), "cf1q"),
    "settle of 1": (IDEAL.read_text().replace("settle2 = 0", "settle2 = 1"), "settle2"),
    "zero gain": (without("ota2_a0") + "ota2_a0 = -1 1e9\nota2_a0 = 1 0\n", "ota2_a0"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_parameter_file_stops_the_runner(tmp_path, case):
    text, entry = BROKEN[case]
    params = tmp_path / "broken.params"
    params.write_text(text)
    result = subprocess.run([sys.executable, str(RUNNER), "run", str(params), "--amp", "0.4", "--fin", str(FIN),
                             "--cycles", "16", "--workdir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert f"'{entry}'" in result.stderr
    assert "sign_db" not in result.stdout


def test_missing_parameter_file_and_plusargs_stop(tmp_path):
    result = subprocess.run([sys.executable, str(RUNNER), "figures", str(tmp_path / "absent.params"),
                             "--workdir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "absent.params" in result.stderr
    vvp = qmod_model.compile_model(tmp_path)
    for plusargs, message in ([f"+codes={tmp_path / 'c.txt'}"], "+params"), ([f"+params={IDEAL}"], "+codes"), \
            ([f"+params={IDEAL}", f"+codes={tmp_path / 'c.txt'}", "+amp=0.4V"], "+amp"), \
            ([f"+params={IDEAL}", f"+codes={tmp_path / 'c.txt'}", "+cycles=-3"], "+cycles"):
        run = subprocess.run(["vvp", "-n", str(vvp)] + plusargs, capture_output=True, text=True)
        assert run.returncode != 0 and message in run.stdout + run.stderr, plusargs


def test_runner_prints_every_parameter_before_the_figures(tmp_path):
    result = subprocess.run([sys.executable, str(RUNNER), "run", str(IDEAL), "--amp", "0.4", "--fin", str(FIN),
                             "--cycles", "256", "--workdir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    first_figure = min(i for i, line in enumerate(lines) if line.startswith("sign_db = "))
    printed = sorted(line.split(" = ")[0] for line in lines[:first_figure] if " = " in line and not line.startswith("note"))
    entries = sorted(line.split("=")[0].strip() for line in ideal_lines() if "=" in line and not line.startswith("#"))
    assert printed == entries
    assert "vref = 0.4" in lines[:first_figure]
    assert "sndr_db" not in result.stdout        # 256 points: no SNDR
    assert "note: no irr_db" in result.stdout     # 256 points hold the tone and its mirror in shared bins


# ---- (d) the ideal loop at -6 dBFS --------------------------------------------------------------------------

def test_ideal_sndr_at_minus_6_dbfs(model):
    # Measured: 80.92 dB (this model, tests/cases/ideal.params, 2^13 points after 8 cycles, 0.257169 fs, -6 dBFS,
    # noise off); the published loop's ideal is about 79 dB (architecture section 1).
    z = model(cycles=2 ** 13)[0]
    figures = spectrum.figures(z, FIN - 0.25, 0.4)
    print(f"ideal model, -6 dBFS, 2^13 points: sndr_db = {figures['sndr_db']:.2f}, amplitude_dbfs = {figures['amplitude_dbfs']:.2f}")
    assert figures["sndr_db"] > 66
    assert figures["amplitude_dbfs"] == pytest.approx(-6.02, abs=0.1)
    assert figures["sign_db"] > 60
