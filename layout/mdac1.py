# ==============================================================================
# mdac1.py - stage-1 MDAC layout, cells mdac1_core and mdac1
# ==============================================================================
import argparse
import os
import sys
import tempfile

# ------------------------------------------------------------------------------
# device sizes: total width (um), length (um), fingers
# ------------------------------------------------------------------------------
SIZES = {
    # ota1_core_devices
    "mbn":    (9,     3,    1),
    "mrc":    (4.5,   1,    1),
    "mbp0":   (9,     3,    1),
    "mpd0":   (8,     1,    1),
    "mpn2":   (8,     1,    1),
    "mnb2":   (0.35,  0.13, 1),
    "mnp2":   (9,     3,    1),
    "mpb2":   (0.5,   0.5,  1),
    "mbp":    (9,     3,    1),
    "mbpc":   (4.5,   1,    1),
    "mpd":    (8,     1,    1),
    "mpdc":   (4,     0.5,  1),
    "mpr":    (8,     1,    1),
    "mprc":   (4,     0.5,  1),
    "mnrc":   (4.5,   1,    1),
    "mnr":    (3,     1,    1),
    "mtail":  (128,   1,    16),
    "mi":     (125,   0.25, 20),
    "mb":     (126,   3,    14),
    "mcn":    (27,    0.5,  6),
    "mcp":    (24,    0.5,  6),
    "mt":     (8,     1,    1),
    "mm":     (20,    0.5,  5),
    "mc":     (15,    1,    5),
    "mcc":    (22.5,  1,    5),
    "mcd":    (20,    0.5,  5),
    "mcdc":   (20,    0.5,  5),
    "m2n":    (9,     0.13, 2),
    "m2p":    (144,   1,    18),
    "mxs":    (4,     0.5,  1),
    "mosn":   (4,     0.5,  1),
    "mosp":   (8,     0.5,  1),
    # ota1_cmfb
    "sa":     (0.3,   0.3,  1),
    "sr":     (0.3,   0.3,  1),
    "son":    (5,     0.5,  1),
    "sop":    (10,    0.5,  1),
    "svn":    (5,     0.5,  1),
    "svp":    (10,    0.5,  1),
    "mk":     (0.15,  4,    1),
    "mkin":   (2,     2,    1),
    "mkp":    (0.5,   2,    1),
    "mkn":    (0.5,   2,    1),
    # bootstrap_devices
    "sw":     (16,    0.13, 8),
    "chg":    (4,     0.13, 2),
    "botg":   (8,     0.13, 4),
    "top":    (12,    0.13, 6),
    "botin":  (0.5,   0.13, 1),
    "ctlon":  (0.4,   0.5,  1),
    "ctlbt":  (1,     0.5,  1),
    "ctloff": (1,     0.13, 1),
    "casc":   (4,     0.13, 2),
    "pd":     (2,     0.13, 1),
    "midup":  (1,     0.13, 1),
    # mdac1_sc_devices
    "mia":    (16,    0.13, 8),
    "ms":     (12,    0.13, 2),
    "mdp":    (8,     0.13, 2),
    "mdn":    (4,     0.13, 1),
}

# capacitors: side of the square MIM (um)
CAPS = {
    "cc":   23.04,
    "cs":   8.11,
    "cr":   8.11,
    "cg":   9.95,
    "cb":   27,
    "unit": 9.08,
}

# ------------------------------------------------------------------------------
# netlist: name, size key, type, drain, gate, source, bulk
# ------------------------------------------------------------------------------
DEVICES = [
    # bias and cascode gates
    ("mbn",   "mbn",   "n", "nr",    "ibias", "vss",   "vss"),
    ("mrc",   "mrc",   "n", "ibias", "vbn2",  "nr",    "vss"),
    ("mbp0",  "mbp0",  "n", "vbp0",  "ibias", "vss",   "vss"),
    ("mpd0",  "mpd0",  "p", "vbp0",  "vbp0",  "vdda",  "vdda"),
    ("mpn2",  "mpn2",  "p", "vbn2",  "vbp0",  "vdda",  "vdda"),
    ("mnb2",  "mnb2",  "n", "vbn2",  "vbn2",  "vss",   "vss"),
    ("mnp2",  "mnp2",  "n", "vbp2",  "ibias", "vss",   "vss"),
    ("mpb2",  "mpb2",  "p", "vbp2",  "vbp2",  "vdda",  "vdda"),
    ("mbp",   "mbp",   "n", "nbp",   "ibias", "vss",   "vss"),
    ("mbpc",  "mbpc",  "n", "vbp1",  "vbn2",  "nbp",   "vss"),
    ("mpd",   "mpd",   "p", "tpd",   "vbp1",  "vdda",  "vdda"),
    ("mpdc",  "mpdc",  "p", "vbp1",  "vbp2",  "tpd",   "vdda"),
    ("mpr",   "mpr",   "p", "tpr",   "vbp1",  "vdda",  "vdda"),
    ("mprc",  "mprc",  "p", "vref",  "vbp2",  "tpr",   "vdda"),
    ("mnrc",  "mnrc",  "n", "vref",  "vbn2",  "nrr",   "vss"),
    ("mnr",   "mnr",   "n", "nrr",   "vref",  "vss",   "vss"),
    # input pair, folded cascode, CMFB control
    ("mtail", "mtail", "p", "tail",  "vbp1",  "vdda",  "vdda"),
    ("mi1",   "mi",    "p", "f1",    "sumn",  "tail",  "tail"),
    ("mi2",   "mi",    "p", "f2",    "sump",  "tail",  "tail"),
    ("mb1",   "mb",    "n", "f1",    "ibias", "vss",   "vss"),
    ("mb2",   "mb",    "n", "f2",    "ibias", "vss",   "vss"),
    ("mcn1",  "mcn",   "n", "x1",    "vbn2",  "f1",    "vss"),
    ("mcn2",  "mcn",   "n", "x2",    "vbn2",  "f2",    "vss"),
    ("mcp1",  "mcp",   "p", "x1",    "vbp2",  "t1",    "vdda"),
    ("mcp2",  "mcp",   "p", "x2",    "vbp2",  "t2",    "vdda"),
    ("mt1",   "mt",    "p", "t1",    "vbp1",  "vdda",  "vdda"),
    ("mt2",   "mt",    "p", "t2",    "vbp1",  "vdda",  "vdda"),
    ("mm1",   "mm",    "p", "t1",    "vcp",   "vdda",  "vdda"),
    ("mm2",   "mm",    "p", "t2",    "vcp",   "vdda",  "vdda"),
    ("mc",    "mc",    "n", "nc",    "vctl",  "vss",   "vss"),
    ("mcc",   "mcc",   "n", "vcp",   "vbn2",  "nc",    "vss"),
    ("mcd",   "mcd",   "p", "tcd",   "vcp",   "vdda",  "vdda"),
    ("mcdc",  "mcdc",  "p", "vcp",   "vbp2",  "tcd",   "vdda"),
    # second stage and idle shorts
    ("m2n1",  "m2n",   "n", "oap",   "x1",    "vss",   "vss"),
    ("m2p1",  "m2p",   "p", "oap",   "vbp1",  "vdda",  "vdda"),
    ("m2n2",  "m2n",   "n", "oan",   "x2",    "vss",   "vss"),
    ("m2p2",  "m2p",   "p", "oan",   "vbp1",  "vdda",  "vdda"),
    ("mxs",   "mxs",   "n", "x1",    "ps",    "x2",    "vss"),
    ("mosn",  "mosn",  "n", "oap",   "ps",    "oan",   "vss"),
    ("mosp",  "mosp",  "p", "oap",   "psb",   "oan",   "vdda"),
    # CMFB refresh switches
    ("sa1",   "sa",    "n", "ra1",   "ps",    "vctl",  "vss"),
    ("sr1",   "sr",    "n", "ra1",   "pa",    "vref",  "vss"),
    ("so1n",  "son",   "n", "rb1",   "ps",    "oap",   "vss"),
    ("so1p",  "sop",   "p", "rb1",   "psb",   "oap",   "vdda"),
    ("sv1n",  "svn",   "n", "rb1",   "pa",    "vcm",   "vss"),
    ("sv1p",  "svp",   "p", "rb1",   "pab",   "vcm",   "vdda"),
    ("sa2",   "sa",    "n", "ra2",   "ps",    "vctl",  "vss"),
    ("sr2",   "sr",    "n", "ra2",   "pa",    "vref",  "vss"),
    ("so2n",  "son",   "n", "rb2",   "ps",    "oan",   "vss"),
    ("so2p",  "sop",   "p", "rb2",   "psb",   "oan",   "vdda"),
    ("sv2n",  "svn",   "n", "rb2",   "pa",    "vcm",   "vss"),
    ("sv2p",  "svp",   "p", "rb2",   "pab",   "vcm",   "vdda"),
    # CMFB keeper
    ("mka",   "mk",    "n", "sa",    "ibias", "vss",   "vss"),
    ("mkb",   "mk",    "n", "sb",    "ibias", "vss",   "vss"),
    ("mka1",  "mkin",  "n", "d1",    "oap",   "sa",    "vss"),
    ("mka2",  "mkin",  "n", "d2",    "vcm",   "sa",    "vss"),
    ("mkb1",  "mkin",  "n", "d1",    "oan",   "sb",    "vss"),
    ("mkb2",  "mkin",  "n", "d2",    "vcm",   "sb",    "vss"),
    ("mkp1",  "mkp",   "p", "d1",    "d1",    "vdda",  "vdda"),
    ("mkp1o", "mkp",   "p", "vctl",  "d1",    "vdda",  "vdda"),
    ("mkp2",  "mkp",   "p", "d2",    "d2",    "vdda",  "vdda"),
    ("mkp2o", "mkp",   "p", "d3",    "d2",    "vdda",  "vdda"),
    ("mkn3",  "mkn",   "n", "d3",    "d3",    "vss",   "vss"),
    ("mkn3o", "mkn",   "n", "vctl",  "d3",    "vss",   "vss"),
    # input, summing-node and DAC switches
    ("miap",  "mia",   "n", "vinp",  "gip",   "bap",   "vss"),
    ("mibp",  "mia",   "n", "vinp",  "gip",   "bbp",   "vss"),
    ("mian",  "mia",   "n", "vinn",  "gin",   "ban",   "vss"),
    ("mibn",  "mia",   "n", "vinn",  "gin",   "bbn",   "vss"),
    ("msp",   "ms",    "n", "sump",  "pse",   "vcmi",  "vss"),
    ("msn",   "ms",    "n", "sumn",  "pse",   "vcmi",  "vss"),
    ("mdapp", "mdp",   "p", "bap",   "lupb",  "refp",  "vdda"),
    ("mdapn", "mdn",   "n", "bap",   "ldn",   "refn",  "vss"),
    ("mdbpp", "mdp",   "p", "bbp",   "hupb",  "refp",  "vdda"),
    ("mdbpn", "mdn",   "n", "bbp",   "hdn",   "refn",  "vss"),
    ("mdanp", "mdp",   "p", "ban",   "ldnb",  "refp",  "vdda"),
    ("mdann", "mdn",   "n", "ban",   "lup",   "refn",  "vss"),
    ("mdbnp", "mdp",   "p", "bbn",   "hdnb",  "refp",  "vdda"),
    ("mdbnn", "mdn",   "n", "bbn",   "hup",   "refn",  "vss"),
]

# bootstraps: suffix, input, output, boosted gate, on phase, bottom and pull-down lines
BOOTSTRAPS = [
    ("ip", "vinp", "bfp", "gip", "ps", "bgs", "pgs"),
    ("in", "vinn", "bfn", "gin", "ps", "bgs", "pgs"),
    ("fp", "outp", "bfp", "gfp", "pa", "bga", "pga"),
    ("fn", "outn", "bfn", "gfn", "pa", "bga", "pga"),
]


def bootstrap_devices(suffix, node_in, out, gate, on, bg, pg):
    top, bot, ctl, mid = "top" + suffix, "bot" + suffix, "ctl" + suffix, "mid" + suffix
    return [
        ("sw" + suffix,     "sw",     "n", out,  gate,   node_in, "vss"),
        ("chg" + suffix,    "chg",    "p", top,  gate,   "vdda",  top),
        ("botg" + suffix,   "botg",   "n", bot,  bg,     "vss",   "vss"),
        ("top" + suffix,    "top",    "p", gate, ctl,    top,     top),
        ("botin" + suffix,  "botin",  "n", bot,  gate,   node_in, "vss"),
        ("ctlon" + suffix,  "ctlon",  "n", ctl,  on,     bot,     "vss"),
        ("ctlbt" + suffix,  "ctlbt",  "n", ctl,  gate,   bot,     "vss"),
        ("ctloff" + suffix, "ctloff", "p", ctl,  mid,    "vdda",  "vdda"),
        ("casc" + suffix,   "casc",   "n", gate, "vdda", mid,     "vss"),
        ("pd" + suffix,     "pd",     "n", mid,  pg,     "vss",   "vss"),
        ("midup" + suffix,  "midup",  "p", mid,  pg,     "vdda",  "vdda"),
    ]


for entry in BOOTSTRAPS:
    DEVICES += bootstrap_devices(*entry)

# capacitors: name, size key, top plate, bottom plate
CAPACITORS = [
    ("cc1", "cc", "f1",   "oap"),
    ("cc2", "cc", "f2",   "oan"),
    ("cs1", "cs", "vctl", "oap"),
    ("cs2", "cs", "vctl", "oan"),
    ("cr1", "cr", "ra1",  "rb1"),
    ("cr2", "cr", "ra2",  "rb2"),
    ("cg1", "cg", "vctl", "vss"),
    ("cg2", "cg", "vctl", "vss"),
] + [("cb" + b[0], "cb", "top" + b[0], "bot" + b[0]) for b in BOOTSTRAPS]

# common-centroid array: rows bottom to top, F = Cf, A and B = halves of Cs
# Every core column holds one Cf and one Cs unit of each side.
ARRAY_ROWS = [
    ("sump", "FAFB"),
    ("sumn", "BFAF"),
    ("sumn", "FAFB"),
    ("sump", "BFAF"),
]
ARRAY_PLATES = {
    ("sump", "F"): "bfp", ("sump", "A"): "bap", ("sump", "B"): "bbp",
    ("sumn", "F"): "bfn", ("sumn", "A"): "ban", ("sumn", "B"): "bbn",
}

PORTS_CORE = ("vinp vinn outp outn oap oan refp refn vcm vcmi ibias ps psb pse bgs pgs pa pab bga pga "
              "lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn vdda vss").split()
PORTS_CLOSED = [p for p in PORTS_CORE if p not in ("oap", "oan")]

# ------------------------------------------------------------------------------
# placement: blocks from left to right
# ------------------------------------------------------------------------------
# Each block has its NMOS row below the channel and its PMOS islands and
# capacitors above, both starting at one x. Strings name single devices,
# tuples interdigitated pairs; ("caps", columns) stacks capacitors upwards.
BOOT_NMOS = ("sw", "botg", "botin", "ctlon", "ctlbt", "casc", "pd")
BLOCKS = [
    ("bootstraps",
     [d + s for s in ("ip", "in", "fp", "fn") for d in BOOT_NMOS],
     [("caps", [["cbip", "cbin"], ["cbfp", "cbfn"]]),
      *[("top" + s, ["chg" + s, "top" + s]) for s in ("ip", "in", "fp", "fn")],
      ("vdda", [d + s for s in ("ip", "in", "fp", "fn") for d in ("ctloff", "midup")])]),
    ("switches",
     ["miap", "mibp", "mian", "mibn", "msp", "msn", "mdapn", "mdbpn", "mdann", "mdbnn"],
     [("vdda", ["mdapp", "mdbpp", "mdanp", "mdbnp"]),
      ("array",)]),
    ("ota",
     [("mb1", "mb2"), "mcn1", "mcn2", "mxs", "m2n1", "m2n2", "mosn",
      "mbn", "mrc", "mbp0", "mnb2", "mnp2", "mbp", "mbpc", "mnrc", "mnr", "mc", "mcc"],
     [("tail", [("mi1", "mi2")]),
      ("caps", [["cc1", "cc2"]]),
      ("vdda", ["mtail", "mt1", "mt2", ("mm1", "mm2"), "mcp1", "mcp2", "m2p1", "m2p2", "mosp",
                "mpd0", "mpn2", "mpb2", "mpd", "mpdc", "mpr", "mprc", "mcd", "mcdc"])]),
    ("cmfb",
     ["so1n", "sv1n", "sa1", "sr1", "so2n", "sv2n", "sa2", "sr2",
      "mka", "mkb", "mka1", "mka2", "mkb1", "mkb2", "mkn3", "mkn3o"],
     [("vdda", ["so1p", "sv1p", "so2p", "sv2p", "mkp1", "mkp1o", "mkp2", "mkp2o"]),
      ("caps", [["cs1", "cr1", "cr2", "cs2"], ["cg1", "cg2"]])]),
]

# ------------------------------------------------------------------------------
# rules and pitches (um)
# ------------------------------------------------------------------------------
GRID          = 0.005
TRACK_PITCH   = 1.2
TRACK_WIDTH   = 0.3
GATE_PITCH    = 0.55
FIRST_GATE    = 0.75
ELEMENT_GAP   = 0.8
BUS_LEVELS    = 3
BUS_FIRST     = 0.6
BUS_PITCH     = 1.0
BUS_SPACE     = BUS_FIRST + BUS_LEVELS * BUS_PITCH + 0.3
TIE_SPACING   = 40
ISLAND_GAP    = 5
CAP_GAP       = 2.5
CAP_STACK_GAP = 4.0
CAP_LEAD_STEP = 0.9
UNIT_PITCH_X  = 11
UNIT_PITCH_Y  = 14
ARRAY_LEADS   = [1.0, 2.6, 4.54, 6.48, 8.08]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal3.label": (30, 25),
}


# ------------------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------------------
def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    def __init__(self, db, layout, cell):
        self.db, self.layout, self.cell = db, layout, cell
        self.layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layer[name]).insert(
            self.db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, name, x, y, half):
        self.box(name, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.square("Via1", x, y, 0.095)
        self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def text(self, name, label, x, y):
        self.cell.shapes(self.layer[name]).insert(self.db.DText(label, self.db.DTrans(snap(x), snap(y))))

    def place(self, child, x, y):
        trans = self.db.DCplxTrans(1, 0, False, snap(x), snap(y))
        self.cell.insert(self.db.DCellInstArray(child.cell_index(), trans))


# ------------------------------------------------------------------------------
# finger arrays
# ------------------------------------------------------------------------------
def device(name):
    for entry in DEVICES:
        if entry[0] == name:
            return entry
    raise KeyError(name)


def single_array(name):
    _, key, kind, drain, gate, source, bulk = device(name)
    width, length, fingers = SIZES[key]
    strips = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return dict(kind=kind, length=length, finger=width / fingers, gates=[gate] * fingers,
                strips=strips, bulk=bulk, names=[name])


def pair_array(first, second):
    # Two-finger units share a drain in the middle and sources at their sides,
    # ordered ABBA so that both devices have one centroid.
    a, b = device(first), device(second)
    width, length, fingers = SIZES[a[1]]
    assert a[5] == b[5] and a[6] == b[6] and SIZES[b[1]] == SIZES[a[1]] and fingers % 2 == 0
    source, bulk = a[5], a[6]
    sequence = ("ABBA" * fingers)[:fingers]
    gates, strips = [], [source]
    for unit in sequence:
        entry = a if unit == "A" else b
        gates += [entry[4], entry[4]]
        strips += [entry[3], source]

    # dummies are tied to the source on every terminal, so LVS drops them
    gates = [source] + gates + [source]
    strips = [source] + strips + [source]
    return dict(kind=a[2], length=length, finger=width / fingers, gates=gates, strips=strips,
                bulk=bulk, names=[first, second])


def odd_pair_array(first, second):
    # Odd finger counts: drains of A and B alternate between common-source
    # strips, and the array ends on one drain of each.
    a, b = device(first), device(second)
    width, length, fingers = SIZES[a[1]]
    assert a[5] == b[5] and a[6] == b[6] and fingers % 2 == 1
    source, bulk = a[5], a[6]
    strips = [source if i % 2 else (a[3] if i % 4 == 0 else b[3]) for i in range(2 * fingers + 1)]
    gates = []
    for i in range(2 * fingers):
        drain = strips[i] if i % 2 == 0 else strips[i + 1]
        gates.append(a[4] if drain == a[3] else b[4])
    return dict(kind=a[2], length=length, finger=width / fingers, gates=gates, strips=strips,
                bulk=bulk, names=[first, second])


def check_array(array):
    # every finger sits between a source and a drain of its own device
    found = []
    for i, gate in enumerate(array["gates"]):
        left, right = array["strips"][i], array["strips"][i + 1]
        if left == right == gate:
            continue
        match = [d for d in DEVICES if d[0] in array["names"] and d[4] == gate
                 and {d[3], d[5]} == {left, right}]
        assert match, (array["names"], i, gate, left, right)
        found.append(match[0][0])
    for name in array["names"]:
        assert found.count(name) == SIZES[device(name)[1]][2], name


def make_array(item):
    if isinstance(item, str):
        array = single_array(item)
    elif SIZES[device(item[0])[1]][2] % 2 == 0:
        array = pair_array(*item)
    else:
        array = odd_pair_array(*item)
    check_array(array)
    return array


# ------------------------------------------------------------------------------
# PCells
# ------------------------------------------------------------------------------
class Kit:
    def __init__(self, db, layout):
        self.db, self.layout, self.cache = db, layout, {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def boxes(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        found = {(b.left, b.bottom, b.right, b.top) for b in
                 (s.dbox for s in cell.shapes(index).each())}
        return sorted(found)

    def mos(self, kind, length, finger, fingers):
        cell = self.cell("nmos" if kind == "n" else "pmos", w=f"{snap(finger * fingers):g}u",
                         l=f"{length:g}u", ng=fingers)
        active = self.boxes(cell, "Activ")
        strips = sorted({round((b[0] + b[2]) / 2, 4) for b in self.boxes(cell, "Metal1")})
        gates = [(b[0], b[2], b[1], b[3]) for b in self.boxes(cell, "GatPoly")]
        geometry = dict(left=min(b[0] for b in active), right=max(b[2] for b in active),
                        bottom=min(b[1] for b in active), top=max(b[3] for b in active),
                        strips=strips, gates=gates)
        assert len(strips) == fingers + 1 and len(gates) == fingers, (kind, length, finger, fingers)
        return cell, geometry


# ------------------------------------------------------------------------------
# device rows
# ------------------------------------------------------------------------------
class Row:
    """One device row on one side of the channel. Local y = 0 faces the
    channel, and sign is +1 when the row grows upwards."""

    def __init__(self, canvas, kit, sign):
        self.canvas, self.kit, self.sign = canvas, kit, sign
        self.x = 0.0
        self.drops = []
        self.far = 0.0

    def pad(self, x, y):
        # Via1 on a Metal1 landing, and above the channel on up to Metal4
        if self.sign > 0:
            self.stack(x, y)
        else:
            self.canvas.via1(x, y)

    def array(self, array):
        c, sign = self.canvas, self.sign
        fingers = len(array["gates"])
        cell, g = self.kit.mos(array["kind"], array["length"], array["finger"], fingers)
        x0 = self.x - g["left"]
        if sign > 0:
            y0 = BUS_SPACE - g["bottom"]
            edge, far = g["bottom"] + y0, g["top"] + y0
        else:
            y0 = -BUS_SPACE - g["top"]
            edge, far = g["top"] + y0, g["bottom"] + y0
        c.place(cell, x0, y0)
        right = g["right"] + x0

        # Strips of one net meet on a Metal2 bus beside the device, and each
        # bus has one lead to the channel; the bus nearest the channel ends first.
        nets = bus_order(array)
        assert len(nets) <= BUS_LEVELS, array["names"]
        level = {net: k for k, net in enumerate(nets)}
        bus_y = {net: sign * (BUS_FIRST + k * BUS_PITCH) for net, k in level.items()}
        bus_x = {net: right + 0.45 + k * GATE_PITCH for net, k in level.items()}
        first = {}
        for x, net in zip(g["strips"], array["strips"]):
            x, y = x0 + x, bus_y[net]
            # from inside the strip, which stops short of a dogbone's edge
            c.box("Metal1", x - 0.08, edge + sign * 0.2, x + 0.08, y)
            c.via1(x, y)
            first.setdefault(net, x)
        for net in nets:
            x, y = bus_x[net], bus_y[net]
            c.box("Metal2", first[net] - 0.105, y - 0.145, x + 0.105, y + 0.145)
            if sign > 0:
                self.stack(x, y, from_metal2=True)
            self.drops.append((x, y, net))

        # gate lines beyond the far edge, one per gate net, with leads past the buses
        gate_nets = list(dict.fromkeys(array["gates"]))
        if len(array["names"]) == 2 and len(gate_nets) == 3:
            # the dummies' line runs between the two gate lines of a pair
            dummy = array["gates"][0]
            pair = [n for n in gate_nets if n != dummy]
            gate_nets = [pair[0], dummy, pair[1]]
        line_y = {net: far + sign * (FIRST_GATE + k * GATE_PITCH) for k, net in enumerate(gate_nets)}
        drop_x = {net: right + 0.45 + (len(nets) + k) * GATE_PITCH for k, net in enumerate(gate_nets)}
        contact = {}
        for (gx1, gx2, gy1, gy2), net in zip(g["gates"], array["gates"]):
            gx1, gx2 = gx1 + x0, gx2 + x0
            end = (gy2 if sign > 0 else gy1) + y0
            y = line_y[net]
            c.box("GatPoly", gx1, end, gx2, y)
            xc = (gx1 + gx2) / 2
            half = max(0.15, (gx2 - gx1) / 2)
            c.box("GatPoly", xc - half, y - 0.15, xc + half, y + 0.15)
            c.square("Cont", xc, y, 0.08)
            contact.setdefault(net, xc)
        for net in gate_nets:
            y = line_y[net]
            c.box("Metal1", contact[net] - 0.13, y - 0.13, drop_x[net] + 0.105, y + 0.13)
            self.pad(drop_x[net], y)
            self.drops.append((drop_x[net], y, net))
        self.far = max(self.far, abs(line_y[gate_nets[-1]]) + 0.15)
        self.x = drop_x[gate_nets[-1]] + 0.105 + ELEMENT_GAP

    def stack(self, x, y, from_metal2=False):
        # Metal2 (or Metal1) up to Metal4, with minimum-area landings
        c = self.canvas
        if not from_metal2:
            c.via1(x, y)
            c.box("Metal2", x - 0.105, y - 0.145, x + 0.105, y + 0.555)
        c.square("Via2", x, y, 0.095)
        c.box("Metal3", x - 0.105, y - 0.145, x + 0.105, y + 0.555)
        c.square("Via3", x, y, 0.095)

    def tie(self, net):
        # a Metal1 riser from the tap strip, placed in its own slot of the row
        x = self.x + 0.15
        self.ties.append((x, net))
        self.x += 0.3 + ELEMENT_GAP

    def finish_tie(self, x, net, tap_y):
        c = self.canvas
        via_y = self.sign * 0.145
        c.box("Metal1", x - 0.13, via_y, x + 0.13, tap_y)
        self.pad(x, via_y)
        self.drops.append((x, via_y, net))


def bus_order(array):
    # a pair's common source runs between its two drains
    nets = list(dict.fromkeys(array["strips"]))
    if len(array["names"]) == 2 and len(nets) == 3:
        source = device(array["names"][0])[5]
        drains = [n for n in nets if n != source]
        return [drains[0], source, drains[1]]
    return nets


def place_nmos(row, items):
    for item in items:
        if row.since >= TIE_SPACING:
            row.tie("vss")
            row.since = 0
        start = row.x
        array = make_array(item)
        assert array["bulk"] == "vss"
        row.array(array)
        row.since += row.x - start


def finish_nmos(canvas, kit, row):
    row.tie("vss")
    tap_top = -(row.far + 0.8)
    tap = kit.cell("ptap1", w=f"{snap(row.x):g}u", l="1u")
    canvas.place(tap, 0, tap_top - 1.0)
    for x, net in row.ties:
        row.finish_tie(x, net, tap_top - 0.5)


def build_pmos(canvas, kit, row, islands):
    for bulk, items in islands:
        row.ties = []
        island_start = row.x
        far_before, row.far = row.far, 0.0
        since = TIE_SPACING
        for item in items:
            if since >= TIE_SPACING:
                row.tie(bulk)
                since = 0
            start = row.x
            array = make_array(item)
            assert array["bulk"] == bulk, (item, bulk)
            row.array(array)
            since += row.x - start
        row.tie(bulk)
        island_end = row.x - ELEMENT_GAP
        tap_bottom = row.far + 0.9
        tap = kit.cell("ntap1", w=f"{snap(island_end - island_start):g}u", l="1u")
        canvas.place(tap, island_start, tap_bottom)
        for x, net in row.ties:
            row.finish_tie(x, net, tap_bottom + 0.5)
        canvas.box("NWell", island_start - 0.6, BUS_SPACE - 0.6, island_end + 0.6, tap_bottom + 1.3)
        row.far = max(far_before, tap_bottom + 1.3)
        row.x = island_end + ISLAND_GAP


# ------------------------------------------------------------------------------
# capacitors
# ------------------------------------------------------------------------------
def top_plate_exit(canvas, xc, y_mim):
    # TopMetal1 down past the bottom plate, then TopVia1 and Via4 to Metal4
    c = canvas
    y = y_mim - 1.21
    c.box("TopMetal1", xc - 0.82, y_mim - 2.03, xc + 0.82, y_mim + 0.6)
    c.square("TopVia1", xc, y, 0.21)
    c.square("Metal5", xc, y, 0.31)
    c.square("Via4", xc, y, 0.095)
    return y


def build_caps(canvas, kit, x_start, y_mim, columns):
    # Caps higher in a column take their leads down under the ones below, so
    # every cap of a column has its own pair of lead positions.
    drops = []
    x = x_start
    for column in columns:
        y = y_mim
        width = 0
        for k, name in enumerate(column):
            _, key, top, bottom = [e for e in CAPACITORS if e[0] == name][0]
            side = CAPS[key]
            cell = kit.cell("cmim", w=f"{side:g}u", l=f"{side:g}u")
            xm = x + 0.6
            canvas.place(cell, xm, y)
            xc = xm + side / 2 + k * CAP_LEAD_STEP
            xb = xm + 0.6 + k * CAP_LEAD_STEP
            assert xc + 0.82 <= xm + side - 0.13 and xb + 0.6 < xc
            drops.append((xc, top_plate_exit(canvas, xc, y), top, 0.21))
            canvas.square("Via4", xb, y - 0.35, 0.095)
            drops.append((xb, y - 0.35, bottom, 0.21))
            y += side + CAP_STACK_GAP
            width = max(width, side)
        x += width + 1.2 + CAP_GAP
    return drops, x


def build_array(canvas, kit, x_start, y_mim):
    c = canvas
    unit = CAPS["unit"]
    cell = kit.cell("cmim", w=f"{unit:g}u", l=f"{unit:g}u")
    ax = x_start + 2.5
    mim_x = [ax + col * UNIT_PITCH_X for col in range(6)]
    mim_y = [y_mim + row * UNIT_PITCH_Y for row in range(6)]
    gap = UNIT_PITCH_Y - unit
    drops = []

    # bottom-plate nets of every column, each on its own Metal4 track
    plate = {}
    for row, (top, pattern) in enumerate(ARRAY_ROWS, start=1):
        for col, letter in enumerate(pattern, start=1):
            plate[row, col] = ARRAY_PLATES[top, letter]
    tracks = {}
    for col in range(6):
        if col in (0, 5):
            nets = ["vss"]
            xs = [mim_x[col] + unit / 2]
        else:
            # Cf and Cs leads of one side lie mirrored about the unit's
            # centre, under the top-plate stubs, so both see the same stubs.
            role = {}
            for row in range(1, 5):
                side = ARRAY_ROWS[row - 1][0]
                kind = "F" if plate[row, col] in ("bfp", "bfn") else "S"
                role[side, kind] = plate[row, col]
            nets = [role["sump", "F"], role["sumn", "F"], "vss", role["sumn", "S"], role["sump", "S"]]
            xs = [mim_x[col] + offset for offset in ARRAY_LEADS]
        for net, x in zip(nets, xs):
            tracks[col, net] = x
            top_y = mim_y[5] + unit - 1.0
            c.box("Metal4", x - 0.2, mim_y[0] - 0.2, x + 0.2, top_y)
            drops.append((x, top_y, net, 0.4))

    straps = {"sump": [], "sumn": []}
    for row in range(6):
        for col in range(6):
            x, y = mim_x[col], mim_y[row]
            c.place(cell, x, y)
            xc, yc = x + unit / 2, y + unit / 2
            core = 1 <= row <= 4 and 1 <= col <= 4
            net = plate[row, col] if core else "vss"
            xt = tracks[col, net]
            c.square("Via4", xt, yc - 0.205, 0.095)
            c.square("Via4", xt, yc + 0.205, 0.095)
            if core:
                top = ARRAY_ROWS[row - 1][0]
                below = row <= 2
                ys = (y - gap / 2) if below else (y + unit + gap / 2)
                straps[top].append(ys)
                if below:
                    c.box("TopMetal1", xc - 0.82, ys, xc + 0.82, y + 0.6)
                else:
                    c.box("TopMetal1", xc - 0.82, y + unit - 0.6, xc + 0.82, ys)
                continue

            # dummy: top plate joined to its bottom plate on the outer side
            if col == 0 or col == 5:
                d = -1 if col == 0 else 1
                edge = x if d < 0 else x + unit
                xv = edge + d * 1.25
                c.box("Metal5", edge + d * 1.9, yc - 0.8, edge - d * 0.1, yc + 0.8)
                c.square("TopVia1", xv, yc, 0.21)
                c.box("TopMetal1", xv + d * 0.63, yc - 0.82, edge - d * 0.5, yc + 0.82)
            else:
                d = -1 if row == 0 else 1
                edge = y if d < 0 else y + unit
                yv = edge + d * 1.25
                c.box("Metal5", xc - 0.8, edge + d * 1.9, xc + 0.8, edge - d * 0.1)
                c.square("TopVia1", xc, yv, 0.21)
                c.box("TopMetal1", xc - 0.82, yv + d * 0.63, xc + 0.82, edge - d * 0.5)

    # Both summing nodes leave the array on the input pair's side, so their
    # tracks are equally long: sump straps are joined by a Metal5 riser that
    # passes under the sumn straps, and sumn straps by a TopMetal1 riser beyond.
    core_x = [mim_x[col] + unit / 2 for col in range(1, 5)]
    exit_y = y_mim - 1.21
    xp = mim_x[5] + unit + 3.5
    xn = xp + 3.5
    ys = sorted(set(straps["sump"]))
    for y in ys:
        c.box("TopMetal1", min(core_x) - 0.82, y - 0.82, xp + 0.63, y + 0.82)
        c.square("TopVia1", xp, y, 0.21)
    c.box("Metal5", xp - 0.31, exit_y - 0.31, xp + 0.31, max(ys) + 0.31)
    c.square("Via4", xp, exit_y, 0.095)
    drops.append((xp, exit_y, "sump", 0.21))
    ys = sorted(set(straps["sumn"]))
    for y in ys:
        c.box("TopMetal1", min(core_x) - 0.82, y - 0.82, xn + 0.82, y + 0.82)
    c.box("TopMetal1", xn - 0.82, exit_y - 0.82, xn + 0.82, max(ys) + 0.82)
    c.square("TopVia1", xn, exit_y, 0.21)
    c.square("Metal5", xn, exit_y, 0.31)
    c.square("Via4", xn, exit_y, 0.095)
    drops.append((xn, exit_y, "sumn", 0.21))
    return drops, xn + 3.0


# ------------------------------------------------------------------------------
# channel: one Metal3 track per net between the rows
# ------------------------------------------------------------------------------
# The summing nodes sit at the top of the channel between quiet supply tracks.
TOP_TRACKS = ["vdda", "sumn", "vss", "sump"]
# Each output wire and its OTA pin share one track, split by the gap that
# mdac1 closes, and vss shields lie on both sides of each.
BOTTOM_TRACKS = ["shield_low", "outp", "shield_mid", "outn", "shield_high"]
SHARED_TRACKS = {"oap": "outp", "oan": "outn"}
SHIELDS = {"shield_low": "vss", "shield_mid": "vss", "shield_high": "vss"}
STRAP_GAP = 1.2


def assign_tracks(spans):
    rows = []
    for net in sorted((n for n in spans if n not in TOP_TRACKS + BOTTOM_TRACKS),
                      key=lambda n: spans[n][0]):
        for row in rows:
            if spans[row[-1]][1] + 1.0 < spans[net][0]:
                row.append(net)
                break
        else:
            rows.append([net])
    order = [[n] for n in BOTTOM_TRACKS] + rows + [[n] for n in TOP_TRACKS]
    index = {net: i for i, row in enumerate(order) for net in row}
    for pin, wire in SHARED_TRACKS.items():
        index[pin] = index[wire]
    return index, len(order)


def check_spacing(drops, minimum, what):
    lines = sorted(drops)
    for (x1, w1), (x2, w2) in zip(lines, lines[1:]):
        assert x2 - x1 - (w1 + w2) / 2 >= minimum - 1e-6, (what, x1, x2)


def build(db, layout, kit):
    lower = layout.create_cell("mdac1_nmos")
    upper = layout.create_cell("mdac1_upper")
    body = layout.create_cell("mdac1_body")
    lower_canvas, upper_canvas = Canvas(db, layout, lower), Canvas(db, layout, upper)
    nmos, pmos = Row(lower_canvas, kit, -1), Row(upper_canvas, kit, +1)
    nmos.ties, nmos.since = [], TIE_SPACING
    cap_drops = []
    for _, nmos_items, upper_items in BLOCKS:
        nmos.x = pmos.x = max(nmos.x, pmos.x)
        place_nmos(nmos, nmos_items)
        for part in upper_items:
            if part[0] == "array":
                drops, pmos.x = build_array(upper_canvas, kit, pmos.x, 2.5)
            elif part[0] == "caps":
                drops, pmos.x = build_caps(upper_canvas, kit, pmos.x, 2.5, part[1])
            else:
                build_pmos(upper_canvas, kit, pmos, [part])
                continue
            cap_drops += drops
    finish_nmos(lower_canvas, kit, nmos)
    array_drops = []

    below = [(x, y, net, 0.21) for x, y, net in nmos.drops]
    above = array_drops + cap_drops + [(x, y, net, 0.21) for x, y, net in pmos.drops]
    check_spacing([(d[0], d[3]) for d in below], 0.21, "Metal2 drops")
    check_spacing([(d[0], d[3]) for d in above], 0.21, "Metal4 drops")

    spans = {}
    for x, _, net, _ in below + above:
        x1, x2 = spans.get(net, (x, x))
        spans[net] = (min(x1, x), max(x2, x))

    # the output wire ends short of its OTA pin, and the strap of mdac1 fills the gap
    straps = {}
    for pin, wire in SHARED_TRACKS.items():
        assert spans[wire][1] + STRAP_GAP < spans[pin][0], (wire, pin)
        spans[wire] = (spans[wire][0], spans[pin][0] - STRAP_GAP)
        straps[pin] = (spans[wire][1], spans[pin][0])

    # shields start left of every lead, where a Metal2 jumper joins them to their net
    jumper = min(d[0] for d in below + above) - 1.5
    right = max(spans[n][1] for n in list(SHARED_TRACKS) + list(SHARED_TRACKS.values()))
    for shield, net in SHIELDS.items():
        spans[shield] = (jumper, right)
        spans[net] = (jumper, spans[net][1])
    index, count = assign_tracks(spans)
    track_y = {net: 1.2 + i * TRACK_PITCH for net, i in index.items()}
    upper_y = 1.2 + count * TRACK_PITCH + 0.9

    c = Canvas(db, layout, body)
    c.place(lower, 0, 0)
    c.place(upper, 0, upper_y)
    for net, (x1, x2) in spans.items():
        y = track_y[net]
        x2 = max(x2, x1 + 0.3)
        c.box("Metal3", x1 - 0.15, y - TRACK_WIDTH / 2, x2 + 0.15, y + TRACK_WIDTH / 2)
    ys = sorted(track_y[n] for n in list(SHIELDS) + ["vss"])
    c.box("Metal2", jumper - 0.105, ys[0] - 0.145, jumper + 0.105, ys[-1] + 0.145)
    for y in ys:
        c.square("Via2", jumper, y, 0.095)
    for x, y, net, width in below:
        c.box("Metal2", x - width / 2, y - 0.145, x + width / 2, track_y[net] + 0.145)
        c.square("Via2", x, track_y[net], 0.095)
    for x, y, net, width in above:
        c.box("Metal4", x - width / 2, track_y[net] - 0.145, x + width / 2, upper_y + y + 0.145)
        c.square("Via3", x, track_y[net], 0.095)
    return dict(body=body, spans=spans, track_y=track_y, straps=straps)


def labelled(db, layout, plan, name, ports):
    top = layout.create_cell(name)
    c = Canvas(db, layout, top)
    c.place(plan["body"], 0, 0)
    for port in ports:
        c.text("Metal3.label", port, plan["spans"][port][0], plan["track_y"][port])
    return top, c


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    out = os.path.abspath(args.out)
    os.makedirs(out + "/pcell", exist_ok=True)

    # the PCell library writes its NAME_pre.py files to the temporary folder
    tempfile.tempdir = out + "/pcell"
    klayout = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
    sys.path += [klayout + "/python", klayout + "/python/pycell4klayout-api/source/python"]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    plan = build(db, layout, Kit(db, layout))

    core, _ = labelled(db, layout, plan, "mdac1_core", PORTS_CORE)
    closed, c = labelled(db, layout, plan, "mdac1", PORTS_CLOSED)
    for pin, (x1, x2) in plan["straps"].items():
        y = plan["track_y"][pin]
        c.box("Metal3", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)

    for top in (core, closed):
        options = db.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        layout.write(f"{out}/{top.name}.gds", options)
        box = top.dbbox()
        print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
