"""Switch table of the residue and hold networks, shared by the charge model and the sequencer checks."""

SAMPLING = ("P1", "P2", "P3", "P4")
BIT_CYCLE = ("S1", "S2", "S3", "S4")
# The last cycle ends in R4 instead of S4: its residue would only give b11, so the main OTA input
# and output are reset there instead.
LAST_CYCLE = ("S1", "S2", "S3", "R4")
STATES = SAMPLING + BIT_CYCLE + ("R4",)

# Phase bit, name and the states in which it is asserted. The phases in DECISION_HIGH and
# DECISION_LOW are also gated by the registered decision (b = +1 or b = -1).
PHASES = [
    (0, "xz", {"S1", "P1", "P2", "R4"}),
    (1, "t1x", {"S2", "S4", "P3", "P4"}),
    (2, "t1z", {"S3", "P1", "P2", "R4"}),
    (3, "b1h", {"S2"}),
    (4, "b1z", {"S3", "P1", "P2", "R4"}),
    (5, "b1o", {"S4", "P3", "P4"}),
    (6, "b2o", {"S2", "S3"}),
    (7, "b2z", {"S1", "S4", "P1", "P2", "P3", "P4", "R4"}),
    (8, "t4x", {"S2", "P3"}),
    (9, "t4z", {"S1", "S3", "S4", "P1", "P4", "R4"}),
    (10, "bin", {"P1"}),
    (11, "b4p", {"S2"}),
    (12, "b4n", {"S2"}),
    (13, "b4z", {"S1", "S3", "S4", "P3", "P4", "R4"}),
    (14, "tpg", {"S1", "P1"}),
    (15, "tpz", {"S2", "S3", "S4", "P2", "P3", "P4", "R4"}),
    (16, "bph", {"S1"}),
    (17, "bpo", {"S4", "P1", "P4"}),
    (18, "bpz", {"S2", "S3", "P2", "P3", "R4"}),
    (19, "rg", {"S1", "P2"}),
    (20, "rz", {"S2", "S3", "S4", "P1", "P3", "P4", "R4"}),
    (21, "b2po", {"S1", "P2"}),
    (22, "b2pz", {"S2", "S3", "S4", "P1", "P3", "P4", "R4"}),
    (23, "b4pp", {"S1"}),
    (24, "b4pn", {"S1"}),
    (25, "b4pz", {"S2", "S3", "S4", "P2", "P3", "P4", "R4"}),
    (26, "h1t", {"S1", "S2", "P1", "P3"}),
    (27, "h2t", {"S3", "S4", "P1", "P2", "P4", "R4"}),
    (28, "h1b", {"S1", "S2", "P1", "P3"}),
    (29, "h2b", {"S3", "S4", "P2", "P4", "R4"}),
    (30, "az", {"S1", "S2", "P1", "P2"}),
    (31, "trk", {"S3", "P3"}),
    (32, "lat", {"S4", "P4", "R4"}),
    (35, "hps", {"S2", "P3"}),
    (36, "hpz", {"S1", "P1"}),
    (37, "hoz", {"P1"}),
    (38, "gz", {"R4"}),
    (39, "oz", {"R4"}),
]
DECISION_HIGH = {"b4p", "b4pp"}
DECISION_LOW = {"b4n", "b4pn"}

# Plate connections of the p side: (capacitor, plate, node, phase). Phase None is a fixed wire.
# Nodes: g and x (main OTA input and summing node), gh and xh (hold OTA), out and hold (same-side
# outputs), hold_x (the hold output of the other side), vin, ref_hi and ref_lo (vrefp and vrefn on
# the p side), and the quiet levels vcm and vcmi.
SWITCHES = [
    ("C_me", "top", "g", None), ("C_me", "bottom", "x", None), ("C2", "top", "x", None),
    ("x", None, "vcmi", "xz"), ("g", None, "vcmi", "gz"), ("out", None, "vcm", "oz"),
    ("C1", "top", "x", "t1x"), ("C1", "top", "vcmi", "t1z"),
    ("C1", "bottom", "hold_x", "b1h"), ("C1", "bottom", "vcm", "b1z"), ("C1", "bottom", "out", "b1o"),
    ("C2", "bottom", "out", "b2o"), ("C2", "bottom", "vcm", "b2z"),
    ("C4", "top", "x", "t4x"), ("C4", "top", "vcmi", "t4z"),
    ("C4", "bottom", "vin", "bin"), ("C4", "bottom", "ref_hi", "b4p"), ("C4", "bottom", "ref_lo", "b4n"),
    ("C4", "bottom", "vcm", "b4z"),
    ("C_pre", "top", "g", "tpg"), ("C_pre", "top", "vcmi", "tpz"),
    ("C_pre", "bottom", "hold_x", "bph"), ("C_pre", "bottom", "out", "bpo"), ("C_pre", "bottom", "vcm", "bpz"),
    ("C2_pre", "top", "g", "rg"), ("C2_pre", "top", "vcmi", "rz"),
    ("C2_pre", "bottom", "out", "b2po"), ("C2_pre", "bottom", "vcm", "b2pz"),
    ("C4_pre", "top", "g", "rg"), ("C4_pre", "top", "vcmi", "rz"),
    ("C4_pre", "bottom", "vin", "bin"), ("C4_pre", "bottom", "ref_hi", "b4pp"),
    ("C4_pre", "bottom", "ref_lo", "b4pn"), ("C4_pre", "bottom", "vcm", "b4pz"),
    ("C_he", "top", "gh", None), ("C_he", "bottom", "xh", None), ("C3", "top", "xh", None),
    ("xh", None, "vcmi", "h2t"), ("hold", None, "vcm", "hoz"),
    ("C3", "bottom", "hold", "h1b"), ("C3", "bottom", "out", "h2b"),
    ("C_hp", "top", "vcmi", "h1t"), ("C_hp", "top", "gh", "h2t"),
    ("C_hp", "bottom", "out", "hps"), ("C_hp", "bottom", "hold", "h2b"), ("C_hp", "bottom", "vcm", "hpz"),
]

CAPACITORS = {"C1": 1e-12, "C2": 1e-12, "C4": 1e-12, "C_pre": 1e-12, "C2_pre": 1e-12, "C4_pre": 1e-12,
              "C_me": 4e-12, "C3": 1e-12, "C_hp": 1e-12, "C_he": 4e-12}


def asserted(state, decision):
    """Names of the phases asserted in a state, for a registered decision of +1 or -1."""
    names = set()
    for _, name, states in PHASES:
        if state not in states:
            continue
        if name in DECISION_HIGH and decision < 0 or name in DECISION_LOW and decision > 0:
            continue
        names.add(name)
    return names
