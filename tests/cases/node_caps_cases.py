"""Small extracted netlists in the form that Magic's ext2spice writes, for benches/node_caps.py."""

Q1 = """* lna_q1, extracted by Magic
.subckt lna_q1 BASE X1 C1 VDD VSS
X4 C1 BASE e1 VSS npn13g2 nx=10
Rw0 C1 C1__label3xn5 0.06
Cw0 C1__label3xn5 VSS 4.0e-15
Cw1 C1 VSS 1.5f
Cw2 C1 e1__emitter0xn0 2.0e-15
Cw3 C1 C1__label3xn5 9.0e-15
Cw4 X1 VSS 20e-15
Cw5 X1__label2xn1 e1 5e-15
.ends lna_q1
"""

FOLLOWER = """* lna_follower, extracted by Magic
.subckt lna_follower C1 SREF OUT VDD VSS
Cw0 C1 VSS 1.0e-15
Cw1 C1__label1xn0 e2a
+ 0.5e-15
.ends lna_follower
"""

CIN = """* lna_cin, extracted by Magic
.subckt lna_cin TOP BOT VSS
X0 TOP BOT cap_cmim l=27.89u w=27.89u
Cw0 BOT VSS 95e-15
Cw1 TOP VSS 25e-15
Cw2 TOP BOT 44e-15
.ends lna_cin
"""


def write(folder, **changed):
    """The three netlists into folder, any of them replaced by changed[cell]."""
    texts = {"lna_q1": Q1, "lna_follower": FOLLOWER, "lna_cin": CIN, **changed}
    for cell, text in texts.items():
        if text is not None:
            (folder / f"{cell}.spice").write_text(text)
    return folder
