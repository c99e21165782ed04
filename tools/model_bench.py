#!/usr/bin/env python3
"""The `model` bench of qmod: block measurements at a corner (one die a sample), then the real-number model.

Run by the sign-off as a command bench, once a corner at the nominal point and once a mismatch sample, from the
project's root, with SIGNOFF_DIR, SIGNOFF_HEADER (the corner's .lib lines, seed, options, .temp, .params),
SIGNOFF_NETLIST (the configuration's cells: s1net from its extraction) and SIGNOFF_CORNER, _SEED, _VDD, _VCM,
_VREF, _TEMP set. It

1. simulates one die in one ngspice session (benches/model/sample.sp, design review H2): stage 1 and 2 clocked
   through the four LO states (stage 1's I/Q gain, then both stages' unchopped offsets a cycle at zero input once
   the start-up has settled, then one phase 2 held for each stage's settling fraction), the six comparators'
   offsets and the ladders' thresholds, and every unit capacitance of arrays A and B, CF1, c1, CF2 and the
   stage-2 DACs, the draw included;
2. measures what no draw moves much at the corner's nominal point (the header without its mismatch sections), in
   every run, since runs share nothing: OTA1's and OTA2's incremental DC gain against differential output
   (benches/model/ota_a0.sp), the stray capacitance at the virtual grounds and the integrators' phase-2 noise
   (benches/model/vg.sp), array A's and B's input memory (benches/model/track.sp); the nominal run alone also
   runs benches/model/settle.sp (the largest stage-1 step from reset), a cross-check printed beside the
   sample deck's settling fractions;
3. writes the model's parameter file ($SIGNOFF_DIR/params.txt, the model's contract), printing every parameter
   beside the measurement that made it, and the figures of the block rows s1_offset and comp_offset for this die;
   then runs the model: python3 tools/qmod_model.py figures PARAMS --noise 1, and prints its figures.

A failed measurement gives no parameter (design review H4): a deck whose log holds a transient operating point,
"Timestep too small", an error line, a failed measure or a figure that is missing or not finite stops the bench
with the block's name and a non-zero exit. Every figure printed is from the schematic or extracted cells that the
configuration lists (s1net and OTA1 from their extractions in qmod.toml), never from the model unless named so.
"""

import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")

KB = 1.380649e-23  # Boltzmann's constant (J/K)

# Tolerance of the sample deck (shown against 1e-4 on the same sample: design notes, the model bench).
SAMPLE_RELTOL = "1e-3"


class MeasurementError(Exception):
    """A block measurement that gives no figure; its message names the block."""


# --- logs and figures -----------------------------------------------------------------------------------

LOG_FAULTS = (
    (re.compile(r"transient op", re.I), "the operating point failed and became a transient one"),
    (re.compile(r"timestep too small", re.I), "the solver stopped (timestep too small)"),
    (re.compile(r"\bfailed!", re.I), "a measure failed"),
    (re.compile(r"^\s*error\b", re.I | re.M), "an error line"),
)


def check_log(text, block):
    """Raise MeasurementError naming the block if the ngspice log shows a failed run."""
    for pattern, what in LOG_FAULTS:
        m = pattern.search(text)
        if m:
            line = text[text.rfind("\n", 0, m.start()) + 1:text.find("\n", m.end()) if "\n" in text[m.end():] else len(text)]
            raise MeasurementError(f"{block}: {what}: {line.strip()}")


FIG_LINE = re.compile(r"^([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """The `name = value` lines of a log (ngspice's print); the last one of a name wins. Values stay text."""
    out = {}
    for line in text.splitlines():
        m = FIG_LINE.match(line.strip())
        if m:
            out[m.group(1).lower()] = m.group(2)
    return out


def figure(figs, name, block):
    """A finite float from the parsed figures, or MeasurementError naming the block."""
    if name not in figs:
        raise MeasurementError(f"{block}: no figure {name} in its log")
    try:
        v = float(figs[name])
    except ValueError:
        raise MeasurementError(f"{block}: figure {name} is not a number: {figs[name]!r}")
    if not math.isfinite(v):
        raise MeasurementError(f"{block}: figure {name} is not finite: {figs[name]}")
    return v


# --- netlists -------------------------------------------------------------------------------------------

def subckt_blocks(text):
    """{name: [lines]} of every .subckt in a netlist (continuation lines joined)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    out, cur, body = {}, None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            cur, body = words[1], []
        elif key == ".ends":
            if cur is not None:
                out[cur] = body
            cur = None
        elif cur is not None:
            body.append(line)
    return out


def subckt_text(text, name):
    """The text of `.subckt NAME ... .ends` from a file's text (for the levels above the leaves)."""
    m = re.search(r"^\.subckt\s+%s\s.*?^\.ends\b[^\n]*" % re.escape(name), text, re.M | re.S | re.I)
    if not m:
        raise MeasurementError(f"levels: no .subckt {name}")
    return m.group(0) + "\n"


def cap_units(body):
    """[(instance, plus, minus)] of the cap_cmim instances in a subcircuit's lines."""
    out = []
    for line in body:
        words = line.split(";")[0].split("$")[0].split()
        if len(words) >= 4 and words[0][0] in "xX" and words[3].lower() == "cap_cmim":
            out.append((words[0].lower(), words[1], words[2]))
    return out


def classify(units, groups, cell):
    """Sort a cell's unit capacitors into groups by their nets.

    groups: {group: ((plus, minus), count)}; every group must hold exactly `count` units, else MeasurementError.
    Returns {group: [instance, ...]} in the order of the netlist."""
    out = {g: [] for g in groups}
    for inst, plus, minus in units:
        for g, (nets, _) in groups.items():
            if (plus.lower(), minus.lower()) == (nets[0].lower(), nets[1].lower()):
                out[g].append(inst)
    for g, (nets, count) in groups.items():
        if len(out[g]) != count:
            raise MeasurementError(f"{cell}: {len(out[g])} cap_cmim units on {nets[0]}-{nets[1]}, expected {count}")
    return out


S1NET_GROUPS = {}
for _j in range(3):
    S1NET_GROUPS[f"ca{_j}p"] = (("ra_p", f"lap{_j}"), 1)
    S1NET_GROUPS[f"ca{_j}n"] = (("ra_n", f"lan{_j}"), 1)
    S1NET_GROUPS[f"cb{_j}p"] = (("rb_p", f"lbp{_j}"), 1)
    S1NET_GROUPS[f"cb{_j}n"] = (("rb_n", f"lbn{_j}"), 1)
S1NET_GROUPS.update({
    "cf1ip": (("vgip", "oip"), 8), "cf1in": (("vgin", "oin"), 8),
    "cf1qp": (("vgqp", "oqp"), 8), "cf1qn": (("vgqn", "oqn"), 8),
})
S2NET_GROUPS = {"c1p": (("c1rp", "c1lp"), 5), "c1n": (("c1rn", "c1ln"), 5),
                "cf2p": (("vgp", "outp"), 7), "cf2n": (("vgn", "outn"), 7)}
for _j in range(3):
    S2NET_GROUPS[f"cd{_j}p"] = (("drp", f"ldp{_j}"), 1)
    S2NET_GROUPS[f"cd{_j}n"] = (("drn", f"ldn{_j}"), 1)


def die_capacitors(netlist_text, top=""):
    """[(label, device path)] of every unit capacitor that the model takes, for the decks' instances xs1 (s1net),
    xs2i and xs2q (s2net), under the instance path `top` ("" or e.g. "xf."). A label is GROUP/k, the k-th unit of
    the group; the stage-2 groups end in the channel (c1pi/0, cd0nq/0)."""
    blocks = subckt_blocks(netlist_text)
    for cell in ("s1net", "s2net"):
        if cell not in blocks:
            raise MeasurementError(f"{cell}: not in the netlist")
    out = []
    s1 = classify(cap_units(blocks["s1net"]), S1NET_GROUPS, "s1net")
    for g, insts in s1.items():
        out += [(f"{g}/{k}", f"c.{top}xs1.{i}.c1") for k, i in enumerate(insts)]
    s2 = classify(cap_units(blocks["s2net"]), S2NET_GROUPS, "s2net")
    for s2top, ch in (("xs2i", "i"), ("xs2q", "q")):
        for g, insts in s2.items():
            out += [(f"{g}{ch}/{k}", f"c.{top}{s2top}.{i}.c1") for k, i in enumerate(insts)]
    return out


def nominal_header(text):
    """The corner's header at its nominal point: each `.lib FILE SECTION_mismatch` read as SECTION."""
    return re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", text, flags=re.M | re.I)


# --- the parameter file -----------------------------------------------------------------------------------

SCALARS = list(("vref ca0 ca1 ca2 cb0 cb1 cb2 cf1i cf1q c1i c1q cf2i cf2q cdi0 cdi1 cdi2 cdq0 cdq1 cdq2 cp1 cp2 "
           "settle1 settle2 eps_a eps_b dw1i dw1q dw2i dw2q vlad_i vlad_q "
           "offlo_i offmid_i offhi_i offlo_q offmid_q offhi_q n1_vrms n2_vrms").split())
TABLES = ["ota1_a0", "ota2_a0"]


def format_params(params, comments):
    """The parameter file's text (the model's contract). params: {name: float} and {table: [(x, y), ...]}.
    Refuses (MeasurementError) a missing, unknown or non-finite entry and a table of fewer than 2 rows or with x
    not increasing."""
    missing = [n for n in SCALARS + TABLES if n not in params]
    if missing:
        raise MeasurementError("params: no measurement for " + ", ".join(missing))
    unknown = [n for n in params if n not in SCALARS + TABLES]
    if unknown:
        raise MeasurementError("params: unknown entries " + ", ".join(unknown))
    lines = ["# qmod model parameters (tools/model_bench.py): SI units (F, V, V/V)"]
    for c in comments:
        lines.append("# " + c)
    for n in SCALARS:
        v = params[n]
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise MeasurementError(f"params: {n} is not a finite number: {v!r}")
        lines.append(f"{n} = {v:.9g}")
    for n in TABLES:
        rows = params[n]
        if len(rows) < 2:
            raise MeasurementError(f"params: table {n} has {len(rows)} rows, needs 2 or more")
        for (x0, _), (x1, _) in zip(rows, rows[1:]):
            if not x1 > x0:
                raise MeasurementError(f"params: table {n}: x not increasing at {x1}")
        for x, y in rows:
            if not (math.isfinite(x) and math.isfinite(y)):
                raise MeasurementError(f"params: table {n} has a non-finite row: {x} {y}")
            lines.append(f"{n} = {x:.6g} {y:.6g}")
    return "\n".join(lines) + "\n"


# --- running decks ------------------------------------------------------------------------------------------

def render(template_name, subs, out_path):
    with open(os.path.join(DECKS, template_name)) as f:
        text = f.read()
    for k, v in subs.items():
        text = text.replace("@" + k + "@", str(v))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise MeasurementError(f"{template_name}: placeholders not filled: {' '.join(sorted(set(left)))}")
    with open(out_path, "w") as f:
        f.write(text)


def run_deck(workdir, name, block):
    """ngspice -b on WORKDIR/NAME.sp (one thread, from the workdir); returns its parsed figures.

    Its output goes to NAME.log and its messages (stderr) to NAME.err, so that a message never lands inside a
    printed number; figures are read from NAME.log only. Raises MeasurementError (naming the block) on a non-zero
    exit or a log that shows a failed run."""
    deck = os.path.join(workdir, name + ".sp")
    log, err = os.path.join(workdir, name + ".log"), os.path.join(workdir, name + ".err")
    t0 = time.time()
    with open(log, "w") as out, open(err, "w") as msg:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=workdir, stdout=out, stderr=msg)
    dt = time.time() - t0
    with open(log) as f:
        text = f.read()
    with open(err) as f:
        messages = f.read()
    print(f"# {block}: {name}.sp ran {dt:.1f} s (ngspice, one thread); log {log}", flush=True)
    if rc != 0:
        raise MeasurementError(f"{block}: ngspice exited {rc} (log {log}, messages {err})")
    check_log(messages, block)
    check_log(text, block)
    return parse_figures(text)


def write_spiceinit(workdir):
    """ngspice's start-up file for the decks: one thread, the kit's compiled device models (PSP), full digits."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    names = sorted(n for n in os.listdir(osdi) if n.endswith(".osdi")) if os.path.isdir(osdi) else []
    if not names:
        raise MeasurementError(f"setup: no compiled device models in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + [f"osdi {os.path.join(osdi, n)}" for n in names]
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def write_levels(workdir):
    """The levels above the leaves that the decks instantiate (ota1, ota2), without the leaves themselves, which
    come from the configuration's netlist (drawn or schematic)."""
    text = ""
    for cell, path in (("ota1", "spice/ota1.spice"), ("ota2", "spice/ota2.spice")):
        with open(os.path.join(ROOT, path)) as f:
            text += subckt_text(f.read(), cell)
    out = os.path.join(workdir, "levels.spice")
    with open(out, "w") as f:
        f.write("* the levels above the leaf cells (spice/ota1.spice, spice/ota2.spice)\n" + text)
    return out


# --- the sample deck: one die ---------------------------------------------------------------------------------

T_CYCLE = 15.0916e-9


# The sample deck's run (benches/model/sample.sp): reset in cycles 0 and 1; the gain in cycles 3 to 6; the offset
# over cycles OFF0 + 1 to OFF1 (one LO period, after two periods of settling); cycle HELD's phase 2 held; the
# comparators' search in cycles 1 to SEARCH_LAST.
OFF0, OFF1, HELD, SEARCH_LAST = 10, 14, 15, 11


def sample_deck_lines(caps):
    """The control lines of benches/model/sample.sp: measures and prints."""
    out, names = [], []
    for k in range(2, OFF1 + 1):
        tk = (k + 1) * T_CYCLE + 3e-9
        for w in ("w1i", "w1q", "w2i", "w2q"):
            out.append(f"meas tran {w}_{k} find {w} at={tk:.6e}")
            names.append(f"{w}_{k}")
    for tag, dt in (("old", 7.4e-9), ("e", 14.4e-9), ("h1", 17.9e-9), ("h2", 21.4e-9)):
        for w in ("w1q", "w2i"):
            out.append(f"meas tran {w}_{tag} find {w} at={HELD * T_CYCLE + dt:.6e}")
            names.append(f"{w}_{tag}")
    ta, tb = SEARCH_LAST * T_CYCLE + 7.6e-9, SEARCH_LAST * T_CYCLE + 14.4e-9
    out.append(f"meas tran tapd_i avg dti from={ta:.6e} to={tb:.6e}")
    out.append(f"meas tran tapd_q avg dtq from={ta:.6e} to={tb:.6e}")
    # the searches are still after their last window (10 ns into cycle SEARCH_LAST)
    tacc = (SEARCH_LAST + 1) * T_CYCLE + 5e-9
    for name, node in (("accl_i", "ai0"), ("accm_i", "ai1"), ("acch_i", "ai2"),
                       ("accl_q", "aq0"), ("accm_q", "aq1"), ("acch_q", "aq2")):
        out.append(f"meas tran {name} find v({node}) at={tacc:.6e}")
    names += ["tapd_i", "tapd_q", "accl_i", "accm_i", "acch_i", "accl_q", "accm_q", "acch_q"]
    for n in names:
        out.append(f"print {n}")
    out.append(cap_lines(caps))
    return "\n".join(out)


def sample_tstop():
    """The end of the sample deck's run: 7 ns into the hold of cycle HELD's phase 2, and a little."""
    return HELD * T_CYCLE + 21.5e-9


def prepare_sample(workdir, header, netlist, caps, reltol=SAMPLE_RELTOL, name="sample"):
    render("sample.sp", {"HEADER": header, "NETLIST": netlist, "LEVELS": os.path.join(workdir, "levels.spice"),
                         "RELTOL": reltol, "TSTOP": f"{sample_tstop():.6e}", "MEAS": sample_deck_lines(caps)},
           os.path.join(workdir, name + ".sp"))


def cap_lines(caps):
    """Control lines that print each unit's capacitance as cap_K (K its index in caps)."""
    out = []
    for k, (_, dev) in enumerate(caps):
        out.append(f"let cap_{k} = @{dev}[capacitance]")
        out.append(f"print cap_{k}")
    return "\n".join(out)


def cap_values(figs, caps, block):
    """{label: F} from a deck's printed cap_K figures."""
    return {label: figure(figs, f"cap_{k}", block) for k, (label, _) in enumerate(caps)}


def cap_groups(vals):
    """The model's capacitances from the unit values {label: F}: {name: F} with ca0..2, cb0..2 (mean of a unit's
    p and n sides), cf1i, cf1q (sum of 8 units, mean of the sides), c1i, c1q (5 units), cf2i, cf2q (7 units),
    cdi0..2, cdq0..2, and the per-side sums used for the stray capacitance (ca_p, ca_n, cf1i_p, ...)."""
    def total(prefix):
        return sum(v for k, v in vals.items() if k.split("/")[0] == prefix)
    out = {}
    for j in range(3):
        out[f"ca{j}"] = (total(f"ca{j}p") + total(f"ca{j}n")) / 2
        out[f"cb{j}"] = (total(f"cb{j}p") + total(f"cb{j}n")) / 2
        for ch in "iq":
            out[f"cd{ch}{j}"] = (total(f"cd{j}p{ch}") + total(f"cd{j}n{ch}")) / 2
    out["ca_p"] = sum(total(f"ca{j}p") for j in range(3))
    out["ca_n"] = sum(total(f"ca{j}n") for j in range(3))
    for ch in "iq":
        out[f"cf1{ch}_p"], out[f"cf1{ch}_n"] = total(f"cf1{ch}p"), total(f"cf1{ch}n")
        out[f"cf1{ch}"] = (out[f"cf1{ch}_p"] + out[f"cf1{ch}_n"]) / 2
        out[f"c1{ch}_p"], out[f"c1{ch}_n"] = total(f"c1p{ch}"), total(f"c1n{ch}")
        out[f"c1{ch}"] = (out[f"c1{ch}_p"] + out[f"c1{ch}_n"]) / 2
        out[f"cf2{ch}_p"], out[f"cf2{ch}_n"] = total(f"cf2p{ch}"), total(f"cf2n{ch}")
        out[f"cf2{ch}"] = (out[f"cf2{ch}_p"] + out[f"cf2{ch}_n"]) / 2
        out[f"cd{ch}_p"] = sum(total(f"cd{j}p{ch}") for j in range(3))
        out[f"cd{ch}_n"] = sum(total(f"cd{j}n{ch}") for j in range(3))
    return out


# --- the nominal decks -------------------------------------------------------------------------------------

# the held differential outputs of the gain tables (V)
A0_GRID = (-0.45, -0.38, -0.3, -0.2, 0.0, 0.2, 0.3, 0.38, 0.45)
A0_POINTS = len(A0_GRID)


def ota_a0_grid():
    return "\n".join(f"let vgrid[{k}] = {v}" for k, v in enumerate(A0_GRID))


def ota_a0_lines():
    out = []
    for k in range(A0_POINTS):
        for v in ("a1", "a2", "v1", "v2"):
            out.append(f"let {v}_{k} = {v}g[{k}]")
            out.append(f"print {v}_{k}")
    return "\n".join(out)


def a0_table(figs, which, block):
    """[(vout, a0)] for OTA `which` (1 or 2), x increasing; MeasurementError if a point is missing or the held
    levels are not increasing."""
    rows = [(figure(figs, f"v{which}_{k}", block), figure(figs, f"a{which}_{k}", block)) for k in range(A0_POINTS)]
    for (x0, _), (x1, _) in zip(rows, rows[1:]):
        if not x1 > x0:
            raise MeasurementError(f"{block}: OTA{which}'s held output is not increasing ({x0:.4g} then {x1:.4g} V)")
    return rows


# --- from figures to parameters ---------------------------------------------------------------------------------

def stage_figures(figs, caps, vref, block="sample"):
    """The sample deck's figures: the model's die-dependent parameters and the block rows' figures.

    Returns (params, rows, notes): params in the model's names, rows {name: value} of the block rows
    (s1_offset_mv, s1_iq_gain_pct, comp_*_mv), notes {param: 'how it was made'}."""
    c = cap_groups(cap_values(figs, caps, block))
    w = {}
    for k in range(2, OFF1 + 1):
        for s in ("w1i", "w1q", "w2i", "w2q"):
            w[s, k] = figure(figs, f"{s}_{k}", block)
    n = OFF1 - OFF0
    p, rows, notes = {}, {}, {}
    for name in ("ca0", "ca1", "ca2", "cb0", "cb1", "cb2", "cf1i", "cf1q", "c1i", "c1q", "cf2i", "cf2q",
                 "cdi0", "cdi1", "cdi2", "cdq0", "cdq1", "cdq2"):
        p[name] = c[name]
        notes[name] = "unit capacitance(s) of this die, mean of p and n sides (sample.sp)"
    window = {}
    for ch in "iq":
        ks = range(OFF0 + 1, OFF1 + 1)
        d1 = (w[f"w1{ch}", OFF1] - w[f"w1{ch}", OFF0]) / n
        d2 = (w[f"w2{ch}", OFF1] - w[f"w2{ch}", OFF0]) / n
        w1m = sum(w[f"w1{ch}", k - 1] for k in ks) / n
        w2m = sum(w[f"w2{ch}", k - 1] for k in ks) / n
        window[ch] = {"d1": d1, "d2": d2, "w1": w1m, "w2": w2m}
        # ideal integrators' reading; leak_correct() takes out the finite gain at these levels
        p[f"dw1{ch}"] = d1
        p[f"dw2{ch}"] = d2 - c[f"c1{ch}"] / c[f"cf2{ch}"] * w1m
        notes[f"dw1{ch}"] = (f"(w1{ch}_{OFF1} - w1{ch}_{OFF0}) / {n} = {d1:.5g} V: zero input, cycles {OFF0 + 1} to "
                             f"{OFF1} (sample.sp)")
        notes[f"dw2{ch}"] = (f"(w2{ch}_{OFF1} - w2{ch}_{OFF0}) / {n} = {d2:.5g} V less stage 2's share of w1, "
                             f"cycles {OFF0 + 1} to {OFF1} (sample.sp)")
    rows["_window"] = window
    # settling: the held cycle's phase 2 (stage 1: array A straight into Q; stage 2 of I: its DAC, and c1 w1i,
    # which sits near stage 1's mean level at that point of the LO period; Q's stage 2 takes c1 w1q, which the
    # DAC's pattern leaves 50 mV off there, against its DAC's 57 mV, so its step can be too small to judge)
    for key, stage, sig in (("settle1", 1, "w1q"), ("settle2", 2, "w2i")):
        old, end = figure(figs, f"{sig}_old", block), figure(figs, f"{sig}_e", block)
        h1, h2 = figure(figs, f"{sig}_h1", block), figure(figs, f"{sig}_h2", block)
        if abs(h2 - old) < 1e-2:
            raise MeasurementError(f"{block}: stage {stage}'s held step ({sig}) is {1e3 * (h2 - old):.3f} mV: "
                                   f"no step to judge")
        # the held phase drifts (design review F2, F8: the integrator's own offset charge goes on once the clocks
        # stop, and it is already in dw): the drift over the hold, taken as linear, is taken out of the target
        target = 2 * h1 - h2
        value = (target - end) / (target - old)
        note = (f"(w_t - w_e) / (w_t - w_old) of {sig} in the held phase 2, w_t = 2 w_h1 - w_h2 (3.5 and 7 ns into "
                f"the hold), step {1e3 * (h2 - old):.1f} mV (without the drift taken out: "
                f"{(h2 - end) / (h2 - old):.4g}) (sample.sp)")
        p[key], notes[key] = value, note
    # the IF at +0.4 V (cycles 3 to 6) and -0.4 V (cycles 7 to 10), LO states 3, 0, 1, 2 in each: A -> Q straight,
    # I straight, Q crossed, I crossed; straight less crossed at each sign, then the two signs' difference, which
    # takes out the DAC's charge and each state's own charge
    def ab(sig, k):  # array A's charge into the channel, straight less crossed, cycles k+1 and k+3
        return (w[sig, k + 1] - w[sig, k]) - (w[sig, k + 3] - w[sig, k + 2])
    gain_i = (ab("w1i", 3) - ab("w1i", 7)) / 4 / 0.4
    gain_q = (ab("w1q", 2) - ab("w1q", 6)) / 4 / 0.4
    if gain_i <= 0 or gain_q <= 0:
        raise MeasurementError(f"{block}: stage 1's gain is not positive (I {gain_i:.4g}, Q {gain_q:.4g})")
    rows["s1_gain_i"] = gain_i
    rows["s1_gain_q"] = gain_q
    rows["s1_iq_gain_pct"] = 100 * abs(gain_i / gain_q - 1)
    # the I/Q gain implied by the capacitances alone (design review H2: the same die's two readings)
    rows["s1_iq_gain_caps_pct"] = 100 * abs(c["cf1q"] / c["cf1i"] - 1)
    # comparators: the search's input at the flip less the nominal threshold (acc), the ladder's thi - tlo (tapd)
    vth = vref * 22 / 72
    for ch in "iq":
        tapd = figure(figs, f"tapd_{ch}", block)
        acc = {j: figure(figs, f"acc{j}_{ch}", block) for j in ("l", "m", "h")}
        for j, a in acc.items():
            if abs(a) > 0.95 * SEARCH_REACH:
                raise MeasurementError(f"comparators: the {ch.upper()} channel's search reached its limit "
                                       f"({1e3 * a:.2f} mV of {1e3 * SEARCH_REACH:.0f} mV)")
        p[f"vlad_{ch}"] = tapd
        notes[f"vlad_{ch}"] = f"thi - tlo of the {ch.upper()} ladder, mean over the last phase 2 (sample.sp)"
        p[f"offlo_{ch}"] = -vth + acc["l"] + tapd
        p[f"offmid_{ch}"] = acc["m"]
        p[f"offhi_{ch}"] = vth + acc["h"] - tapd
        for j, name in (("l", "offlo"), ("m", "offmid"), ("h", "offhi")):
            notes[f"{name}_{ch}"] = f"comparator's flip less the ladder's tap difference (search acc{j}_{ch}, sample.sp)"
        pre = "comp_" if ch == "i" else "comp_q_"
        rows[pre + "off_lo_mv"] = 1e3 * p[f"offlo_{ch}"]
        rows[pre + "off_mid_mv"] = 1e3 * p[f"offmid_{ch}"]
        rows[pre + "off_hi_mv"] = 1e3 * p[f"offhi_{ch}"]
        rows[pre + "offset_mv"] = 1e3 * max(abs(p[f"offlo_{ch}"]), abs(p[f"offmid_{ch}"]), abs(p[f"offhi_{ch}"]))
    return p, rows, notes, c


SEARCH_REACH = 0.016 / (1 - 0.7)


def offset_rows(rows, p):
    """benches/s1_offset.sp's offset figures from the offsets a cycle and the gains: each integrator's offset
    referred to the input (mV) and 2 |offset_i + j offset_q|."""
    off_i, off_q = 1e3 * p["dw1i"] / rows["s1_gain_i"], 1e3 * p["dw1q"] / rows["s1_gain_q"]
    rows["s1_offset_i_mv"] = off_i
    rows["s1_offset_q_mv"] = off_q
    rows["s1_offset_mv"] = 2 * math.hypot(off_i, off_q)


def interp_table(rows, x):
    """The model's reading of a gain table: linear between rows, held flat beyond the ends."""
    if x <= rows[0][0]:
        return rows[0][1]
    if x >= rows[-1][0]:
        return rows[-1][1]
    for (x0, y0), (x1, y1) in zip(rows, rows[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise MeasurementError(f"table: {x} not within it")


def leak_correct(p, notes, window, c, a1, a2):
    """Take the integrators' finite-gain leak out of the offsets a cycle (the model's own equation).

    Over the offset window the integrators sit at their mean levels w1, w2 (tens of mV: the DAC's charge moves
    stage 1 by +-d/CF1 within a period, about a level set by the start), not at zero. The model's integrator is
    w_new = (CF w_old + q) / den + dw, den = CF + (CF + Cin + cp) / A(w_old); over a whole LO period the DAC's
    charge adds up to nothing, so the mean change a cycle is w (CF / den - 1) + (stage 2: c1 w1 / den) + dw, and
    dw = mean change - w (CF / den - 1) - c1 w1 / den. Cin is the array's side (stage 1) or c1 and the DAC (stage
    2), cp the stray capacitance (vg.sp), A the gain table at the mean level (ota_a0.sp). Updates p and notes."""
    for ch in "iq":
        win = window[ch]
        cf1, cin1 = c[f"cf1{ch}"], (c["ca_p"] + c["ca_n"]) / 2
        den1 = cf1 + (cf1 + cin1 + p["cp1"]) / interp_table(a1, win["w1"])
        p[f"dw1{ch}"] = win["d1"] - win["w1"] * (cf1 / den1 - 1)
        notes[f"dw1{ch}"] += (f"; less the leak at the mean level w1 = {1e3 * win['w1']:.2f} mV "
                              f"({-1e6 * win['w1'] * (cf1 / den1 - 1):.2f} uV a cycle)")
        cf2, c1 = c[f"cf2{ch}"], c[f"c1{ch}"]
        cin2 = c1 + (c[f"cd{ch}_p"] + c[f"cd{ch}_n"]) / 2
        den2 = cf2 + (cf2 + cin2 + p["cp2"]) / interp_table(a2, win["w2"])
        p[f"dw2{ch}"] = win["d2"] - win["w2"] * (cf2 / den2 - 1) - c1 * win["w1"] / den2
        notes[f"dw2{ch}"] += (f"; the model's stage 2 at the mean levels w2 = {1e3 * win['w2']:.2f} mV, "
                              f"w1 = {1e3 * win['w1']:.2f} mV (c1 / den = {c1 / den2:.5f}, leak "
                              f"{-1e6 * win['w2'] * (cf2 / den2 - 1):.2f} uV a cycle)")


def settle_deck(workdir, header, netlist, levels, reltol="3e-4", cycle=1, name="settle"):
    """benches/model/settle.sp: the step in cycle CYCLE (after CYCLE cycles of reset), held one phase longer."""
    t2 = cycle * T_CYCLE
    times = {"old": t2 + 7.4e-9, "e": t2 + 14.4e-9, "h1": t2 + 17.9e-9, "h2": t2 + 21.4e-9}
    lines = []
    for w in ("w1i", "w1q", "w2i", "w2q"):
        for tag, t in times.items():
            lines.append(f"meas tran {w}_{tag} find {w} at={t:.6e}")
            lines.append(f"print {w}_{tag}")
    render("settle.sp", {"HEADER": header, "NETLIST": netlist, "LEVELS": levels, "RELTOL": reltol,
                         "STEPCYCLE": cycle, "TSTOP": f"{t2 + 21.5e-9:.6e}", "MEAS": "\n".join(lines)},
           os.path.join(workdir, name + ".sp"))


def settle_fraction(figs, stage, block="settle"):
    """(settle, settle_raw) of w{stage}i from the settle deck's four readings, as the sample deck takes its own:
    settle = (w_t - w_e) / (w_t - w_old) with w_t = 2 w_h1 - w_h2 (the hold's drift, taken as linear, taken out);
    settle_raw = (w_h2 - w_e) / (w_h2 - w_old), all that moves over 7 ns of hold counted."""
    old, e, h1, h2 = (figure(figs, f"w{stage}i_{t}", block) for t in ("old", "e", "h1", "h2"))
    if abs(h2 - old) < 1e-2:
        raise MeasurementError(f"{block}: stage {stage}'s step is {1e3 * (h2 - old):.3f} mV: no step to judge")
    target = 2 * h1 - h2
    return (target - e) / (target - old), (h2 - e) / (h2 - old)


def noise_vrms(temp_c, c_sample, c_fb, v_cf, c_extra=0.0):
    """Rms noise a cycle referred to a stage's input (V differential): the sampling capacitor's kT/C (both
    sides, 2kT/C), an extra reset capacitor's referred by c_extra/c_sample, and the phase-2 noise across the
    feedback capacitor (v_cf, from .noise) divided by the stage's gain c_sample/c_fb."""
    kt = KB * (temp_c + 273.15)
    var = 2 * kt / c_sample + 2 * kt * c_extra / c_sample ** 2 + (v_cf * c_fb / c_sample) ** 2
    return math.sqrt(var)


# --- the command ---------------------------------------------------------------------------------------------

def env(name):
    v = os.environ.get(name)
    if v is None or v == "" and name != "SIGNOFF_SEED":
        raise MeasurementError(f"setup: {name} is not set (run by the sign-off, or set it by hand)")
    return v


def main(argv=None):
    t_start = time.time()
    workdir = os.path.abspath(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner, seed = env("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED", "")
    vref, temp = float(env("SIGNOFF_VREF")), float(env("SIGNOFF_TEMP"))
    run = f"{corner} sample {seed}" if seed else f"{corner} nominal"
    print(f"# model bench, {run}: cells from {netlist}", flush=True)
    os.makedirs(workdir, exist_ok=True)
    write_spiceinit(workdir)
    os.environ["SPICE_USERINIT_DIR"] = workdir
    levels = write_levels(workdir)
    with open(header) as f:
        htext = f.read()
    with open(netlist) as f:
        ntext = f.read()
    nom_header = os.path.join(workdir, "header_nominal.spice")
    with open(nom_header, "w") as f:
        f.write(nominal_header(htext))

    # 1. one die: the sample deck (this run's draw)
    caps = die_capacitors(ntext)
    prepare_sample(workdir, header, netlist, caps)
    sfigs = run_deck(workdir, "sample", "stage 1, stage 2 and comparators (sample.sp)")
    params, rows, notes, c = stage_figures(sfigs, caps, vref)

    # 2. the corner's nominal point
    render("ota_a0.sp", {"HEADER": nom_header, "NETLIST": netlist, "PRINTS": ota_a0_lines(), "GRID": ota_a0_grid()},
           os.path.join(workdir, "ota_a0.sp"))
    afigs = run_deck(workdir, "ota_a0", "OTA gain against output (ota_a0.sp)")
    params["ota1_a0"] = a0_table(afigs, 1, "ota_a0")
    params["ota2_a0"] = a0_table(afigs, 2, "ota_a0")
    notes["ota1_a0"] = notes["ota2_a0"] = "incremental DC gain (V/V) at 10 kHz against the held differential output (ota_a0.sp, nominal)"

    vcaps = die_capacitors(ntext, "xf.")
    render("vg.sp", {"HEADER": nom_header, "NETLIST": netlist, "CAPS": cap_lines(vcaps)}, os.path.join(workdir, "vg.sp"))
    vfigs = run_deck(workdir, "vg", "virtual-ground capacitance and noise (vg.sp)")
    vc = cap_groups(cap_values(vfigs, vcaps, "vg"))
    cvg = {k: figure(vfigs, k, "vg") for k in ("cvg1p", "cvg1n", "cvg2p", "cvg2n")}
    params["cp1"] = ((cvg["cvg1p"] - vc["cf1i_p"] - vc["ca_p"]) + (cvg["cvg1n"] - vc["cf1i_n"] - vc["ca_n"])) / 2
    params["cp2"] = ((cvg["cvg2p"] - vc["cf2i_p"] - vc["c1i_p"] - vc["cdi_p"])
                     + (cvg["cvg2n"] - vc["cf2i_n"] - vc["c1i_n"] - vc["cdi_n"])) / 2
    notes["cp1"] = (f"vg.sp: vgip/vgin at 1 MHz {cvg['cvg1p']:.4g} / {cvg['cvg1n']:.4g} F in phase 2 (A -> I), "
                    f"less CF1 and array A's side (nominal)")
    notes["cp2"] = (f"vg.sp: vg2ip/vg2in {cvg['cvg2p']:.4g} / {cvg['cvg2n']:.4g} F in phase 2, less CF2, c1 and the "
                    f"DAC's side (nominal)")
    for name in ("cp1", "cp2"):
        if params[name] <= 0:
            raise MeasurementError(f"vg: stray capacitance {name} = {params[name]:.4g} F is not positive")
    leak_correct(params, notes, rows["_window"], c, params["ota1_a0"], params["ota2_a0"])
    offset_rows(rows, params)
    on1, on2 = figure(vfigs, "onoise1_v", "vg"), figure(vfigs, "onoise2_v", "vg")
    ca_side = (c["ca_p"] + c["ca_n"]) / 2
    params["n1_vrms"] = noise_vrms(temp, ca_side, c["cf1i"], on1)
    params["n2_vrms"] = noise_vrms(temp, c["c1i"], c["cf2i"], on2, c_extra=(c["cdi_p"] + c["cdi_n"]) / 2)
    notes["n1_vrms"] = (f"estimate: 2kT/C of array A's side ({ca_side:.4g} F) and the phase-2 noise across CF1, "
                        f"{on1:.4g} V rms (vg.sp .noise, 1 MHz to 100 GHz, nominal), over 3Cu/CF1")
    notes["n2_vrms"] = (f"estimate: 2kT/C of c1 and of the DAC's reset, and the phase-2 noise across CF2, {on2:.4g} V "
                        f"rms (vg.sp .noise), over c1/CF2")

    render("track.sp", {"HEADER": nom_header, "NETLIST": netlist, "RELTOL": "1e-5"}, os.path.join(workdir, "track.sp"))
    tfigs = run_deck(workdir, "track", "input memory of arrays A and B (track.sp)")
    params["eps_a"] = figure(tfigs, "eps_a", "track")
    params["eps_b"] = figure(tfigs, "eps_b", "track")
    notes["eps_a"] = notes["eps_b"] = "(vs3 - vs2) / (vp3 - vp2): left plates at P1's fall after alternating codes (track.sp, nominal)"

    if not seed:
        # the nominal run only: the largest step (array A at the IF's peak against code -vref, 0.3 V) from reset,
        # a cross-check of the settling fraction that the sample deck takes from its own last cycle
        settle_deck(workdir, nom_header, netlist, levels)
        stfigs = run_deck(workdir, "settle", "settling, largest step (settle.sp)")
        for stage in (1, 2):
            s_big, raw = settle_fraction(stfigs, stage)
            rows[f"settle{stage}_big"] = s_big
            rows[f"settle{stage}_big_raw"] = raw
    params["vref"] = vref
    notes["vref"] = "SIGNOFF_VREF"

    # 3. the parameter file, each parameter beside its measurement
    path = os.path.join(workdir, "params.txt")
    text = format_params(params, [f"corner {corner}, {'mismatch sample ' + seed if seed else 'nominal'}; "
                                  f"written by tools/model_bench.py from the decks in this folder"])
    with open(path, "w") as f:
        f.write(text)
    for name in SCALARS + TABLES:
        if name in TABLES:
            v = params[name]
            print(f"param {name}: {len(v)} rows, {v[0][0]:.3g} V {v[0][1]:.4g}, 0 V "
                  f"{min(v, key=lambda r: abs(r[0]))[1]:.4g}, {v[-1][0]:.3g} V {v[-1][1]:.4g}  <- {notes[name]}")
        else:
            print(f"param {name} = {params[name]:.6g}  <- {notes.get(name, '')}")
    print(f"# parameter file: {path}")

    # the block rows' figures from this die
    for name, v in rows.items():
        if not name.startswith("_"):
            print(f"{name} = {v:.6g}")
    print(f"# block measurements took {time.time() - t_start:.0f} s", flush=True)

    # 4. the model
    cmd = [sys.executable, os.path.join(ROOT, "tools", "qmod_model.py"), "figures", path, "--noise", "1"]
    t0 = time.time()
    done = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in done.stdout.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=", line)
        # the runner's echo of the parameter file is printed as a comment (the parameters are printed above)
        print(("# model read: " + line) if m and m.group(1) in SCALARS + TABLES else line)
    print(f"# model: {' '.join(cmd[1:])} exited {done.returncode} after {time.time() - t0:.0f} s")
    if done.returncode != 0:
        raise MeasurementError(f"model: tools/qmod_model.py exited {done.returncode}")
    print(f"# model bench, {run}: {time.time() - t_start:.0f} s in all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as e:
        print(f"model bench: no parameters: {e}", file=sys.stderr)
        print(f"model bench: no parameters: {e}")
        sys.exit(1)
