import sys
from pathlib import Path

import klayout.db as db

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "retime_cell.spice"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

PITCH = 0.46
TRACK = 0.46
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def x_of(column):
    return column * PITCH


# devices

def read_schematic(path=SCHEMATIC):
    devices = {}
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.startswith("x"):
            continue
        words = line.split()
        name = words[0][1:]
        params = dict(word.split("=") for word in words if "=" in word)
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nets = words[1:words.index(model)]
        devices[name] = {
            "name": name, "model": model, "nets": nets,
            "w": float(params["w"]), "l": float(params["l"]),
        }
    return devices


class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.layers = {name: layout.layer(*spec) for name, spec in LAYER.items()}
        self.y0 = 0.0
        self.sign = 1

    def place(self, y0, sign):
        self.y0, self.sign = y0, sign

    def y(self, local):
        return self.y0 + self.sign * local

    def box(self, layer, x1, y1, x2, y2):
        ya, yb = self.y(y1), self.y(y2)
        self.cell.shapes(self.layers[layer]).insert(db.DBox(
            snap(min(x1, x2)), snap(min(ya, yb)), snap(max(x1, x2)), snap(max(ya, yb))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[layer + ".label"]).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(self.y(y))))))


def via_stack(canvas, x, y, bottom, top):
    # cuts from li upwards; each landing keeps the kit's end enclosure along y
    order = ["li", "met1", "met2", "met3"]
    for layer in order[order.index(bottom):order.index(top)]:
        if layer == "li":
            canvas.square("mcon", x, y, 0.17)
        elif layer == "met1":
            canvas.square("via", x, y, 0.15)
            canvas.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            canvas.box("met2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
        else:
            canvas.square("via2", x, y, 0.2)
            canvas.box("met2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
            canvas.box("met3", x - 0.165, y - 0.185, x + 0.165, y + 0.185)


def mim_cap(canvas, x, y, size):
    # bottom plate on met3, top plate reached through via3 from met4
    canvas.box("capm", x, y, x + size, y + size)
    canvas.box("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    middle = size / 2
    canvas.square("via3", x + middle, y + middle, 0.2)
    canvas.box("met4", x + middle - 0.3, y + middle - 0.3, x + middle + 0.3, y + middle + 0.3)


# one row: nmos along the vss rail, pmos along the vdd rail, their gate pads in between and
# met2 tracks over both, listed from the vss side up. a net listed twice has a lower track for
# its nmos and an upper one for its pmos, joined by met3; that is for a pmos and an nmos of two
# nets that share a column both ways round

class Row:
    def __init__(self, devices, tracks):
        self.devices = devices
        self.tracks = {}
        for index, entry in enumerate(tracks):
            for net in entry.split():
                self.tracks.setdefault((net, "n"), index)
                self.tracks[net, "p"] = index
        self.count = len(tracks)
        self.gates = []      # (side, column, net, device)
        self.contacts = {}   # (side, column) -> [net, width]
        self.diffusions = [] # (side, x1, x2, w)
        self.lvt = []        # (column, l, w)
        self.ties = []       # (side, column, net)
        self.risers = {}     # net -> (column, part) where met3 leaves for another row
        self.jumpers = {}    # net -> columns of met3 between its two tracks

    def pairs(self, column, step, items):
        """place (nmos, pmos) series stacks in matching columns; an item shares its first
        contact with the one before where both sides end on the net that it starts on"""
        last = {"n": None, "p": None}
        for index, item in enumerate(items):
            ahead = items[index + 1] if index + 1 < len(items) else (None, None)
            oriented = {}
            for side, segment, following in zip("np", item, ahead):
                if segment is None or segment[0] == "tie":
                    continue
                nets = self.stack_nets(segment)
                if not following:
                    ends = set()
                elif following[0] == "tie":
                    ends = {following[1]}
                else:
                    ahead_nets = self.stack_nets(following)
                    ends = {ahead_nets[0], ahead_nets[-1]}
                if nets[0] != last[side] and (nets[-1] == last[side] or nets[0] in ends):
                    segment, nets = segment[::-1], nets[::-1]
                oriented[side] = (segment, nets)
            if "n" in oriented and "p" in oriented and self.supply(oriented["n"][1], "n") \
                    != self.supply(oriented["p"][1], "p"):
                segment, nets = oriented["p"]
                oriented["p"] = (segment[::-1], nets[::-1])
            shared = all(oriented[side][1][0] == last[side] for side in oriented) and \
                any(last[side] is not None for side in oriented)
            if not shared and any(value is not None for value in last.values()):
                column += 2 * step
            for side, segment in zip("np", item):
                if side in oriented:
                    segment, nets = oriented[side]
                    self.draw_stack(side, column, step, segment, nets)
                    last[side] = nets[-1]
                    continue
                if segment is not None:
                    # a tie from the rail, in the gate column of the other side
                    self.ties.append((side, column + step, segment[1]))
                last[side] = None
            lengths = [len(segment) for segment in item if segment is not None and segment[0] != "tie"]
            column += 2 * max(lengths) * step
        return column

    def supply(self, nets, side):
        rails = ("vss",) if side == "n" else ("vdd",)
        for position in (0, -1):
            if nets[position] in rails or (side == "p" and nets[position].endswith("_rail")):
                return position
        return None

    def stack_nets(self, segment):
        terminals = [self.devices[name]["nets"] for name in segment]
        if len(segment) == 1:
            drain, _, source = terminals[0][:3]
            return [source, drain]
        nets = []
        for first, second in zip(terminals, terminals[1:]):
            shared = {first[0], first[2]} & {second[0], second[2]}
            (middle,) = shared
            if not nets:
                nets.append(first[0] if first[2] == middle else first[2])
            nets.append(middle)
        final = terminals[-1]
        nets.append(final[0] if final[2] == nets[-1] else final[2])
        return nets

    def draw_stack(self, side, column, step, segment, nets):
        for index, name in enumerate(segment):
            device = self.devices[name]
            left = column + 2 * index * step
            right = left + 2 * step
            gate = left + step
            self.diffusions.append((side, x_of(min(left, right)), x_of(max(left, right)), device["w"]))
            self.gates.append((side, gate, device["nets"][1], name))
            if device["model"].endswith("_lvt"):
                self.lvt.append((gate, device["l"], device["w"]))
        for end, net in ((column, nets[0]), (column + 2 * len(segment) * step, nets[-1])):
            width = self.devices[segment[0 if end == column else -1]]["w"]
            entry = self.contacts.setdefault((side, end), [net, width])
            if entry[0] != net:
                raise ValueError(f"column {end} holds {entry[0]} and {net}")
            entry[1] = max(entry[1], width)

    def geometry(self):
        widths = {"n": [0.42], "p": [0.42]}
        for side, _, _, w in self.diffusions:
            widths[side].append(w)
        self.wn, self.wp = max(widths["n"]), max(widths["p"])
        self.yn = 0.45
        self.gate_n = self.yn + self.wn + 0.335
        self.gate_p = self.gate_n + 0.6
        self.track0 = max(0.62, (self.gate_n + self.gate_p - (self.count - 1) * TRACK) / 2)
        top = self.track0 + (self.count - 1) * TRACK
        self.gate_p = max(self.gate_p, top + 0.62 - 0.45 - self.wp - 0.335)
        self.top_p = self.gate_p + 0.335 + self.wp
        self.height = self.top_p + 0.45

    def bottom(self, side, width):
        # diffusion lines up along the gate pads, so gates and contacts reach the tracks directly
        return self.yn + self.wn - width if side == "n" else self.top_p - self.wp

    def track_y(self, net, part):
        return self.track0 + self.tracks[net, part] * TRACK

    def columns(self):
        used = [column for _, column in self.contacts] + [gate[1] for gate in self.gates]
        used += [tie[1] for tie in self.ties] + [riser[0] for riser in self.risers.values()]
        return min(used), max(used)

    def rail_net(self, side):
        return "vss" if side == "n" else "vdd"

    def pieces(self):
        """met1 from each contact, gate or tie to its track"""
        pieces = []
        for (side, column), (net, width) in self.contacts.items():
            if net != self.rail_net(side):
                pieces.append((side, column, net, self.contact_top(side, width)))
        for side, column, net, _ in self.gates:
            pieces.append((side, column, net, self.gate_n if side == "n" else self.gate_p))
        for side, column, net in self.ties:
            pieces.append((side, column, net, 0.0 if side == "n" else self.height))
        result = []
        for side, column, net, start in pieces:
            end = self.track_y(net, side)
            low, high = sorted((start, end))
            result.append((column, net, side, low - (0.16 if start > end else 0.145),
                           high + (0.16 if start < end else 0.145)))
        return result

    def contact_top(self, side, width):
        licons = self.licon_rows(side, width)
        return licons[-1] if side == "n" else licons[0]

    def licon_rows(self, side, width):
        count = max(1, int((width - 0.12 + 0.17 + 1e-9) // 0.34))
        span = count * 0.34 - 0.17
        bottom = self.bottom(side, width) + (width - span) / 2 + 0.085
        return [snap(bottom + 0.34 * index) for index in range(count)]

    def spans(self):
        spans = {}
        marks = [(net, side, column) for column, net, side, *_ in self.pieces()]
        marks += [(net, part, column) for net, (column, part) in self.risers.items()]
        marks += [(net, part, column) for net, columns in self.jumpers.items()
                  for column in columns for part in "np"]
        for net, part, column in marks:
            low, high = spans.get((net, part), (column, column))
            spans[net, part] = (min(low, column), max(high, column))
        for (net, part), (low, high) in list(spans.items()):
            other = (net, "p" if part == "n" else "n")
            if other in spans and self.tracks[other] == self.tracks[net, part]:
                spans[net, part] = (min(low, spans[other][0]), max(high, spans[other][1]))
        return spans

    def rail_pieces(self):
        pieces = []
        for (side, column), (net, width) in self.contacts.items():
            if net == self.rail_net(side):
                rows = self.licon_rows(side, width)
                if side == "n":
                    pieces.append((column, net, side, -0.24, rows[0] + 0.145))
                else:
                    pieces.append((column, net, side, rows[-1] - 0.145, self.height + 0.24))
        return pieces

    def check(self):
        problems = []
        pieces = self.pieces() + self.rail_pieces()
        for first in range(len(pieces)):
            for second in range(first + 1, len(pieces)):
                a, b = pieces[first], pieces[second]
                if a[0] == b[0] and a[1] != b[1] and a[3] < b[4] + 0.139 and b[3] < a[4] + 0.139:
                    problems.append(f"column {a[0]}: {a[1]} meets {b[1]}")
        vias = {(net, column) for column, net, *_ in self.pieces()}
        jumpers = [(net, column) for net, columns in self.jumpers.items() for column in columns]
        met3 = jumpers + [(net, column) for net, (column, _) in self.risers.items()]
        for net, column in jumpers:
            if {(net, column - 1), (net, column), (net, column + 1)} & vias:
                problems.append(f"column {column}: jumper of {net} beside a via")
            if any(abs(column - other) < 2 for name, other in met3 if name != net):
                problems.append(f"column {column}: jumper of {net} too close to met3")
        spans = self.spans()
        for key, (low, high) in spans.items():
            for other, (low2, high2) in spans.items():
                if key[0] != other[0] and self.tracks[key] == self.tracks[other] \
                        and low < high2 + 2 and low2 < high + 2:
                    problems.append(f"track {self.tracks[key]}: {key} meets {other}")
        if problems:
            raise ValueError("\n".join(problems))

    def draw(self, canvas, left, right):
        self.check()
        xl, xr = x_of(left) - 0.3, x_of(right) + 0.3

        # rails, taps, wells and implants
        for y, implant in ((0.0, "psdm"), (self.height, "nsdm")):
            canvas.box("met1", xl, y - 0.24, xr, y + 0.24)
            canvas.box("li", xl, y - 0.165, xr, y + 0.165)
            canvas.box("tap", xl, y - 0.13, xr, y + 0.13)
            canvas.box(implant, xl - 0.13, y - 0.255, xr + 0.13, y + 0.255)
            for column in range(left, right + 1):
                canvas.square("licon", x_of(column), y, 0.17)
                canvas.square("mcon", x_of(column), y, 0.17)
        canvas.box("nsdm", xl - 0.13, self.yn - 0.125, xr + 0.13, self.yn + self.wn + 0.125)
        canvas.box("psdm", xl - 0.13, self.top_p - self.wp - 0.125, xr + 0.13, self.top_p + 0.125)
        canvas.box("nwell", xl - 0.4, self.gate_p - 0.2, xr + 0.4, self.height + 0.45)
        canvas.box("npc", xl, self.gate_n - 0.185, xr, self.gate_p + 0.185)

        # diffusion and contacts
        for side, x1, x2, w in self.diffusions:
            y1 = self.bottom(side, w)
            canvas.box("diff", x1, y1, x2, y1 + w)
        for (side, column), (net, width) in self.contacts.items():
            x = x_of(column)
            y1 = self.bottom(side, width)
            canvas.box("diff", x - 0.125, y1, x + 0.125, y1 + width)
            rows = self.licon_rows(side, width)
            for y in rows:
                canvas.square("licon", x, y, 0.17)
            canvas.box("li", x - 0.085, rows[0] - 0.185, x + 0.085, rows[-1] + 0.185)
            if net == self.rail_net(side):
                y = rows[0] if side == "n" else rows[-1]
                canvas.square("mcon", x, y, 0.17)
                rail = 0.0 if side == "n" else self.height
                canvas.box("met1", x - 0.13, y, x + 0.13, rail)
                canvas.box("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
            else:
                canvas.square("mcon", x, self.contact_top(side, width), 0.17)

        # gates
        for side, column, net, name in self.gates:
            device = self.devices[name]
            x, half = x_of(column), device["l"] / 2
            if side == "n":
                edge, pad = self.bottom(side, device["w"]) - 0.13, self.gate_n
            else:
                edge, pad = self.bottom(side, device["w"]) + device["w"] + 0.13, self.gate_p
            canvas.box("poly", x - half, edge, x + half, pad)
            wide = max(0.165, half)
            canvas.box("poly", x - wide, pad - 0.135, x + wide, pad + 0.135)
            canvas.square("licon", x, pad, 0.17)
            canvas.box("li", x - 0.085, pad - 0.185, x + 0.085, pad + 0.185)
            canvas.square("mcon", x, pad, 0.17)
        for column, l, w in self.lvt:
            x = x_of(column)
            y = self.bottom("n", w)
            canvas.box("lvtn", x - l / 2 - 0.18, y - 0.18, x + l / 2 + 0.18, y + w + 0.18)

        # tracks; thin wires with wide landings keep the coupling between neighbours low
        landings = {}
        for column, net, side, low, high in self.pieces():
            x, y = x_of(column), self.track_y(net, side)
            canvas.box("met1", x - 0.07, low, x + 0.07, high)
            start = low if y > (low + high) / 2 else high - 0.29
            landings.setdefault(column, []).extend([(y - 0.16, y + 0.16), (start, start + 0.29)])
            canvas.square("via", x, y, 0.15)
            canvas.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        for column, spans in landings.items():
            spans.sort()
            low, high = spans[0]
            for next_low, next_high in spans[1:] + [(1e9, 1e9)]:
                if next_low < high + 0.14:
                    high = max(high, next_high)
                    continue
                canvas.box("met1", x_of(column) - 0.13, low, x_of(column) + 0.13, high)
                low, high = next_low, next_high
        for (net, part), (low, high) in self.spans().items():
            y = self.track_y(net, part)
            canvas.box("met2", x_of(low) - 0.07, y - 0.07, x_of(high) + 0.07, y + 0.07)
        for net, columns in self.jumpers.items():
            for column in columns:
                x, low, high = x_of(column), self.track_y(net, "n"), self.track_y(net, "p")
                via_stack(canvas, x, low, "met2", "met3")
                via_stack(canvas, x, high, "met2", "met3")
                canvas.box("met3", x - 0.165, low, x + 0.165, high)
        for net, (column, part) in self.risers.items():
            via_stack(canvas, x_of(column), self.track_y(net, part), "met2", "met3")

    def riser_y(self, canvas, net):
        column, part = self.risers[net]
        return x_of(column), canvas.y(self.track_y(net, part))

    def label(self, canvas, y0, sign, nets):
        canvas.place(y0, sign)
        for net in nets:
            part = "n" if (net, "n") in self.spans() else "p"
            low, high = self.spans()[net, part]
            canvas.label("met2", net, x_of(low), self.track_y(net, part))
        canvas.place(0.0, 1)


# floorplan

def pair(*roles):
    return " ".join(f"retime_{role} h1_{role}" for role in roles)


# tracks from the vss rail up; h2's clock runs on ck2 and ck2_n
FLOP_TRACKS = [pair("clk") + " clk_b vss helper_b", pair("clk_n") + " fb h1q", pair("s") + " divdel",
               pair("mb", "sb"), pair("m"), pair("rail"), pair("clk_n"), pair("clk")]
LOGIC_TRACKS = ["sel_b helper_en ck2_n din", "sel tau0 ck2", "mux divdel tau2 h2_mb h2_sb",
                "late divdel_b tau1 tau3 h2_m h2_s", "early h2_rail", "sel_b helper_b",
                "sel ck2_n", "ck2", "h1q"]


def flop(prefix, side, clocked=True):
    """a master-slave flop with its pmos and nmos in matching columns"""
    name = lambda suffix: [prefix + part for part in suffix.split()]
    if side == "p":
        clock = [name("ckp"), name("cbp")] if clocked else []
        return clock + [name("mi1 mi2"), name("mlp"), name("mf1 mf2"), name("si1 si2"), name("slp"),
                        name("sf1 sf2"), name("dp")]
    clock = [name("ckn"), name("cbn")] if clocked else []
    return clock + [name("mi4 mi3"), name("mln"), name("mf4 mf3"), name("si4 si3"), name("sln"),
                    name("sf4 sf3"), name("dn")]


def build(path):
    devices = read_schematic()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("retime_cell")
    canvas = Canvas(layout, top)

    # retiming flop left of column 0 and h1 mirrored to its right, so clk_b and divdel enter
    # both on the axis
    flops = Row(devices, FLOP_TRACKS)
    flops.pairs(-2, -1, list(zip(flop("retime", "n"), flop("retime", "p"))) + [(["tie", "vss"], ["rhead"])])
    end = flops.pairs(2, 1, list(zip(flop("h1", "n"), flop("h1", "p"))) + [(["h1drain"], ["h1head"])]
                      + [(["h1loadn"], ["h1loadp"])])
    flops.risers = {"clk_b": (0, "n"), "divdel": (0, "p"), "helper_b": (end + 2, "p"),
                    "h1q": (end + 4, "p")}
    flops.jumpers = {"retime_clk": [-17], "h1_clk": [17], "retime_clk_n": [-15], "h1_clk_n": [15]}
    flops.geometry()

    # mux and divdel buffer over the retiming flop; fixed delay and h2 over h1, away from the
    # retiming flop's clock
    logic = Row(devices, LOGIC_TRACKS)
    logic.pairs(-2, -1, [(["buf2n"], ["buf2p"]), (["buf1n"], ["buf1p"]), (["muxen"], ["muxep"]),
                         (["muxln"], ["muxlp"]), (["seln"], ["selp"])])
    delay = [([f"tau{stage}n"], [f"tau{stage}p"]) for stage in range(4)]
    h2_clock = [(["ck2nn"], ["ck2np"]), (["ck2n"], ["ck2p"])]
    h2 = [(["h2drain"], ["h2head"])] + list(zip(flop("h2", "n", False), flop("h2", "p", False)))
    logic.pairs(2, 1, [(["helpn"], ["helpp"])] + delay + h2_clock + h2 + [(["dinoff"], None)])
    logic.risers = {"divdel": (0, "p"), "helper_b": (end + 2, "p"), "h1q": (end + 4, "n")}
    logic.jumpers = {"sel": [-7], "sel_b": [-13], "ck2": [37], "ck2_n": [33]}
    logic.geometry()

    rows = [flops, logic]
    left = min(row.columns()[0] for row in rows) - 2
    right = max(row.columns()[1] for row in rows) + 2
    height = flops.height + logic.height
    canvas.place(0.0, 1)
    flops.draw(canvas, left, right)
    ends = {net: [flops.riser_y(canvas, net)] for net in flops.risers}
    canvas.place(height, -1)
    logic.draw(canvas, left, right)
    for net in logic.risers:
        ends[net].append(logic.riser_y(canvas, net))
    canvas.place(0.0, 1)

    # met3 between the rows; clk_b comes in at the bottom edge
    ends["clk_b"].append((0.0, -0.24))
    for net, points in ends.items():
        (x, _), ys = points[0], [y for _, y in points]
        canvas.box("met3", x - 0.165, min(ys) - 0.185, x + 0.165, max(ys) + 0.185)
    canvas.label("met3", "clk_b", 0.0, -0.1)

    # second vss rail joined at the left edge
    x = x_of(left)
    for y in (0.0, height):
        canvas.square("via", x, y, 0.15)
    canvas.box("met2", x - 0.15, -0.2, x + 0.15, height + 0.2)

    # h1q load: the mim's met3 plate keeps 1.2 um from the h1q riser, its met4 lands on it
    x_riser, y_riser = ends["h1q"][0]
    x_cap = x_riser + 0.165 + 1.2 + 0.14
    y_cap = y_riser + 0.2
    size = devices["h1wire"]["w"]
    mim_cap(canvas, x_cap, y_cap, size)
    canvas.box("met3", x_cap - 0.14, 0.0, x_cap + 0.4, y_cap)
    via_stack(canvas, x_cap + 0.13, 0.0, "met1", "met3")
    middle = y_cap + size / 2
    canvas.box("met4", x_riser - 0.165, middle - 0.3, x_cap + size / 2, middle + 0.3)
    canvas.square("via3", x_riser, middle, 0.2)

    # ports and probed nets
    canvas.label("met1", "vss", x_of(left), 0.0)
    canvas.label("met1", "vdd", x_of(left), flops.height)
    flops.label(canvas, 0.0, 1, ["fb", "divdel", "h1q"])
    logic.label(canvas, height, -1, ["early", "late", "sel", "helper_en", "din"])
    layout.write(path)
    return flops, logic


if __name__ == "__main__":
    build(sys.argv[1])
