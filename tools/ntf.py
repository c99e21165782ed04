#!/usr/bin/env python3
"""Noise transfer function of qmod's loop, for the published coefficients and for the drawn ones.

The loop (architecture, section 1) in its baseband form, one channel, u the input after down-mixing:

    w1[n+1] = w1[n] + b1 u[n] - |a1| v[n]
    w2[n+1] = w2[n] + c1 w1[n] - |a2| v[n]
    v[n]    = Q(c2 w2[n]),   Q: levels {-1, -1/3, +1/3, +1} x vref, thresholds 0 and +-vth on its input

The published signs (a1 = -1/13, a2 = +1/13) carry the mixers' phase; in the baseband form both feedbacks
subtract, so the loop takes their magnitudes.

The quantizer's gain. Q is a staircase whose levels are 2/3 vref apart and whose outer thresholds sit at +-vth,
so its mean slope is kq = (2/3) / vth (vth in vref). Linearised, v = g w2 + e with g = kq c2 and e the
quantization error. In the published normalisation the thresholds lie midway between the levels (vth = 2/3:
a uniform quantizer), so kq = 1 and g = c2; that is the gain with which the published coefficients give the
published NTF (below). In the drawn loop c2 is absorbed into the ladder: there is no c2 (c2 = 1) and the
thresholds are +-vref 22/72 on w2 (spice/ladder.spice), so g = (2/3) / (22/72) = 24/11.

The transfer functions. With z the delay operator:
    (z - 1) W1 = b1 U - |a1| V,   (z - 1) W2 = c1 W1 - |a2| V,   V = g W2 + E
    V [(z - 1)^2 + g |a2| (z - 1) + g c1 |a1|] = g c1 b1 U + (z - 1)^2 E
so  NTF(z) = (z - 1)^2 / D(z),   STF(z) = g c1 b1 / D(z),
    D(z)   = z^2 + (g |a2| - 2) z + (1 - g |a2| + g c1 |a1|).
Published: g |a2| = 158/169 and g c1 |a1| = 1264/2197, so D = z^2 - 1.065089 z + 0.640419, poles
0.5325 +- j0.5973 (|p| = 0.800), |NTF(-1)| = 1.48, STF(1) = b1 / |a1| = 1 (architecture, section 1).

Scaling for swing. States scaled as w1' = k1 w1 and w2' = k2 w2 give the same loop with b1' = k1 b1,
|a1'| = k1 |a1|, c1' = (k2 / k1) c1, |a2'| = k2 |a2| and g' = g / k2: D depends only on g |a2| and g c1 |a1|,
which the scaling keeps. The script takes k1 from the drawn b1 and k2 from the drawn c1, and prints how far the
drawn a2 and g lie from k2 |a2| and g / k2, and their product from the published one.

Figures (all from these equations, linearised; no simulation): the poles, |NTF| at the band edge (0.007546 fs,
500 kHz) and at fs/2, and the in-band NTF: the mean of |NTF|^2 over |f| <= 0.007546 fs, in dB (the in-band
share of a white quantization error's power; for (z - 1)^2 it is the edge's value less 10 log10 5 = 6.99 dB).

Command line:
    ntf.py [--out PNG]      prints the figures of both coefficient sets; with --out, writes the plot there
"""

import argparse
import math
import sys
from fractions import Fraction

import numpy as np

BAND = 0.007546            # |f| <= 500 kHz at fs = 66.262 MHz, in fs
FS_MHZ = 66.262

# Coefficients as written in their sources. vth: the quantizer's outer threshold on its input, in vref.
PUBLISHED = {              # the specification's statement of work (the published behavioural model)
    "b1": "1/13", "a1": "-1/13", "c1": "8/13", "a2": "1/13", "c2": "158/13", "vth": "2/3",
}
DRAWN = {                  # the circuit: 3 Cu / CF1 = 3/8; c1 = 5/7 and DAC 3/7 of CF2 = 7 units; ladder 22/72
    "b1": "3/8", "a1": "-3/8", "c1": "5/7", "a2": "3/7", "c2": "1", "vth": "22/72",
}
NAMES = ("b1", "a1", "c1", "a2", "c2", "vth")


def parse(text):
    """A coefficient written as an integer, a fraction p/q or a decimal; anything else is an error."""
    try:
        value = Fraction(str(text).strip())
    except (ValueError, ZeroDivisionError) as error:
        raise ValueError(f"not a coefficient: {text!r}") from error
    return value


def coefficients(table):
    """The six coefficients of a set as floats; a missing, extra, garbled or zero one is an error."""
    missing = [name for name in NAMES if name not in table]
    extra = [name for name in table if name not in NAMES]
    if missing or extra:
        raise ValueError(f"coefficient set: missing {missing}, unknown {extra}")
    coef = {name: float(parse(table[name])) for name in NAMES}
    for name, value in coef.items():
        if value == 0 or not math.isfinite(value):
            raise ValueError(f"coefficient {name} = {table[name]!r} is zero")
    return coef


def loop_gain(coef):
    """g: from w2 to v, c2 times the quantizer's mean slope (2/3) / vth."""
    return coef["c2"] * (2.0 / 3.0) / coef["vth"]


def denominator(coef):
    """D(z) = z^2 + d1 z + d0, as [1, d1, d0]."""
    g = loop_gain(coef)
    return np.array([1.0, g * abs(coef["a2"]) - 2.0, 1.0 - g * abs(coef["a2"]) + g * coef["c1"] * abs(coef["a1"])])


def poles(coef):
    """The loop's poles; a loop with a pole on or outside the unit circle is an error."""
    p = np.roots(denominator(coef))
    if np.any(np.abs(p) >= 1.0):
        raise ValueError(f"the loop is unstable: poles {p}")
    return p


def ntf(coef, f):
    """NTF at frequencies f (in fs)."""
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float))
    return (z - 1.0) ** 2 / np.polyval(denominator(coef), z)


def stf(coef, f):
    """STF at frequencies f (in fs)."""
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float))
    return loop_gain(coef) * coef["c1"] * coef["b1"] / np.polyval(denominator(coef), z)


def db(x):
    return 20.0 * math.log10(abs(x))


def inband_db(coef, band=BAND, points=20001):
    """The in-band NTF: 10 log10 of the mean of |NTF|^2 over |f| <= band (trapezoidal, even in f)."""
    f = np.linspace(0.0, band, points)
    power = np.abs(ntf(coef, f)) ** 2
    mean = float(np.sum((power[1:] + power[:-1]) / 2.0) * (f[1] - f[0]) / band)
    return 10.0 * math.log10(mean)


def figures(coef):
    """The figures of one coefficient set."""
    p = poles(coef)
    upper = p[np.argmax(p.imag)]
    return {
        "loop_gain": loop_gain(coef),
        "pole_re": float(upper.real),
        "pole_im": float(upper.imag),
        "pole_radius": float(abs(upper)),
        "ntf_edge_db": db(ntf(coef, BAND)),
        "ntf_inband_db": inband_db(coef),
        "ntf_half_db": db(ntf(coef, 0.5)),
        "ntf_half": float(abs(ntf(coef, 0.5))),
        "stf_dc": float(abs(stf(coef, 0.0))),
        "one_minus_stf_edge": float(abs(1.0 - stf(coef, BAND))),
    }


def scaling(published, drawn):
    """The drawn set as the published one scaled for swing: k1, k2 and the drawn a2, g against the scaled ones."""
    k1 = drawn["b1"] / published["b1"]
    k2 = drawn["c1"] * k1 / published["c1"]
    a2_scaled = k2 * abs(published["a2"])
    g_scaled = loop_gain(published) / k2
    return {
        "k1": k1,
        "k2": k2,
        "a1_pct": 100.0 * (abs(drawn["a1"]) / (k1 * abs(published["a1"])) - 1.0),
        "a2_pct": 100.0 * (abs(drawn["a2"]) / a2_scaled - 1.0),
        "c2_pct": 100.0 * (loop_gain(drawn) / g_scaled - 1.0),
        "c2a2_pct": 100.0 * (loop_gain(drawn) * abs(drawn["a2"]) / (loop_gain(published) * abs(published["a2"])) - 1.0),
        "c2c1a1_pct": 100.0 * (loop_gain(drawn) * drawn["c1"] * abs(drawn["a1"])
                               / (loop_gain(published) * published["c1"] * abs(published["a1"])) - 1.0),
    }


def plot(sets, out):
    """|NTF| of each set against frequency on a log axis, the band edge marked; about 800 x 500 px."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(-4, math.log10(0.5), 801)
    fig, axis = plt.subplots(figsize=(8, 5), dpi=100)
    styles = {"published": dict(color="k", lw=1.2), "drawn": dict(color="tab:red", lw=1.0, ls="--")}
    for name, coef in sets.items():
        fig_ = figures(coef)
        label = (f"{name}: poles {fig_['pole_re']:.3f} +- j{fig_['pole_im']:.3f} (|p| = {fig_['pole_radius']:.3f}), "
                 f"mean in band {fig_['ntf_inband_db']:.2f} dB")
        axis.semilogx(f, 20 * np.log10(np.abs(ntf(coef, f))), label=label, **styles.get(name, {}))
    axis.axvline(BAND, color="g", lw=0.8, ls=":")
    axis.text(BAND * 1.08, -95, "band edge 0.007546 fs (500 kHz)", color="g", fontsize=8)
    axis.set_xlim(1e-4, 0.5)
    axis.set_ylim(-100, 10)
    axis.set_xlabel(f"baseband frequency (f / fs; fs = {FS_MHZ} MHz)")
    axis.set_ylabel("|NTF| (dB)")
    axis.set_title("qmod: NTF of the linearised loop, published and drawn coefficients (tools/ntf.py)", fontsize=10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, metadata={"Software": None})
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", help="write the plot of both NTFs here (PNG)")
    args = parser.parse_args(argv)
    try:
        sets = {"published": coefficients(PUBLISHED), "drawn": coefficients(DRAWN)}
        for name, coef in sets.items():
            for key, value in figures(coef).items():
                print(f"{name}.{key} = {value:.6g}")
        for key, value in scaling(sets["published"], sets["drawn"]).items():
            print(f"scaling.{key} = {value:.6g}")
        if args.out:
            plot(sets, args.out)
            print(f"wrote {args.out}")
    except (ValueError, OSError) as error:
        print(f"ntf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
