import math
import re
import subprocess
import sys
import tomllib

import pytest

from tests.conftest import ROOT, run
from tests.test_lna_benches import kit_deck

sys.path.insert(0, str(ROOT / "benches"))
import ip3_figures  # noqa: E402

CUBIC = ROOT / "tests" / "cases" / "ip3_cubic.spice"
A1 = 4.0
BOUND_DB = 0.005


def spice_options():
    """The [spice] options that signoff applies to every simulation of the LNA."""
    config = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    options = config.get("spice", {}).get("options", "")
    assert re.search(r"\breltol=", options), "signoff/lna.toml sets no reltol in [spice] options"
    return options


def hand_dbm(a3, emf=None):
    """IIP3 in dBm available from the 50 ohm source, for the stand-in's cubic y = A1 x + a3 x^3 of v(RFIN).

    The source's EMF e is divided by the 50 ohm source into the 50 ohm input, so x = e / 2, and in terms of the
    EMF the gain is A1 / 2 and the cubic term a3 / 8 (the 1 ohm into the 50 ohm load scales both alike). The
    extrapolated products meet the fundamental at an EMF amplitude E with E^2 = 4/3 (A1 / 2) / (|a3| / 8) =
    16/3 A1 / |a3|, so IIP3 = E^2 / (8 * 50 ohm). With emf, the reading of ip3_figures.py from tones of that
    EMF: each tone's fundamental is compressed by 1 - 9/4 (|a3| / 8) / (A1 / 2) emf^2 while the product's
    extrapolation assumes none, which lowers the reading by 10 log10 of that factor."""
    closed = ip3_figures.available_dbm(math.sqrt(16 / 3 * A1 / abs(a3)))
    if emf is None:
        return closed
    return closed + 10 * math.log10(1 - 9 / 4 * (abs(a3) / 8) / (A1 / 2) * emf ** 2)


def run_deck(folder, options, a3):
    """IIP3 of each tone pair, as ip3_figures.py reads the real ip3 deck with the stand-in as the LNA."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ip3_cubic.spice"
    text = CUBIC.read_text()
    assert "a1=4 a3=-160" in text
    netlist.write_text(text.replace("a3=-160", f"a3={a3:g}"))

    # the deck with the option line that signoff writes into its header
    title, *body = (ROOT / "benches" / "ip3.sp").read_text().splitlines()
    deck = folder / "ip3.sp"
    deck.write_text("\n".join([title, f".option {options}", *body]) + "\n")
    (folder / "run.sp").write_text(kit_deck(deck, netlist))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    assert result.returncode == 0 and not errors, output[-3000:]

    post = run([sys.executable, "benches/ip3_figures.py", "--dir", str(folder)])
    assert post.returncode == 0, post.stderr
    found = ip3_figures.figures(folder)
    least = float(post.stdout.split("iip3_min_dbm = ")[1])
    assert least == pytest.approx(min(pair["iip3_dbm"] for pair in found.values()), abs=1e-4)
    return found


def errors_db(folder, options, a3):
    """Each pair's reading less the hand reading, in dB, with its IM3 slope."""
    expected = hand_dbm(a3, ip3_figures.volts(ip3_figures.LEVELS[0]))
    found = run_deck(folder, options, a3)
    return {pair: (figures["iip3_dbm"] - expected, figures["slope"]) for pair, figures in found.items()}


# THE DECK AGAINST A CUBIC
# The whole deck takes a few seconds on the stand-in, so every tone pair is run.
@pytest.mark.parametrize("a3", [-160.0, -1600.0])
def test_ip3_deck_reads_a_cubic_of_known_iip3(tmp_path, a3):
    """With a3 = -160 the closed form gives -4.771 dBm and the bench's reading at -40 dBm a tone -4.775 dBm; with
    a3 = -1600, -14.771 and -14.810 dBm."""
    for pair, (error, slope) in errors_db(tmp_path, spice_options(), a3).items():
        assert abs(error) < BOUND_DB, f"{pair} MHz reads {error:+.4f} dB from the hand value"
        assert slope == pytest.approx(3, abs=0.01)


def test_default_tolerance_reads_the_cubic_high(tmp_path):
    # ngspice's default reltol of 1e-3 reads the cubic near -5 dBm about 0.026 dB high, past the bound
    errors = errors_db(tmp_path, "reltol=1e-3", -160.0)
    assert all(error > BOUND_DB for error, _ in errors.values()), errors


def test_hand_values():
    assert hand_dbm(-160.0) == pytest.approx(-4.7712, abs=1e-4)
    assert hand_dbm(-160.0, 6.325e-3) == pytest.approx(-4.7751, abs=1e-4)
    assert hand_dbm(-1600.0, 6.325e-3) == pytest.approx(-14.8105, abs=1e-4)
