import re

from ishlay import kit
from ishlay.params import GRID_NM, RPPD_MIN_UM


class RppdError(ValueError):
    pass


def _models():
    return kit.kit_root() / "libs.tech" / "ngspice" / "models"


# THE KIT'S POLY AND SILICIDE RESISTORS
def _sheet(kind, section):
    """The kit's sheet resistance of rppd, rsil or rhigh in ohm per square at a resistor corner section of
    cornerRES.lib."""
    text = (_models() / "cornerRES.lib").read_text(encoding="latin-1")
    found = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    value = found and re.search(rf"^\s*\.param\s+rsh_{kind}\s*=\s*([-+.\deE]+)\s*$", found[1], re.M)
    if not value:
        raise RppdError(f"cornerRES.lib gives no rsh_{kind} in section {section}")
    return float(value[1])


def _contact(kind):
    """The model's contact resistance of one end, ohm times micron of width (rzspec)."""
    text = (_models() / "resistors_mod.lib").read_text(encoding="latin-1")
    body = re.search(rf"^\.subckt {kind} .*?^\.ends {kind}", text, re.M | re.S)
    value = body and re.search(r"^\+rzspec=([-+.\deE]+)\s*$", body[0], re.M)
    if not value:
        raise RppdError(f"resistors_mod.lib gives no rzspec in its {kind}")
    return float(value[1]) * 1e6


def _length(kind, ohm, w_um, rsh, contact, widening_um, hint):
    """Length that gives ohm at w_um wide: rsh l / (w + widening) and a contact at each end, on the drawing grid."""
    length = (ohm - 2 * contact / w_um) * (w_um + widening_um) / rsh
    if length < RPPD_MIN_UM:
        raise RppdError(f"{ohm:g} ohm needs an {kind} {length:.3f} um long at {w_um:g} um wide, below the kit's "
                        f"{RPPD_MIN_UM} um; {hint}")
    step = GRID_NM / 1000
    return round(round(length / step) * step, 3)


def sheet(section="res_typ"):
    """The kit's rppd sheet resistance in ohm per square at a resistor corner section of cornerRES.lib."""
    return _sheet("rppd", section)


def contact_ohm_um():
    """The rppd model's contact resistance of one end, ohm times micron of width (rzspec)."""
    return _contact("rppd")


def length_um(ohm, w_um, rsh=None, contact=None):
    """Length of an rppd of w_um that gives ohm at the typical corner: rsh l / (w + 6 nm) and a contact at each
    end, on the drawing grid."""
    rsh = sheet() if rsh is None else rsh
    contact = contact_ohm_um() if contact is None else contact
    return _length("rppd", ohm, w_um, rsh, contact, 0.006, "draw it wider")


def rsil_sheet(section="res_typ"):
    """The kit's rsil sheet resistance in ohm per square at a resistor corner section of cornerRES.lib."""
    return _sheet("rsil", section)


def rsil_contact_ohm_um():
    """The rsil model's contact resistance of one end, ohm times micron of width (rzspec)."""
    return _contact("rsil")


def rsil_length_um(ohm, w_um):
    """Length of an rsil of w_um that gives ohm at the typical corner: rsh l / (w + 10 nm) and a contact at each
    end, on the drawing grid."""
    return _length("rsil", ohm, w_um, rsil_sheet(), rsil_contact_ohm_um(), 0.01, "draw it wider")


def rhigh_sheet(section="res_typ"):
    """The kit's rhigh sheet resistance in ohm per square at a resistor corner section of cornerRES.lib."""
    return _sheet("rhigh", section)


def rhigh_contact_ohm_um():
    """The rhigh model's contact resistance of one end, ohm times micron of width (rzspec)."""
    return _contact("rhigh")


def rhigh_length_um(ohm, w_um):
    """Length of an rhigh of w_um that gives ohm at the typical corner: rsh l / (w - 40 nm) and a contact at each
    end, on the drawing grid."""
    return _length("rhigh", ohm, w_um, rhigh_sheet(), rhigh_contact_ohm_um(), -0.04, "draw it narrower")
