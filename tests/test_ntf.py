"""Tests of tools/ntf.py: the published loop's known poles and band-edge value, the drawn loop's figures as the
design review gives them, garbled and missing coefficients, and the plot."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import ntf  # noqa: E402


@pytest.fixture
def published():
    return ntf.coefficients(ntf.PUBLISHED)


@pytest.fixture
def drawn():
    return ntf.coefficients(ntf.DRAWN)


def test_published_denominator_and_poles(published):
    # architecture, section 1: D = z^2 - 1.0651 z + 0.6404, poles 0.533 +- j0.597, |p| = 0.80
    one, d1, d0 = ntf.denominator(published)
    assert one == 1.0
    assert d1 == pytest.approx(-1.0651, abs=5e-5)
    assert d0 == pytest.approx(0.6404, abs=5e-5)
    figures = ntf.figures(published)
    assert figures["pole_re"] == pytest.approx(0.533, abs=5e-4)
    assert figures["pole_im"] == pytest.approx(0.597, abs=5e-4)
    assert figures["pole_radius"] == pytest.approx(0.800, abs=5e-4)
    assert sorted(p.imag for p in ntf.poles(published)) == pytest.approx([-0.59734, 0.59734], abs=1e-5)


def test_published_band_edge_against_hand_value(published):
    # By hand, theta = 2 pi 0.007546 = 0.0474129:
    #   |z - 1|^2 = 2 (1 - cos theta) = 2 (1 - 0.9988762) = 0.0022476
    #   D = cos 2theta - 1.0650888 cos theta + 0.6404188 + j (sin 2theta - 1.0650888 sin theta)
    #     = 0.9955074 - 1.0638918 + 0.6404188 + j (0.0946838 - 0.0504800) = 0.5720343 + j0.0442037
    #   |D| = 0.5737397, |NTF| = 0.0022476 / 0.5737397 = 0.0039174, -48.140 dB
    assert abs(ntf.ntf(published, ntf.BAND)) == pytest.approx(0.0039174, rel=1e-4)
    assert ntf.figures(published)["ntf_edge_db"] == pytest.approx(-48.140, abs=0.002)


def test_published_out_of_band_and_stf(published):
    figures = ntf.figures(published)
    assert figures["ntf_half"] == pytest.approx(1.48, abs=0.005)            # |NTF(-1)| = 4 / 2.7055
    assert figures["stf_dc"] == pytest.approx(1.0, abs=1e-12)                # b1 / |a1|
    assert figures["one_minus_stf_edge"] == pytest.approx(0.077, abs=0.0005)


def test_in_band_mean_is_the_edge_less_7_db_near_dc(published):
    # for (z - 1)^2 over a slowly varying D the mean of |NTF|^2 over the band is the edge's value / 5
    figures = ntf.figures(published)
    assert figures["ntf_inband_db"] == pytest.approx(-55.136, abs=0.002)
    assert figures["ntf_edge_db"] - 10 * math.log10(5) == pytest.approx(-55.13, abs=0.002)


def test_drawn_loop_as_the_design_review_gives_it(published, drawn):
    figures = ntf.figures(drawn)
    assert ntf.loop_gain(drawn) == pytest.approx(24 / 11, rel=1e-12)       # (2/3) / (22/72)
    assert figures["pole_radius"] == pytest.approx(0.806, abs=5e-4)
    assert figures["ntf_inband_db"] == pytest.approx(-55.27, abs=0.005)
    assert figures["stf_dc"] == pytest.approx(1.0, abs=1e-12)
    scaled = ntf.scaling(published, drawn)
    assert scaled["k1"] == pytest.approx(39 / 8, rel=1e-12)
    assert scaled["k2"] == pytest.approx(2535 / 448, rel=1e-12)
    assert scaled["a2_pct"] == pytest.approx(-1.538, abs=0.001)
    assert scaled["c2_pct"] == pytest.approx(1.579, abs=0.001)
    assert abs(scaled["a2_pct"]) < 1.6 and abs(scaled["c2_pct"]) < 1.6
    assert abs(scaled["c2a2_pct"]) < 0.02


def test_a_typed_wrong_coefficient_moves_the_poles(published):
    # c1 typed 8/31 for 8/13, and c2 typed 185/13 for 158/13: each must miss the published poles
    for name, text in (("c1", "8/31"), ("c2", "185/13")):
        table = dict(ntf.PUBLISHED, **{name: text})
        figures = ntf.figures(ntf.coefficients(table))
        assert (abs(figures["pole_re"] - 0.533) > 5e-4 or abs(figures["pole_im"] - 0.597) > 5e-4), name


def test_garbled_missing_zero_and_unstable_coefficients_fail():
    for text in ("8/1e", "", "eight", "8/0", "nan", "1/13 x"):
        with pytest.raises(ValueError):
            ntf.parse(text)
    with pytest.raises(ValueError):
        ntf.coefficients({k: v for k, v in ntf.PUBLISHED.items() if k != "a2"})
    with pytest.raises(ValueError):
        ntf.coefficients(dict(ntf.PUBLISHED, a3="1/13"))
    with pytest.raises(ValueError):
        ntf.coefficients(dict(ntf.PUBLISHED, c1="0"))
    with pytest.raises(ValueError):
        ntf.poles(ntf.coefficients(dict(ntf.PUBLISHED, c2="1580/13")))    # ten times the gain: unstable


def test_command_line_fails_on_a_garbled_set(monkeypatch, capsys):
    monkeypatch.setattr(ntf, "DRAWN", dict(ntf.DRAWN, c1="5/7/"))
    assert ntf.main([]) == 1
    assert "not a coefficient" in capsys.readouterr().err


def test_command_line_prints_and_plots(tmp_path, capsys):
    import matplotlib.image
    out = tmp_path / "ntf.png"
    assert ntf.main(["--out", str(out)]) == 0
    text = capsys.readouterr().out
    assert "published.pole_radius = 0.800262" in text
    assert "drawn.pole_radius = 0.805823" in text
    height, width = matplotlib.image.imread(out).shape[:2]
    assert (width, height) == (800, 500)
