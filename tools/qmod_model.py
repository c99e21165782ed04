#!/usr/bin/env python3
"""Runner of qmod's real-number model: compiles rtl/qseq.sv, rtl/qmod_model.sv and rtl/qmod_run.sv with Icarus,
runs them on a parameter file, and prints the model's figures from tools/spectrum.py.

    qmod_model.py run PARAMS --amp V --fin F [--phase RAD] [--warmup N] [--cycles N] [--noise 0|1] [--seed N]
                             [--codes FILE] [--trace FILE] [--workdir DIR]
    qmod_model.py figures PARAMS [--noise 0|1] [--seed N] [--workdir DIR]

`run` prints every parameter that the model read (name = value), then the tone fit's figures at the baseband
tone fb = fin - 0.25 (spectrum.figures: sign_db, amplitude_v, mirror_v, offset_mv, amplitude_dbfs, and sndr_db on
4096 points or more) and irr_db (spectrum.irr_db, where the record holds the tone and its mirror apart).
`figures` runs the specification's set at -6 dBFS (an IF of 0.4 V differential peak), 2^13 points each:
0.257169 fs for sndr_db and offset_mv, 0.242831 fs for irr_db.

Every figure is the model's (rtl/qmod_model.sv), not a transistor simulation's. Each call works in a directory
of its own under the work dir (default build/model/), so that runs side by side do not share files. It exits
non-zero on any failure: a compile error, a $fatal of the model (a missing, repeated, unknown or garbled
parameter), a missing or garbled codes file, a figure that is not finite.
"""

import argparse
import math
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("qseq.sv", "qmod_model.sv", "qmod_run.sv")]
DEFAULT_WORKDIR = ROOT / "build" / "model"

AMP_M6DBFS = 0.4          # V, IF differential peak: a baseband tone of 0.2 V, -6 dBFS at vref = 0.4 V
FIN_SNDR = 0.257169       # fs: the tone of sndr_db and offset_mv
FIN_IRR = 0.242831        # fs: the tone of irr_db (lands at -0.007169 fs)
POINTS = 2 ** 13
WARMUP = 8                # as the whole-modulator bench
PARAM_TAG = "qmod_model: param "


class ModelError(RuntimeError):
    """The model could not be built or run, or gave no record."""


def compile_model(workdir):
    """Icarus: the three sources into workdir/qmod_run.vvp. Returns its path."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not source.is_file():
            raise ModelError(f"missing source {source}")
    out = workdir / "qmod_run.vvp"
    command = ["iverilog", "-g2012", "-s", "qmod_run", "-o", str(out)] + [str(s) for s in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"iverilog: {error}") from None
    text = result.stdout + result.stderr
    if result.returncode != 0 or not out.is_file() or "error" in text.lower():
        raise ModelError(f"iverilog failed (exit {result.returncode}):\n{text}")
    return out


def simulate(vvp, params, codes, amp, fin, phase=0.0, warmup=WARMUP, cycles=POINTS, noise=0, seed=1, trace=None):
    """One run of the compiled model. Returns its output; raises ModelError on a $fatal or a missing record."""
    codes = Path(codes)
    if codes.exists():
        codes.unlink()
    plusargs = [f"+params={params}", f"+codes={codes}", f"+amp={float(amp)!r}", f"+fin={float(fin)!r}", f"+phase={float(phase)!r}",
                f"+warmup={warmup}", f"+cycles={cycles}", f"+noise={noise}", f"+seed={seed}"]
    if trace:
        plusargs.append(f"+trace={trace}")
    try:
        result = subprocess.run(["vvp", "-n", str(vvp)] + plusargs, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"vvp: {error}") from None
    text = result.stdout + result.stderr
    stops = [line for line in text.splitlines() if line.startswith(("FATAL", "ERROR", "Error", "error"))]
    if result.returncode != 0 or stops:
        raise ModelError(f"the model stopped (exit {result.returncode}):\n" + "\n".join(stops or text.splitlines()[-5:]))
    if not codes.is_file():
        raise ModelError(f"the model wrote no codes file {codes}")
    return text


def parameters(output):
    """The parameters that the model read, as it printed them: [(name, value text)]."""
    found = []
    for line in output.splitlines():
        if line.startswith(PARAM_TAG):
            name, _, value = line[len(PARAM_TAG):].partition(" = ")
            found.append((name.strip(), value.strip()))
    if not found:
        raise ModelError("the model printed no parameters")
    return found


def vref_of(params_read):
    values = [value for name, value in params_read if name == "vref"]
    if len(values) != 1:
        raise ModelError("the model did not print vref once")
    return float(values[0])


def notes(output):
    """The model's other messages (stimulus, noise), as notes."""
    return [line.replace("qmod_model: ", "note: ", 1) for line in output.splitlines()
            if line.startswith("qmod_model: ") and not line.startswith(PARAM_TAG)]


def record(codes, vref):
    """The codes file as the complex record z = I + jQ in input volts (spectrum.read_codes)."""
    return spectrum.complex_record(spectrum.read_codes(codes), vref)


def tone_figures(z, fb, vref):
    """spectrum.figures, and irr_db where the record holds the tone's bins and its mirror's apart."""
    out = spectrum.figures(z, fb, vref)
    try:
        out["irr_db"] = spectrum.irr_db(z, fb)
    except spectrum.RecordError as error:
        print(f"note: no irr_db on this record: {error}")
    return out


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def print_parameters(output, params):
    print(f"# parameters read by rtl/qmod_model.sv from {params}")
    for name, value in parameters(output):
        print(f"{name} = {value}")
    for line in notes(output):
        print(line)


def run_dir(workdir):
    workdir = Path(workdir or DEFAULT_WORKDIR)
    workdir.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run-", dir=workdir))


def command_run(args):
    here = run_dir(args.workdir)
    vvp = compile_model(here)
    codes = Path(args.codes) if args.codes else here / "codes.txt"
    output = simulate(vvp, args.params, codes, args.amp, args.fin, args.phase, args.warmup, args.cycles,
                      args.noise, args.seed, args.trace)
    print_parameters(output, args.params)
    print(f"note: model figures (rtl/qmod_model.sv), {args.cycles} cycles after {args.warmup}; codes: {codes}")
    vref = vref_of(parameters(output))
    print_figures(tone_figures(record(codes, vref), args.fin - 0.25, vref))


def command_figures(args):
    here = run_dir(args.workdir)
    vvp = compile_model(here)
    tone = simulate(vvp, args.params, here / "codes_sndr.txt", AMP_M6DBFS, FIN_SNDR, noise=args.noise, seed=args.seed)
    image = simulate(vvp, args.params, here / "codes_irr.txt", AMP_M6DBFS, FIN_IRR, noise=args.noise, seed=args.seed)
    print_parameters(tone, args.params)
    print(f"note: model figures (rtl/qmod_model.sv), -6 dBFS, {POINTS} points after {WARMUP} cycles, noise "
          f"{'on (an estimate), seed ' + str(args.seed) if args.noise else 'off'}; codes in {here}")
    vref = vref_of(parameters(tone))
    fit = spectrum.figures(record(here / "codes_sndr.txt", vref), FIN_SNDR - 0.25, vref)
    figures = {name: fit[name] for name in ("sndr_db", "offset_mv", "amplitude_dbfs", "sign_db")}
    figures["irr_db"] = spectrum.irr_db(record(here / "codes_irr.txt", vref), FIN_IRR - 0.25)
    print_figures(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    run = sub.add_parser("run", help="one run at a given tone")
    run.add_argument("params")
    run.add_argument("--amp", type=float, required=True, help="IF differential peak (V)")
    run.add_argument("--fin", type=float, required=True, help="IF frequency (fs)")
    run.add_argument("--phase", type=float, default=0.0, help="IF phase at t = 0 (rad)")
    run.add_argument("--warmup", type=int, default=WARMUP, help="first recorded cycle")
    run.add_argument("--cycles", type=int, default=POINTS, help="recorded cycles")
    run.add_argument("--codes", help="write the codes here (default: in the run's directory)")
    run.add_argument("--trace", help="write the trace 'n tI tQ s ca cb' here")
    fig = sub.add_parser("figures", help="the specification's set: sndr_db, offset_mv, irr_db")
    fig.add_argument("params")
    for one in (run, fig):
        one.add_argument("--noise", type=int, choices=(0, 1), default=0)
        one.add_argument("--seed", type=int, default=1)
        one.add_argument("--workdir", help=f"default {DEFAULT_WORKDIR}")
    args = parser.parse_args(argv)
    try:
        if args.what == "run":
            if args.cycles < 1 or args.warmup < 0 or args.seed < 0:
                raise ModelError("--cycles must be 1 or more, --warmup and --seed 0 or more")
            command_run(args)
        else:
            command_figures(args)
    except (ModelError, spectrum.RecordError, OSError) as error:
        print(f"qmod_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
