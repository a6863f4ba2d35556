# sky130A layout rules

import os

# Lengths are in nm. Each comment names the rule in the kit's KLayout deck, or
# in Magic's technology file where the deck gives no value.
GRID = 5  # manufacturing grid

# diffusion and tap
DIFF_WIDTH = 150  # difftap.1
DIFF_SPACE = 270  # difftap.3
NWELL_ENCLOSE_PDIFF = 180  # difftap.8
NWELL_ENCLOSE_NTAP = 180  # difftap.10
NDIFF_NWELL_SPACE = 340  # difftap.9
NWELL_WIDTH = 840  # nwell.1

# poly
POLY_WIDTH = 150  # poly.1a
POLY_SPACE = 210  # poly.2
POLY_ENDCAP = 130  # poly.8, poly past diffusion
DIFF_PAST_GATE = 250  # poly.7, diffusion past the gate

# local interconnect contact (licon)
LICON = 170  # licon.1
LICON_SPACE = 170  # licon.2
LICON_GATE_SPACE = 55  # licon.11
DIFF_ENCLOSE_LICON = 40  # licon.5a
DIFF_ENCLOSE_LICON_END = 60  # licon.5c, on two opposite sides
TAP_ENCLOSE_LICON = 120  # licon.7, in one direction
POLY_ENCLOSE_LICON = 50  # licon.8
POLY_ENCLOSE_LICON_END = 80  # licon.8a, on two opposite sides

# local interconnect (li)
LI_WIDTH = 170  # li.1
LI_SPACE = 170  # li.3
LI_ENCLOSE_LICON_END = 80  # li.5

# mcon and metal 1
MCON = 170  # ct.1
MCON_SPACE = 190  # ct.2
M1_WIDTH = 140  # m1.1
M1_SPACE = 140  # m1.2
M1_WIDE = 3000  # met1.3b, metal 1 that holds a square wider than this is wide metal
M1_WIDE_SPACE = 280  # met1.3b, beside wide metal 1
M1_ENCLOSE_MCON = 30  # m1.4 in Magic's rules
M1_ENCLOSE_MCON_END = 60  # m1.5

# via and metal 2
VIA = 150  # via.1a
VIA_SPACE = 170  # via.2
M1_ENCLOSE_VIA = 55  # via.4a
M1_ENCLOSE_VIA_END = 85  # via.5a
M2_WIDTH = 140  # m2.1
M2_SPACE = 140  # m2.2
M2_ENCLOSE_VIA = 55  # m2.4
M2_ENCLOSE_VIA_END = 85  # m2.5
VIA_TO_M2_END = VIA // 2 + M2_ENCLOSE_VIA_END  # m2.5, from the via's centre to the end of its metal 2

# via2 and metal 3
VIA2 = 200  # via2.1a
VIA2_SPACE = 200  # via2.2
M2_ENCLOSE_VIA2 = 40  # via2.4
M2_ENCLOSE_VIA2_END = 85  # via2.5 is for met3; Magic asks the same of met2
M3_WIDTH = 300  # m3.1
M3_SPACE = 300  # m3.2
M3_ENCLOSE_VIA2 = 65  # m3.4
M3_ENCLOSE_VIA2_END = 85  # via2.5

# precision poly resistor (res_high_po), drawn as Magic's xhrpoly body
# between two xpolycontact heads, with its model for each fixed body width
RES_MODELS = {
    350: "res_high_po_0p35",
    690: "res_high_po_0p69",
    1410: "res_high_po_1p41",
    2850: "res_high_po_2p85",
    5730: "res_high_po_5p73",
}
RES_HEAD = 2160  # licon.1c + li.5, head past the body, Magic's "extend xpc/a xhrpoly"
RES_SPACE = 210  # poly.2, between precision resistors in Magic's rules
RES_DIFF_SPACE = 480  # poly.9, resistor to diffusion
RES_BODY_MIN = 350  # poly.1a for P+ poly, Magic's "width xhrpoly"
RES_LENGTH_MIN = 500  # lmin of the kit's res_high_po parameters in sky130A.tcl, on the models' L
RES_CONTACT_LENGTH = 160  # Magic extracts l as the body plus 80 nm into each head

# via3 and metal 4
VIA3 = 200  # via3.1
VIA3_SPACE = 200  # via3.2
M3_ENCLOSE_VIA3 = 60  # via3.4
M3_ENCLOSE_VIA3_END = 90  # via3.5
M4_WIDTH = 300  # m4.1
M4_SPACE = 300  # m4.2
M4_ENCLOSE_VIA3 = 65  # m4.3
M4_WIDE_SPACE = 400  # m4.5ab, beside metal 4 wider than 3 um

# MIM capacitor (capm over metal 3)
CAPM_WIDTH = 1000  # capm.1
CAPM_SPACE = 840  # capm.2a
CAPM_PLATE_SPACE = 1200  # capm.2b, bottom plate to bottom plate
M3_ENCLOSE_CAPM = 140  # capm.3
CAPM_ENCLOSE_VIA3 = 140  # capm.4, Magic asks 80 of mimcc, which carries the 60 nm border
CAPM_VIA2_SPACE = 100  # capm.8 in Magic's rules, to via2 drawn with its 40 nm border
CAPM_M3_SPACE = 1340  # capm.11 in Magic's rules, to metal 3 that does not surround the capm
MIMCC_WIDTH = 320  # via3.1 + 2 * via3.4, Magic's width of mimcc

# latch-up: a tap contact reaches diffusion within 15 um of its centre (LU.2,
# LU.3 in Magic's full rules, which grow the contact's edge by this much)
TAP_REACH = 14915

# device limits of the 1.8 V models (sky130_fd_pr, per finger, in nm)
FLAVOURS = {
    "nfet_01v8": {"polarity": "n", "lmin": 150, "wmin": 420, "magic": "nmos"},
    "nfet_01v8_lvt": {"polarity": "n", "lmin": 150, "wmin": 420, "magic": "nmoslvt"},
    "pfet_01v8": {"polarity": "p", "lmin": 150, "wmin": 420, "magic": "pmos"},
    "pfet_01v8_lvt": {"polarity": "p", "lmin": 350, "wmin": 420, "magic": "pmoslvt"},
}
LMAX = 100000
WMAX = 100000


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return root


def magic_rc():
    return os.path.join(pdk_root(), "sky130A", "libs.tech", "magic", "sky130A.magicrc")


def klayout_deck():
    return os.path.join(pdk_root(), "sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")


def magic_tech():
    return os.path.join(pdk_root(), "sky130A", "libs.tech", "magic", "sky130A.tech")


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def on_grid(value):
    return value % GRID == 0


def snap_up(value):
    return -(-value // GRID) * GRID


def snap_down(value):
    return (value // GRID) * GRID
