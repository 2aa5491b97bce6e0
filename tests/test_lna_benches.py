import math
import os
import re
import subprocess
import sys
from collections import Counter

import numpy as np
import pytest

from tests.conftest import ROOT, run

sys.path.insert(0, str(ROOT / "benches"))
import sp_figures  # noqa: E402
import write_dc  # noqa: E402

NGSPICE = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice")
STANDIN = ROOT / "tests" / "cases" / "lna_standin.spice"
LIBS = [("cornerHBT.lib", "hbt_typ"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
        ("cornerMOSlv.lib", "mos_tt")]
SP_FIGURES = ("s11_max_db", "s21_min_db", "s12_max_db", "s22_max_db", "mu_min")
T0 = 290.0

# matched 3 dB pad: series arms and shunt arm for a loss of 2 on 50 ohm
PAD_SERIES = 50 * (2 ** 0.5 - 1) / (2 ** 0.5 + 1)
PAD_SHUNT = 100 * 2 ** 0.5


# RUNNING A DECK
def kit_deck(bench, netlist, temp=27.0, vdd=2.5):
    """A bench deck as signoff would give it, with the kit's typical models and the OSDI it needs."""
    title, *body = (ROOT / "benches" / bench).read_text().splitlines()  # bench: a name or a whole path
    header = [f".lib {NGSPICE}/models/{name} {section}" for name, section in LIBS]
    header += [f".temp {temp:g}", f".param vdd={vdd:g}", f".include {netlist}"]
    text = "\n".join([title, *header, *body]) + "\n"
    osdi = "".join(f"pre_osdi {NGSPICE}/osdi/{name}.osdi\n" for name in ("psp103", "r3_cmc"))
    assert text.count(".control\n") == 1
    return text.replace(".control\n", ".control\n" + osdi)


def ngspice(folder, bench, netlist, **values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(kit_deck(bench, netlist, **values))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    assert result.returncode == 0 and not errors, output[-3000:]
    return result.stdout


def figures(text, names):
    """Figures printed as 'name = number'; one missing, repeated or not finite fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not match or match[1] not in names:
            continue
        assert match[1] not in found, f"{match[1]} printed twice"
        value = float(match[2])
        assert math.isfinite(value), line
        found[match[1]] = value
    assert set(found) == set(names), f"printed {sorted(found)}, expected {sorted(names)}"
    return found


def cell(tmp_path, body, name="case.spice"):
    path = tmp_path / name
    path.write_text(".subckt lna RFIN RFOUT VDD VSS\n" + body.strip() + "\n.ends lna\n")
    return path


def sp_run(tmp_path, netlist):
    stdout = ngspice(tmp_path, "sp.sp", netlist)
    post = run([sys.executable, "benches/sp_figures.py", "--dir", str(tmp_path)])
    assert post.returncode == 0, post.stderr
    return figures(stdout + post.stdout, SP_FIGURES), post.stdout


# SP: HAND CHECKS
def pad_s(series, shunt, z0=50.0):
    """S21 and S11 of a symmetric T pad from its ABCD matrix."""
    a = 1 + series / shunt
    b = 2 * series + series ** 2 / shunt
    c = 1 / shunt
    denominator = a + b / z0 + c * z0 + a
    return 2 / denominator, (b / z0 - c * z0) / denominator


def test_sp_of_a_3_db_pad(tmp_path):
    # rounded arms, so that S11 is small but finite: 8.58 and 141.4 ohm
    netlist = cell(tmp_path, "R1 RFIN MID 8.58\nR2 MID RFOUT 8.58\nR3 MID VSS 141.4")
    found, _ = sp_run(tmp_path, netlist)
    s21, s11 = pad_s(8.58, 141.4)
    assert found["s21_min_db"] == pytest.approx(20 * np.log10(abs(s21)), abs=1e-4)
    assert found["s21_min_db"] == pytest.approx(-3.0103, abs=0.002)
    assert found["s12_max_db"] == pytest.approx(found["s21_min_db"], abs=1e-6)
    assert found["s11_max_db"] == pytest.approx(20 * np.log10(abs(s11)), abs=0.05)
    assert found["s22_max_db"] == pytest.approx(found["s11_max_db"], abs=1e-3)
    # a matched symmetric pad has mu = 1 / |S21|^2
    assert found["mu_min"] == pytest.approx(1 / abs(s21) ** 2, rel=1e-4)


def test_sp_of_a_nearly_unilateral_two_port(tmp_path):
    # 100 ohm on each port, 40 mS forward and 10 uS reverse transconductance
    netlist = cell(tmp_path, "R1 RFIN VSS 100\nR2 RFOUT VSS 100\nGF RFOUT VSS RFIN VSS 0.04\n"
                             "GR RFIN VSS RFOUT VSS 1e-5")
    found, _ = sp_run(tmp_path, netlist)
    y = np.array([[0.01, 1e-5], [0.04, 0.01]])
    s = (np.eye(2) - 50 * y) @ np.linalg.inv(np.eye(2) + 50 * y)
    assert found["s11_max_db"] == pytest.approx(20 * np.log10(abs(s[0, 0])), abs=1e-3)
    assert found["s21_min_db"] == pytest.approx(20 * np.log10(16 / 9), abs=0.01)
    assert found["s12_max_db"] == pytest.approx(20 * np.log10(abs(s[0, 1])), abs=1e-3)
    # unilateral: mu = 1 / |S22| = 3, less a little for the reverse path
    assert found["mu_min"] == pytest.approx(3, rel=0.01)
    assert found["mu_min"] == pytest.approx(sp_figures.mu(s[None])[0], rel=1e-5)


def test_mu_of_a_series_resistor_is_one():
    # any series resistor between the ports sits on the edge, mu = 1
    for r in (10.0, 50.0, 300.0):
        s11 = r / (r + 100)
        s21 = 100 / (r + 100)
        s = np.array([[[s11, s21], [s21, s11]]], complex)
        assert sp_figures.mu(s)[0] == pytest.approx(1.0, rel=1e-12)


# SP: WORST POINTS IN BOTH ORDERS
def write_sweep(path, frequency, s11, s12, s21, s22):
    columns = [frequency]
    for value in (s11, s12, s21, s22):
        value = np.broadcast_to(np.asarray(value, complex), frequency.shape)
        columns += [value.real, value.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def synthetic(tmp_path, rising):
    """A band and a wide sweep whose figures are worst at the upper end when rising, else the lower."""
    band = np.linspace(1e9, 6e9, 11)
    wide = np.geomspace(1e8, 2.05e10, 40)
    ramp = np.linspace(0, 1, len(band))
    if not rising:
        ramp = ramp[::-1]
    write_sweep(tmp_path / "sp_band.txt", band, 0.1 + 0.2 * ramp, 0.01 + 0.02 * ramp, 5 - 2 * ramp,
                0.2 + 0.1 * ramp)
    wide_ramp = np.linspace(0, 1, len(wide)) if rising else np.linspace(1, 0, len(wide))
    write_sweep(tmp_path / "sp_wide.txt", wide, 0.1, 0.1, 3 + 2 * wide_ramp, 0.1)


@pytest.mark.parametrize("rising", [True, False], ids=["worst_high", "worst_low"])
def test_worst_points_are_picked_in_either_order(tmp_path, rising):
    synthetic(tmp_path, rising)
    result = run([sys.executable, "benches/sp_figures.py", "--dir", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, SP_FIGURES)
    assert found["s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    assert found["s12_max_db"] == pytest.approx(20 * np.log10(0.03), abs=1e-4)
    assert found["s21_min_db"] == pytest.approx(20 * np.log10(3), abs=1e-4)
    assert found["s22_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    # the least mu lies on the wide sweep at its largest S21, inside 0.1 to 20 GHz
    band, wide = (sp_figures.read_s(tmp_path / name, span) for name, span in
                  (("sp_band.txt", sp_figures.BAND_HZ), ("sp_wide.txt", sp_figures.WIDE_HZ)))
    inside = wide[0] <= 2e10
    expected = min(sp_figures.mu(band[1]).min(), sp_figures.mu(wide[1][inside]).min())
    assert found["mu_min"] == pytest.approx(expected, rel=1e-5)
    assert expected < sp_figures.mu(band[1]).min()
    assert f"at {(wide[0][inside][-1] if rising else 0.1e9) / 1e9:.4g} GHz" in result.stdout


def test_mu_beyond_20_ghz_is_left_out(tmp_path):
    band = np.linspace(1e9, 6e9, 11)
    wide = np.geomspace(1e8, 2.05e10, 40)
    s21 = np.where(wide > 2e10, 9.0, 3.0)
    write_sweep(tmp_path / "sp_band.txt", band, 0.1, 0.001, 3, 0.1)
    write_sweep(tmp_path / "sp_wide.txt", wide, 0.1, 0.001, s21, 0.1)
    result = run([sys.executable, "benches/sp_figures.py", "--dir", str(tmp_path)])
    found = figures(result.stdout, SP_FIGURES)
    s = np.array([[[0.1, 0.001], [3, 0.1]]], complex)
    assert found["mu_min"] == pytest.approx(sp_figures.mu(s)[0], rel=1e-5)


# SP: MISSING OR GARBLED INPUT
def damage(tmp_path, kind):
    synthetic(tmp_path, True)
    band = tmp_path / "sp_band.txt"
    lines = band.read_text().splitlines()
    if kind == "no_band":
        band.unlink()
    elif kind == "no_wide":
        (tmp_path / "sp_wide.txt").unlink()
    elif kind == "empty":
        band.write_text("")
    elif kind == "garbled":
        lines[3] = lines[3].replace("e", "x", 1)
        band.write_text("\n".join(lines) + "\n")
    elif kind == "short_row":
        lines[3] = " ".join(lines[3].split()[:-1])
        band.write_text("\n".join(lines) + "\n")
    elif kind == "truncated":
        band.write_text("\n".join(lines[:-3]) + "\n")
    elif kind == "wide_truncated":
        wide = tmp_path / "sp_wide.txt"
        wide.write_text("\n".join(wide.read_text().splitlines()[:-4]) + "\n")
    elif kind == "nan":
        words = lines[3].split()
        words[1] = "nan"
        lines[3] = " ".join(words)
        band.write_text("\n".join(lines) + "\n")
    elif kind == "unsorted":
        lines[2], lines[3] = lines[3], lines[2]
        band.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("kind", ["no_band", "no_wide", "empty", "garbled", "short_row", "truncated",
                                  "wide_truncated", "nan", "unsorted"])
def test_missing_or_garbled_sp_data_fails(tmp_path, kind):
    damage(tmp_path, kind)
    result = run([sys.executable, "benches/sp_figures.py", "--dir", str(tmp_path)])
    assert result.returncode != 0
    assert "ERROR" in result.stderr and " = " not in result.stdout


def test_sp_figures_without_a_run_folder_fail(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = run([sys.executable, "benches/sp_figures.py"], env=env)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr


def test_sp_figures_read_the_signoff_folder(tmp_path):
    synthetic(tmp_path, False)
    result = run([sys.executable, "benches/sp_figures.py"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0 and "mu_min = " in result.stdout


# NOISE
def pad(tmp_path, extra=""):
    body = f"R1 RFIN MID {PAD_SERIES:.9g}\nR2 MID RFOUT {PAD_SERIES:.9g}\nR3 MID VSS {PAD_SHUNT:.9g}"
    if extra:
        body = body.replace("R1 RFIN MID", "R1 IN MID") + "\n" + extra
    return cell(tmp_path, body)


@pytest.mark.parametrize("temp, expected_db", [(27.0, 3.0856), (85.0, 3.4928)])
def test_noise_figure_of_a_matched_3_db_pad(tmp_path, temp, expected_db):
    # a matched pad of loss 2 at T reads F = 1 + T / 290 K from a source held at 290 K
    stdout = ngspice(tmp_path, "noise.sp", pad(tmp_path), temp=temp)
    found = figures(stdout, ["nf_max_db"])
    assert found["nf_max_db"] == pytest.approx(expected_db, abs=0.001)
    assert 10 * np.log10(1 + (temp + 273.15) / T0) == pytest.approx(expected_db, abs=1e-4)


def passive_nf_db(frequency, series):
    """NF of the pad behind a series reactance, all at 290 K: F = 1 / available gain."""
    zsource = 50 + series(2 * np.pi * frequency)
    zmid = 1 / (1 / (zsource + PAD_SERIES) + 1 / PAD_SHUNT)
    vth = PAD_SHUNT / (zsource + PAD_SERIES + PAD_SHUNT)
    zth = zmid + PAD_SERIES
    gain = (np.abs(vth) ** 2 / (4 * zth.real)) / (1 / (4 * 50))
    return -10 * np.log10(gain)


@pytest.mark.parametrize("element, series, worst_ghz", [
    ("L1 RFIN IN 2n", lambda w: 1j * w * 2e-9, 6),
    ("C1 RFIN IN 1p", lambda w: 1 / (1j * w * 1e-12), 1),
], ids=["rising_l", "falling_c"])
def test_noise_figure_worst_point_in_either_order(tmp_path, element, series, worst_ghz):
    # at 16.85 C the circuit is at 290 K too, so F is the inverse of the available gain
    stdout = ngspice(tmp_path, "noise.sp", pad(tmp_path, element), temp=16.85)
    found = figures(stdout, ["nf_max_db"])
    grid = np.linspace(1e9, 6e9, 101)
    hand = passive_nf_db(grid, series)
    assert int(np.argmax(hand)) == (0 if worst_ghz == 1 else 100)
    assert found["nf_max_db"] == pytest.approx(hand.max(), abs=1e-4)
    assert hand.max() - hand.min() > 0.3


def test_noise_bench_without_a_temperature_gives_no_figure(tmp_path):
    text = kit_deck("noise.sp", pad(tmp_path)).replace(".temp 27\n", "")
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "nf_max_db =" not in result.stdout and "ERROR" in result.stdout


# DC: THE DECK AGAINST THE NETLIST
STANDIN_HBTS = ["xdut.xq1", "xdut.xbuf.xq2"]
STANDIN_MOS = ["xdut.xbias.xdecap.xmn", "xdut.xbias.xdecap.xmp"]


def test_committed_dc_deck_is_written_from_the_netlist():
    result = run([sys.executable, "benches/write_dc.py", "--check"])
    assert result.returncode == 0, result.stderr
    text = (ROOT / "benches" / "dc.sp").read_text().splitlines()
    assert text[0].startswith("dc bench:")
    assert text[1] == "* generated by benches/write_dc.py from cells/lna.spice; do not edit"


def test_committed_dc_deck_lists_every_device_once():
    hbts, mos = write_dc.flatten(ROOT / "cells" / "lna.spice")
    listed = write_dc.listed((ROOT / "benches" / "dc.sp").read_text())
    for wanted, found in zip(([d["name"] for d in hbts], [d["name"] for d in mos]), listed):
        assert Counter(found) == Counter(wanted) and max(Counter(found).values()) == 1


def test_standin_devices_at_every_depth(tmp_path):
    hbts, mos = write_dc.flatten(STANDIN)
    assert [d["name"] for d in hbts] == STANDIN_HBTS
    assert [d["name"] for d in mos] == STANDIN_MOS
    assert hbts[1] == {"name": "xdut.xbuf.xq2", "c": "vdd", "b": "xdut.c1", "e": "xdut.xbuf.e2"}
    assert mos[1]["b"] == ["xdut.vb"] and mos[0]["b"] == ["0", "0"]
    deck = tmp_path / "dc.sp"
    assert run([sys.executable, "benches/write_dc.py", "--netlist", str(STANDIN), "--out", str(deck)]).returncode == 0
    assert write_dc.listed(deck.read_text()) == (STANDIN_HBTS, STANDIN_MOS)


def test_added_device_makes_the_deck_stale(tmp_path):
    deck = tmp_path / "dc.sp"
    assert run([sys.executable, "benches/write_dc.py", "--netlist", str(STANDIN), "--out", str(deck)]).returncode == 0
    grown = tmp_path / "lna.spice"
    grown.write_text(STANDIN.read_text().replace(
        "Xbuf C1 RFOUT VDD VSS lna_follower\n",
        "Xbuf C1 RFOUT VDD VSS lna_follower\nXQ3 C1 VB E1 VSS npn13G2 Nx=1 le=0.9u we=0.07u\n"))
    assert grown.read_text() != STANDIN.read_text()
    result = run([sys.executable, "benches/write_dc.py", "--netlist", str(grown), "--out", str(deck), "--check"])
    assert result.returncode == 1
    assert "devices differ: xdut.xq3" in result.stderr
    hbts, _ = write_dc.flatten(grown)
    assert [d["name"] for d in hbts] != write_dc.listed(deck.read_text())[0]


@pytest.mark.parametrize("body, words", [
    ("XQ1 C B E VSS npn13G2\nXU1 A B unknown_cell", "neither in"),
    ("Q1 C B E qmodel\nXM1 A B C VSS sg13_lv_nmos", "outside the kit"),
    ("XR1 A B VSS rppd w=1u l=1u", "no npn13G2"),
    ("XQ1 C B E VSS npn13G2", "no sg13_lv device"),
    ("XQ1 C B E VSS npn13G2\nXM1 A B C sg13_lv_nmos", "has d g s b"),
])
def test_netlist_that_cannot_be_read_fails(tmp_path, body, words):
    netlist = cell(tmp_path, body)
    result = run([sys.executable, "benches/write_dc.py", "--netlist", str(netlist), "--out", str(tmp_path / "x.sp")])
    assert result.returncode == 2 and words in result.stderr
    assert not (tmp_path / "x.sp").exists()


def test_missing_netlist_fails(tmp_path):
    result = run([sys.executable, "benches/write_dc.py", "--netlist", str(tmp_path / "absent.spice"),
                  "--out", str(tmp_path / "x.sp")])
    assert result.returncode == 2 and "not readable" in result.stderr


# DC: HAND CHECKS
# VDD, 1 k, node N15 at 1.5 V, 500 ohm, node N10 at 1.0 V, 1 k, VSS: 1 mA
DIVIDER = "RA VDD N15 1k\nRB N15 N10 500\nRC N10 VSS 1k"
HIGH_HBT = "XQH N15 VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u"
LOW_HBT = "XLOW N10 N10 VSS lna_low\n"
HIGH_MOS = "XMH VSS N15 VSS VSS sg13_lv_nmos w=1u l=0.13u"
# an NMOS drawn with its body on N10 still sits in the substrate, so it reads 1.0 V and not 0
LOW_MOS = "XML N10 N10 N10 N10 sg13_lv_nmos w=1u l=0.13u"
LOW_CELL = (".subckt lna_low C B E\nXQL C E E E npn13G2 Nx=1 le=0.9u we=0.07u\n"
            "XMP B VSSX B B sg13_lv_pmos w=1u l=0.13u\nRX VSSX E 1\n.ends lna_low\n")


@pytest.mark.parametrize("order", ["high_first", "low_first"])
def test_dc_of_a_divider_with_known_voltages(tmp_path, order):
    devices = [HIGH_HBT, HIGH_MOS, LOW_HBT.strip(), LOW_MOS]
    if order == "low_first":
        devices = devices[2:] + devices[:2]
    netlist = tmp_path / "lna.spice"
    netlist.write_text(LOW_CELL + ".subckt lna RFIN RFOUT VDD VSS\n" + DIVIDER + "\n" + "\n".join(devices)
                       + "\nRIN RFIN VSS 50\nROUT RFOUT VSS 50\n.ends lna\n")
    deck = tmp_path / "dc_written.sp"
    result = run([sys.executable, "benches/write_dc.py", "--netlist", str(netlist), "--out", str(deck)])
    assert result.returncode == 0, result.stderr
    hbts, mos = write_dc.listed(deck.read_text())
    assert sorted(hbts) == ["xdut.xlow.xql", "xdut.xqh"] and sorted(mos) == ["xdut.xlow.xmp", "xdut.xmh",
                                                                             "xdut.xml"]
    output = ngspice(tmp_path / "run", deck, netlist)
    found = figures(output, ["idd_ma", "vce_max_v", "mos_vmax_v"])
    assert found["idd_ma"] == pytest.approx(1.0, abs=1e-4)
    assert found["vce_max_v"] == pytest.approx(1.5, abs=1e-4)
    assert found["mos_vmax_v"] == pytest.approx(1.5, abs=1e-4)
    per_device = dict(re.findall(r"^(?:hbt|mos) (\S+) .* (?:vce|vmax) (\S+)$", output, re.M))
    assert float(per_device["xdut.xlow.xql"]) == pytest.approx(1.0, abs=1e-4)
    assert float(per_device["xdut.xml"]) == pytest.approx(1.0, abs=1e-4)
    assert float(per_device["xdut.xlow.xmp"]) == pytest.approx(1.0, abs=1e-3)


# STAND-IN THROUGH EVERY BENCH
def test_standin_through_every_bench(tmp_path):
    found, _ = sp_run(tmp_path / "sp", STANDIN)
    assert found["s21_min_db"] > 5 and found["mu_min"] > 0
    noise = figures(ngspice(tmp_path / "noise", "noise.sp", STANDIN), ["nf_max_db"])
    assert noise["nf_max_db"] > 1
    deck = tmp_path / "dc.sp"
    assert run([sys.executable, "benches/write_dc.py", "--netlist", str(STANDIN), "--out", str(deck)]).returncode == 0
    found = figures(ngspice(tmp_path / "dc", deck, STANDIN), ["idd_ma", "vce_max_v", "mos_vmax_v"])
    assert 0.5 < found["idd_ma"] < 3 and 0.5 < found["vce_max_v"] < 2.5 and 0.5 < found["mos_vmax_v"] < 1.6


# STARTUP BENCH
import write_startup  # noqa: E402

STARTUP_STANDIN = ROOT / "tests" / "cases" / "startup_standin.spice"


def test_committed_startup_deck_is_written_from_the_netlist():
    result = run([sys.executable, "benches/write_startup.py", "--check"])
    assert result.returncode == 0, result.stderr
    text = (ROOT / "benches" / "startup.sp").read_text().splitlines()
    assert text[1] == "* generated by benches/write_startup.py from cells/lna.spice; do not edit"


def test_startup_deck_reads_every_lv_mos_and_branch_of_the_netlist():
    hbts, mos = write_dc.flatten(ROOT / "cells" / "lna.spice")
    branches, listed_mos = write_startup.listed((ROOT / "benches" / "startup.sp").read_text())
    assert sorted(listed_mos) == sorted(device["name"] for device in mos)
    # one reference branch a core, counted by the cores' mirror diodes MP1, each under the bias block
    cores = [device for device in mos if re.fullmatch(r"xdut\.xbias\.xmp1s?", device["name"])]
    references = [name for name in branches if name.startswith("reference_")]
    assert sorted(set(branches) - set(references)) == ["q1", "q2", "sink"]
    assert len(references) == len(cores) == 2
    # every PMOS gate line, which is each core's diode's gate, forced in both states by the latch deck alone
    text = (ROOT / "benches" / "startup.sp").read_text()
    latch = (ROOT / "benches" / "latch.sp").read_text()
    lines = sorted({device["g"] for device in mos if device["type"] == "p"})
    assert lines == sorted(device["g"] for device in cores) == ["xdut.xbias.pg", "xdut.xbias.pgs"]
    assert {state: sorted(found) for state, found in write_startup.forced(latch).items()} == {"off": lines,
                                                                                             "over": lines}
    assert write_startup.forced(text) == {"off": [], "over": []} and "sforce" not in text
    assert ".option method=trap" in text.splitlines() and ".option method=trap" in latch.splitlines()
    assert write_startup.listed(latch)[0] == branches


def test_startup_deck_without_a_branch_fails(tmp_path):
    result = run([sys.executable, "benches/write_startup.py", "--netlist", str(STANDIN), "--out",
                  str(tmp_path / "startup.sp")])
    assert result.returncode == 2 and "no HBT of the branch" in result.stderr
    assert not (tmp_path / "startup.sp").exists()


def test_startup_deck_goes_stale_with_a_new_device(tmp_path):
    deck = tmp_path / "startup.sp"
    assert run([sys.executable, "benches/write_startup.py", "--netlist", str(STARTUP_STANDIN), "--out",
                str(deck)]).returncode == 0
    grown = tmp_path / "grown.spice"
    grown.write_text(STARTUP_STANDIN.read_text().replace(".ends lna", "XMN VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.5u "
                                                                     "ng=1\n.ends lna"))
    result = run([sys.executable, "benches/write_startup.py", "--netlist", str(grown), "--out", str(deck),
                  "--check"])
    assert result.returncode == 1 and "is not the deck written" in result.stderr


def test_startup_of_a_branch_that_cannot_settle(tmp_path):
    """Q2's base charges through 100 kohm into about 6 nF, a time constant of about 600 us, so at the end of either
    ramp and 20 us Q2 carries a few percent of its operating current: an error near 100 %. The PMOS with drain
    and gate on VSS holds the whole supply, 2.5 V."""
    deck = tmp_path / "startup.sp"
    assert run([sys.executable, "benches/write_startup.py", "--netlist", str(STARTUP_STANDIN), "--out",
                str(deck)]).returncode == 0
    output = ngspice(tmp_path / "run", deck, STARTUP_STANDIN)
    found = figures(output, ["settle_error_pct", "mos_vmax_v"])
    assert 90 < found["settle_error_pct"] <= 100
    assert found["mos_vmax_v"] == pytest.approx(2.5, abs=1e-3)
    errors = {(ramp, branch): float(error) for ramp, branch, error in
              re.findall(r"^ramp (\S+) (\w+) end \S+ error_pct (\S+)$", output, re.M)}
    assert set(errors) == {(ramp, branch) for ramp in write_startup.RAMPS_S
                           for branch in ("reference_xqa", "q1", "q2", "sink")}
    # the branches fed from VDD through the PMOS diode or rppd settle within the 20 us
    assert all(error < 1 for (ramp, branch), error in errors.items() if branch != "q2")


def test_startup_forced_states_hold_and_let_go(tmp_path):
    """The stand-in's gate line reads VDD (2.5 V) while forced off and VDD - 1.5 V while over-driven, and every
    branch, Q2 too since a forced run starts from its own operating point with Cb charged, ends at its value."""
    assert run([sys.executable, "benches/write_startup.py", "--netlist", str(STARTUP_STANDIN), "--out",
                str(tmp_path / "startup.sp")]).returncode == 0
    output = ngspice(tmp_path / "run", tmp_path / "latch.sp", STARTUP_STANDIN)
    held = dict(re.findall(r"^state (\w+) gate xdut\.xbias\.pg held (\S+)$", output, re.M))
    assert float(held["off"]) == pytest.approx(2.5, abs=0.01)
    assert float(held["over"]) == pytest.approx(2.5 - write_startup.OVERDRIVE_V, abs=0.01)
    assert "not held" not in output
    ends = re.findall(r"^state (\w+) (\w+) end \S+ error_pct (\S+)$", output, re.M)
    assert {(state, branch) for state, branch, _ in ends} == {(state, branch) for state in write_startup.STATES
                                                             for branch in ("reference_xqa", "q1", "q2", "sink")}
    assert figures(output, ["latch_error_pct"])["latch_error_pct"] < 1


def test_startup_forced_state_that_does_not_take_reads_100(tmp_path):
    """A source that holds the gate line at 1.2 V keeps either forced state from taking: neither start is a start
    from that state, and the figure reads 100 %, not the small errors of the branches."""
    held = tmp_path / "held.spice"
    held.write_text(STARTUP_STANDIN.read_text().replace("XMP VSS VSS VDD VDD", "VHOLD pg VSS 1.2\nXMP VSS VSS VDD VDD"))
    assert run([sys.executable, "benches/write_startup.py", "--netlist", str(held), "--out",
                str(tmp_path / "startup.sp")]).returncode == 0
    output = ngspice(tmp_path / "run", tmp_path / "latch.sp", held)
    assert re.search(r"^state off gate xdut\.xbias\.pg not held$", output, re.M)
    assert re.search(r"^state over gate xdut\.xbias\.pg not held$", output, re.M)
    assert figures(output, ["latch_error_pct"])["latch_error_pct"] == 100


def test_startup_deck_without_a_gate_line_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(STARTUP_STANDIN.read_text().replace("XMPD pg pg VDD VDD sg13_lv_pmos w=4u l=1u ng=1",
                                                        "XRPD VDD pg VSS rppd w=1u l=10u b=0"))
    result = run([sys.executable, "benches/write_startup.py", "--netlist", str(bare), "--out",
                  str(tmp_path / "startup.sp")])
    assert result.returncode == 2 and "no lv PMOS gate line to force" in result.stderr


# LEAD BENCHES
import write_lead  # noqa: E402


def test_committed_lead_decks_are_written_from_the_plain_benches():
    result = run([sys.executable, "benches/write_lead.py", "--check"])
    assert result.returncode == 0, result.stderr


def test_lead_deck_changes_the_supply_line_alone():
    plain = (ROOT / "benches" / "sp.sp").read_text().splitlines()
    lead = write_lead.lead_deck("\n".join(plain), "sp.sp").splitlines()
    assert lead[2:5] == list(write_lead.LEAD)
    assert lead[5:] == plain[2:] and plain[1] == write_lead.SUPPLY


@pytest.mark.parametrize("text, words", [
    ("sp bench: x\nvp1 rfin 0 dc 0\n", "found 0"),
    ("sp bench: x\nvsup vdd 0 {vdd}\nvsup vdd 0 {vdd}\n", "found 2"),
    ("sp bench x\nvsup vdd 0 {vdd}\n", "no 'name: words'"),
    ("", "no title line"),
    ("sp bench: x\nvsup vdd 0 {vdd}\nllead a b 1n\n", "already holds"),
])
def test_garbled_plain_deck_fails(text, words):
    with pytest.raises(write_lead.DeckError, match=words):
        write_lead.lead_deck(text, "sp.sp")


def test_lead_in_series_with_the_supply_by_hand(tmp_path):
    """A cell whose RFIN meets its VDD pin through 50 ohm (and RFOUT through 10 kohm, so that S21 is not zero): on
    the plain bench VDD is an AC ground and S11 is far below -30 dB; with the lead, RFIN sees 50.1 ohm + j w 1 nH, |S11| = |0.1 + j w L| / |100.1 + j w L|, worst at
    6 GHz (-9.06 dB)."""
    netlist = cell(tmp_path, "XR RFIN VDD VSS rppd w=10u l=1.655u b=0\nXRO RFOUT VSS VSS rppd w=10u l=1.655u b=0\n"
                             "XRT RFIN RFOUT VSS rppd w=1u l=40u b=0")
    plain, _ = sp_run(tmp_path / "plain", netlist)
    deck = tmp_path / "lead.sp"
    deck.write_text(write_lead.lead_deck((ROOT / "benches" / "sp.sp").read_text(), "sp.sp"))
    stdout = ngspice(tmp_path / "lead", deck, netlist)
    post = run([sys.executable, "benches/sp_figures.py", "--dir", str(tmp_path / "lead")])
    assert post.returncode == 0, post.stderr
    found = figures(stdout + post.stdout, SP_FIGURES)
    assert plain["s11_max_db"] < -30
    x = 2 * math.pi * 6e9 * 1e-9
    hand = 20 * math.log10(abs(complex(0.1, x)) / abs(complex(100.1, x)))
    assert found["s11_max_db"] == pytest.approx(hand, abs=0.15)


def test_startup_check_without_the_latch_deck_fails(tmp_path):
    deck = tmp_path / "startup.sp"
    assert run([sys.executable, "benches/write_startup.py", "--netlist", str(STARTUP_STANDIN), "--out",
                str(deck)]).returncode == 0
    assert run([sys.executable, "benches/write_startup.py", "--netlist", str(STARTUP_STANDIN), "--out", str(deck),
                "--check"]).returncode == 0
    (tmp_path / "latch.sp").unlink()
    result = run([sys.executable, "benches/write_startup.py", "--netlist", str(STARTUP_STANDIN), "--out", str(deck),
                  "--check"])
    assert result.returncode == 2 and "latch.sp: not readable" in result.stderr


@pytest.mark.parametrize("level, held", [(2.46, True), (2.44, False)])
def test_forced_off_line_just_inside_and_past_50_mv(tmp_path, level, held):
    """A source of 10 mohm against the closed switch's 100 mohm to VDD (2.5 V) holds the gate line at about
    level + (2.5 - level) / 11: 2.4636 V, 36 mV from VDD, is held, and 2.4455 V, 55 mV from it, is not."""
    case = tmp_path / "case.spice"
    case.write_text(STARTUP_STANDIN.read_text().replace(
        "XMP VSS VSS VDD VDD", f"VHOLD hold VSS {level}\nRHOLD hold pg 0.01\nXMP VSS VSS VDD VDD"))
    assert run([sys.executable, "benches/write_startup.py", "--netlist", str(case), "--out",
                str(tmp_path / "startup.sp")]).returncode == 0
    output = ngspice(tmp_path / "run", tmp_path / "latch.sp", case)
    found = float(re.search(r"^state off gate xdut\.xbias\.pg held (\S+)$", output, re.M)[1])
    assert found == pytest.approx(level + (2.5 - level) / 11, abs=2e-3)
    missed = re.search(r"^state off gate xdut\.xbias\.pg not held$", output, re.M) is not None
    assert missed is not held
