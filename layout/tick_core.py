# tick_core: tick_bias and tick_hold drawn as one cell from the kit's PCells
# run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tick_core.py -rd out=FILE.gds

import pya

# sizes in um, as in spice/tick_core.spice
# mos: kind, w, l, units, (drain, gate, source); a device of several units is drawn unit by unit
MOS = {
    "nor_pa": ("pmos", 0.5, 1, 1, ("nor_mid", "enable", "vdd_bias")),
    "nor_pb": ("pmos", 0.5, 1, 1, ("off", "sample", "nor_mid")),
    "nor_na": ("nmos", 0.5, 1, 1, ("off", "enable", "vss")),
    "nor_nb": ("nmos", 0.5, 1, 1, ("off", "sample", "vss")),
    "p1": ("pmos", 20, 20, 2, ("vbias", "pgate", "vdd_bias")),
    "p2": ("pmos", 20, 20, 2, ("pgate", "pgate", "vdd_bias")),
    "high_a": ("pmos", 0.5, 1, 1, ("high_mid", "enable", "vdd_bias")),
    "high_b": ("pmos", 0.5, 1, 1, ("pgate", "sample", "high_mid")),
    "m1": ("nmos", 256, 25, 32, ("vbias", "vbias", "vss")),
    "m2": ("nmos", 491.52, 8, 48, ("pgate", "vbias", "source")),
    "foot_a": ("nmos", 1, 1, 1, ("foot", "enable", "vss")),
    "foot_b": ("nmos", 1, 1, 1, ("foot", "sample", "vss")),
    "arm": ("nmos", 0.5, 1, 1, ("arm", "off", "vss")),
    "feed": ("pmos", 1, 1, 1, ("feed", "off", "vdd_bias")),
    "inject": ("pmos", 2, 10, 1, ("vbias", "arm", "feed")),
    "release": ("pmos", 1, 10, 1, ("arm", "pgate", "vdd_bias")),
    "clamp": ("nmos", 0.5, 1, 1, ("vbias", "off", "vss")),
    "outer": ("nmos", 10, 0.45, 1, ("mid", "enable", "vbias")),
    "inner": ("nmos", 4, 0.45, 1, ("hold", "sample", "mid")),
    "pull_a": ("pmos", 0.5, 1, 1, ("pull", "enable", "vdd_hold")),
    "pull_b": ("pmos", 0.5, 1, 1, ("mid", "sample", "pull")),
    "read": ("nmos", 8, 25, 1, ("cascode", "hold", "vss")),
    "cascode": ("nmos", 1, 2, 1, ("iring", "vdd_hold", "cascode")),
}

# resistors: kind, w, segment length, segments, (first end, last end); segments are joined in series
RESISTORS = [
    ("rppd", 0.5, 100, 75, ("source", "tap")),
    ("rhigh", 0.5, 44, 3, ("tap", "foot")),
]

# capacitors: side, copies, top plate; every bottom plate is on vss
CAPACITORS = [
    ("chold", 57.68, 2, "hold"),
    ("cmid", 25.8, 1, "mid"),
    ("carm", 8, 1, "arm"),
]

# matched array, rows of (output diode units, second device units), each row symmetric about its
# centre; the readout unit sits at the centre of the middle row
ARRAY = [(7, 10), (7, 10), (4, 8), (7, 10), (7, 10)]

# small devices, one row a tie ring; p-type rows sit in an n-well on their rail
GROUPS = [
    ("nmos", "vss", ["nor_na", "nor_nb", "arm", "clamp", "foot_a", "foot_b", "outer", "inner", "cascode"]),
    ("pmos", "vdd_hold", ["pull_a", "pull_b"]),
    ("pmos", "vdd_bias", ["nor_pa", "nor_pb", "high_a", "high_b", "feed", "inject", "release"]),
    ("pmos", "vdd_bias", ["dummy", "p1", "p2", "p2", "p1", "dummy"]),
]

PORTS = ["vdd_bias", "vdd_hold", "vss", "enable", "sample", "vbias", "iring"]

# the held node: its tracks and its column run between vss tracks, so that no other net couples
# into it (mid steps to vdd after every refresh, vbias falls to vss)
SHIELDED = "hold"

# column order, left to right: the switched nets away from vbias, and the held node last
COLUMNS = ["enable", "sample", "off", "nor_mid", "high_mid", "pull", "arm", "feed", "foot", "vdd_hold", "iring",
           "cascode", "vdd_bias", "pgate", "source", "mid", "vbias", "vss", "hold"]

# wiring: metal2 tracks run to metal3 columns, one a net, on the right
TRACK = 0.3
PITCH = 0.8
COLUMN = 0.4
COLUMN_PITCH = 1.0
GAP = 1.0
RING = 0.6
MARGIN = 1.0
RES_PITCH = 1.35
PLATE_GAP = 12.0

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("tick_core")
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0),
          "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0), "m3_label": (30, 25)}
cache = {}
tracks = []


def um(value):
    return f"{value:g}u"


def shape(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(name, "SG13_dev", params)
        if cache[key] is None:
            raise RuntimeError(f"no PCell {name}")
    return cache[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows), x, y)


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return sorted((box.bbox().to_dtype(layout.dbu) for box in region.merged().each()), key=lambda b: (b.left, b.bottom))


def track(net, y, x):
    tracks.append((net, y, x))


# mos rows; every unit of every device is taken once from its pool
pools = {name: [(kind, w / units, l, nets)] * units for name, (kind, w, l, units, nets) in MOS.items()}


def take(name):
    if not pools.get(name):
        raise RuntimeError(f"no unit of {name} is left to place")
    return pools[name].pop()


def dummy(unit, rail):
    kind, w, l, _ = unit
    return (kind, w, l, (rail, rail, rail))


def unit_cell(kind, w, l):
    return pcell("nmosHV" if kind == "nmos" else "pmosHV", w=um(w), l=um(l), ng=1)


def row_width(units):
    return sum(unit_cell(kind, w, l).dbbox().width() + GAP for kind, w, l, _ in units) - GAP


def shielded(nets, outward):
    """Track order from the row outwards; the shielded net goes outermost, between two vss tracks."""
    if SHIELDED not in nets:
        return nets
    rest = [net for net in nets if net not in (SHIELDED, "vss")]
    return rest + ["vss", SHIELDED, "vss"] if outward else ["vss", SHIELDED, "vss"] + rest


def mos_row(x0, y0, units):
    """One row of units: source and drain tracks below, gate tracks above. Returns the row's top and right edge."""
    sd_nets = shielded(sorted({net for *_, (d, g, s) in units for net in (d, s)}), False)
    gate_nets = shielded(sorted({g for *_, (d, g, s) in units}), True)
    if SHIELDED in sd_nets:
        track("vss", y0, x0 - 0.3)
    if SHIELDED in gate_nets:
        height = max(w for _, w, _, _ in units)
        track("vss", y0 + len(sd_nets) * PITCH + 0.8 + height + 0.8 + (len(gate_nets) - 1) * PITCH, x0 - 0.3)
    active = y0 + len(sd_nets) * PITCH + 0.8
    height = max(w for _, w, _, _ in units)
    x, spans = x0, {}
    for kind, w, l, (d, g, s) in units:
        cell = unit_cell(kind, w, l)
        place(cell, x, active)
        strips = boxes(cell, (8, 2))
        poly = boxes(cell, (5, 0))[0]
        for strip, net in ((strips[0], s), (strips[-1], d)):
            ty = y0 + (len(sd_nets) - 1 - sd_nets[::-1].index(net)) * PITCH
            cx = x + strip.center().x
            shape("m1", cx - 0.08, ty, cx + 0.08, active + strip.bottom + 0.1)
            via("Metal1", "Metal2", cx, ty)
            spans.setdefault((net, ty), cx)
            spans[net, ty] = min(spans[net, ty], cx)
        gy = active + height + 0.8 + gate_nets.index(g) * PITCH
        gx = x + poly.center().x
        shape("poly", gx - 0.15, active + poly.top - 0.1, gx + 0.15, gy)
        via("GatPoly", "Metal2", gx, gy)
        shape("m1", gx - 0.18, gy - 0.15, gx + 0.18, gy + 0.15)
        spans.setdefault((g, gy), gx)
        spans[g, gy] = min(spans[g, gy], gx)
        x += cell.dbbox().width() + GAP
    for (net, ty), left in spans.items():
        track(net, ty, left - 0.3)
    return active + height + 0.8 + (len(gate_nets) - 1) * PITCH + 0.5, x - GAP



def tie(x1, y1, x2, y2, well):
    """One contacted bar of a substrate or well tie, with contacts along its length."""
    shape("activ", x1, y1, x2, y2)
    shape("m1", x1, y1, x2, y2)
    if not well:
        shape("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    step = 0.5
    along = x2 - x1 > y2 - y1
    length = (x2 - x1 if along else y2 - y1) - 2 * RING
    for n in range(int(length / step)):
        offset = RING + step / 2 + n * step
        cx, cy = (x1 + offset, (y1 + y2) / 2) if along else ((x1 + x2) / 2, y1 + offset)
        shape("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def ring(x1, y1, x2, y2, net, well, bars=()):
    """A substrate or well tie round a group, with bars across it between rows, tied to its net at the lower right corner."""
    tie(x1, y1, x2, y1 + RING, well)
    tie(x1, y2 - RING, x2, y2, well)
    tie(x1, y1, x1 + RING, y2, well)
    tie(x2 - RING, y1, x2, y2, well)
    for bar in bars:
        tie(x1, bar, x2, bar + RING, well)
    if well:
        shape("nwell", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
    half = RING / 2
    via("Metal1", "Metal2", x2 - half, y1 + half)
    track(net, y1 + half, x2 - half - 0.3)


def group(x0, y0, kind, rail, rows):
    """Rows of units, centred, in one tie ring; a p-type group sits in its own n-well. Returns its top and right edge."""
    inner = x0 + RING + MARGIN
    widest = max(row_width(units) for units in rows)
    y, right, bars = y0 + RING + MARGIN, inner, []
    for n, units in enumerate(rows):
        y, edge = mos_row(inner + (widest - row_width(units)) / 2, y, units)
        right = max(right, edge)
        if n < len(rows) - 1:
            bars.append(y + 0.2)
            y += 1.6
    y += MARGIN
    x2, y2 = right + MARGIN + RING, y + RING
    ring(x0, y0, x2, y2, rail, kind == "pmos", bars)
    if kind == "pmos":
        shape("nwell", x0, y0, x2, y2)
    return y2, x2


def row_of(names, rail):
    """Units in the order named; a dummy copies the size of its nearest neighbour and sits on the rail."""
    units = [None if name == "dummy" else take(name) for name in names]
    for n, unit in enumerate(units):
        if unit is None:
            nearest = min((abs(k - n), other) for k, other in enumerate(units) if other)[1]
            units[n] = dummy(nearest, rail)
    return units


def symmetric(first, second, centre=()):
    """first and second units spread evenly and mirrored about the row's centre."""
    (a, count_a), (b, count_b) = first, second
    middle = list(centre) + [a] * (count_a % 2) + [b] * (count_b % 2)
    if len(middle) > 1:
        raise RuntimeError(f"row of {count_a} {a} and {count_b} {b} has no single centre")
    half_a, half_b, half = count_a // 2, count_b // 2, []
    for _ in range(half_a + half_b):
        done_a, done_b = half.count(a), half.count(b)
        pick_a = done_b >= half_b or done_a < half_a and (done_a + 0.5) * half_b <= (done_b + 0.5) * half_a
        half.append(a if pick_a else b)
    return half + middle + half[::-1]


def matched_rows():
    """The diode and second device interleaved, each row ending in dummies and padded to the widest."""
    rows = []
    for n, (diode, second) in enumerate(ARRAY):
        centre = ["read"] if n == len(ARRAY) // 2 else []
        rows.append(row_of(["dummy"] + symmetric(("m1", diode), ("m2", second), centre) + ["dummy"], "vss"))
    widest = max(row_width(units) for units in rows)
    for units in rows:
        while row_width(units) + 2 * (row_width([units[0]]) + GAP) <= widest:
            units.insert(0, units[0])
            units.append(units[-1])
    return rows


# resistor array: segments side by side, joined in series by metal1 at alternate ends
def resistors(x0, y0):
    segments = []
    for kind, w, l, count, (first, last) in RESISTORS:
        segments += [(kind, w, l)] * count
    head = 0.28
    x = x0
    sd = ["vss"] + [end for *_, (first, last) in RESISTORS for end in (first, last) if end not in ("tap",)]
    sd = sorted(set(sd))
    base = y0 + len(sd) * PITCH + 1.0
    places = []
    kinds = [segments[0]] + segments + [segments[-1]]
    for n, (kind, w, l) in enumerate(kinds):
        cell = pcell(kind, w=um(w), l=um(l), b=0)
        place(cell, x, base)
        places.append((x + w / 2, base - head, base + l + head))
        x += RES_PITCH
    chain = places[1:-1]
    for n in range(len(chain) - 1):
        (xa, ba, ta), (xb, bb, tb) = chain[n], chain[n + 1]
        end = "top" if n % 2 == 0 else "bottom"
        ya, yb = (ta, tb) if end == "top" else (ba, bb)
        if abs(ya - yb) < 0.01:
            shape("m1", xa - 0.23, ya - 0.15, xb + 0.23, ya + 0.15)
        else:
            via("Metal1", "Metal2", xa, ya)
            via("Metal1", "Metal2", xb, yb)
            shape("m2", xa - 0.15, min(ya, yb) - 0.1, xa + 0.15, max(ya, yb) + 0.1)
            shape("m2", xa - 0.15, yb - 0.15, xb + 0.15, yb + 0.15)
    # the chain's ends and the dummies reach the tracks below
    first_net, last_net = RESISTORS[0][4][0], RESISTORS[-1][4][1]
    for (xc, bottom, top_y), net in ((chain[0], first_net), (chain[-1], last_net)):
        ty = y0 + sd.index(net) * PITCH
        shape("m1", xc - 0.08, ty, xc + 0.08, bottom)
        via("Metal1", "Metal2", xc, ty)
        track(net, ty, xc - 0.3)
    for xc, bottom, top_y in (places[0], places[-1]):
        via("Metal1", "Metal2", xc, bottom)
        via("Metal1", "Metal2", xc, top_y)
        shape("m2", xc - 0.15, bottom - 0.1, xc + 0.15, top_y + 0.1)
        ty = y0 + sd.index("vss") * PITCH
        shape("m1", xc - 0.08, ty, xc + 0.08, bottom)
        via("Metal1", "Metal2", xc, ty)
        track("vss", ty, xc - 0.3)
    return base + max(l for _, _, l in segments) + 1.0, x


# capacitors over the resistor array; top plates reach metal2 landings above them, the held
# plates' landings lowest, between the shield and the bottom plates' own landing
def capacitors(x0, top_edge, y_landing):
    x, places = x0, []
    for name, side, copies, net in CAPACITORS:
        # top plates of different nets are kept apart, since the edges of TopMetal1 couple
        if places and places[-1][1] != net:
            x += PLATE_GAP - 3.0
        for copy in range(copies):
            place(pcell("cmim", w=um(side), l=um(side)), x, top_edge - side)
            places.append((x + side / 2, net))
            x += side + 3.0
    left, right = x0 - 0.6, x - 3.0 + 0.6
    order = [cx for cx, net in places if net == SHIELDED]
    order += ["plane"] + [cx for cx, net in places if net != SHIELDED]
    track("vss", y_landing, left + 0.2)
    nets = dict(places)
    for slot, cx in enumerate(order, start=1):
        ly = y_landing + slot * PITCH
        shape("m3", (left + 0.5 if cx == "plane" else cx) - 0.25, ly - 0.25, (left + 0.5 if cx == "plane" else cx) + 0.25, ly + 0.25)
        shape("m4", (left + 0.5 if cx == "plane" else cx) - 0.25, ly - 0.25, (left + 0.5 if cx == "plane" else cx) + 0.25, ly + 0.25)
        if cx == "plane":
            # bottom plates joined by a strap along their top edges; a wider plane would need slits
            shape("m5", left, top_edge - 1.4, right, top_edge + 0.6)
            shape("m5", left + 0.2, top_edge, left + 0.8, ly + 0.3)
            via("Metal2", "Metal5", left + 0.5, ly)
            track("vss", ly, left + 0.2)
        else:
            shape("tm1", cx - 1.0, top_edge - 2.0, cx + 1.0, ly)
            via("Metal2", "TopMetal1", cx, ly)
            track(nets[cx], ly, cx - 0.3)
    return y_landing + len(order) * PITCH


# floorplan: the resistor array with the capacitors over it, the small devices beside it, the
# capacitor landings, and the matched array on top
res_top, res_right = resistors(0, 0)
y, right = 4.0, res_right
for kind, rail, names in GROUPS:
    y, edge = group(res_right + 3.0, y, kind, rail, [row_of(names, rail)])
    y += 3.0
    right = max(right, edge)
cap_top = capacitors(1.0, res_top, max(res_top, y) + 2.0)
y, edge = group(0, cap_top + 2.5, "nmos", "vss", matched_rows())
right = max(right, edge)
if left_over := [name for name, units in pools.items() if units]:
    raise RuntimeError(f"units not placed: {', '.join(left_over)}")

# columns, the held node's last, between the vss column and a vss shield
nets = [net for net in COLUMNS if net in {net for net, _, _ in tracks}]
if missing := {net for net, _, _ in tracks} - set(nets):
    raise RuntimeError(f"no column for {', '.join(sorted(missing))}")
columns = {net: right + 3.0 + n * COLUMN_PITCH for n, net in enumerate(nets)}
shield = columns[SHIELDED] + COLUMN_PITCH
lowest = min(ty for net, ty, _ in tracks if net == "vss")
extent = {}
for net, ty, left in tracks:
    cx = shield if (net, ty) == ("vss", lowest) else columns[net]
    shape("m2", left, ty - TRACK / 2, cx + 0.2, ty + TRACK / 2)
    via("Metal2", "Metal3", columns[net], ty)
    if cx == shield:
        via("Metal2", "Metal3", shield, ty)
    low, high = extent.get(net, (ty, ty))
    extent[net] = (min(low, ty), max(high, ty))
for net, (low, high) in extent.items():
    cx = columns[net]
    shape("m3", cx - COLUMN / 2, low - 0.3, cx + COLUMN / 2, (y if net in PORTS else high) + 0.3)
    if net in PORTS:
        top.shapes(layout.layer(*LAYERS["m3_label"])).insert(pya.DText(net, pya.DTrans(cx, y)))
shape("m3", shield - COLUMN / 2, lowest - 0.3, shield + COLUMN / 2, extent[SHIELDED][1] + 2.0)

layout.write(out)
