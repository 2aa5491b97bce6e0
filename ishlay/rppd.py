import re

from ishlay import kit
from ishlay.params import GRID_NM, RPPD_MIN_UM


class RppdError(ValueError):
    pass


def _models():
    return kit.kit_root() / "libs.tech" / "ngspice" / "models"


def sheet(section="res_typ"):
    """The kit's rppd sheet resistance in ohm per square at a resistor corner section of cornerRES.lib."""
    text = (_models() / "cornerRES.lib").read_text(encoding="latin-1")
    found = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    value = found and re.search(r"^\s*\.param\s+rsh_rppd\s*=\s*([-+.\deE]+)\s*$", found[1], re.M)
    if not value:
        raise RppdError(f"cornerRES.lib gives no rsh_rppd in section {section}")
    return float(value[1])


def contact_ohm_um():
    """The rppd model's contact resistance of one end, ohm times micron of width (rzspec)."""
    text = (_models() / "resistors_mod.lib").read_text(encoding="latin-1")
    body = re.search(r"^\.subckt rppd .*?^\.ends rppd", text, re.M | re.S)
    value = body and re.search(r"^\+rzspec=([-+.\deE]+)\s*$", body[0], re.M)
    if not value:
        raise RppdError("resistors_mod.lib gives no rzspec in its rppd")
    return float(value[1]) * 1e6


def length_um(ohm, w_um, rsh=None, contact=None):
    """Length of an rppd of w_um that gives ohm at the typical corner: rsh l / (w + 6 nm) and a contact at each
    end, on the drawing grid."""
    rsh = sheet() if rsh is None else rsh
    contact = contact_ohm_um() if contact is None else contact
    length = (ohm - 2 * contact / w_um) * (w_um + 0.006) / rsh
    if length < RPPD_MIN_UM:
        raise RppdError(f"{ohm:g} ohm needs an rppd {length:.3f} um long at {w_um:g} um wide, below the kit's "
                        f"{RPPD_MIN_UM} um; draw it wider")
    step = GRID_NM / 1000
    return round(round(length / step) * step, 3)


def rsil_sheet(section="res_typ"):
    """The kit's rsil sheet resistance in ohm per square at a resistor corner section of cornerRES.lib."""
    text = (_models() / "cornerRES.lib").read_text(encoding="latin-1")
    found = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    value = found and re.search(r"^\s*\.param\s+rsh_rsil\s*=\s*([-+.\deE]+)\s*$", found[1], re.M)
    if not value:
        raise RppdError(f"cornerRES.lib gives no rsh_rsil in section {section}")
    return float(value[1])


def rsil_contact_ohm_um():
    """The rsil model's contact resistance of one end, ohm times micron of width (rzspec)."""
    text = (_models() / "resistors_mod.lib").read_text(encoding="latin-1")
    body = re.search(r"^\.subckt rsil .*?^\.ends rsil", text, re.M | re.S)
    value = body and re.search(r"^\+rzspec=([-+.\deE]+)\s*$", body[0], re.M)
    if not value:
        raise RppdError("resistors_mod.lib gives no rzspec in its rsil")
    return float(value[1]) * 1e6


def rsil_length_um(ohm, w_um):
    """Length of an rsil of w_um that gives ohm at the typical corner: rsh l / (w + 10 nm) and a contact at each
    end, on the drawing grid."""
    length = (ohm - 2 * rsil_contact_ohm_um() / w_um) * (w_um + 0.01) / rsil_sheet()
    if length < RPPD_MIN_UM:
        raise RppdError(f"{ohm:g} ohm needs an rsil {length:.3f} um long at {w_um:g} um wide, below "
                        f"{RPPD_MIN_UM} um; draw it wider")
    step = GRID_NM / 1000
    return round(round(length / step) * step, 3)


def rhigh_sheet(section="res_typ"):
    """The kit's rhigh sheet resistance in ohm per square at a resistor corner section of cornerRES.lib."""
    text = (_models() / "cornerRES.lib").read_text(encoding="latin-1")
    found = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    value = found and re.search(r"^\s*\.param\s+rsh_rhigh\s*=\s*([-+.\deE]+)\s*$", found[1], re.M)
    if not value:
        raise RppdError(f"cornerRES.lib gives no rsh_rhigh in section {section}")
    return float(value[1])


def rhigh_contact_ohm_um():
    """The rhigh model's contact resistance of one end, ohm times micron of width (rzspec)."""
    text = (_models() / "resistors_mod.lib").read_text(encoding="latin-1")
    body = re.search(r"^\.subckt rhigh .*?^\.ends rhigh", text, re.M | re.S)
    value = body and re.search(r"^\+rzspec=([-+.\deE]+)\s*$", body[0], re.M)
    if not value:
        raise RppdError("resistors_mod.lib gives no rzspec in its rhigh")
    return float(value[1]) * 1e6


def rhigh_length_um(ohm, w_um):
    """Length of an rhigh of w_um that gives ohm at the typical corner: rsh l / (w - 40 nm) and a contact at each
    end, on the drawing grid."""
    length = (ohm - 2 * rhigh_contact_ohm_um() / w_um) * (w_um - 0.04) / rhigh_sheet()
    if length < RPPD_MIN_UM:
        raise RppdError(f"{ohm:g} ohm needs an rhigh {length:.3f} um long at {w_um:g} um wide, below "
                        f"{RPPD_MIN_UM} um; draw it narrower")
    step = GRID_NM / 1000
    return round(round(length / step) * step, 3)
