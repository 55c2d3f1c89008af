#!/usr/bin/env python3
# Writes crow8_fatg_1.mag and crow8_fatg_1.sch next to this file. Both are
# generated: edit this script and run it again rather than the outputs.
# Coordinates are Magic internal units of 5 nm (magscale 1 2).

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow"))
from cellgen import (N_BOTTOM, N_TOP, P_BOTTOM, P_TOP, POLY_BOTTOM, POLY_TOP,  # noqa: E402
                     Cell, output_folder, write_sch)

cell = Cell("crow8_fatg_1", sites=17)
WIDTH = cell.width

# poly rows of the gate contacts and their contacts
LOW = (238, 264)
HIGH = (312, 338)
RL_CONTACT = (230, 262)
RU_CONTACT = (326, 358)
N_CONTACT = (76, 108)
P_CONTACT = (564, 596)

# metal1 rows
R1 = (150, 182)
R4 = (395, 427)
R5 = (463, 495)

# metal2 rows and via levels
M2_SN = (146, 186)
VIA_SN_TAP = (154, 194)
M2_AN = (232, 272)
M2_A = (318, 358)
M2_B = (400, 440)
VIA_N = (72, 112)
VIA_P = (560, 600)
VIA_CI = (464, 504)

# columns from left to right: (name, gap from the previous column)
COLUMNS = [
    ("s0", 51), ("g1", 73), ("s1", 65), ("g2", 51), ("s2a", 73), ("s2b", 102),
    ("g3", 73), ("s3", 73), ("g4", 81), ("s4", 92), ("g5", 51), ("s5", 62),
    ("g6", 62), ("s6", 51), ("g7", 51), ("s7", 62), ("g8", 129), ("s8", 85),
    ("g9", 68), ("s9", 51), ("g10", 51), ("s10", 51),
]

X = {}
position = 0
for name, gap in COLUMNS:
    position += gap
    X[name] = position

rect = cell.rect


# diffusion: one N strip and a P strip broken between s2a and s2b
rect("ndiff", 21, N_BOTTOM, X["s10"] + 30, N_TOP)
rect("pdiff", 21, P_BOTTOM, X["s2a"] + 30, P_TOP)
rect("pdiff", X["s2b"] - 30, P_BOTTOM, X["s10"] + 30, P_TOP)
rect("nwell", -62, 324, WIDTH + 62, 734)

# straight gates
for name in ("g1", "g2", "g3", "g9", "g10"):
    rect("poly", X[name] - 13, POLY_BOTTOM, X[name] + 13, POLY_TOP)


def poly_contact(x, level):
    cell.poly_contact(x, *level)


# transmission gate of the xor: an on the nmos, A on the pmos
rect("poly", X["g4"] - 13, POLY_BOTTOM, X["g4"] + 13, RL_CONTACT[1] + 14)
rect("poly", X["g4"] - 13, RU_CONTACT[0] - 14, X["g4"] + 13, POLY_TOP)

# mux gates: the hn piece runs under columns 5 to 8 as a U
g5, s5, g6, g7, s7, g8 = X["g5"], X["s5"], X["g6"], X["g7"], X["s7"], X["g8"]
rect("poly", g5 - 13, POLY_BOTTOM, g5 + 13, LOW[1])
rect("poly", g5 - 13, LOW[0], s5 + 13, LOW[1])
rect("poly", s5 - 13, LOW[0], s5 + 13, HIGH[1])
rect("poly", s5 - 13, HIGH[0], s7 + 13, HIGH[1])
rect("poly", s7 - 13, LOW[0], s7 + 13, HIGH[1])
rect("poly", s7 - 13, LOW[0], g8 + 13, LOW[1])
rect("poly", g8 - 13, POLY_BOTTOM, g8 + 13, LOW[1])
rect("poly", g6 - 13, HIGH[0], g6 + 13, POLY_TOP)
rect("poly", g7 - 13, HIGH[0], g7 + 13, POLY_TOP)
# h pieces: the nmos pair of columns 6 and 7, and the pmos of columns 5 and 8
rect("poly", g6 - 13, POLY_BOTTOM, g6 + 13, LOW[1])
rect("poly", g7 - 13, POLY_BOTTOM, g7 + 13, LOW[1])
rect("poly", g6 - 13, LOW[0], g7 + 13, LOW[1])
rect("poly", g5 - 13, RU_CONTACT[0] - 14, g5 + 13, POLY_TOP)
rect("poly", g8 - 13, RU_CONTACT[0] - 14, g8 + 13, POLY_TOP)

# gate contacts: (column, x offset, level)
GATE_CONTACTS = {
    "sn_inv": ("g1", 0, RL_CONTACT),
    "a_inv": ("g2", 0, RU_CONTACT),
    "b_p": ("g3", 0, RU_CONTACT),
    "an_t": ("g4", 0, RL_CONTACT),
    "a_t": ("g4", 0, RU_CONTACT),
    "h_5": ("g5", -17, RU_CONTACT),
    "h_67": ("g6", 17, RL_CONTACT),
    "hn_u": ("g8", 0, RL_CONTACT),
    "h_8": ("g8", 17, RU_CONTACT),
    "ci_inv": ("g9", 0, RU_CONTACT),
    "h_inv": ("g10", -17, RL_CONTACT),
}
for column, offset, level in GATE_CONTACTS.values():
    poly_contact(X[column] + offset, level)


def gate_x(key):
    column, offset, _ = GATE_CONTACTS[key]
    return X[column] + offset


# diffusion contacts
def diff_contact(kind, x, level):
    cell.diff_contact(kind, x, *level)


for name in ("s0", "s1", "s2a", "s3", "s4", "s5", "s6", "s7", "s8", "s9", "s10"):
    diff_contact("ndiffc", X[name], N_CONTACT)
for name in ("s0", "s1", "s2a", "s2b", "s3", "s4", "s5", "s6", "s7", "s8", "s9", "s10"):
    diff_contact("pdiffc", X[name], P_CONTACT)


# metal
def via(x, level, m1_half_x=29, m1_half_y=21, m2_half_x=30):
    cell.via(x, *level, m1_half_x=m1_half_x, m1_half_y=m1_half_y, m2_half_x=m2_half_x)


def m1(x1, y1, x2, y2):
    rect("metal1", x1, y1, x2, y2)


def m2(x1, y1, x2, y2):
    rect("metal2", x1, y1, x2, y2)


def vertical(x, y1, y2, half=16):
    m1(x - half, y1, x + half, y2)


def pad(key, half_x=16, grow=10):
    x = gate_x(key)
    low, high = GATE_CONTACTS[key][2]
    m1(x - half_x, low - grow, x + half_x, high + grow)
    return x


# rails
m1(0, -28, WIDTH, 28)
m1(0, 644, WIDTH, 700)
for name in ("s1", "s9"):
    vertical(X[name], 0, N_CONTACT[1])
    m1(X[name] - 26, N_CONTACT[0], X[name] + 26, N_CONTACT[1])
    vertical(X[name], P_CONTACT[0] - 10, 672)

# straps of S, an, h and hn
for name in ("s0", "s2a", "s3", "s10"):
    vertical(X[name], N_CONTACT[0] - 10, P_CONTACT[1] + 10)

# metal2 links of B, CO, CI, sn and cn; the contact pads are widened for M1.d
for name in ("s4", "s5", "s6", "s7", "s8"):
    x = X[name]
    via(x, VIA_N)
    via(x, VIA_P)
    m1(x - 37, 64, x + 37, VIA_N[1] + 1)
    m1(x - 37, VIA_P[0] - 1, x + 37, 608)
    m2(x - 20, VIA_N[0], x + 20, VIA_P[1])

# sn: tap at s7, metal1 row to column 4, metal2 row to the inverter of column 1
x = X["s7"]
via(x, VIA_SN_TAP, m2_half_x=20)
m1(gate_x("an_t") - 29, R1[0], x, R1[1])
via(gate_x("an_t"), M2_SN)
m2(gate_x("sn_inv") - 30, M2_SN[0], gate_x("an_t") + 30, M2_SN[1])
# the inverter end sits 4 higher, clear of the rail contact at s1
via(gate_x("sn_inv"), (M2_SN[0] + 4, M2_SN[1] + 4), m1_half_x=21, m1_half_y=29)
x = pad("sn_inv")
vertical(x, M2_SN[0] + 4, RL_CONTACT[1])

# an: strap via at s2a, metal2 to the nmos gate of the transmission gate
via(X["s2a"], M2_AN)
x = gate_x("an_t")
via(x, M2_AN)
m1(x - 29, RL_CONTACT[0], x + 58, M2_AN[1] + 1)
m2(X["s2a"] - 30, M2_AN[0], gate_x("an_t") + 30, M2_AN[1])

# A: inverter gate, pmos source at s2b, pmos gate of the transmission gate
x = pad("a_inv")
via(x, M2_A, m1_half_x=21, m1_half_y=29)
m1(x - 21, 305, x + 21, 391)
vertical(X["s2b"], 231, P_CONTACT[1] + 10)
via(X["s2b"], M2_A, m1_half_x=21, m1_half_y=29)
x = gate_x("a_t")
via(x, M2_A)
m1(x - 29, M2_A[0] - 1, x + 58, M2_A[1] + 1)
m2(gate_x("a_inv") - 30, M2_A[0], gate_x("a_t") + 30, M2_A[1])

# B: metal2 from the link at s4 to the gate of column 3
x = pad("b_p")
vertical(x, RU_CONTACT[0], M2_B[1])
via(x, M2_B, m1_half_x=21, m1_half_y=29)
m2(x - 30, M2_B[0], X["s4"], M2_B[1])

# h: strap at s3, row R4 over the mux, down at s8 to the row of the inverter gate
m1(X["s3"], R4[0], X["s8"] + 16, R4[1])
for key in ("h_5", "h_8"):
    x = pad(key)
    vertical(x, RU_CONTACT[0], R4[1])
x = pad("h_67", half_x=26, grow=0)
vertical(x, RL_CONTACT[0], R4[1])
vertical(X["s8"], RL_CONTACT[0], R4[1])
x = pad("h_inv")
m1(X["s8"] - 16, RL_CONTACT[0], x + 16, RL_CONTACT[1])

# hn: U contact at column 8 down to row R1, out to the strap at s10
x = pad("hn_u")
vertical(x, R1[0], RL_CONTACT[1])
m1(x - 16, R1[0], X["s10"], R1[1])

# CI: tap at s6 on row R5, down to the inverter gate of column 9
via(X["s6"], VIA_CI, m2_half_x=20)
x = pad("ci_inv")
m1(X["s6"], R5[0], x + 16, R5[1])
vertical(x, RU_CONTACT[0], R5[1])

# pin landings of 0.29 x 0.21 on access points (0.24 + 0.48 i, 0.42 j); where a landing sits under
# a contact pad, the gap between them is filled so that no notch is left. A lands below its strap
# at s2b, and the wider gap before g8 leaves room for CI between the contacts of s7 and s8
m1(19, 315, 77, 357)
m1(403, 231, 461, 273)
for name, x in (("s4", 720), ("s5", 816)):
    m1(x - 29, 483, x + 29, 525)
    m1(max(x - 29, X[name] - 37), 525, min(x + 29, X[name] + 37), VIA_P[0] - 1)
m1(1171, R5[0], 1229, 525)

# labels on the pin landings
for name, x, y, use in [
    ("A", 432, 252, "input"),
    ("B", 720, 504, "input"),
    ("CI", 1200, 504, "input"),
    ("S", 48, 336, "output"),
    ("CO", 816, 504, "output"),
    ("VDD", WIDTH // 2, 672, "power"),
    ("VSS", WIDTH // 2, 0, "ground"),
]:
    cell.label(name, x, y, use)

# schematic: (name, type, gate, drain, source)
DEVICES = [
    ("MNa", "n", "A", "an", "VSS"), ("MPa", "p", "A", "an", "VDD"),
    ("MNt", "n", "an", "h", "B"), ("MPt", "p", "A", "h", "B"),
    ("MNp", "n", "B", "h", "an"), ("MPp", "p", "B", "h", "A"),
    ("MNh", "n", "h", "hn", "VSS"), ("MPh", "p", "h", "hn", "VDD"),
    ("MNc", "n", "CI", "cn", "VSS"), ("MPc", "p", "CI", "cn", "VDD"),
    ("MNs1", "n", "h", "sn", "CI"), ("MPs1", "p", "hn", "sn", "CI"),
    ("MNs2", "n", "hn", "sn", "cn"), ("MPs2", "p", "h", "sn", "cn"),
    ("MNc1", "n", "h", "CO", "CI"), ("MPc1", "p", "hn", "CO", "CI"),
    ("MNc2", "n", "hn", "CO", "B"), ("MPc2", "p", "h", "CO", "B"),
    ("MNo", "n", "sn", "S", "VSS"), ("MPo", "p", "sn", "S", "VDD"),
]
WIDTHS = {"n": "0.74u", "p": "1.12u"}
PINS = [("ipin", "A", -200, -40), ("ipin", "B", -200, 0), ("ipin", "CI", -200, 40),
        ("opin", "S", 2200, -20), ("opin", "CO", 2200, 20),
        ("iopin", "VDD", -200, -320), ("iopin", "VSS", -200, 320)]

if __name__ == "__main__":
    folder = output_folder(__file__)
    cell.write_mag(os.path.join(folder, cell.name + ".mag"))
    write_sch(os.path.join(folder, cell.name + ".sch"), DEVICES, WIDTHS, PINS)
