# Drawn core gruref_core, run with `klayout -zz -r layout/gruref_core.py` (see make layout).
import os
import re
import sys
from pathlib import Path

import pya

ROOT = Path(os.environ.get("GRUREF_ROOT", os.getcwd())).resolve()
sys.path.insert(0, str(ROOT / "ip"))
import make_core  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
TARGET = ROOT / "build/gds/gruref_core.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2),
    "m1text": (8, 25), "m2": (10, 0), "m2pin": (10, 2), "m2text": (10, 25), "psd": (14, 0),
    "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
    "tgo": (44, 0), "via3": (49, 0), "m4": (50, 0),
}
METAL = ["m1", "m2", "m3", "m4"]
CUT = ["via1", "via2", "via3"]

# pitches and widths, um
NPN_PITCH_X = 6.7
NPN_PITCH_Y = 7.11
UNIT_PITCH = 1.36
TRACK = 0.24
TRACK_PITCH = 0.6
PAD = 0.38
CUT_SIZE = 0.19
HEAD_GAP = 0.45
ROWS = 13

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("gruref_core")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def fail(message):
    # klayout -zz exits with 0 on SystemExit, so leave through os._exit
    print(f"gruref_core: {message}", file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hbar(layer, x1, x2, y, width=TRACK):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vbar(layer, x, y1, y2, width=TRACK):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def via(x, y, lower, upper):
    """Stacked cuts from metal lower to metal upper (0 = Metal1) with square pads."""
    for level in range(lower, upper + 1):
        rect(METAL[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for level in range(lower, upper):
        rect(CUT[level], x - CUT_SIZE / 2, y - CUT_SIZE / 2, x + CUT_SIZE / 2, y + CUT_SIZE / 2)


def label(metal, text, x, y, w=0.4, h=0.4):
    rect(metal + "pin", x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for layer in (metal + "pin", metal + "text"):
        top.shapes(index[layer]).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def shapes_of(cell, layer):
    return [shape.box for shape in cell.shapes(index[layer]).each() if shape.is_box()]


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))


# netlist from the generator
units = make_core.read_units(ROOT / "ip/units.txt")
chains = [
    ("r1a", "na", "vss", units["n1"]),
    ("r1b", "nb", "vss", units["n1"]),
    ("rup", "top", "t050", units["n_out"] - units["n_t050"]),
    ("rlo", "t050", "sbot", units["n_t050"] - make_core.MIDDLE_UNITS),
    ("r0", "nb", "nq2", units["n0"]),
]
trim_chains = []
trim_nodes = ["sbot"]
for position, (name, series, parallel) in enumerate(make_core.TRIM):
    following = "vss" if position == len(make_core.TRIM) - 1 else f"t{make_core.TRIM[position + 1][0]}"
    for string in range(parallel):
        trim_chains.append((name if parallel == 1 else f"{name}_{string + 1}", trim_nodes[-1], following, series))
    trim_nodes.append(following)
switches = []
for position, (name, _, _) in enumerate(make_core.TRIM):
    sizes = dict(re.findall(r"(\w+)=(\S+)", make_core.SWITCH[name]))
    switches.append((f"sw{name[1:]}", trim_nodes[position], trim_nodes[position + 1], sizes))

# rows: the trim sections take the centre row and its two neighbours, the other resistors the rest
centre = ROWS // 2
all_rows = list(range(ROWS))
trim_rows = [centre - 1, centre, centre + 1]
main_rows = [row for row in all_rows if row not in trim_rows]
r0_rows = [centre - 2, centre + 2]


def spread(count, rows):
    """Counts per row for rows symmetric about the centre; the odd unit goes to the centre row or next to it."""
    rows = sorted(rows)
    result = {row: count // len(rows) for row in rows}
    rest = count % len(rows)
    if rest % 2 and centre in result:
        result[centre] += 1
        rest -= 1
    pairs = [(rows[k], rows[-1 - k]) for k in range(len(rows) // 2)]
    for low, high in pairs:
        if rest >= 2:
            result[low] += 1
            result[high] += 1
            rest -= 2
    if rest:
        result[min(rows, key=lambda row: (abs(row - centre), row))] += rest
    return result


share = {
    "rup": spread(units["n_out"] - units["n_t050"], main_rows),
    "rlo": spread(units["n_t050"] - make_core.MIDDLE_UNITS, main_rows),
    "r0": spread(units["n0"], r0_rows),
}

# R1a and R1b fill the main rows in mirrored pairs, shortest pair first, to even out the row lengths
length = {row: sum(counts.get(row, 0) for counts in share.values()) for row in main_rows}
r1 = {row: 0 for row in main_rows}
left_over = units["n1"]
while left_over:
    if left_over >= 2:
        low = min((row for row in main_rows if row < centre), key=lambda row: (length[row], -row))
        rows = (low, ROWS - 1 - low)
    else:
        rows = (min(main_rows, key=lambda row: (length[row], abs(row - centre), row)),)
    for row in rows:
        r1[row] += 1
        length[row] += 2
    left_over -= len(rows)
share["r1a"] = dict(r1)
share["r1b"] = dict(r1)


def section(name):
    return name.split("_")[0]


# slots per main row: each resistor's units at evenly spaced targets, so every centroid sits on the
# row centre; ties break in mirrored order on the two halves to keep pairs such as R1a and R1b symmetric
names = [name for name, *_ in chains]
row_slots = {}
for row in main_rows:
    counts = {name: share[name].get(row, 0) for name in names}
    length = sum(counts.values())
    targets = []
    for order, name in enumerate(names):
        for k in range(counts[name]):
            target = (k + 0.5) * length / counts[name]
            targets.append((target, order if target < length / 2 else -order, name))
    row_slots[row] = ["dummy"] + [name for *_, name in sorted(targets)] + ["dummy"]

# Trim strings per row, as (strings in each neighbour row, strings in each half of the centre row). The
# two long strings of b5 and b6 face each other across the centre, those of b3 and b4 take the two
# halves of the centre row, and the many short strings of b0 to b2 are dealt evenly to all four places.
TRIM_PLAN = {"b0": (4, 4), "b1": (2, 2), "b2": (1, 1), "b3": (0, 1), "b4": (0, 1), "b5": (1, 0), "b6": (1, 0)}
series_of = {name: series for name, series, _ in make_core.TRIM}
lower_side, upper_side, lower_half, upper_half = [], [], [], []
for name, series, parallel in make_core.TRIM:
    side, half = TRIM_PLAN[name]
    strings = [chain for chain, *_ in trim_chains if section(chain) == name]
    if 2 * side + 2 * half != parallel or series % 2:
        fail(f"the trim plan does not hold the {parallel} strings of {series} units of {name}")
    lower_side += strings[:side]
    upper_side += strings[side:2 * side]
    lower_half += strings[2 * side:2 * side + half]
    upper_half += strings[2 * side + half:]
partner = dict(zip(lower_side + lower_half, upper_side + upper_half))


def interleave(strings):
    """Slots of two-unit blocks, each section's blocks at evenly spaced targets along the row."""
    blocks = {}
    for name in strings:
        blocks.setdefault(section(name), []).extend([name] * (series_of[section(name)] // 2))
    total = sum(len(owners) for owners in blocks.values())
    targets = []
    for order, owners in enumerate(blocks.values()):
        for k, owner in enumerate(owners):
            targets.append(((k + 0.5) * total / len(owners), order, owner))
    return [owner for *_, owner in sorted(targets) for _ in range(2)]


def image(slots):
    """The point image of a run of slots through the array centre."""
    return [partner.get(owner, owner) for owner in reversed(slots)]


lower = ["dummy"] + interleave(lower_side) + ["dummy"]
row_slots[centre - 1] = lower
row_slots[centre + 1] = image(lower)
half = interleave(lower_half)
row_slots[centre] = ["dummy"] + half + image(half) + ["dummy"]
row_slots = [row_slots[row] for row in all_rows]
for name, *_ in trim_chains:
    share[name] = {row: row_slots[row].count(name) for row in trim_rows if name in row_slots[row]}
names += [name for name, *_ in trim_chains]
sections = list(dict.fromkeys(section(name) for name in names))

# shorter rows get more dummies at both ends, so every row spans the same width; an odd one goes left
# below the centre row and right above it, which cancels in the centroids of mirrored rows
width = max(len(slots) for slots in row_slots)
width += (width - len(row_slots[centre])) % 2
for row, slots in enumerate(row_slots):
    missing = width - len(slots)
    left_pad = (missing + 1) // 2 if row < centre else missing // 2
    row_slots[row] = ["dummy"] * left_pad + slots + ["dummy"] * (missing - left_pad)

# chain walk: rows upward, alternating direction; heads as (row, side, slot)
connections = []   # (net, key, [(row, side, slot), ...])
for name, start, end, _ in chains + trim_chains:
    visits = [row for row in all_rows if share[name].get(row, 0)]
    previous = None
    for number, row in enumerate(visits):
        slots = [slot for slot, owner in enumerate(row_slots[row]) if owner == name]
        if number % 2:
            slots.reverse()
        side = "bottom"
        for k, slot in enumerate(slots):
            entry = (row, side, slot)
            if previous is None:
                connections.append((start, start, [entry]))
            elif k == 0:
                connections.append((f"{name}_link{number}", (name, "left" if number % 2 == 0 else "right"),
                                    [previous, entry]))
            else:
                connections.append((f"{name}_{row}_{k}", section(name), [previous, entry]))
            side = "top" if side == "bottom" else "bottom"
            previous = (row, side, slot)
    connections.append((end, end, [previous]))
for row in all_rows:
    for slot in [slot for slot, owner in enumerate(row_slots[row]) if owner == "dummy"]:
        connections.append(("vss", "vss", [(row, "top", slot), (row, "bottom", slot)]))

# centroids in slot pitches and rows, relative to the array centre
centroids = {}
for key in sections:
    points = [(slot - (len(row_slots[row]) - 1) / 2, row - centre)
              for row in all_rows for slot, owner in enumerate(row_slots[row]) if section(owner) == key]
    centroids[key] = (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))

# tracks: one per (row, side, key), nearest the row first
jumpers = []
tracks = {}
for net, key, heads in connections:
    if len(heads) == 2 and heads[0][:2] == heads[1][:2] and abs(heads[0][2] - heads[1][2]) == 1:
        jumpers.append(heads)
        continue
    for row, side, _ in heads:
        tracks.setdefault((row, side), [])
        track_key = key if isinstance(key, str) else key[0]
        if track_key not in tracks[(row, side)]:
            tracks[(row, side)].append(track_key)

# resistor rows, bottom up
x_array = 0.0
riser_left = ["vss", "na", "nb", "nq2", "top", "t050"] + trim_nodes[:-1]
# a chain links rows on the right after its first row and on the left after its second
riser_left += [key for _, key, _ in connections if isinstance(key, tuple) and key[1] == "left"]
riser_right = [key for _, key, _ in connections if isinstance(key, tuple) and key[1] == "right"]
riser_left, riser_right = list(dict.fromkeys(riser_left)), list(dict.fromkeys(riser_right))
riser_x = {}
for k, key in enumerate(riser_left):
    riser_x[key] = x_array + k * TRACK_PITCH
rows_left = x_array + len(riser_left) * TRACK_PITCH + 1.0
row_centre = rows_left + width * UNIT_PITCH / 2
rows_right = rows_left + width * UNIT_PITCH
for k, key in enumerate(riser_right):
    riser_x[key] = rows_right + 1.0 + k * TRACK_PITCH

# unit from the generator; heads from the PCell's Metal1, at the foot and the top of the body
unit_size = dict(re.findall(r"(\w+)=(\S+)", make_core.UNIT))
unit_cell = layout.create_cell("rhigh", "SG13_dev", {"w": unit_size["w"], "l": unit_size["l"]})
heads = sorted(shapes_of(unit_cell, "m1"), key=lambda box: box.bottom)
if len(heads) != 2 or unit_cell.bbox().width() > um(UNIT_PITCH) + 40:
    fail(f"the rhigh PCell for {make_core.UNIT} does not fit the {UNIT_PITCH} um pitch")
HEAD_BOTTOM = (heads[0].bottom * layout.dbu, heads[0].top * layout.dbu)
HEAD_TOP = (heads[1].bottom * layout.dbu, heads[1].top * layout.dbu)
HEAD_X = (heads[0].left * layout.dbu, heads[0].right * layout.dbu)
HEAD_CENTRE = sum(HEAD_X) / 2

cursor = 2.0
row_y = []
track_y = {}
for row in all_rows:
    below = tracks.get((row, "bottom"), [])
    for k, key in enumerate(below):
        track_y[(row, "bottom", key)] = cursor + TRACK_PITCH / 2 + (len(below) - 1 - k) * TRACK_PITCH
    cursor += max(len(below), 1) * TRACK_PITCH + HEAD_GAP - TRACK_PITCH / 2
    base = cursor - HEAD_BOTTOM[0]
    row_y.append(base)
    above = tracks.get((row, "top"), [])
    for k, key in enumerate(above):
        track_y[(row, "top", key)] = base + HEAD_TOP[1] + HEAD_GAP + k * TRACK_PITCH
    cursor = base + HEAD_TOP[1] + HEAD_GAP + (max(len(above), 1) - 1) * TRACK_PITCH + TRACK_PITCH


def slot_x(row, slot):
    return row_centre + (slot - (len(row_slots[row]) - 1) / 2) * UNIT_PITCH - HEAD_CENTRE


def head(row, side, slot):
    x = slot_x(row, slot) + HEAD_CENTRE
    y = row_y[row] + (HEAD_TOP[0] if side == "top" else HEAD_BOTTOM[1])
    return x, y


for row in all_rows:
    for slot in range(len(row_slots[row])):
        place(unit_cell, slot_x(row, slot), row_y[row])

for (row, side, slot), (row2, side2, slot2) in jumpers:
    low, high = sorted((slot, slot2))
    y1, y2 = (HEAD_TOP if side == "top" else HEAD_BOTTOM)
    rect("m1", slot_x(row, low) + HEAD_X[0], row_y[row] + y1, slot_x(row, high) + HEAD_X[1], row_y[row] + y2)

riser_span = {}
used = {}
for net, key, heads in connections:
    if heads in jumpers:
        continue
    track_key = key if isinstance(key, str) else key[0]
    riser = key if isinstance(key, tuple) else (net if net in riser_x else None)
    by_track = {}
    for row, side, slot in heads:
        by_track.setdefault((row, side, track_key), []).append(slot)
    for (row, side, _), slots in by_track.items():
        y = track_y[(row, side, track_key)]
        xs = []
        for slot in slots:
            x, y_head = head(row, side, slot)
            vbar("m1", x, y_head, y, 0.3)
            via(x, y, 0, 1)
            xs.append(x)
        if riser is not None:
            xs.append(riser_x[riser])
            via(riser_x[riser], y, 1, 2)
            riser_span.setdefault((net, riser), []).append(y)
        x1, x2 = min(xs), max(xs)
        for other in used.setdefault((row, side, track_key), []):
            if other[2] != net and not (x2 + 0.5 < other[0] or x1 - 0.5 > other[1]):
                fail(f"track clash on {(row, side, track_key)} for {net}")
        used[(row, side, track_key)].append((x1, x2, net))
        hbar("m2", x1, x2, y)

array_top = cursor + 1.0

COLUMNS, NPN_ROWS = 9, 8
if COLUMNS * NPN_ROWS != make_core.Q1_COUNT + make_core.Q2_COUNT:
    fail(f"the {COLUMNS} x {NPN_ROWS} NPN array does not hold Q1 and Q2")
npn_right = x_array - 6.0
npn_left = npn_right - (COLUMNS + 2) * NPN_PITCH_X
npn_bottom = array_top - (NPN_ROWS + 2) * NPN_PITCH_Y - 2.0

# Switches in two columns, one below the NPN array and one below the resistor rows, with a bulk tie
# below each switch. Each switch goes to the column whose foot is higher, so the two end level. The
# right column also gets a tie on top, since no switch lies above its first.
column_x = {"left": npn_left + 1.0, "right": rows_left + 1.0}
column_y = {"left": npn_bottom - 1.0, "right": 0.4}
column_end = {}
ties = [("right", 1.0)]
bars = {}
for name, drain, source, sizes in reversed(switches):
    column = max(column_y, key=lambda side: (column_y[side], side == "left"))
    switch_x, y_cursor = column_x[column], column_y[column]
    fingers = int(sizes["ng"])
    cell = layout.create_cell("nmosHV", "SG13_dev", {"w": sizes["w"], "l": sizes["l"], "ng": str(fingers)})
    finger_w = float(sizes["w"].rstrip("u")) / fingers
    y0 = y_cursor - finger_w - 1.2
    place(cell, switch_x, y0)
    strips = sorted(switch_x + box.center().x * layout.dbu for box in shapes_of(cell, "m1"))
    gates = sorted(switch_x + box.center().x * layout.dbu for box in shapes_of(cell, "poly"))
    if len(strips) != fingers + 1 or len(gates) != fingers:
        fail(f"{name}: the PCell drew {len(strips)} source/drain strips and {len(gates)} gates for ng={fingers}")
    drain_y = y0 + finger_w * 0.75
    source_y = y0 + finger_w * 0.25
    for k, x in enumerate(strips):
        via(x, source_y if k % 2 == 0 else drain_y, 0, 1)
    switch_end = strips[-1] + 0.2
    column_end[column] = max(column_end.get(column, switch_end), switch_end)
    bars[(name, "drain")] = (drain, drain_y, column, strips[0] - 0.2, switch_end)
    bars[(name, "source")] = (source, source_y, column, strips[0] - 0.2, switch_end)
    # gate bar across the finger ends
    rect("poly", gates[0] - 0.225, y0 + finger_w + 0.18, gates[-1] + 0.225, y0 + finger_w + 0.5)
    rect("m1", gates[0] - 0.2, y0 + finger_w + 0.2, gates[-1] + 0.2, y0 + finger_w + 0.48)
    for x in gates:
        rect("cont", x - 0.08, y0 + finger_w + 0.26, x + 0.08, y0 + finger_w + 0.42)
    rect("tgo", switch_x - 0.27, y0 - 0.52, switch_end + 0.27, y0 + finger_w + 0.9)
    label("m1", name, gates[len(gates) // 2], y0 + finger_w + 0.34, 0.3, 0.2)
    # bulk tie strip below the switch
    tie_y = y0 - 1.6
    ties.append((column, tie_y))
    column_y[column] = tie_y - 0.6

# The bars climb to Metal4 on the risers' side of their column, because the rows' Metal2 tracks reach
# the risers at the heights of the left column.
for (name, role), (net, y, column, start, end) in bars.items():
    if column == "left":
        turn = column_end["left"] + 1.0
        hbar("m2", start, turn, y, 0.38)
    else:
        turn = column_x["right"] - 1.0
        hbar("m2", turn, end, y, 0.38)
    via(turn, y, 1, 3)
    hbar("m4", turn, riser_x[net], y, 0.38)
    via(riser_x[net], y, 2, 3)
    riser_span.setdefault((net, net), []).append(y)

# NPN array left of the risers: 9 x 8 devices, dummies all round
kit = pya.Layout()
kit.read(str(KIT_CELLS))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

# Q1 on a cross about the array centre, point and mirror symmetric
q1_sites = {(4, 3), (4, 4), (2, 2), (6, 5), (6, 2), (2, 5), (4, 1), (4, 6)}
if len(q1_sites) != make_core.Q1_COUNT:
    fail("the Q1 sites do not match the Q1 count")
npn_map = []
vss_x = (npn_left - 3.0, npn_right + 3.2)
na_spine = npn_left - 1.2
nq2_spine = npn_right + 1.2
for r in range(NPN_ROWS + 2):
    y = npn_bottom + 3.33 + r * NPN_PITCH_Y
    line = ""
    for c in range(COLUMNS + 2):
        x = npn_left + 3.35 + c * NPN_PITCH_X
        place(npn, x, y)
        inner = 1 <= c <= COLUMNS and 1 <= r <= NPN_ROWS
        if not inner:
            rect("m1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)
            line += "d "
            continue
        rect("m1", x - 0.925, y - 1.26, x - 0.6, y + 1.25)
        if (c - 1, r - 1) in q1_sites:
            rect("m2", x + 0.1, y + 1.01, x + 0.7, y + 1.25)
            rect("via1", x + 0.305, y + 1.035, x + 0.495, y + 1.225)
            rect("via2", x + 0.305, y + 1.035, x + 0.495, y + 1.225)
            line += "A "
        else:
            rect("m2", x + 0.1, y - 1.26, x + 0.7, y - 1.02)
            rect("via1", x + 0.305, y - 1.235, x + 0.495, y - 1.045)
            rect("via2", x + 0.305, y - 1.235, x + 0.495, y - 1.045)
            line += "B "
    npn_map.append(line.strip())
    hbar("m2", vss_x[0], vss_x[1], y, 1.2)
    if 1 <= r <= NPN_ROWS:
        hbar("m3", na_spine, npn_right - NPN_PITCH_X, y + 1.13)
        hbar("m3", npn_left + NPN_PITCH_X, nq2_spine, y - 1.14)
npn_top = npn_bottom + (NPN_ROWS + 2) * NPN_PITCH_Y
first_row = npn_bottom + 3.33 + NPN_PITCH_Y
last_row = npn_bottom + 3.33 + NPN_ROWS * NPN_PITCH_Y
vbar("m3", na_spine, first_row + 1.0, last_row + 1.3)
vbar("m3", nq2_spine, first_row - 1.3, last_row - 1.0)

# straps to the resistor risers, over the array on Metal4
strap_na = npn_top + 1.0
strap_nq2 = npn_bottom + 3.33 + NPN_PITCH_Y * 4.5
via(na_spine, strap_na, 2, 3)
vbar("m3", na_spine, last_row + 1.0, strap_na)
hbar("m4", na_spine, riser_x["na"], strap_na, 0.38)
via(riser_x["na"], strap_na, 2, 3)
riser_span.setdefault(("na", "na"), []).append(strap_na)
via(nq2_spine, strap_nq2, 2, 3)
hbar("m4", nq2_spine, riser_x["nq2"], strap_nq2, 0.38)
via(riser_x["nq2"], strap_nq2, 2, 3)
riser_span.setdefault(("nq2", "nq2"), []).append(strap_nq2)

# substrate ring and the vss spines of the NPN array
left = min(vss_x[0] - 1.5, npn_left - 3.0)
right = max(max(riser_x[key] for key in riser_right) + 2.0, column_end.get("right", 0.0) + 3.0)
bottom = min(tie_y for _, tie_y in ties) - 2.0
top_edge = max(array_top, npn_top) + 2.5


def tie(x1, y1, x2, y2):
    rect("activ", x1, y1, x2, y2)
    rect("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    rect("m1", x1, y1, x2, y2)
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - 0.3) / 0.4)
    for k in range(count):
        if horizontal:
            cx, cy = x1 + 0.35 + k * 0.4, (y1 + y2) / 2
        else:
            cx, cy = (x1 + x2) / 2, y1 + 0.35 + k * 0.4
        rect("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


RING = 1.0
tie(left, bottom, right, bottom + RING)
tie(left, top_edge - RING, right, top_edge)
tie(left, bottom + RING + 0.5, left + RING, top_edge - RING - 0.5)
tie(right - RING, bottom + RING + 0.5, right, top_edge - RING - 0.5)
for x1, x2 in ((left, left + RING), (right - RING, right)):
    rect("activ", x1, bottom, x2, top_edge)
    rect("psd", x1 - 0.1, bottom - 0.1, x2 + 0.1, top_edge + 0.1)
    rect("m1", x1, bottom, x2, top_edge)
for column, tie_y in ties:
    if column == "left":
        x1, x2, inner = left, column_end["left"] + 1.0, (left + RING + 0.5, column_end["left"] + 1.0)
    else:
        x1, x2, inner = column_x["right"] - 1.0, right, (column_x["right"] - 1.0, right - RING - 0.5)
    tie(inner[0], tie_y - 0.3, inner[1], tie_y + 0.3)
    rect("activ", x1, tie_y - 0.3, x2, tie_y + 0.3)
    rect("psd", x1 - 0.1, tie_y - 0.4, x2 + 0.1, tie_y + 0.4)
    rect("m1", x1, tie_y - 0.3, x2, tie_y + 0.3)

for x in vss_x:
    rect("m1", x - 0.5, npn_bottom, x + 0.5, npn_top)
    rect("m2", x - 0.5, npn_bottom, x + 0.5, npn_top)
    for k in range(int((npn_top - npn_bottom - 0.6) / 0.5)):
        y = npn_bottom + 0.4 + k * 0.5
        rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("m1", x - 0.5, npn_top, x + 0.5, top_edge)
via(riser_x["vss"], bottom + RING / 2, 0, 2)
riser_span.setdefault(("vss", "vss"), []).append(bottom + RING / 2)

for (net, key), ys in riser_span.items():
    vbar("m3", riser_x[key], min(ys) - 0.19, max(ys) + 0.19)

    # pads closer than the Metal3 space would leave notches in the riser's edge
    ys = sorted(ys)
    for lower, upper in zip(ys, ys[1:]):
        if upper - lower < PAD + 0.21:
            rect("m3", riser_x[key] - PAD / 2, lower, riser_x[key] + PAD / 2, upper)

# port labels
for net in ("na", "nb", "top", "t050"):
    label("m3", net, riser_x[net], max(riser_span[(net, net)]), TRACK, 0.38)
label("m1", "vss", left + RING / 2, (bottom + top_edge) / 2, 0.6, 0.6)

TARGET.parent.mkdir(parents=True, exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.gds2_write_timestamps = False
layout.write(str(TARGET), options)

width, height = right - left, top_edge - bottom
print(f"gruref_core: {width:.1f} x {height:.1f} um = {width * height:.0f} um2")
print("NPN array, top row first (A = Q1, B = Q2, d = dummy):")
for line in reversed(npn_map):
    print("  " + line)
print("resistor rows, top row first:")
for row in reversed(all_rows):
    print(f"  {row}: " + " ".join(row_slots[row]))
print("centroids (slot pitches, rows) from the array centre:")
for name, (cx, cy) in centroids.items():
    print(f"  {name:6s} {cx:+.2f} {cy:+.2f}")
worst = max(max(abs(cx), abs(cy)) for cx, cy in centroids.values())
if worst > 1.0:
    fail(f"a centroid lies {worst:.2f} pitches from the centre")
