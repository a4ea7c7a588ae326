import os
import sys

import pya

GDS = "build/gds/cfa_tia.gds"
PNG = "doc/plots/cfa_tia_layout.png"
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# DEVICE SIZES
# Total width w and length l in um, fingers ng, then drain, gate, source, body.
# A row with copies stands for that many instances named NAME_1 to NAME_n.
MOS = [
    # name     type  w      l     ng  drain   gate    source  body    copies
    ("xmn1",   "n",  20,    0.5,  4,  "vdd",  "vref", "gp",   "vss"),
    ("xmn1b",  "n",  100,   1,    25, "gp",   "vbn",  "vss",  "vss"),
    ("xmp1",   "p",  28.8,  0.5,  6,  "vss",  "vref", "gn",   "gn_feed"),
    ("xmp1b",  "p",  250,   1,    25, "gn",   "vbp",  "vdd",  "vdd"),
    ("xmn2",   "n",  80,    0.5,  16, "dn",   "gn_feed", "anode", "vss"),
    ("xmp2",   "p",  160,   0.5,  32, "dp",   "gp_feed", "anode", "anode"),
    ("xmt1",   "p",  10,    0.5,  1,  "xt",   "dn",   "st1",  "vdd",  20),
    ("xmt2",   "p",  15,    0.5,  1,  "dn",   "vcpl", "xt",   "vdd",  20),
    ("xmt3",   "p",  10,    0.5,  1,  "yt",   "dn",   "st3",  "vdd",  20),
    ("xmt4",   "p",  15,    0.5,  1,  "hiz",  "vcpl", "yt",   "vdd",  20),
    ("xmb1",   "n",  12,    1,    1,  "xb",   "dp",   "sb1",  "vss",  20),
    ("xmb2",   "n",  12,    1,    1,  "dp",   "vcnl", "xb",   "vss",  20),
    ("xmb3",   "n",  12,    1,    1,  "yb",   "dp",   "sb3",  "vss",  20),
    ("xmb4",   "n",  12,    1,    1,  "hiz",  "vcnl", "yb",   "vss",  20),
    ("xqtb",   "p",  8,     2,    1,  "vcpl", "vcpl", "rtb",  "vdd"),
    ("xstb",   "n",  8,     1,    2,  "vcpl", "vbn",  "vss",  "vss"),
    ("xqbb",   "n",  1.8,   2,    1,  "vcnl", "vcnl", "rbb",  "vss"),
    ("xsbb",   "p",  20,    1,    2,  "vcnl", "vbp",  "vdd",  "vdd"),
    ("xsn3",   "n",  60,    0.45, 4,  "hiz",  "low_on", "cfree", "vss"),
    ("xsp3",   "p",  45,    0.4,  3,  "hiz",  "low_off", "cfree", "cfree"),
    ("xsn4",   "n",  2,     0.45, 1,  "vout", "low_off", "cfree", "vss"),
    ("xsp4",   "p",  1.5,   0.4,  1,  "vout", "low_on", "cfree", "cfree"),
    ("xmn3",   "n",  24,    0.5,  2,  "vdd",  "hiz",  "on",   "vss"),
    ("xmn3b",  "n",  60,    1,    4,  "on",   "vbn",  "vss",  "vss"),
    ("xmp3",   "p",  19,    0.5,  2,  "vss",  "hiz",  "op",   "op"),
    ("xmp3b",  "p",  150,   1,    10, "op",   "vbp",  "vdd",  "vdd"),
    ("xmn4",   "n",  88,    0.5,  8,  "vdd",  "op",   "vout", "vss"),
    ("xmp4",   "p",  260,   0.5,  20, "vss",  "on",   "vout", "vout"),
    ("xsn1",   "n",  60,    0.45, 4,  "fh",   "high_on", "anode", "vss"),
    ("xsp1",   "p",  45,    0.4,  3,  "fh",   "high_off", "anode", "anode"),
    ("xsn2",   "n",  240,   0.45, 16, "fl",   "low_on", "anode", "vss"),
    ("xsp2",   "p",  180,   0.4,  12, "fl",   "low_off", "anode", "anode"),
    ("xdn0",   "n",  1,     0.45, 1,  "nsel", "range_high", "vss", "vss"),
    ("xdp0",   "p",  2,     0.4,  1,  "nsel", "range_high", "vdd", "vdd"),
    ("xdn3",   "n",  1,     0.45, 1,  "late", "nslow", "vss", "vss"),
    ("xdp3",   "p",  2,     0.4,  1,  "late", "nslow", "vdd", "vdd"),
    ("xnorp1", "p",  4,     0.4,  1,  "norx", "range_high", "vdd", "vdd"),
    ("xnorp2", "p",  4,     0.4,  1,  "high_offd", "late", "norx", "vdd"),
    ("xnorn1", "n",  1,     0.45, 1,  "high_offd", "range_high", "vss", "vss"),
    ("xnorn2", "n",  1,     0.45, 1,  "high_offd", "late", "vss", "vss"),
    ("xnandp1", "p", 2,     0.4,  1,  "low_ond", "range_high", "vdd", "vdd"),
    ("xnandp2", "p", 2,     0.4,  1,  "low_ond", "late", "vdd", "vdd"),
    ("xnandn1", "n", 2,     0.45, 1,  "low_ond", "range_high", "nandx", "vss"),
    ("xnandn2", "n", 2,     0.45, 1,  "nandx", "late", "vss", "vss"),
    ("xdn1",   "n",  2,     0.45, 1,  "high_ond", "high_offd", "vss", "vss"),
    ("xdp1",   "p",  4,     0.4,  1,  "high_ond", "high_offd", "vdd", "vdd"),
    ("xdn2",   "n",  2,     0.45, 1,  "low_offd", "low_ond", "vss", "vss"),
    ("xdp2",   "p",  4,     0.4,  1,  "low_offd", "low_ond", "vdd", "vdd"),
]

# A long rppd is drawn as an odd number of equal segments in series.
RPPD = [
    # name    w    l       top    bottom  segments
    ("xrl1",  2,   3.365,  "fb",  "fl"),
    ("xrl2",  2,   3.365,  "fb",  "fl"),
    ("xrh1",  2,   7.25,   "fb",  "fh1"),
    ("xrh2",  2,   7.25,   "fh",  "fh1"),
    ("xrt1",  20,  16.2,   "vdd", "st1"),
    ("xrt3",  20,  16.2,   "vdd", "st3"),
    ("xrb1",  20,  10.7,   "vss", "sb1"),
    ("xrb3",  20,  10.7,   "vss", "sb3"),
    ("xrtb",  2,   57.4,   "vdd", "rtb"),
    ("xrbb",  2,   38.2,   "vss", "rbb"),
    ("xrdl",  1,   387,    "nsel", "nslow",    9),
    ("xrgh1", 1,   155,    "high_ond", "high_on", 5),
    ("xrgh2", 1,   155,    "high_offd", "high_off", 5),
    ("xrgl1", 1,   232,    "low_ond", "low_on", 5),
    ("xrgl2", 1,   232,    "low_offd", "low_off", 5),
]

CMIM = [
    # name    w     l     top plate  bottom plate
    ("xcgn",  18,   18,   "anode",   "gn_feed"),
    ("xcgp",  18,   18,   "anode",   "gp_feed"),
    ("xct1",  44.7, 44.7, "st1",     "vdd"),
    ("xct3",  44.7, 44.7, "st3",     "vdd"),
    ("xcb1",  44.7, 44.7, "sb1",     "vss"),
    ("xcb3",  44.7, 44.7, "sb3",     "vss"),
    ("xcc",   18.25, 18.25, "hiz",    "vss"),
    ("xccl",  51.6, 51.6, "cfree",   "vss"),
    ("xcdl",  32,   32,   "nslow",   "vss"),
    ("xcgh1", 21.9, 21.9, "high_on", "vss"),
    ("xcgh2", 22.3, 22.3, "high_off", "vss"),
    ("xcgl1", 18.8, 18.8, "low_on",  "vss"),
    ("xcgl2", 20.3, 20.3, "low_off", "vss"),
]

PORTS = ["vdd", "vss", "anode", "vref", "range_high", "vout", "fb", "vbn", "vbp"]

# The input followers' bias currents (250 uA in gn, 240 uA in gp) must not
# flow along the wire that the input pair's gates or xmp1's well see, or the
# anode idles about 4 mV off the schematic. Each gate feed is therefore drawn
# as a net of its own, with a trunk of its own, and touches its net only at
# the follower's source strips.
FEEDS = {"gn_feed": "gn", "gp_feed": "gp"}

# PLACEMENT
# Rows of the transistor column, bottom to top. An item is (device, fingers,
# gate side) or ("gap", um). Tracks are (net, y over the device bottom,
# height) in Metal2 across the row, and a strip takes a via wherever a track
# of its own net crosses it. In a row with terminals = "levels" every strip
# rises instead to a Metal2 level of its net above the row.


def alternate(first, second, count):
    items = []
    for index in range(count):
        pair = (first, second) if index % 2 == 0 else (second, first)
        items += [(f"{pair[0]}_{index + 1}", 1, "below"), (f"{pair[1]}_{index + 1}", 1, "below")]
    return items


def diamond_nmos():
    pattern = [("xmn2", 2), ("xmn1", 1), ("xmn2", 4), ("xmn1", 1), ("xmn2", 4),
               ("xmn1", 1), ("xmn2", 4), ("xmn1", 1), ("xmn2", 2)]
    return [(name, fingers, "above" if name == "xmn1" else "below") for name, fingers in pattern]


WELL_GAP = ("gap", 4.0)  # wells and their nBuLay under the taps need 3.2 um of PWell

ROWS = [
    dict(name="driver_nmos", type="n", terminals="levels",
         items=[(name, 1, "below") for name in ("xdn0", "xdn3", "xnorn1", "xnorn2", "xnandn1", "xnandn2",
                                                 "xdn1", "xdn2")]),
    dict(name="gate_nmos", type="n",
         items=[("xsn1", 4, "below"), ("xsn2", 16, "below")],
         tracks=[("anode", 0.6, 1.0), ("fl", 2.1, 1.0), ("fh", 3.6, 1.0), ("anode", 5.1, 1.0),
                 ("fl", 6.6, 1.0), ("fh", 8.1, 1.0), ("anode", 9.6, 1.0), ("fl", 11.1, 1.0),
                 ("anode", 12.6, 1.0), ("fl", 14.1, 1.0)]),
    dict(name="feedback", type="r", items=[("xrh2",), ("xrh1",), ("xrl1",), ("xrl2",)]),
    dict(name="gate_pmos", type="p",
         items=[("xsp1", 3, "below"), ("xsp2", 12, "below")],
         tracks=[("anode", 0.6, 1.0), ("fl", 2.1, 1.0), ("fh", 3.6, 1.0), ("anode", 5.1, 1.0),
                 ("fl", 6.6, 1.0), ("fh", 8.1, 1.0), ("anode", 9.6, 1.0), ("fl", 11.1, 1.0),
                 ("anode", 12.6, 1.0), ("fl", 14.1, 1.0)]),
    dict(name="driver_pmos", type="p",
         terminals="levels",
         items=[(name, 1, "below") for name in ("xdp0", "xdp3", "xnorp1", "xnorp2", "xnandp1", "xnandp2",
                                                 "xdp1", "xdp2")]),
    dict(name="diamond_pmos", type="p",
         items=[("xmp2", 16, "below"), WELL_GAP, ("xmp1", 6, "above"), WELL_GAP, ("xmp2", 16, "below")],
         tracks=[("anode", 0.6, 0.5), ("dp", 1.3, 0.4), ("vss", 2.05, 0.5), ("gn", 2.8, 0.4),
                 ("gn_feed", 3.5, 0.4), ("anode", 4.4, 0.4)]),
    dict(name="bias_nmos", type="n",
         items=[("xqbb", 1, "below"), ("xstb", 2, "below"), ("xmn1b", 25, "below"), ("xmn3b", 4, "below")],
         tracks=[("vcnl", 0.35, 0.29), ("rbb", 1.35, 0.29), ("vss", 2.0, 0.29), ("gp", 2.6, 0.29),
                 ("vcpl", 3.2, 0.29), ("on", 3.75, 0.29), ("vss", 6.0, 0.6), ("on", 9.0, 0.6),
                 ("vss", 12.0, 0.6)]),
    dict(name="mirror_bottom_1", type="n", items=alternate("xmb1", "xmb3", 20),
         tracks=[("sb1", 1.0, 0.6), ("sb3", 2.0, 0.6), ("xb", 4.0, 0.4), ("yb", 5.0, 0.4),
                 ("sb1", 8.0, 0.6), ("sb3", 9.0, 0.6), ("xb", 10.5, 0.4), ("yb", 11.5, 0.4)]),
    dict(name="mirror_bottom_2", type="n", items=alternate("xmb2", "xmb4", 20),
         tracks=[("dp", 1.0, 0.4), ("xb", 3.0, 0.4), ("yb", 5.0, 0.4), ("xb", 7.0, 0.4),
                 ("yb", 9.0, 0.4), ("hiz", 11.0, 0.4)]),
    dict(name="output_nmos", type="n",
         items=[("xsn4", 1, "below"), ("xsn3", 4, "below"), ("xmn3", 2, "below"), ("xmn4", 8, "below")],
         tracks=[("cfree", 0.35, 0.29), ("vout", 1.3, 0.29), ("vdd", 2.2, 0.6), ("on", 3.4, 0.6),
                 ("vout", 4.6, 0.6), ("vdd", 5.8, 0.6), ("cfree", 7.0, 0.5), ("vout", 8.2, 0.6),
                 ("vdd", 9.4, 0.6), ("vout", 10.6, 0.6), ("on", 11.5, 0.4), ("hiz", 13.2, 0.4)]),
    dict(name="output_pmos", type="p",
         items=[("xmp3", 2, "below"), WELL_GAP, ("xmp4", 20, "above"), WELL_GAP, ("xsp4", 1, "below"),
                ("xsp3", 3, "below")],
         tracks=[("cfree", 0.35, 0.29), ("vout", 1.15, 0.29), ("op", 2.0, 0.5), ("vss", 3.0, 0.6),
                 ("vout", 4.2, 0.6), ("hiz", 5.4, 0.4), ("vss", 6.6, 0.6), ("vout", 7.8, 0.6),
                 ("op", 8.9, 0.4), ("vss", 10.0, 0.6), ("vout", 11.2, 0.6), ("cfree", 12.4, 0.4)]),
    dict(name="mirror_top_2", type="p", items=alternate("xmt2", "xmt4", 20),
         tracks=[("hiz", 1.0, 0.4), ("yt", 3.0, 0.4), ("xt", 5.0, 0.4), ("yt", 8.0, 0.4),
                 ("xt", 10.0, 0.4), ("dn", 13.5, 0.4)]),
    dict(name="mirror_top_1", type="p", items=alternate("xmt1", "xmt3", 20),
         tracks=[("st1", 1.0, 0.6), ("st3", 2.0, 0.6), ("xt", 4.0, 0.4), ("yt", 5.0, 0.4),
                 ("st1", 7.0, 0.6), ("st3", 8.0, 0.6), ("xt", 9.0, 0.4)]),
    dict(name="bias_pmos", type="p",
         items=[("xqtb", 1, "above"), ("xsbb", 2, "below"), ("xmp1b", 25, "below"), ("xmp3b", 10, "below")],
         tracks=[("vcpl", 0.6, 0.5), ("rtb", 1.6, 0.5), ("vdd", 2.6, 0.5), ("vcnl", 3.6, 0.5),
                 ("gn", 4.6, 0.5), ("op", 5.6, 0.5), ("vcpl", 6.6, 0.5), ("vdd", 8.0, 0.5),
                 ("op", 9.0, 0.5), ("vdd", 11.0, 0.6), ("op", 13.0, 0.6)]),
    dict(name="diamond_nmos", type="n", items=diamond_nmos(),
         tracks=[("anode", 0.6, 0.5), ("dn", 1.3, 0.4), ("vdd", 2.05, 0.5), ("gp", 2.8, 0.4),
                 ("gp_feed", 3.5, 0.4), ("anode", 4.5, 0.5)]),
]

# Passive column, bottom to top, right of the channel. Every head drops or
# rises to a Metal4 level of its own net below or above the row.
PASSIVE_ROWS = [
    dict(name="driver_resistors", items=["xrdl", "xrgh1", "xrgh2", "xrgl1", "xrgl2"]),
    dict(name="driver_caps", items=["xcdl", "xcgh1", "xcgh2", "xcgl1", "xcgl2"]),
    dict(name="bias_resistors", items=["xrbb", "xrtb"]),
    dict(name="bottom_mirror_caps", items=["xcb1", "xcb3"]),
    dict(name="mirror_resistors", items=["xrb1", "xrb3", "xrt1", "xrt3"]),
    dict(name="compensation_caps", items=["xcc", "xcgn", "xcgp", "xccl"]),
    dict(name="top_mirror_caps", items=["xct1", "xct3"]),
]
PASSIVE_ANCHOR = ("compensation_caps", "output_nmos")  # xcc sits level with the hiz rows

# Channel trunks in Metal3, left to right, with their widths. vout and fb
# sit side by side so the level above joins them with a short strap.
# vref runs between the supply trunks, because beside the range gate lines
# their full-supply ramps pulled about 5 fC out of it at every range change.
CHANNEL = [
    ("fl", 8.0), ("fb", 6.0), ("vout", 3.0), ("fh", 4.0), ("anode", 8.0), ("vss", 3.0),
    ("vref", 0.6), ("vdd", 3.0), ("hiz", 0.6), ("on", 0.6), ("op", 0.6), ("cfree", 0.6), ("dn", 0.6),
    ("dp", 0.6), ("gn", 0.6), ("gp", 0.6), ("gn_feed", 0.6), ("gp_feed", 0.6), ("xt", 0.6),
    ("yt", 0.6), ("xb", 0.6), ("yb", 0.6),
    ("st1", 1.0), ("st3", 1.0), ("sb1", 1.0), ("sb3", 1.0), ("vcpl", 0.6), ("vcnl", 0.6),
    ("rtb", 0.6), ("rbb", 0.6), ("nsel", 0.6), ("nslow", 0.6), ("late", 0.6), ("high_ond", 0.6),
    ("high_offd", 0.6), ("low_ond", 0.6), ("low_offd", 0.6), ("high_on", 0.6), ("high_off", 0.6),
    ("low_on", 0.6), ("low_off", 0.6), ("vbn", 0.6), ("vbp", 0.6), ("range_high", 0.6),
]
LEVEL_HEIGHT = {"fb": 3.0, "fl": 3.0, "fh": 1.6, "fh1": 1.6}
ROW_GAP = 2.6
SEGMENT_GAP = 1.6
CHANNEL_MARGIN = 3.0

# WIRING RESISTANCE
# Typical sheet resistance (ohm per square) and resistance per cut (ohm)
# from the kit's extraction rules, and the high-end corner values.
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088}
SHEET_HIGH = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0}
CUT_HIGH = {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0}
JOIN_LENGTH = 5.0  # um of Metal3 at the trunk width, for the vout-fb strap of the level above

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "pSD": (14, 0),
}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
         "TopMetal1": 1.64}
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5")}


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cfa_tia")
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.nets = {}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2, net=None):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer[layer]).insert(box)
        if net is not None:
            self.nets.setdefault((layer, net), []).append(box)
        return box

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"cfa_tia.py: the SG13_dev library has no {name} (set KLAYOUT_PATH)")
            self.pcells[key] = cell
        cell = self.pcells[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def cuts(self, via, x1, y1, x2, y2, net=None, size=0.19, space=0.22, enclosure=0.05, upper=None):
        """Fill a box with cuts, enclosed by the box on both metals (upper names the top one's net)."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = int((x2 - x1 - 2 * enclosure + space) / (size + space) + 1e-6)
        rows = int((y2 - y1 - 2 * enclosure + space) / (size + space) + 1e-6)
        if columns > 3 and rows > 3 and space < 0.29:
            return self.cuts(via, x1, y1, x2, y2, net, size, 0.29, enclosure, upper)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {via} in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
        pitch = size + space
        left = (x1 + x2) / 2 - (columns * pitch - space) / 2
        bottom = (y1 + y2) / 2 - (rows * pitch - space) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * pitch)
                y = snap(bottom + row * pitch)
                self.box(via, x, y, x + size, y + size)
        if via in CUTS:
            lower, top = CUTS[via]
            self.box(lower, x1, y1, x2, y2, net)
            self.box(top, x1, y1, x2, y2, upper or net)
        return columns * rows

    def label(self, net, x, y, layer="Metal3"):
        self.box(layer + ".pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        text = pya.DText(net, pya.DTrans(x, y))
        self.top.shapes(self.layer[layer + ".text"]).insert(text)

    def check_shorts(self):
        """Different nets on one metal must neither touch nor come closer than the spacing."""
        by_layer = {}
        for (layer, net), boxes in self.nets.items():
            region = pya.Region()
            for box in boxes:
                region.insert(pya.Box.from_dbox(box.transformed(pya.DCplxTrans(1 / self.layout.dbu))))
            by_layer.setdefault(layer, {})[net] = region.merged()
        problems = []
        for layer, regions in by_layer.items():
            space = int(round(SPACE[layer] / self.layout.dbu))
            names = sorted(regions)
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    a, b = regions[first], regions[second]
                    if not a.bbox().enlarged(space, space).overlaps(b.bbox()):
                        continue
                    touching = a & b
                    close = a.separation_check(b, space)
                    if not touching.is_empty() or not close.is_empty():
                        where = (touching.bbox() if not touching.is_empty() else close.bbox())
                        where = where.to_dtype(self.layout.dbu)
                        problems.append(f"{layer}: {first} and {second} near {where}")
        return problems


# DEVICES
def device_table():
    devices = {}
    for entry in MOS:
        name, kind, width, length, fingers, drain, gate, source, body = entry[:9]
        copies = entry[9] if len(entry) > 9 else 0
        names = [f"{name}_{index}" for index in range(1, copies + 1)] if copies else [name]
        for each in names:
            devices[each] = dict(kind=kind, w=width, l=length, ng=fingers,
                                 d=drain, g=gate, s=source, b=body)
    for entry in RPPD:
        name, width, length, top, bottom = entry[:5]
        segments = entry[5] if len(entry) > 5 else 1
        if segments % 2 == 0:
            sys.exit(f"cfa_tia.py: {name} needs an odd number of segments")
        devices[name] = dict(kind="r", w=width, l=length, top=top, bottom=bottom, segments=segments)
    for name, width, length, top, bottom in CMIM:
        devices[name] = dict(kind="c", w=width, l=length, top=top, bottom=bottom)
    return devices


def pitch(length):
    return length + 0.38


def strip_x(index, length):
    return 0.15 + index * pitch(length)


def gate_x(index, length):
    return 0.34 + index * pitch(length)


# ROW PLANNING
def plan_row(row, devices):
    """Relative x of every item, the row's levels and its vertical extent."""
    kind = row.get("type", "c")
    passive = kind in ("r", "c")
    cursor = 0.0
    chunks = []
    spacing = {"r": 1.6, "c": 3.0}.get(kind, 0.6)
    previous_gap = True
    group = 0
    for item in row["items"]:
        if isinstance(item, str):
            item = (item,)
        if item[0] == "gap":
            cursor += item[1] - (0 if previous_gap else spacing)
            previous_gap = True
            if chunks and chunks[-1]["group"] == group:
                group += 1
            continue
        device = devices[item[0]]
        if passive:
            segments = device.get("segments", 1)
            width = segments * device["w"] + (segments - 1) * SEGMENT_GAP
            chunks.append(dict(name=item[0], x=cursor, width=width, device=device, group=group))
        else:
            fingers, side = item[1], item[2]
            finger = round(device["w"] / device["ng"], 4)
            width = fingers * pitch(device["l"]) + 0.30
            chunks.append(dict(name=item[0], x=cursor, width=width, fingers=fingers, side=side,
                               finger=finger, device=device, group=group))
        cursor += width + spacing
        previous_gap = False
    row_width = cursor - (0 if previous_gap else spacing)

    below, above = [], []
    for chunk in chunks:
        device = chunk["device"]
        if passive:
            pairs = [(below, device["bottom"]), (above, device["top"])]
        else:
            pairs = [(below if chunk["side"] == "below" else above, device["g"])]
            if row.get("terminals") == "levels":
                pairs += [(above, device["s"]), (above, device["d"])]
        for levels, net in pairs:
            if net not in levels:
                levels.append(net)
    height = max(chunk["device"]["l"] / chunk["device"].get("segments", 1) if passive else chunk["finger"]
                 for chunk in chunks)

    default = {"r": 1.0, "c": 1.4}.get(kind, 0.29)
    margin = {"r": 0.6, "c": 1.2}.get(kind, 0.215)
    levels = {}
    edge = -margin
    for net in below:
        size = LEVEL_HEIGHT.get(net, default) if passive else default
        levels[("below", net)] = (edge - size / 2, size)
        edge -= size + 0.41
    bottom = edge + 0.41
    edge = height + margin
    for net in above:
        size = LEVEL_HEIGHT.get(net, default) if passive else default
        levels[("above", net)] = (edge + size / 2, size)
        edge += size + 0.41
    top = edge - 0.41

    plan = dict(kind=kind, chunks=chunks, width=row_width, below=below, above=above,
                levels=levels, height=height, groups=group + 1)
    if passive:
        plan["bottom"], plan["top"] = bottom - 0.3, max(top, height + 0.61) + 0.3
        return plan

    well = 0.62 if kind == "p" else 0.52
    plan["tgo"] = (min(-well, bottom - 0.35), max(height + well, top + 0.35))
    plan["taps"] = []
    if kind == "n":
        plan["taps"].append((0, row_width, plan["tgo"][1] + 0.35, "vss"))
    else:
        for number in range(group + 1):
            members = [chunk for chunk in chunks if chunk["group"] == number]
            if not members:
                continue
            bodies = {chunk["device"]["b"] for chunk in members}
            if len(bodies) != 1:
                sys.exit(f"cfa_tia.py: row {row['name']} mixes wells {sorted(bodies)} in one group")
            left, right = members[0]["x"], members[-1]["x"] + members[-1]["width"]
            plan["taps"].append((left, right, plan["tgo"][1] + 0.35 + 1.6 * len(plan["taps"]),
                                 bodies.pop()))
    plan["bottom"] = plan["tgo"][0] - 0.3
    plan["top"] = max(tap[2] for tap in plan["taps"]) + 1.0 + (0.7 if kind == "p" else 0.3)
    return plan


class Cell(Drawing):
    def __init__(self, devices):
        super().__init__()
        self.devices = devices
        self.trunk_x = {}
        self.reach = {}
        self.record = {}
        self.labels = {}

    def note(self, key, value):
        self.record.setdefault(key, []).append(value)

    def to_trunk(self, layer, net, x1, y1, x2, y2):
        """A horizontal run from the devices to its trunk, if the net has one."""
        if net in self.trunk_x:
            left, right = self.trunk_x[net]
            x1, x2 = min(x1, left), max(x2, right)
        self.box(layer, x1, y1, x2, y2, net)
        if net in self.trunk_x:
            left, right = self.trunk_x[net]
            via = {"Metal2": "Via2", "Metal4": "Via3"}[layer]
            count = self.cuts(via, left, y1, right, y2, net)
            self.reach.setdefault(net, []).extend([y1, y2])
            return count, x1, x2
        return 0, x1, x2

    # TRANSISTOR ROWS
    def mos_row(self, row, plan, origin_x, origin_y):
        kind = plan["kind"]
        contacted = {}
        bars = {}
        for chunk in plan["chunks"]:
            device, x = chunk["device"], origin_x + chunk["x"]
            length, fingers, finger = device["l"], chunk["fingers"], chunk["finger"]
            self.pcell("nmosHV" if kind == "n" else "pmosHV",
                       {"w": f"{round(fingers * finger, 4):g}u", "l": f"{length:g}u", "ng": str(fingers)},
                       x, origin_y)
            for index in range(fingers + 1):
                net = device["s"] if index % 2 == 0 else device["d"]
                left = x + strip_x(index, length) - 0.08
                self.box("Metal1", left, origin_y, left + 0.16, origin_y + finger, net)
                if row.get("terminals") == "levels":
                    # each strip rises in Metal1 to the level of its own net
                    centre = x + strip_x(index, length)
                    level = origin_y + plan["levels"][("above", net)][0]
                    self.box("Metal1", left, origin_y + finger - 0.1, left + 0.16, level, net)
                    self.cuts("Via1", centre - 0.145, level - 0.145, centre + 0.145, level + 0.145, net)
                    bars.setdefault(("above", net), []).append((centre - 0.145, centre + 0.145))
                    continue
                hits = 0
                for net_name, y, size in row.get("tracks", []):
                    if net not in (net_name, FEEDS.get(net_name)) or y - size / 2 < 0 or y + size / 2 > finger:
                        continue
                    centre = x + strip_x(index, length)
                    hits += self.cuts("Via1", centre - 0.145, origin_y + y - size / 2,
                                      centre + 0.145, origin_y + y + size / 2, net, upper=net_name)
                    contacted.setdefault((net_name, y), []).append(centre)
                if hits == 0:
                    sys.exit(f"cfa_tia.py: strip {index} of {chunk['name']} ({net}) meets no track "
                             f"in row {row['name']}")
                self.note((chunk["name"], net, "strip"), (finger, hits))

            self.note((chunk["name"], "span"), (x, x + chunk["width"]))
            gate = device["g"]
            centre_y, _ = plan["levels"][(chunk["side"], gate)]
            level = origin_y + centre_y
            first = x + gate_x(0, length)
            last = x + gate_x(fingers - 1, length) + length
            for index in range(fingers):
                left = x + gate_x(index, length)
                end = origin_y - 0.17 if chunk["side"] == "below" else origin_y + finger + 0.17
                self.box("GatPoly", left, level, left + length, end)
                middle = left + length / 2
                self.box("Cont", middle - 0.08, level - 0.08, middle + 0.08, level + 0.08)
            self.box("GatPoly", first, level - 0.15, last, level + 0.15)
            middles = [x + gate_x(index, length) + length / 2 for index in range(fingers)]
            bar_left, bar_right = middles[0] - 0.145, middles[-1] + 0.145
            if bar_right - bar_left < 0.4:
                widen = (0.4 - (bar_right - bar_left)) / 2
                bar_left, bar_right = bar_left - widen, bar_right + widen
            self.box("Metal1", bar_left, level - 0.145, bar_right, level + 0.145, gate)
            for middle in middles:
                self.cuts("Via1", middle - 0.145, level - 0.145, middle + 0.145, level + 0.145, gate)
            bars.setdefault((chunk["side"], gate), []).append((bar_left, bar_right))

        for net, y, size in row.get("tracks", []):
            xs = contacted.get((net, y), [])
            left = min(xs) - 0.245 if xs else origin_x
            right = max(xs) + 0.245 if xs else origin_x + plan["width"]
            count, x1, x2 = self.to_trunk("Metal2", net, left, origin_y + y - size / 2,
                                          right, origin_y + y + size / 2)
            self.note((row["name"], net, "track"), (x1, x2, size, count, origin_y + y))
        for (side, net), spans in bars.items():
            centre_y, size = plan["levels"][(side, net)]
            left = min(span[0] for span in spans) - 0.1
            right = max(span[1] for span in spans) + 0.1
            self.to_trunk("Metal2", net, left, origin_y + centre_y - size / 2,
                          right, origin_y + centre_y + size / 2)

        # WELLS, IMPLANT AND TAPS
        margin = 0.62 if kind == "p" else 0.27
        bottom, top = plan["tgo"]
        self.box("ThickGateOx", origin_x - margin, origin_y + bottom,
                 origin_x + plan["width"] + margin, origin_y + top)
        for left, right, y, body in plan["taps"]:
            width = right - left
            tap = "ptap1" if kind == "n" else "ntap1"
            self.pcell(tap, {"w": f"{round(width, 3):g}u", "l": "1u"}, origin_x + left, origin_y + y)
            self.box("Metal1", origin_x + left + 0.13, origin_y + y + 0.03,
                     origin_x + right - 0.13, origin_y + y + 0.97, body)
            centre = origin_y + y + 0.5
            spots = max(1, int(width // 4))
            for index in range(spots):
                middle = origin_x + left + width * (index + 0.5) / spots
                self.cuts("Via1", middle - 0.145, centre - 0.145, middle + 0.145, centre + 0.145, body)
            self.to_trunk("Metal2", body, origin_x + left + 0.2, centre - 0.145,
                          origin_x + right - 0.2, centre + 0.145)
            if kind == "p":
                members = [chunk for chunk in plan["chunks"] if left <= chunk["x"] < right]
                self.box("NWell", origin_x + left - 0.62, origin_y - 0.62,
                         origin_x + right + 0.62, origin_y + y + 1.4)
                self.box("pSD", origin_x + left - 0.18, origin_y - 0.4,
                         origin_x + right + 0.18, origin_y + max(m["finger"] for m in members) + 0.4)

    # RESISTOR AND CAPACITOR ROWS
    def passive_row(self, row, plan, origin_x, origin_y, layer):
        for chunk in plan["chunks"]:
            device, x = chunk["device"], origin_x + chunk["x"]
            width, length = device["w"], device["l"]
            terminals = []
            if device["kind"] == "r":
                segments = device["segments"]
                length = round(length / segments, 4)
                step = width + SEGMENT_GAP
                for index in range(segments):
                    self.pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"},
                               x + index * step, origin_y)
                for index in range(segments - 1):
                    y1, y2 = ((origin_y - 0.43, origin_y - 0.13) if index % 2 == 0
                              else (origin_y + length + 0.13, origin_y + length + 0.43))
                    self.box("Metal1", x + index * step + 0.02, y1, x + (index + 1) * step + width - 0.02, y2,
                             f"{chunk['name']}_{index}")
                ends = {"above": x, "below": x + (segments - 1) * step}
                for side, net, inner in (("below", device["bottom"], origin_y - 0.13),
                                         ("above", device["top"], origin_y + length + 0.13)):
                    x = ends[side]
                    centre_y, size = plan["levels"][(side, net)]
                    level = origin_y + centre_y
                    outer = level - size / 2 if side == "below" else level + size / 2
                    self.box("Metal1", x + 0.02, inner, x + width - 0.02, outer, net)
                    self.box("Metal1", x + 0.02, inner - 0.3 if side == "below" else inner,
                             x + width - 0.02, inner if side == "below" else inner + 0.3, net)
                    cuts = self.cuts("Via1", x + 0.02, level - size / 2, x + width - 0.02, level + size / 2, net)
                    if layer == "Metal4":
                        self.cuts("Via2", x + 0.02, level - size / 2, x + width - 0.02, level + size / 2, net)
                        self.cuts("Via3", x + 0.02, level - size / 2, x + width - 0.02, level + size / 2, net)
                    self.note((chunk["name"], side), dict(net=net, cuts=cuts, drop=abs(outer - inner),
                                                          width=width - 0.04, x=x + width / 2))
                    terminals.append((side, net, x, x + width))
            else:
                self.pcell("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}, x, origin_y)
                self.box("Metal5", x - 0.6, origin_y - 0.6, x + width + 0.6, origin_y + length + 0.6,
                         device["bottom"])
                self.box("TopMetal1", x + 0.18, origin_y + 0.18, x + width - 0.18, origin_y + length - 0.18,
                         device["top"])
                centre_y, size = plan["levels"][("below", device["bottom"])]
                level = origin_y + centre_y
                self.box("Metal5", x + 1.0, level - size / 2, x + 3.0, origin_y, device["bottom"])
                self.cuts("Via4", x + 1.0, level - size / 2, x + 3.0, level + size / 2, device["bottom"])
                terminals.append(("below", device["bottom"], x + 1.0, x + 3.0))
                centre_y, size = plan["levels"][("above", device["top"])]
                level = origin_y + centre_y
                left, right = x + width - 3.0, x + width - 1.0
                self.box("TopMetal1", left, origin_y + length - 2.0, right, level + size / 2, device["top"])
                self.box("Metal5", left, level - size / 2, right, level + size / 2, device["top"])
                self.cuts("TopVia1", left, level - size / 2, right, level + size / 2,
                          size=0.42, space=0.42, enclosure=0.42)
                self.cuts("Via4", left, level - size / 2, right, level + size / 2, device["top"])
                terminals.append(("above", device["top"], left, right))
            for side, net, left, right in terminals:
                self.note((row["name"], side, net), (left, right))

        for (side, net), (centre_y, size) in plan["levels"].items():
            spans = self.record[(row["name"], side, net)]
            left = min(span[0] for span in spans)
            right = max(span[1] for span in spans)
            count, x1, x2 = self.to_trunk(layer, net, left, origin_y + centre_y - size / 2,
                                          right, origin_y + centre_y + size / 2)
            self.note((row["name"], net, "level"), (x1, x2, size, count, origin_y + centre_y))


# FLOORPLAN
def check_fingers(devices, rows):
    placed = {}
    for row in rows:
        for item in row["items"]:
            if isinstance(item, str):
                item = (item,)
            if item[0] != "gap":
                placed[item[0]] = placed.get(item[0], 0) + (item[1] if len(item) > 1 else 1)
    for name, device in devices.items():
        expected = device.get("ng", 1)
        if placed.get(name) != expected:
            sys.exit(f"cfa_tia.py: {name} has {placed.get(name, 0)} fingers placed, {expected} in the table")


def build():
    devices = device_table()
    check_fingers(devices, ROWS + PASSIVE_ROWS)
    cell = Cell(devices)

    transistor_plans = [(row, plan_row(row, devices)) for row in ROWS]
    passive_plans = [(row, plan_row(row, devices)) for row in PASSIVE_ROWS]

    users = {}
    for row, plan in transistor_plans + passive_plans:
        nets = {net for side, net in plan["levels"]}
        nets |= {track[0] for track in row.get("tracks", [])}
        nets |= {tap[3] for tap in plan.get("taps", [])}
        for net in nets:
            users.setdefault(net, set()).add(row["name"])
    trunks = {net for net, rows in users.items() if len(rows) > 1} | set(PORTS)
    missing = trunks - {net for net, _ in CHANNEL}
    if missing:
        sys.exit(f"cfa_tia.py: no channel place for {sorted(missing)}")

    x = CHANNEL_MARGIN
    for net, width in CHANNEL:
        if net in trunks:
            cell.trunk_x[net] = (x, x + width)
            x += width + 0.5
    passive_x = x + CHANNEL_MARGIN

    y = 0.0
    for row, plan in transistor_plans:
        origin_y = y - plan["bottom"]
        if plan["kind"] == "r":
            cell.passive_row(row, plan, -plan["width"], origin_y, "Metal2")
        else:
            cell.mos_row(row, plan, -plan["width"], origin_y)
        cell.note("rows", (row["name"], origin_y, plan))
        y = origin_y + plan["top"] + ROW_GAP
    anchor_row, anchor_level = PASSIVE_ANCHOR
    anchor = next(index for index, (row, _) in enumerate(passive_plans) if row["name"] == anchor_row)
    origins = {anchor: next(entry[1] for entry in cell.record["rows"] if entry[0] == anchor_level)}
    for index in range(anchor + 1, len(passive_plans)):
        below, above = passive_plans[index - 1][1], passive_plans[index][1]
        origins[index] = origins[index - 1] + below["top"] + ROW_GAP - above["bottom"]
    for index in range(anchor - 1, -1, -1):
        below, above = passive_plans[index][1], passive_plans[index + 1][1]
        origins[index] = origins[index + 1] + above["bottom"] - ROW_GAP - below["top"]
    for index, (row, plan) in enumerate(passive_plans):
        cell.passive_row(row, plan, passive_x, origins[index], "Metal4")

    # TRUNKS AND PORTS
    feedback = next(entry for entry in cell.record["rows"] if entry[0] == "feedback")
    fb_level = cell.record[("feedback", "fb", "level")][0]
    pin_y = fb_level[4] + 1.5
    for net in PORTS:
        if net in ("vout", "fb"):
            where = pin_y
        elif net == "anode":
            where = feedback[1]
        else:
            where = max(cell.reach[net])
        cell.labels[net] = where
        cell.reach[net] += [where - 1.0, where + 1.0]
    for net, (left, right) in cell.trunk_x.items():
        if net not in cell.reach:
            sys.exit(f"cfa_tia.py: trunk {net} meets nothing")
        low, high = min(cell.reach[net]), max(cell.reach[net])
        cell.box("Metal3", left, low - 0.1, right, high + 0.1, net)
        cell.note(("trunk", net), (left, right, low, high))
    for net in PORTS:
        left, right = cell.trunk_x[net]
        cell.label(net, (left + right) / 2, cell.labels[net])
    return cell


# FEEDBACK WIRING RESISTANCE
# An estimate from the drawn metal and cuts, in series with each feedback
# path: the strap of the level above, the trunks, tracks, drops and cuts up to
# the rppd heads and from the rppd to the gates, and the gates' own strips.
# The rppd heads and the gate channels are in their models and not counted.
class Wiring:
    def __init__(self, cell, sheet, cut):
        self.cell, self.sheet, self.cut = cell, sheet, cut

    def trunk(self, net, y1, y2):
        left, right = self.cell.trunk_x[net]
        return self.sheet["Metal3"] * abs(y2 - y1) / (right - left)

    def level(self, row, net):
        return self.cell.record[(row, net, "level")][0]

    def rppd_side(self, name, side, row):
        """Drop and cuts at one rppd head, and its run along the level to the trunk or a neighbour."""
        head = self.cell.record[(name, side)][0]
        x1, x2, size, count, y = self.level(row, head["net"])
        drop = self.sheet["Metal1"] * (head["drop"] - size / 2) / head["width"]
        return drop + self.cut["Via1"] / head["cuts"], head["x"], size

    def along(self, length, size, layer="Metal2"):
        return self.sheet[layer] * abs(length) / size

    def gate_half(self, row, device, net_far, net_near, to_y):
        """Tracks, cuts and strips of one gate device from its trunk, and the anode trunk to the pin."""
        left, right = self.cell.record[(device, "span")][0]
        total = 0.0
        for net in (net_far, net_near):
            tracks = self.cell.record[(row, net, "track")]
            trunk_left = self.cell.trunk_x[net][0]
            conductance = sum(size / (self.sheet["Metal2"] * (trunk_left - (left + right) / 2))
                              for x1, x2, size, count, y in tracks)
            total += 1 / conductance
            total += self.cut["Via2"] / sum(track[3] for track in tracks)
            strips = self.cell.record[(device, net, "strip")]
            total += self.cut["Via1"] / sum(hits for finger, hits in strips)
            per_strip = [self.sheet["Metal1"] * finger / hits / 0.16 / 6 for finger, hits in strips]
            total += 1 / sum(1 / value for value in per_strip)
            middle = sum(track[4] for track in tracks) / len(tracks)
            total += self.trunk(net, middle, to_y[net])
        return total

    def paths(self):
        fb_y = self.cell.labels["fb"]
        anode_y = self.cell.labels["anode"]
        join = self.sheet["Metal3"] * JOIN_LENGTH / (self.cell.trunk_x["fb"][1] - self.cell.trunk_x["fb"][0])
        fb_level = self.level("feedback", "fb")
        fb_trunk = self.trunk("fb", fb_y, fb_level[4]) + self.cut["Via2"] / fb_level[3]
        fb_left = self.cell.trunk_x["fb"][0]

        # low range: two rppd in parallel, then the gate pair in parallel
        branches = []
        for name in ("xrl1", "xrl2"):
            top, x, size = self.rppd_side(name, "above", "feedback")
            bottom, _, low_size = self.rppd_side(name, "below", "feedback")
            fl_left = self.cell.trunk_x["fl"][0]
            branches.append(top + self.along(fb_left - x, size) + bottom + self.along(fl_left - x, low_size))
        fl_level = self.level("feedback", "fl")
        resistors = sum(branches) / len(branches) ** 2 + self.cut["Via2"] / fl_level[3]
        halves = [self.gate_half(row, device, "fl", "anode", {"fl": fl_level[4], "anode": anode_y})
                  for row, device in (("gate_nmos", "xsn2"), ("gate_pmos", "xsp2"))]
        low = dict(join=join, fb=fb_trunk, resistors=resistors, gates=sum(halves) / 4)

        # high range: two rppd in series, then the gate pair in parallel
        chain = 0.0
        xs = {}
        for name in ("xrh1", "xrh2"):
            for side in ("above", "below"):
                value, x, size = self.rppd_side(name, side, "feedback")
                chain += value
                xs[name] = x
        chain += self.along(fb_left - xs["xrh1"], self.level("feedback", "fb")[2])
        chain += self.along(xs["xrh1"] - xs["xrh2"], self.level("feedback", "fh1")[2])
        fh_level = self.level("feedback", "fh")
        chain += self.along(self.cell.trunk_x["fh"][0] - xs["xrh2"], fh_level[2])
        chain += self.cut["Via2"] / fh_level[3]
        halves = [self.gate_half(row, device, "fh", "anode", {"fh": fh_level[4], "anode": anode_y})
                  for row, device in (("gate_nmos", "xsn1"), ("gate_pmos", "xsp1"))]
        high = dict(join=join, fb=fb_trunk, resistors=chain, gates=sum(halves) / 4)
        return low, high


def report_wiring(cell):
    results = {}
    for corner, sheet, cut in (("typical", SHEET, CUT), ("high", SHEET_HIGH, CUT_HIGH)):
        low, high = Wiring(cell, sheet, cut).paths()
        results[corner] = (sum(low.values()), sum(high.values()))
        for name, parts in (("low", low), ("high", high)):
            detail = ", ".join(f"{part} {value:.3f}" for part, value in parts.items())
            print(f"cfa_tia: {name} range wiring {sum(parts.values()):.3f} ohm at {corner} metal ({detail})")
    return results


# OUTPUT
def save_picture(path):
    view = pya.LayoutView()
    view.load_layout(GDS, False)
    if os.path.exists(TECH):
        view.load_layer_props(TECH)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 900)


def main():
    cell = build()
    problems = cell.check_shorts()
    for problem in problems:
        print("cfa_tia.py:", problem)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    cell.layout.write(GDS)
    box = cell.top.dbbox()
    print(f"cfa_tia: {box.width():.1f} x {box.height():.1f} um, {GDS}")
    if problems:
        sys.exit(f"cfa_tia.py: {len(problems)} shorts or spacing faults between nets")
    report_wiring(cell)
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    save_picture(PNG)


main()
