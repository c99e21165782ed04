#!/usr/bin/env python3
"""The `mod` bench of qmod: the whole modulator on transistors at a corner, and the model's agreement with it.

Run by the sign-off as a command bench, once a corner, from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST (every leaf cell of the configuration: s1net and OTA1 from their extractions) and SIGNOFF_CORNER,
_VDD, _VREF, _TEMP set (architecture section 6). In order, so that a failure costs minutes and not the long run:

1. the corner's block measurements at its nominal point: tools/model_bench.py, the model bench's nominal run
   (a few minutes), in the subfolder blocks/, gives the model's parameter file with each parameter beside its
   measurement (blocks/params.txt, blocks/model_bench.log);
2. the model (rtl/qmod_model.sv) runs the same stimulus and record as the deck below: the IF tone of
   benches/mod.sp and its fixture (amplitude, frequency, phase 0 at t = 0), reset for four cycles, 8 warm-up and
   256 recorded cycles, its noise off (the transistors are silent in transient), and the same tone fit;
3. the whole modulator on transistors: benches/mod.sp with its fixture, one ngspice run (264 cycles, about half an
   hour on one thread); its log must hold no solver stop or error line;
4. tools/spectrum.py samples the output bits once a cycle and fits the tone, as the deck bench's post did;
5. delta_db = |20 log10(a_model / a_transistors)| (the specification's `agree`).

Prints `name = value` lines: the deck's (power_mw, vg_shift_mv, w*_pk_v), the spectrum's (sign_db, amplitude_v, mirror_v,
offset_mv, amplitude_dbfs), model_amplitude_v and delta_db. Exits non-zero, with the step's name, on any failure.
"""

import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import model_bench  # noqa: E402
import spectrum  # noqa: E402

DECK = os.path.join(ROOT, "benches", "mod.sp")
PERIOD = 15.0916e-9
WARMUP, CYCLES = 8, 256
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.I)


class BenchError(Exception):
    """A step of the bench that gave no figure; its message names the step."""


def subckt_names(text):
    return {m.group(1).lower() for m in map(SUBCKT.match, text.splitlines()) if m}


def inline(path, drop):
    """The deck's text with its relative .include lines replaced by the files' text (recursively), and every
    .subckt whose name is in `drop` (the configuration's leaf cells, which the netlist supplies) left out."""
    lines, skipping = [], False
    with open(path) as f:
        text = f.read()
    for line in text.splitlines():
        m = INCLUDE.match(line)
        if m and not os.path.isabs(m.group(1)):
            lines.append(inline(os.path.join(os.path.dirname(path), m.group(1)), drop))
            continue
        s = SUBCKT.match(line)
        if s and s.group(1).lower() in drop:
            skipping = True
        if not skipping:
            lines.append(line)
        if skipping and ENDS.match(line):
            skipping = False
    return "\n".join(lines)


def deck_params(text, names):
    """The numeric .param values that the stimulus is made of, read from the deck (never typed in here)."""
    found = {}
    for line in text.splitlines():
        m = PARAM.match(line)
        if m and m.group(1).lower() in names:
            found[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"stimulus: the deck has no numeric .param {', '.join(missing)}")
    return found


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"setup: {name} is not set (this bench runs under signoff)")
    return value


def run_model(params, amp, fin, workdir):
    cmd = [sys.executable, os.path.join(ROOT, "tools", "qmod_model.py"), "run", params, "--amp", repr(amp),
           "--fin", repr(fin), "--phase", "0", "--warmup", str(WARMUP), "--cycles", str(CYCLES), "--noise", "0",
           "--codes", os.path.join(workdir, "model_codes.txt"), "--workdir", os.path.join(workdir, "model")]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(workdir, "model.log"), "w") as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"model: tools/qmod_model.py exited {done.returncode} (log {workdir}/model.log)")
    figs = model_bench.parse_figures(done.stdout)
    try:
        amplitude = float(figs["amplitude_v"])
    except (KeyError, ValueError):
        raise BenchError("model: no amplitude_v in the runner's output") from None
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise BenchError(f"model: amplitude_v = {amplitude} is not a positive number")
    return amplitude


def main():
    t0 = time.time()
    workdir = os.path.abspath(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner, vdd, vref = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VREF"))
    os.makedirs(workdir, exist_ok=True)

    # 1. the corner's nominal parameters
    blocks = os.path.join(workdir, "blocks")
    os.makedirs(blocks, exist_ok=True)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_bench.py")], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=blocks))
    with open(os.path.join(blocks, "model_bench.log"), "w") as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"blocks: tools/model_bench.py exited {done.returncode} ({blocks}/model_bench.log: "
                         f"{(done.stdout + done.stderr).strip().splitlines()[-1:]})")
    params = os.path.join(blocks, "params.txt")
    if not os.path.isfile(params):
        raise BenchError(f"blocks: no parameter file {params}")
    print(f"# mod bench, {corner}: block measurements and parameter file {params} in {time.time() - t0:.0f} s",
          flush=True)

    # 2. the model on the deck's own stimulus
    with open(netlist) as f:
        leaves = subckt_names(f.read())
    # the deck's first line is its title, which ngspice reads as such only in the first line of a file
    title, _, body = inline(DECK, leaves).partition("\n")
    deck_text = f"* {title}\n{body}"
    stim = deck_params(deck_text, ("amp", "fin", "ncyc"))
    if int(stim["ncyc"]) != WARMUP + CYCLES:
        raise BenchError(f"stimulus: the deck runs {stim['ncyc']:g} cycles, the record {WARMUP} + {CYCLES}")
    a_model = run_model(params, 2 * stim["amp"], stim["fin"], workdir)
    print(f"model_amplitude_v = {a_model:.6g}", flush=True)

    # 3. the whole modulator on transistors
    with open(header) as f:
        head = f.read()
    with open(os.path.join(workdir, "mod.sp"), "w") as f:
        f.write(f"* mod at {corner}: the configuration's header and cells, then benches/mod.sp with its includes\n"
                f"{head}\n.include {netlist}\n{deck_text}\n")
    model_bench.write_spiceinit(workdir)
    t1 = time.time()
    log = os.path.join(workdir, "mod.log")
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", "mod.sp"], cwd=workdir, stdout=f, stderr=subprocess.STDOUT,
                             env=dict(os.environ, SPICE_USERINIT_DIR=workdir))
    with open(log) as f:
        text = f.read()
    print(f"# mod: the whole modulator ran {(time.time() - t1) / 60:.1f} minutes (ngspice, one thread); log {log}",
          flush=True)
    if rc != 0:
        raise BenchError(f"mod: ngspice exited {rc} (log {log})")
    try:
        model_bench.check_log(text, "mod")
    except model_bench.MeasurementError as error:
        raise BenchError(str(error)) from None
    deck_figs = model_bench.parse_figures(text)
    # the figures that the deck echoes (its vg_i1_mv .. vg_q2_mv are `meas` lines, in the log for reading)
    for name in ("power_mw", "vg_shift_mv", "w1i_pk_v", "w1q_pk_v", "w2i_pk_v", "w2q_pk_v"):
        if name not in deck_figs:
            raise BenchError(f"mod: the deck printed no {name} (log {log})")
        print(f"{name} = {deck_figs[name]}")

    # 4. the output codes and the tone fit
    try:
        time_axis, bits = spectrum.read_wave(os.path.join(workdir, "mod_codes_wave.txt"))
        rows = spectrum.sample_codes(time_axis, bits, PERIOD, WARMUP * PERIOD + 10e-9, CYCLES, vdd)
        spectrum.write_codes(rows, os.path.join(workdir, "codes.txt"))
        figs = spectrum.figures(spectrum.complex_record(rows, vref), stim["fin"] - 0.25, vref)
    except (OSError, spectrum.RecordError) as error:
        raise BenchError(f"spectrum: {error}") from None
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")

    # 5. agreement of model and transistors
    delta = abs(20 * math.log10(a_model / figs["amplitude_v"]))
    print(f"delta_db = {delta:.4g}")
    print(f"# mod bench, {corner}: {(time.time() - t0) / 60:.1f} minutes in all", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_bench.MeasurementError) as error:
        print(f"Error: mod bench: {error}", file=sys.stderr)
        sys.exit(1)
