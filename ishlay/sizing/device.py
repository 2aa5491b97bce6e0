import math
import re
import subprocess
import tempfile
from pathlib import Path
from typing import NamedTuple

from ishlay import kit

CORNER_LIBS = {"tt": "hbt_typ", "slow": "hbt_wcs", "fast": "hbt_bcs"}
FIELDS = ("vbe", "ic", "ib", "gm", "gpi", "gmu", "gx", "go", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")
LINE = re.compile(r"^\s*(\w+)\s+(\S+)\s*$")


class DeviceError(RuntimeError):
    pass


CARD = re.compile(r"^\.model\s+npn13G2_NX_vbic\s+npn\s*$", re.I | re.M)
ENTRY = re.compile(r"^\+\s*(\w+)\s*=\s*('[^']*'|\S+)\s*$")
EXPRESSION = re.compile(r"^[\w.+\-*/() ]+$")
CARD_KEYS = ("cbeo", "cbco", "rbx", "re", "xrb", "xre", "tnom")


def card(nx, corner="tt"):
    """The values of CARD_KEYS on the kit's npn13G2 model card for nx emitters at a corner."""
    text = (models() / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    found = CARD.search(text)
    if not found:
        raise DeviceError("the kit's sg13g2_hbt_mod.lib has no .model npn13G2_NX_vbic")
    entries = {}
    for line in text[found.end():].lstrip("\n").splitlines():
        if not line.startswith("+"):
            break
        match = ENTRY.match(line)
        if not match:
            raise DeviceError(f"sg13g2_hbt_mod.lib: unreadable model line {line!r}")
        entries[match[1].lower()] = match[2].strip("'")
    names = {"Nx": float(nx), **corner_params(corner)}
    values = {}
    for key in CARD_KEYS:
        if key not in entries:
            raise DeviceError(f"the npn13G2 model card has no {key}")
        expression = entries[key]
        if not EXPRESSION.match(expression):
            raise DeviceError(f"the npn13G2 model card gives {key} as {expression!r}, which is not read here")
        try:
            values[key] = float(eval(expression, {"__builtins__": {}}, names))
        except (NameError, SyntaxError, ZeroDivisionError) as err:
            raise DeviceError(f"the npn13G2 model card's {key} = {expression!r} does not evaluate: {err}") from None
    return values


def corner_params(corner):
    """The .param values of the kit's HBT corner section."""
    text = (models() / "cornerHBT.lib").read_text(encoding="latin-1")
    section = re.search(rf"^\.LIB\s+{CORNER_LIBS[corner]}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not section:
        raise DeviceError(f"cornerHBT.lib has no section {CORNER_LIBS[corner]}")
    return {name: float(value) for name, value in
            re.findall(r"^\.param\s+(\w+)\s*=\s*([-+.\deE]+)\s*$", section[1], re.M)}


class Small(NamedTuple):
    """Small-signal data of one npn13G2 at its operating point, in SI units."""
    vbe: float
    ic: float
    beta: float
    gm: float
    gpi: float
    rb: float     # rbx of the card and 1 / gx (the intrinsic base's modulated rbi)
    go: float
    cpi: float    # cbe + cbex and the card's overlap cbeo
    cmu: float    # cbc + cbcx and the card's overlap cbco
    re: float     # the card's emitter resistance
    cbep: float   # the parasitic pnp's base-side capacitance, from the base towards the substrate
    cbcp: float   # and its collector-side one


def models():
    return kit.kit_root() / "libs.tech" / "ngspice" / "models"


def npn(nx, ic, vce, corner="tt", temp=27.0, ngspice="ngspice"):
    """One npn13G2 of nx emitters fed with ic into its collector at vce, its base on the same node through the
    device itself (a diode-connected base is not wanted), found with ngspice's own VBIC."""
    if corner not in CORNER_LIBS:
        raise DeviceError(f"no corner {corner!r}; known: {', '.join(CORNER_LIBS)}")
    if not (nx >= 1 and ic > 0 and vce > 0):
        raise DeviceError(f"npn13G2 needs nx >= 1, ic > 0 and vce > 0, got {nx}, {ic}, {vce}")
    deck = "\n".join([
        "npn13G2 small-signal data",
        f".lib {models() / 'cornerHBT.lib'} {CORNER_LIBS[corner]}",
        f".temp {temp:g}",
        f"vc c 0 {vce:g}",
        f"ie e 0 {ic:g}",
        "vb b 0 0",
        f"xq c b e 0 npn13G2 Nx={nx} le=0.9u we=0.07u",
        ".control", "set num_threads=1", "op",
        *[f"print @q.xq.qnpn13g2[{name}]" for name in FIELDS],
        ".endc", ".end", ""])
    # the emitter source sets the emitter current; the collector follows from the model's beta
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "device.sp").write_text(deck)
        try:
            result = subprocess.run([ngspice, "-b", "device.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=60)
        except (OSError, subprocess.TimeoutExpired) as err:
            raise DeviceError(f"ngspice did not run: {err}") from None
    values = {}
    for name, value in re.findall(r"^@q\.xq\.qnpn13g2\[(\w+)\] = (\S+)$", result.stdout, re.M):
        values[name] = float(value)
    missing = [name for name in FIELDS if name not in values or not math.isfinite(values[name])]
    if result.returncode != 0 or missing:
        raise DeviceError(f"ngspice gave no {', '.join(missing) or 'result'} for npn13G2 Nx={nx} at {ic:g} A:\n"
                          f"{result.stdout[-1500:]}{result.stderr[-1500:]}")
    v = values
    c = card(nx, corner)
    warm = (temp + 273.15) / (c["tnom"] + 273.15)
    return Small(vbe=v["vbe"], ic=v["ic"], beta=v["ic"] / v["ib"], gm=v["gm"], gpi=v["gpi"],
                 rb=c["rbx"] * warm ** c["xrb"] + 1 / v["gx"], go=v["go"], cpi=v["cbe"] + v["cbex"] + c["cbeo"],
                 cmu=v["cbc"] + v["cbcx"] + c["cbco"], cbep=v["cbep"], cbcp=v["cbcp"], re=c["re"] * warm ** c["xre"])


def common_base_y(nx, count, ic, vce, freqs, vb=0.0, corner="tt", temp=27.0, ngspice="ngspice"):
    """Y parameters of count npn13G2 of nx emitters in parallel, ports emitter, collector and base in that order
    and ground as the reference, at a total emitter current ic, vce and a base at vb, at each frequency, from
    ngspice's own VBIC. The substrate is at 0 V, so vb sets the collector's reverse bias to the substrate and with
    it the collector's capacitance.

    An operating point with the emitter current set finds the emitter voltage, and three ac runs at that point
    drive the emitter, the collector and the base in turn."""
    if corner not in CORNER_LIBS:
        raise DeviceError(f"no corner {corner!r}; known: {', '.join(CORNER_LIBS)}")
    if not (nx >= 1 and count >= 1 and ic > 0 and vce > 0 and len(freqs) > 0):
        raise DeviceError(f"common_base_y needs nx, count >= 1, ic, vce > 0 and frequencies, got {nx}, {count}, "
                          f"{ic}, {vce}, {freqs!r}")
    head = ["npn13G2 y parameters", f".lib {models() / 'cornerHBT.lib'} {CORNER_LIBS[corner]}", f".temp {temp:g}"]
    devices = [f"xq{k} c b e 0 npn13G2 Nx={nx} le=0.9u we=0.07u" for k in range(count)]

    # the collector is held from ground, so a second pass puts it at vce above the emitter found in the first
    ve, vc = vb - 0.8, vb + vce - 0.8
    for _ in range(2):
        # the emitter starts one VBE below the base, where the current source alone can leave the solver
        bias = head + [f"vb b 0 {vb:g}", f"ie e 0 {ic:g}", f"vc c 0 {vc:.9g}", *devices, f".nodeset v(e)={ve:.9g}",
                       ".control", "set num_threads=1", "set numdgt=12", "op", "print v(e)", ".endc", ".end", ""]
        found = _run(bias, ngspice)
        try:
            ve = float(re.search(r"^v\(e\) = (\S+)$", found, re.M)[1])
        except (TypeError, ValueError):
            raise DeviceError(f"no bias point for npn13G2 Nx={nx} x {count} at {ic:g} A:\n{found[-1500:]}") from None
        vc = ve + vce

    ports = ("e", "c", "b")
    dc = {"e": ve, "c": vc, "b": vb}
    y = {}
    for drive in ports:
        sources = [f"v{port} {port} 0 dc {dc[port]:.9g} ac {1 if port == drive else 0}" for port in ports]
        control = [".control", "set num_threads=1", "set numdgt=12", "op"]
        for k, f in enumerate(freqs):
            control += [f"ac lin 1 {f:.9g} {f:.9g}"]
            for port in ports:
                control += [f"let {port}_re = real(-i(v{port}))", f"let {port}_im = imag(-i(v{port}))"]
            control += [f"echo y_{drive}_{k} " + " ".join(f"$&{port}_re $&{port}_im" for port in ports)]
        text = _run(head + sources + devices + control + [".endc", ".end", ""], ngspice)
        for k in range(len(freqs)):
            match = re.search(rf"^y_{drive}_{k} " + " ".join([r"(\S+)"] * 6) + "$", text, re.M)
            if not match:
                raise DeviceError(f"no ac result at {freqs[k]:g} Hz for npn13G2:\n{text[-1500:]}")
            parts = [float(x) for x in match.groups()]
            y[drive, k] = [complex(parts[2 * j], parts[2 * j + 1]) for j in range(3)]
    # y[drive, k][j] is the current into port j per volt at the driven port: column drive of the matrix
    return [[[y[ports[col], k][row] for col in range(3)] for row in range(3)] for k in range(len(freqs))]


def _run(lines, ngspice):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text("\n".join(lines))
        try:
            result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=120)
        except (OSError, subprocess.TimeoutExpired) as err:
            raise DeviceError(f"ngspice did not run: {err}") from None
    if result.returncode != 0 or re.search(r"\berror\b", result.stdout + result.stderr, re.I):
        raise DeviceError(f"ngspice failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return result.stdout


# WHOLE-KIT DECKS
OSDI = ("psp103", "r3_cmc")


def kit_header(sections, temp):
    """Model sections of the lv MOS, resistors, capacitors and HBTs, in that order, and the temperature."""
    files = ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
    return ["kit deck", *[f".lib {models() / name} {section}" for name, section in zip(files, sections)],
            f".temp {temp:g}"]


def run_kit_deck(lines, ngspice="ngspice"):
    """Runs a deck whose control section needs the kit's compiled MOS and resistor models."""
    osdi = [f"pre_osdi {models().parent / 'osdi' / name}.osdi" for name in OSDI]
    text = "\n".join(lines)
    if text.count(".control\n") != 1:
        raise DeviceError("a kit deck needs exactly one .control section")
    return _run(text.replace(".control\n", ".control\n" + "\n".join(osdi) + "\n").splitlines(), ngspice)
