import os
import pya

SCHEMATIC = "build/xschem/integrator1.spice"
OUTPUT = "build/layout/integrator1.gds"

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN3, TEXT3 = (30, 2), (30, 25)

GAP = 1.2          # activ to next device's gate contact
MARGIN = 0.6       # device box to guard ring
RING = 0.5         # guard ring width
PITCH = 1.0        # channel track pitch
TRACK = 0.3        # channel track width
STRAP = 0.29       # Metal2 strap width, fits the 0.51 um strip pitch of a 0.13 um device


# schematic devices
def read_devices(path):
    devices = {}
    for line in open(path):
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0][1:]] = {"model": nodes[-1], "nets": nodes[:-1], **params}
    return devices


def microns(value):
    return float(value.rstrip("u"))


devices = read_devices(SCHEMATIC)
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("integrator1")
target = top


def box(layer, x0, y0, x1, y1, trans=pya.DTrans()):
    index = layout.layer(*layer)
    rect = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    target.shapes(index).insert(rect.transformed(trans))


def square(layer, x, y, size, trans=pya.DTrans()):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, trans)


def via(level, x, y):
    square(VIA[level], x, y, 0.19)
    square(METAL[level], x, y, 0.31 if level == 1 else 0.29)
    square(METAL[level + 1], x, y, 0.29)


def pcell(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    target.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def shapes_of(cell, layer):
    found = set()
    for shape in cell.each_shape(layout.layer(*layer)):
        if shape.is_box() or shape.is_polygon():
            found.add(shape.dbbox())
    return found


# one transistor, activ from y=0 up, gate contacts and strap feet below; the strips of
# the nets in far are joined above the activ and brought down beside it, away from the gates
def transistor(x, trans, model, width, length, fingers, strip_nets, gate_nets, far=()):
    cell = pcell("pmos" if model == "sg13_lv_pmos" else "nmos",
                 {"model": model, "w": width, "l": length, "ng": str(fingers)},
                 trans * pya.DTrans(pya.DVector(x, 0)))
    strips = sorted((b for b in shapes_of(cell, METAL[1]) if b.width() < 0.2), key=lambda b: b.left)
    strips = [b for n, b in enumerate(strips) if n == 0 or b.left != strips[n - 1].left]
    polys = sorted({b for b in shapes_of(cell, GATPOLY)}, key=lambda b: b.left)
    assert len(strips) == fingers + 1 and len(polys) == fingers, "unexpected PCell geometry"
    right = x + max(b.right for b in shapes_of(cell, ACTIV))
    height = max(b.top for b in shapes_of(cell, ACTIV))
    far_y = max(height - 0.155, 0.85)
    feet = []
    for b, net in zip(strips, strip_nets):
        cx = x + b.center().x
        if net in far:
            box(METAL[1], cx - 0.155, height - 0.31, cx + 0.155, far_y + 0.155, trans)
            square(VIA[1], cx, far_y, 0.19, trans)
        else:
            box(METAL[1], cx - 0.155, 0.0, cx + 0.155, 0.31, trans)
            feet.append((cx, 0.155, net))
    for net in far:
        xs = [x + b.center().x for b, name in zip(strips, strip_nets) if name == net]
        box(METAL[2], min(xs) - 0.145, far_y - 0.2, right + 0.895, far_y + 0.2, trans)
        feet.append((right + 0.75, far_y, net))
    if far:
        right += 1.0
    bottom = min(b.bottom for b in polys)
    for b in polys:
        box(GATPOLY, x + b.left, bottom, x + b.right, -0.32, trans)
    if isinstance(gate_nets, str):
        box(GATPOLY, x - 0.75, -0.62, x + polys[-1].right, -0.32, trans)
        contacts = [(x - 0.5, gate_nets)]
    else:
        for b in polys:
            box(GATPOLY, x + b.left, -0.62, x + b.right, -0.32, trans)
        contacts = [(x + b.center().x, net) for b, net in zip(polys, gate_nets)]
    for cx, net in contacts:
        square(CONT, cx, -0.47, 0.16, trans)
        square(METAL[1], cx, -0.47, 0.31, trans)
        feet.append((cx, -0.47, net))
    return feet, right, height


def plain(name, flip=False, far=()):
    device = devices[name]
    drain, gate, source = device["nets"][:3]
    if flip:
        drain, source = source, drain
    fingers = int(device["ng"])
    return (device["model"], device["w"], device["l"], fingers,
            [source if n % 2 == 0 else drain for n in range(fingers + 1)], gate, far)


# common-centroid array of unit fingers, paired on shared drains, dummies at both ends
def memory_array(side):
    a, b, copy = (devices[name + side] for name in ("MMA", "MMB", "MO"))
    unit = microns(a["w"]) / int(a["ng"])
    for device in (b, copy):
        assert microns(device["w"]) / int(device["ng"]) == unit and device["l"] == a["l"]
    assert all(int(device["ng"]) % 2 == 0 for device in (a, b, copy)), "fingers are paired on shared drains"
    pairs = {key: int(device["ng"]) // 2 for key, device in (("a", a), ("b", b), ("o", copy))}
    half = []
    for n in range(max(pairs["a"], pairs["b"]) // 2):
        half += [key for key in ("b", "a") if pairs[key] // 2 > n]
    middle = ["o"] * pairs["o"] + [key for key in ("a", "b") if pairs[key] % 2]
    order = half[::-1] + middle + half
    nets = {key: (device["nets"][0], device["nets"][1]) for key, device in (("a", a), ("b", b), ("o", copy))}
    strips, gates = ["vss", "vss"], ["vss"]
    for key in order:
        strips += [nets[key][0], "vss"]
        gates += [nets[key][1]] * 2
    strips.append("vss")
    gates.append("vss")
    fingers = len(gates)
    return "sg13_lv_nmos", f"{unit * fingers:.3f}u", a["l"], fingers, strips, gates, [a["nets"][0]]


# guard ring: ptap for the substrate, ntap inside its own NWell
def guard_ring(x0, y0, x1, y1, trans, well):
    outer = (x0 - MARGIN - RING, y0 - MARGIN - RING, x1 + MARGIN + RING, y1 + MARGIN + RING)
    sides = [(outer[0], outer[1], outer[2], outer[1] + RING), (outer[0], outer[3] - RING, outer[2], outer[3]),
             (outer[0], outer[1], outer[0] + RING, outer[3]), (outer[2] - RING, outer[1], outer[2], outer[3])]
    for side in sides:
        box(ACTIV, *side, trans)
        box(METAL[1], *side, trans)
        if not well:
            box(PSD, side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1, trans)
        horizontal = side[2] - side[0] > side[3] - side[1]
        start, end = (side[0], side[2]) if horizontal else (side[1] + RING, side[3] - RING)
        count = int((end - start - 0.3) / 0.5) + 1
        first = (start + end) / 2 - 0.25 * (count - 1)
        for n in range(count):
            along = first + 0.5 * n
            if horizontal:
                square(CONT, along, side[1] + RING / 2, 0.16, trans)
            else:
                square(CONT, side[0] + RING / 2, along, 0.16, trans)
    if well:
        box(NWELL, outer[0] - 0.4, outer[1] - 0.4, outer[2] + 0.4, outer[3] + 0.4, trans)
    return outer[0] + RING / 2, outer[1] + RING / 2, outer[2] + 0.4


# a row of ring groups; returns strap feet in the row's own frame
def row(groups, trans, x):
    feet = []
    tallest = 0
    for bulk, well, members in groups:
        start = x + MARGIN + RING + (0.4 if well else 0.1) + 0.8
        cursor, height, group_feet = start, 0, []
        for member in members:
            new, right, tall = transistor(cursor, trans, *member)
            group_feet += new
            cursor, height = right + GAP + 0.8, max(height, tall)
        foot_x, foot_y, x = guard_ring(start - 0.8, -0.8, cursor - GAP - 0.8 + 0.4, height + 0.4, trans, well)
        feet += group_feet + [(foot_x, foot_y, bulk)]
        x += 2.0
        tallest = max(tallest, height)
    return feet, x, tallest


# floorplan: PMOS wells over the channel, NMOS and capacitors below, n side mirrored
def pmos_side(side):
    return [("vdd", True, [plain(name + side) for name in ("MPC", "MDF", "MF")]),
            (devices["MC" + side]["nets"][2], True, [plain("MC" + side)]),
            (devices["MDC" + side]["nets"][2], True, [plain("MDC" + side)]),
            ("in" + side, True, [plain("SI" + side), plain("SD" + side)])]


def nmos_side(side):
    switches = [plain(name + side) for name in ("DA", "DB")] + \
        [plain(name + side, True, devices[name + side]["nets"][:1]) for name in ("SA", "SB")]
    return [plain("MD" + side), plain("MDS" + side), plain("MOC" + side), memory_array(side)] + \
        switches + [plain("MK" + side)]


pmos_bias = [plain(name) for name in ("MBP", "MNP", "MRD", "MED", "MEM")]
nmos_bias = [plain(name) for name in ("MXp", "MEP", "MBN", "MRK", "MND", "MER", "MES", "MEN", "MXn")]
pmos_groups = pmos_side("p") + [("vdd", True, pmos_bias)] + pmos_side("n")[::-1]
nmos_groups = [("vss", False, nmos_side("p") + nmos_bias + nmos_side("n")[::-1])]
capacitors = ["CDp", "CAp", "CBp", "CR", "CBn", "CAn", "CDn"]
resistors = {"CAp": "RZAp", "CBp": "RZBp", "CBn": "RZBn", "CAn": "RZAn"}
ports = open(SCHEMATIC).read().split("**.subckt")[1].split("\n")[0].split()[1:]


def nets_of(groups):
    nets = []
    for bulk, _, members in groups:
        for member in members:
            nets += member[4] + ([member[5]] if isinstance(member[5], str) else member[5])
        nets.append(bulk)
    return list(dict.fromkeys(nets))


# a net of one side goes with its twin of the other; each pair, and each common-mode
# line, lies between two shield tracks of the half's supply
def grouped(nets):
    twins = {"op": "on", "inp": "inn"}
    groups, taken = [], []
    for net in nets:
        twin = twins.get(net, net[:-1] + "n" if net.endswith("_p") else None)
        group = [name for name in (net, twin) if name in nets and name not in taken]
        taken += group
        groups += [group] if group else []
    return groups


def shielded(nets, supply, steady, last):
    tracks = [net for net in steady if net in nets]
    groups = grouped([net for net in nets if net not in steady + last])
    groups += [[net for net in last if net in nets]]
    for n, group in enumerate(groups):
        tracks += [f"{supply}.{n}"] + group
    return tracks


# channel tracks, PMOS half on top, NMOS and capacitor half below; the memory gate tracks
# lie next to the NMOS row, with ground between a and b, bias lines above them and the
# clocks at the far edge, and a side shares its level with the other
steady = ["vdd", "ibn", "ibp", "casc_n", "casc_p"]
unused = [port for port in ports if not any(port in d["nets"] for d in devices.values())]
upper = shielded(nets_of(pmos_groups), "vdd", steady, ["p1", "p1b"]) + unused
lower = list(dict.fromkeys(nets_of(nmos_groups) + [net for name in capacitors for net in devices[name]["nets"]]
                           + [net for name in resistors.values() for net in devices[name]["nets"][:2]]))
levels = [["cap_b_p", "cap_b_n"], ["gate_b_p", "gate_b_n"], ["vss"], ["gate_a_p", "gate_a_n"], ["cap_a_p", "cap_a_n"]]
quiet = [net for level in levels for net in level]
clocks = [net for net in lower if net in ports and net.startswith("p")]
others = shielded([net for net in lower if net not in quiet], "vss", steady, clocks)[::-1]
lower = others + quiet
shields = [(half, net) for half, nets in (("upper", upper), ("lower", lower)) for net in nets if "." in net]
track_y = {("upper", net): -3.2 - PITCH * n for n, net in enumerate(upper)}
y = -3.2 - PITCH * len(upper) - 2.0
for net in others:
    track_y["lower", net] = y
    y -= PITCH
y -= 2 * PITCH
for level in levels:
    track_y.update({("lower", net): y for net in level})
    y -= 1.5 * PITCH
bottom = y + PITCH
nmos_y = bottom - 2.2
ends = {key: [] for key in track_y}


def strap(x, y, half, net):
    via(1, x, y)
    via(2, x, track_y[half, net])
    box(METAL[2], x - STRAP / 2, y, x + STRAP / 2, track_y[half, net])
    ends[half, net].append(x)


# each row is drawn in its own cell, then both are centred on one axis
def row_cell(name, groups, trans):
    global target
    target = layout.create_cell(name)
    feet, right, height = row(groups, trans, 0.0)
    cell, target = target, top
    return cell, feet, right, height


pmos_cell, pmos_feet, pmos_right, _ = row_cell("pmos_row", pmos_groups, pya.DTrans())
nmos_cell, nmos_feet, nmos_right, nmos_height = row_cell(
    "nmos_row", nmos_groups, pya.DTrans(pya.DTrans.M0, pya.DVector(0, nmos_y)))
row_width = max(pmos_right, nmos_right)
for cell, feet, right, to_channel in ((pmos_cell, pmos_feet, pmos_right, lambda y: y),
                                      (nmos_cell, nmos_feet, nmos_right, lambda y: nmos_y - y)):
    shift = round((row_width - right) / 2, 2)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(shift, 0))))
    for x, y, net in feet:
        strap(x + shift, to_channel(y), "upper" if cell is pmos_cell else "lower", net)


# capacitors in one row under the NMOS ring, mirrored about CR
size = max(microns(devices[name]["w"]) for name in capacitors)
cap_top = nmos_y - nmos_height - 6.0
cap_pitch = size + 5.0
cap_x = (row_width - cap_pitch * len(capacitors)) / 2


columns = []


def riser(x, y, net):
    via(3, x, track_y["lower", net])
    box(METAL[4], x - 0.25, y, x + 0.25, track_y["lower", net])
    ends["lower", net].append(x)
    columns.append((x, y, track_y["lower", net]))


# series resistor in the gap beside its capacitor, each end carried up to its track on Metal4
def lead_resistor(name, x):
    device = devices[name]
    length = microns(device["l"])
    base = cap_top - length - 1.5
    pcell("rppd", {"model": "rppd", "w": device["w"], "l": device["l"], "b": "0"}, pya.DTrans(pya.DVector(x, base)))
    near, far = device["nets"][:2]
    upper_end, lower_end = (x + 0.25, base + length + 0.28), (x + 0.25, base - 0.28)
    for level in (1, 2, 3):
        via(level, *upper_end)
    # the stacks' own pads are under the Metal2 and Metal3 minimum area
    for layer in (METAL[2], METAL[3]):
        square(layer, *upper_end, 0.4)
        square(layer, lower_end[0] + 1.0, lower_end[1], 0.4)
    riser(*upper_end, near)
    via(1, *lower_end)
    box(METAL[2], lower_end[0] - 0.145, lower_end[1] - 0.145, lower_end[0] + 1.145, lower_end[1] + 0.145)
    via(2, lower_end[0] + 1.0, lower_end[1])
    via(3, lower_end[0] + 1.0, lower_end[1])
    riser(lower_end[0] + 1.0, lower_end[1], far)


for n, name in enumerate(capacitors):
    device = devices[name]
    width, length = microns(device["w"]), microns(device["l"])
    left = cap_x + n * cap_pitch + (size - width) / 2
    pcell("cmim", {"model": "cap_cmim", "w": device["w"], "l": device["l"]},
          pya.DTrans(pya.DVector(left, cap_top - length)))
    plate, lid = device["nets"][1], device["nets"][0]
    box(METAL[5], left + 0.5, cap_top, left + 2.5, cap_top + 2.0)
    square(VIA[4], left + 1.5, cap_top + 1.3, 0.19)
    square(METAL[4], left + 1.5, cap_top + 1.3, 0.5)
    riser(left + 1.5, cap_top + 1.3, plate)
    box(TOPMETAL1, left + width - 4.0, cap_top - 2.0, left + width - 2.0, cap_top + 4.0)
    box(METAL[5], left + width - 3.5, cap_top + 2.5, left + width - 2.5, cap_top + 4.0)
    square(TOPVIA1, left + width - 3.0, cap_top + 3.0, 0.42)
    square(VIA[4], left + width - 3.0, cap_top + 3.65, 0.19)
    square(METAL[4], left + width - 3.0, cap_top + 3.65, 0.5)
    riser(left + width - 3.0, cap_top + 3.65, lid)
    if name in resistors:
        lead_resistor(resistors[name], left - 3.0 if name.endswith("p") else left + width + 2.0)


# jumpers join the two halves of a net in the first free Metal4 column from the middle of its feet
def free(x, y0, y1):
    return all(abs(x - other) >= PITCH or y1 < low - 0.5 or y0 > high + 0.5 for other, low, high in columns)


left_end = -1.0
for net in [net for net in upper if net in lower]:
    feet = ends["upper", net] + ends["lower", net]
    low, high = track_y["lower", net], track_y["upper", net]
    start = round(sum(feet) / len(feet), 1)
    x = next(x for x in (start + step * sign * 0.5 for step in range(1000) for sign in (1, -1)) if free(x, low, high))
    via(3, x, high)
    via(3, x, low)
    box(METAL[4], x - 0.25, low, x + 0.25, high)
    columns.append((x, low, high))
    ends["upper", net].append(x)
    ends["lower", net].append(x)

# shields run the whole width and meet their supply at the left end
for half, shield in shields:
    supply = shield.split(".")[0]
    left_end -= PITCH
    via(3, left_end, track_y[half, shield])
    via(3, left_end, track_y[half, supply])
    box(METAL[4], left_end - 0.25, track_y[half, shield], left_end + 0.25, track_y[half, supply])
    ends[half, shield] += [left_end, row_width]
    ends[half, supply].append(left_end)

# memory a and b of a side get equal tracks
for side in ("p", "n"):
    pair = [("lower", "gate_a_" + side), ("lower", "gate_b_" + side)]
    span = [min(x for key in pair for x in ends[key]), max(x for key in pair for x in ends[key])]
    for key in pair:
        ends[key] += span

for level in ("a", "b"):
    assert max(ends["lower", "gate_%s_p" % level]) + 2.0 < min(ends["lower", "gate_%s_n" % level])

for (half, net), xs in ends.items():
    if not xs:
        xs = [left_end - 2.0, left_end - 1.0]
    y = track_y[half, net]
    box(METAL[3], min(xs) - 0.4, y - TRACK / 2, max(xs) + 0.4, y + TRACK / 2)


# port labels on the channel tracks
for port in ports:
    half = "upper" if ("upper", port) in track_y else "lower"
    xs = ends[half, port] or [left_end - 2.0]
    x, y = min(xs), track_y[half, port]
    box(PIN3, x - 0.4, y - TRACK / 2, x + 0.4, y + TRACK / 2)
    top.shapes(layout.layer(*TEXT3)).insert(pya.DText(port, x, y))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
