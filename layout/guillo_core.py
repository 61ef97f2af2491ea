import math
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SPICE = [ROOT / "spice" / f"guillo_{name}.sp" for name in ("gates", "divider", "acc", "ota", "core")]
TOP = "guillo_core"

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (44, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (125, 0), (126, 0)

# GRID in nm
GRID = 450  # column pitch; NMOS columns take even indices and the rest odd ones
TRACK = 450
BAR = 300
BAR_PITCH = 600
MAX_FINGER = 10_000
# Two fingers around the plate, so that t1 and t2 see the same gate edges at a switch as at its
# half-size dummies
FINGERS = {"XDIV/XMSHN": 2, "XDIV/XMT2": 2, "XDIV/XMT1": 2}


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, size):
    rect(cell, layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def nm(text):
    scale = {"u": 1000, "n": 1}
    match = re.fullmatch(r"([\d.]+)([un]?)", text.lower())
    return round(float(match[1]) * scale.get(match[2], 1e9))


# NETLIST
def read_subcircuits():
    subcircuits, current = {}, None
    for path in SPICE:
        lines = []
        for raw in path.read_text().splitlines():
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "elements": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].upper() == "X":
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["elements"].append((words[0], nodes[:-1], nodes[-1], values))
    return subcircuits


def flatten(subcircuits, name, prefix="", nets=None):
    nets = nets or {port: port for port in subcircuits[name]["ports"]}
    for element, nodes, model, values in subcircuits[name]["elements"]:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            child = subcircuits[model]
            yield from flatten(subcircuits, model, prefix + element + "/", dict(zip(child["ports"], mapped)))
        elif model != "cparasitic":
            yield {"name": prefix + element, "model": model, "nets": mapped, "values": values}


# TRANSISTOR
class Stack:
    """A row of fingers: diffusion nets, gate nets, finger width and length, in nm."""

    def __init__(self, name, kind, diffusions, gates, width, length):
        self.name, self.kind, self.diffusions, self.gates = name, kind, diffusions, gates
        self.width, self.length = width, length
        self.gap = 40 if width >= 300 else 70  # a narrow finger's contact landing keeps Gat.d from its gate
        self.pitch = length + 300 + 2 * self.gap
        self.active_length = len(gates) * self.pitch + 300
        self.upper = list(dict.fromkeys(diffusions))
        self.lower = list(dict.fromkeys(gates))
        self.height_up = max(width, 300) + 700 + BAR_PITCH * len(self.upper)
        self.height_down = 700 + BAR_PITCH * len(self.lower)

    def bars(self):
        """(net, y of the bar's centre) in the stack's frame, upper ones first."""
        top = max(self.width, 300)
        upper = [(net, top + 700 + BAR_PITCH * at + BAR // 2) for at, net in enumerate(self.upper)]
        lower = [(net, -700 - BAR_PITCH * at - BAR // 2) for at, net in enumerate(self.lower)]
        return upper, lower

    def draw(self, cell, x, y, flip, columns, mirror=False):
        """Draw at (x, y) with each bar running from its contacts to its column (upper bars first);
        flip turns the stack downwards, mirror sideways."""
        sign = -1 if flip else 1

        def box(layer, x0, y0, x1, y1):
            if mirror:
                x0, x1 = self.active_length - x1, self.active_length - x0
            rect(cell, layer, x + x0, y + sign * y0, x + x1, y + sign * y1)

        width, column_height = self.width, max(self.width, 300)
        upper, lower = self.bars()
        levels = dict(upper)
        gate_levels = dict(lower)
        box(ACTIV, 0, 0, self.active_length, width)

        # DIFFUSION COLUMNS
        for at, net in enumerate(self.diffusions):
            left_edge = at * self.pitch
            box(ACTIV, left_edge, 0, left_edge + 300, column_height)
            count = max(1, (column_height - 140 + 180) // 340)
            start = (column_height - (count * 340 - 180)) // 10 * 5
            for k in range(count):
                box(CONT, left_edge + 70, start + 340 * k, left_edge + 230, start + 340 * k + 160)
            bar = levels[net]
            box(METAL1, left_edge + 20, 0, left_edge + 280, bar + 150)
            via_box(box, VIA1, left_edge + 150, bar, 190)

        # GATES
        for at, net in enumerate(self.gates):
            left_edge = at * self.pitch + 300 + self.gap
            middle = left_edge + self.length // 2
            box(GATPOLY, left_edge, -520, left_edge + self.length, column_height + 180)
            box(CONT, middle - 80, -450, middle + 80, -290)
            bar = gate_levels[net]
            box(METAL1, middle - 130, -240, middle + 130, bar - 150)
            via_box(box, VIA1, middle, bar, 190)

        # BARS
        # Each bar stops at its own contacts and column, so that the bars of one stack face one
        # another only where they must.
        reach = {}
        for at, net in enumerate(self.diffusions):
            reach.setdefault(net, []).append(at * self.pitch + 150)
        for at, net in enumerate(self.gates):
            reach.setdefault(net, []).append(at * self.pitch + 300 + self.gap + self.length // 2)
        for (net, level), column in zip(upper + lower, columns):
            xs = [x + (self.active_length - local if mirror else local) for local in reach[net]] + [column]
            short = -(-max(0, 600 - (max(xs) - min(xs) + 300)) // 10) * 5  # M2.d, 0.144 um2 at least
            left, right = min(xs) - 150 - short, max(xs) + 150 + short
            rect(cell, METAL2, left, y + sign * (level - BAR // 2), right, y + sign * (level + BAR // 2))

        # IMPLANT
        if self.kind == "pmos":
            box(PSD, -180, -720, self.active_length + 180, column_height + 400)
        return {net: (y + sign * level) for net, level in upper}, {net: (y + sign * level) for net, level in lower}


def via_box(box, layer, x, y, size):
    box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def stacks_of(device):
    """A device as the fewest fingers no wider than MAX_FINGER, which keeps the rows short. The total
    width is kept to within a few nm, and LVS merges the fingers."""
    values = device["values"]
    drain, gate, source = device["nets"][:3]
    width, length = nm(values["w"]), nm(values["l"])
    count = FINGERS.get(device["name"], math.ceil(width / MAX_FINGER))
    finger = round(width / count / 5) * 5
    diffusions = [source if at % 2 == 0 else drain for at in range(count + 1)]
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    return Stack(device["name"], kind, diffusions, [gate] * count, finger, length)


def input_pair(plus, minus):
    """Interdigitated pair in units of two fingers around a shared drain, ordered ABBA."""
    _, gate_plus, tail = plus["nets"][:3]
    drain_minus, gate_minus = minus["nets"][:2]
    drain_plus = plus["nets"][0]
    fingers = int(plus["values"]["ng"])
    width, length = nm(plus["values"]["w"]) // fingers, nm(plus["values"]["l"])
    diffusions, gates = [tail], []
    for unit in range(fingers):
        side = (unit % 4) in (0, 3)
        drain, gate = (drain_plus, gate_plus) if side else (drain_minus, gate_minus)
        diffusions += [drain, tail]
        gates += [gate, gate]
    return Stack("input_pair", "pmos", diffusions, gates, width, length)


# KIT CELLS
def kit_cells(folder):
    """cmim and rppd from the kit's PCells, one at a time, written to a GDS that gdstk reads back."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    wanted = {"cmim_unit": ("cmim", {"w": "25.82u", "l": "25.82u"}), "cmim_2p": ("cmim", {"w": "36.5u", "l": "36.5u"}),
              "cmim_out": ("cmim", {"w": "12.9u", "l": "12.9u"}), "rppd_cascn": ("rppd", {"w": "0.5u", "l": "107u"})}
    for name, (pcell, values) in wanted.items():
        made = layout.create_cell(pcell, "SG13_dev", values)
        holder = layout.create_cell(name)
        holder.insert(db.CellInstArray(made.cell_index(), db.Trans()))
        holder.flatten(True)
    path = folder / "kit_cells.gds"
    layout.write(str(path))
    library = gdstk.read_gds(str(path))
    return {cell.name: cell for cell in library.cells if cell.name in wanted}


# CAPACITORS
class Capacitor:
    def __init__(self, cell, size, top, bottom):
        self.cell, self.size, self.top, self.bottom = cell, size, top, bottom

    def place(self, layout, x, y):
        layout.add(gdstk.Reference(self.cell, (x / 1000, y / 1000)))
        self.x, self.y = x, y

    @property
    def plate_right(self):
        return self.x + self.size + 600


def bottom_lead(cell, cap, column, y, side=1):
    edge = cap.plate_right - 200 if side > 0 else cap.x - 400
    rect(cell, METAL5, edge, y - 500, column + 400 * side, y + 500)
    via(cell, VIA4, column, y, 190)
    rect(cell, METAL4, column - 300, y - 300, column + 300, y + 300)
    via(cell, VIA3, column, y, 190)


def top_lead(cell, cap, column, y, side=1):
    inside = cap.x + cap.size - 2000 if side > 0 else cap.x + 2000
    rect(cell, TOPMETAL1, inside, y - 1000, column + 1000 * side, y + 1000)
    via(cell, TOPVIA1, column, y, 420)
    rect(cell, METAL5, column - 700, y - 700, column + 700, y + 700)
    via(cell, VIA4, column, y, 190)
    rect(cell, METAL4, column - 300, y - 300, column + 300, y + 300)
    via(cell, VIA3, column, y, 190)


def dummy_tie(cell, cap):
    """Both plates of a dummy joined above it, in the gap between rows, clear of every lane."""
    middle, edge = cap.x + cap.size // 2, cap.y + cap.size + 600
    y = edge + 1700
    rect(cell, TOPMETAL1, middle - 1000, cap.y + cap.size - 2000, middle + 1000, y + 1000)
    via(cell, TOPVIA1, middle, y, 420)
    rect(cell, METAL5, middle - 700, edge - 200, middle + 700, y + 700)


# PLACEMENT
MARGIN = 600
CORE_NMOS = [f"XDIV/{name}" for name in ("XMS1X", "XMS1", "XMRFN", "XMRFN1", "XMT1", "XMT1D", "XMCAP1", "XMSHN1", "XMSHN",
                                          "XMSHN2", "XMCAP2", "XMT2D", "XMT2", "XMR2N1", "XMR2N", "XMSGN", "XMSVG", "XMSVG1")]
# The switch drivers go next to the core, the slow-off ones first, since their timing is set by the
# little load that they see.
DRIVERS = [f"XDIV/{name}" for name in ("XIVG2", "XIGS2", "XSGV", "XSGS", "XIVG", "XIGS", "XNVG", "XNGS", "XIT4", "XIT3", "XDSN", "XDSP", "XIRN", "XIRF")]
# The accumulator's switch drivers go last among its gates, next to its switches, the VG release first
ACC_DRIVERS = [f"XACC/{name}" for name in ("XDTR", "XITR1", "XITR2", "XDXF", "XIAZ", "XIT2", "XIT1", "XDT", "XDVG")]
LAST = ["XOTA/XMCINP", "XACC/XMXLC"]  # long devices on quiet nets
CORE_PMOS = [f"XDIV/{name}" for name in ("XMRFP", "XMRFP1", "XMR2P1", "XMR2P")]
TAP_EVERY = 40_000
PITCH_X, PITCH_Y = 40050, 25820 + 6000
ARRAY = [["XACC/XCF1", "XACC/XCOZ1", None], ["XDIV/XC1", "XACC/XCS", "XDIV/XC2"], [None, "XACC/XCOZ2", "XACC/XCF2"]]


def grid_columns(x0, x1, count, parity, every=False):
    first = math.ceil(x0 / GRID)
    found = [k * GRID for k in range(first, math.floor(x1 / GRID) + 1) if k % 2 == parity][:count]
    if len(found) < count and not every:
        raise ValueError(f"no room for {count} columns in {x0}..{x1}")
    return found


class Row:
    """Slots along x for one side of the channel, with their terminals (net, x, y)."""

    def __init__(self, parity, avoid=()):
        self.parity, self.x, self.terminals, self.avoid = parity, 0, [], set(avoid)
        self.shields = []  # (charge node, x, y) of the grounded risers beside its riser

    def take(self, width):
        start = self.x
        self.x += width
        return start, self.x

    def free(self, x0, x1):
        return [x for x in grid_columns(x0, x1, 10**6, self.parity, every=True) if x not in self.avoid]

    def slot(self, width, count, margin):
        """A slot at least width wide that holds count free columns."""
        while len(self.free(self.x + margin, self.x + width - margin)) < count:
            width += 2 * GRID
        x0, x1 = self.take(width)
        return x0, x1, self.free(x0 + margin, x1 - margin)


def tap_slot(cell, row, y, net):
    x0, x1, free = row.slot(3000, 1, 1000)
    column = free[0]
    via(cell, VIA1, column, y, 190)
    rect(cell, METAL2, column - 200, y - 300, column + 200, y + 300)
    row.terminals.append((net, column, y, True))


def tap_strip(cell, x0, x1, y, well):
    rect(cell, ACTIV, x0, y - 250, x1, y + 250)
    if not well:
        rect(cell, PSD, x0 - 100, y - 350, x1 + 100, y + 350)
    for x in range(x0 + 100, x1 - 259, 340):
        rect(cell, CONT, x, y - 80, x + 160, y + 80)
    rect(cell, METAL1, x0 + 50, y - 130, x1 - 50, y + 130)


def quiet_columns(columns, nets):
    """A column for each net in turn. A charge node's riser keeps a free column on each side, also
    towards the next slot, so that no other riser runs beside it."""
    chosen, at = [], 0
    for net in nets:
        quiet = net in CHARGE_NODES
        while at < len(columns) and (
                (quiet and not chosen and at == 0)
                or (chosen and (quiet or chosen[-1][1]) and abs(columns[at] - chosen[-1][0]) <= 2 * GRID)):
            at += 1
        if at >= len(columns) or (quiet and at == len(columns) - 1):
            raise ValueError(f"no room for the riser of {net}")
        chosen.append((columns[at], quiet))
        at += 1
    return [column for column, _ in chosen]


def stack_slot(cell, row, stack, base, flip, padding=0, mirror=False):
    # The share switch's gate takes the column between its two plates
    upper, lower = stack.bars()
    order = [0, 2, 1] if stack.name == "XDIV/XMSHN" else list(range(len(upper) + len(lower)))
    nets = [(upper + lower)[at][0] for at in order]
    count = len(nets) + 3 * sum(net in CHARGE_NODES for net in nets)
    inner = max(stack.active_length, count * 2 * GRID)
    x0, x1, columns = row.slot(inner + 2 * MARGIN + 2 * padding, count, 450)
    offset = (x0 + x1 - stack.active_length) // 2
    offset -= offset % 5
    picked = quiet_columns(columns[::-1] if mirror else columns, nets)
    bars = [picked[order.index(at)] for at in range(len(order))]
    upper, lower = stack.draw(cell, offset, base, flip, bars, mirror)

    # TERMINALS, with a grounded riser on each side of a charge node's riser in the columns kept free
    terminals = [*upper.items(), *lower.items()]
    for at, column in zip(order, picked):
        net, y = terminals[at]
        row.terminals.append((net, column, y, True))
        if net in CHARGE_NODES:
            row.shields += [(net, side, y) for side in (column - 2 * GRID, column + 2 * GRID) if side in columns]
    return x0, x1, offset


def resistor_slot(cell, row, kit, device, base):
    length = nm(device["values"]["l"])
    x0, x1 = row.take(length + 4000)
    origin_x, origin_y = x0 + 1500 + length + 430, base + 1000
    cell.add(gdstk.Reference(kit["rppd_cascn"], (origin_x / 1000, origin_y / 1000), rotation=math.pi / 2))
    heads = [origin_x + 280, origin_x - length - 280]
    for net, head, column in zip(device["nets"][:2], heads, [min(row.free(head - 6000, head + 6000), key=lambda x: abs(x - head)) for head in heads]):
        y = origin_y + 250
        via(cell, VIA1, head, y, 190)
        rect(cell, METAL2, min(head, column) - 250, y - 200, max(head, column) + 250, y + 200)
        row.terminals.append((net, column, y, True))
    return x0, x1


def groups_of(transistors):
    """Placement groups in order: the OTA, the accumulator's gates beside its switches, the divider's
    switches (placed apart) and the divider's gates beside them. A gate's NMOS and PMOS start at the
    same x, so its nets stay short."""
    found = {}
    for device in transistors:
        name = device["name"]
        if name in CORE_NMOS or name in CORE_PMOS or name in LAST:
            continue
        block, _, rest = name.partition("/")
        key = f"{block}/{rest.split('/')[0]}" if "/" in rest else block
        found.setdefault(key, []).append(device)
    rank = {"XOTA": 0, "XACC/": 1, "XACC": 2, "XDIV/": 3}

    def key(item):
        first = DRIVERS.index(item[0]) if item[0] in DRIVERS else len(DRIVERS)
        last = ACC_DRIVERS.index(item[0]) if item[0] in ACC_DRIVERS else 0
        return rank[item[0] if "/" not in item[0] else item[0].split("/")[0] + "/"], first, last

    return sorted(found.items(), key=key)


def build(folder):
    devices = list(flatten(read_subcircuits(), TOP))
    by_name = {device["name"]: device for device in devices}
    kit = kit_cells(folder)
    transistors = [device for device in devices if device["model"].startswith("sg13_hv")]

    # The array stands over the divider's switches, and the rows keep their columns clear of the leads
    # that come down from it. Both depend on where the switches land, so the placement is repeated
    # until nothing moves.
    plan = {"array": 0, "top": set(), "bottom": set()}
    for attempt in range(12):
        placed, middle = place(kit, by_name, devices, transistors, plan)
        top = placed[3]
        # The array's centre falls on a column of the grid, so that its lanes mirror one another.
        found = {"array": round((middle - 2 * PITCH_X - 25820 // 2 - 140) / GRID) * GRID + 140, "top": {x + step for net, x, y, _ in top.terminals if y > TIER for step in ((-2 * GRID, 0, 2 * GRID) if net in SHIELDED else (0,))},
                 "bottom": {x + step for net, x, *_ in top.terminals if net in SHIELDED for step in (-5 * GRID, -3 * GRID, -GRID, GRID, 3 * GRID, 5 * GRID)}}
        if attempt >= 2:  # the array stays put from here on, since moving it by a column can move the switches back
            found["array"] = plan["array"]
        if found == plan:
            return placed
        plan = found
    raise RuntimeError("the placement did not settle")


TIER = 5250  # bottom of the capacitors, above the upper row's well ties


def place(kit, by_name, devices, transistors, plan):
    cell, upper = gdstk.Cell(TOP), gdstk.Cell("upper")
    top, bottom = Row(1, plan["top"]), Row(0, plan["bottom"])
    pair = input_pair(by_name["XOTA/XMINP"], by_name["XOTA/XMINN"])
    stacks = {device["name"]: pair if device["name"] == "XOTA/XMINP" else stacks_of(device) for device in transistors if device["name"] != "XOTA/XMINN"}
    stacks["XDIV/XMSHN"].diffusions.reverse()
    reach_top = max(stack.height_up for stack in stacks.values() if stack.kind == "pmos")
    deepest = max(stack.width for stack in stacks.values() if stack.kind == "pmos")
    reach = max(stack.height_up for stack in stacks.values() if stack.kind == "nmos")
    ntap_y, tap_y = 2250, -1750
    wells, since = [], {id(top): TAP_EVERY, id(bottom): TAP_EVERY}

    def put(row, stack, **options):
        target, flip, tie = (upper, True, "avdd") if row is top else (cell, False, "vss")
        if since[id(row)] >= TAP_EVERY:
            tap_slot(target, row, ntap_y if flip else tap_y, tie)
            since[id(row)] = 0
        if stack is pair:
            x0, x1, offset = stack_slot(upper, top, stack, 0, True, padding=4000)
            wells.append((x0 + 800, x1 - 800))
            left, right = offset - 800, offset + stack.active_length + 800
            rect(upper, NWELL, left, -deepest - 1000, right, ntap_y + 900)
            tap_strip(upper, left + 700, right - 700, ntap_y, True)
            column = (top.free(right - 4000, right - 1000) or top.free(right - 8000, right - 1000))[-1]
            via(upper, VIA1, column, ntap_y, 190)
            rect(upper, METAL2, column - 200, ntap_y - 300, column + 200, ntap_y + 300)
            top.terminals.append((pair.diffusions[0], column, ntap_y, True))
            since[id(top)] = TAP_EVERY
            return
        x0, x1, _ = stack_slot(target, row, stack, 0, flip, **options)
        since[id(row)] += x1 - x0

    # CAPACITORS, above the upper row
    ota_capacitors(upper, top, kit, by_name, TIER, 0)
    unit_array(upper, top, kit, by_name, TIER, plan["array"])

    # GROUPS, with the divider's switches after the accumulator's
    middle = None
    for key, members in groups_of(transistors):
        if key.startswith("XDIV/") and middle is None:
            for row, names in ((top, CORE_PMOS), (bottom, CORE_NMOS)):
                tap_slot(upper if row is top else cell, row, ntap_y if row is top else tap_y, "avdd" if row is top else "vss")
                centre = (len(names) - 1) / 2 if row is top else names.index("XDIV/XMSHN")
                for at, name in enumerate(names):
                    put(row, stacks[name], mirror=at > centre)
                    if name == "XDIV/XMSHN":
                        middle = (bottom.x + bottom.terminals[-1][1]) // 2
                since[id(row)] = TAP_EVERY
        aligned = key.count("/") > 0 or key == "XOTA"
        if aligned:
            bottom.x = top.x = max(bottom.x, top.x)
        for device in members:
            if device["name"] in stacks:
                put(bottom if "nmos" in device["model"] else top, stacks[device["name"]])

    # QUIET DEVICES at the end of the lower row
    for name in LAST:
        put(bottom, stacks[name])
    tgo_gaps = [resistor_slot(cell, bottom, kit, device, 0) for device in devices if device["model"] == "rppd"]

    # TIES, WELLS AND THICK OXIDE
    tap_slot(upper, top, ntap_y, "avdd")
    tap_slot(cell, bottom, tap_y, "vss")
    edges = [0, *[x for gap in wells for x in gap], top.x]
    for left, right in zip(edges[::2], edges[1::2]):
        rect(upper, NWELL, left, -deepest - 1000, right, ntap_y + 900)
        tap_strip(upper, left + 700, right - 700, ntap_y, True)
    rect(upper, TGO, -1000, -deepest - 1200, top.x + 1000, ntap_y + 1200)
    tap_strip(cell, 0, bottom.x, tap_y, False)
    edges = [0, *[x for gap in tgo_gaps for x in gap], bottom.x]
    rect(cell, TGO, -1000, tap_y - 600, bottom.x + 1000, tap_y + 600)
    for left, right in zip(edges[::2], edges[1::2]):
        rect(cell, TGO, left - 1000 * (left == 0), tap_y, right + 1000 * (right == bottom.x), reach + 200)
    return (cell, upper, bottom, top, reach, reach_top), middle


def unit_array(upper, top, kit, by_name, base, array_x):
    """The unit capacitors with their dummy ring, leading down to the channel."""
    unit = Capacitor(kit["cmim_unit"], 25820, "vss", "vss")
    places = {}
    for row in range(5):
        for column in range(5):
            inner = ARRAY[row - 1][column - 1] if 0 < row < 4 and 0 < column < 4 else None
            device = by_name.get(inner)
            cap = Capacitor(unit.cell, unit.size, *device["nets"][:2]) if device else Capacitor(unit.cell, unit.size, None, None)
            cap.place(upper, array_x + column * PITCH_X, base + (4 - row) * PITCH_Y)
            places[row, column] = cap

    # LEADS of the inner units
    # The first column leads to its right and the other two to their left, so that C1 and C2 lead
    # out as mirror images, each nearest its own plate. The slots count from the plate's edge.
    slots = {(2, 1): 0, (1, 1): 2, (1, 2): 2, (2, 2): 0, (3, 2): 4, (2, 3): 0, (3, 3): 2}
    for (row, column), slot in slots.items():
        cap = places[row, column]
        middle = cap.y + cap.size // 2
        if column == 1:
            lane = grid_columns(cap.plate_right + 1700, cap.plate_right + 9000, 99, top.parity, every=True)
        else:
            lane = grid_columns(cap.x - 600 - 9000, cap.x - 600 - 1700, 99, top.parity, every=True)[::-1]
        side = 1 if column == 1 else -1
        top_lead(upper, cap, lane[slot], middle + 5000, side)
        bottom_lead(upper, cap, lane[slot + 1], middle - 5000, side)
        top.terminals += [(cap.top, lane[slot], middle + 5000, False), (cap.bottom, lane[slot + 1], middle - 5000, False)]

    # DUMMIES, top and bottom plates on VSS
    ring = [(0, column) for column in range(5)] + [(row, 4) for row in range(1, 5)] + [(4, column) for column in range(3, -1, -1)] + [(row, 0) for row in range(3, 0, -1)]
    for row, column in ring + [(1, 3), (3, 1)]:
        dummy_tie(upper, places[row, column])
    for (row, column), (next_row, next_column) in zip(ring, ring[1:] + ring[:1]):
        strap(upper, places[row, column], places[next_row, next_column])
    strap(upper, places[1, 3], places[0, 3])
    strap(upper, places[3, 1], places[4, 1])
    corner = places[4, 0]
    column = grid_columns(corner.plate_right + 1700, corner.plate_right + 5000, 3, top.parity)[2]
    bottom_lead(upper, corner, column, corner.y + 3000)
    top.terminals.append(("vss", column, corner.y + 3000, False))


def ota_capacitors(upper, top, kit, by_name, base, x):
    for name, cell_name, size in (("XOTA/XCCASCN", "cmim_2p", 36500), ("XOTA/XCCASCP", "cmim_2p", 36500), ("XOTA/XCOUT", "cmim_out", 12900)):
        device = by_name[name]
        cap = Capacitor(kit[cell_name], size, *device["nets"][:2])
        cap.place(upper, x, base)
        lane = grid_columns(cap.plate_right + 1700, cap.plate_right + 4000, 2, top.parity)
        middle = base + size // 2
        spread = min(5000, size // 2 - 2500)
        top_lead(upper, cap, lane[0], middle + spread)
        bottom_lead(upper, cap, lane[1], middle - spread)
        top.terminals += [(cap.top, lane[0], middle + spread, False), (cap.bottom, lane[1], middle - spread, False)]
        x = cap.plate_right + 12000


def strap(cell, one, other):
    """Join two neighbouring plates on Metal5."""
    if one.y == other.y:
        left, right = sorted((one, other), key=lambda cap: cap.x)
        middle = one.y + one.size // 2
        rect(cell, METAL5, left.plate_right - 200, middle - 2000, right.x - 400, middle + 2000)
    else:
        low, high = sorted((one, other), key=lambda cap: cap.y)
        middle = one.x + one.size // 2
        rect(cell, METAL5, middle - 2000, low.y + low.size + 400, middle + 2000, high.y - 400)


# CHANNEL
SHIELDED = ["t1", "t2", "vg", "inn", "out", "nbias", "XOTA/sinkgate", "XOTA/cascn", "XOTA/cascp", "XACC/limit_gate", "XACC/cst", "XDIV/c2s", "vcm"]  # each between two VSS lines; the bias nets too, which crossing gate nets kicked by up to 120 mV, Cs.T, which must settle to VIN before the threshold is stored, and C2.S, which hands its charge to VG
SHIELD_PITCH = 2400
CHARGE_NODES = ["t1", "t2", "vg", "XACC/cst", "XDIV/c2s"]  # their risers run between grounded ones too; OUT and inn stay lightly loaded


def tracks(terminals):
    """One Metal4 track for each net, packed by the left-edge rule; VSS, AVDD and the shielded nets have their own."""
    spans = {}
    for net, x, *_ in terminals:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # t1 and t2 span the same stretch, so that the same columns cross them
    spans["t1"] = spans["t2"] = (min(spans["t1"][0], spans["t2"][0]), max(spans["t1"][1], spans["t2"][1]))

    order, ends = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        if net in ("vss", "avdd", *SHIELDED):
            continue
        for at, end in enumerate(ends):
            if end + 1200 < low:
                ends[at] = high
                order[net] = at
                break
        else:
            order[net] = len(ends)
            ends.append(high)
    return spans, order, len(ends)


def heights_of(levels, count, channel_y0):
    """Track centres, and the top of the channel."""
    shields = channel_y0 + 3000
    first = shields + SHIELD_PITCH * len(SHIELDED) + 700
    heights = {net: first + TRACK * level for net, level in levels.items()}
    heights |= {net: shields + SHIELD_PITCH * at + SHIELD_PITCH // 2 for at, net in enumerate(SHIELDED)}
    heights["vss"] = channel_y0 + 1500
    heights["avdd"] = first + TRACK * count + 1500
    return heights, heights["avdd"] + 2500


def wire(cell, terminals, shields, spans, heights, channel_y0):
    for net, (low, high) in spans.items():
        half = 1000 if net in ("vss", "avdd") else 100
        low, high = min(low, (low + high) // 2 - 500), max(high, (low + high) // 2 + 500)
        rect(cell, METAL4, low - 200, heights[net] - half, high + 200, heights[net] + half)
    for net, x, y, on_metal2 in terminals:
        track = heights[net]
        rect(cell, METAL3, x - 100, min(y, track) - 150, x + 100, max(y, track) + 150)
        via(cell, VIA3, x, track, 190)
        if on_metal2:
            via(cell, VIA2, x, y, 190)
    for net, x, y in shields:
        end = heights[net] + (SHIELD_PITCH // 2 if y < heights[net] else -SHIELD_PITCH // 2)
        rect(cell, METAL3, x - 100, min(y, end) - 150, x + 100, max(y, end) + 150)
        via(cell, VIA3, x, end, 190)

    # SHIELDS, joined to the VSS track at the left end
    left = min(low for low, _ in spans.values()) - 3000
    right = max(high for _, high in spans.values()) + 1000
    shields = channel_y0 + 3000
    rect(cell, METAL4, left, heights["vss"] - 1000, spans["vss"][0], heights["vss"] + 1000)
    for at in range(len(SHIELDED) + 1):
        y = shields + SHIELD_PITCH * at
        rect(cell, METAL4, left, y - 100, right, y + 100)
    rect(cell, METAL4, left, heights["vss"], left + 1000, shields + SHIELD_PITCH * len(SHIELDED) + 100)


def main():
    folder = ROOT / "build" / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    cell, upper, bottom, top, reach, reach_top = build(folder)

    spans, levels, count = tracks(bottom.terminals + top.terminals)
    channel_y0 = reach + 1000
    heights, channel_y1 = heights_of(levels, count, channel_y0)
    shift = channel_y1 + 1000 + reach_top
    lifted = [(net, x, y + shift, on_metal2) for net, x, y, on_metal2 in top.terminals]
    for polygon in upper.polygons:
        cell.add(polygon.copy().translate(0, shift / 1000))
    for reference in upper.references:
        moved = reference.copy()
        moved.origin = (reference.origin[0], reference.origin[1] + shift / 1000)
        cell.add(moved)
    shields = bottom.shields + [(net, x, y + shift) for net, x, y in top.shields]
    wire(cell, bottom.terminals + lifted, shields, spans, heights, channel_y0)

    # PORT LABELS
    ports = read_subcircuits()[TOP]["ports"]
    for port in ports:
        low, high = spans[port]
        cell.add(gdstk.Label(port, ((low + high) / 2000, heights[port] / 1000), layer=METAL4[0], texttype=25))

    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(folder / f"{TOP}.gds"))
    print(f"wrote {folder / f'{TOP}.gds'}: {len(bottom.terminals) + len(top.terminals)} terminals on {count + 2} tracks")
    if "--png" in sys.argv:
        picture(folder / f"{TOP}.gds", Path(sys.argv[sys.argv.index("--png") + 1]))


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(str(png), 1400, 360)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
