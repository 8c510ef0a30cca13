"""Trim DAC layout"""
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

SCHEMATIC = Path(__file__).resolve().parent.parent / "cells/narsen_trim.spice"
PORTS = ["VDD", "VSS", "PBIAS", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "I1", "I2"]

# Unit array, bottom row first, inside its ring of dummies
ARRAY = [
    ["XBA1", "XH1", "XR0A", "XR2A", "XR3A", "XR1A", "XRTA", "XH3", "XBB1"],
    ["XBA3", "XS10", "XS32", "XR4A", "XS43", "XR4B", "XS21", "XBC1", "XBB3"],
    ["XBB2", "XH4", "XRTB", "XR1B", "XR3B", "XR2B", "XR0B", "XH2", "XBA2"],
]

# Split row and logic row, left to right
SPLIT = ["DUMMY", "XNI2A", "XNI2B", "XNI1", "XND", "XNI2C", "DUMMY"]
INVERTERS = ["XTI4N", "XTI3N", "XTI2N", "XTI1N", "XTI0N"]
STEERING = [name for bit in "43210" for name in (f"XTI{bit}P", f"XSW{bit}T", f"XSW{bit}D")]

# Pitches and clearances in um
UNIT_PITCH = 9.6
SMALL_PITCH = 2.0
TRACK_PITCH = 0.65
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.16
COLUMN_WIDTH = 0.3
TRACK_GAP = 1.0          # between two nets on one track
CHANNEL_MARGIN = 0.7     # from a row to the nearest track centre
STUB_CLEAR = 0.46        # between stubs of two nets, pads included
COLUMN_CLEAR = 0.9       # between Metal3 columns
RING_GAP = 1.0           # from the dummies to the ring
WELL_MARGIN = 0.7        # well around a tie inside thick oxide
PAD_TOP = 0.47           # gate pad beyond the Activ edge


def read_devices():
    """Return {name: (drain, gate, source, model, w, l)} from the schematic."""
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        name, drain, gate, source, _, model = fields[:6]
        values = dict(field.split("=") for field in fields[6:])
        devices[name] = (drain, gate, source, model, values["w"], values["l"])
    return devices


def microns(value):
    return float(value.rstrip("u"))


class Mos:
    """A kit MOS with its Activ corner at (x, y), source on the left."""

    def __init__(self, name, pcell, w, l, source, gate, drain, gate_side="top"):
        self.name, self.pcell = name, pcell
        self.w, self.l = microns(w), microns(l)
        self.source, self.gate, self.drain = source, gate, drain
        self.gate_side = gate_side
        self.x = self.y = 0.0

    @property
    def key(self):
        return (self.pcell, self.w, self.l)

    @property
    def params(self):
        return {"w": f"{self.w}u", "l": f"{self.l}u", "ng": "1"}

    @property
    def width(self):
        return self.l + 0.68

    @property
    def gate_x(self):
        return self.x + 0.34 + self.l / 2

    def terminals(self):
        return [(self.x + 0.15, self.source), (self.x + self.l + 0.53, self.drain)]

    def gate_y(self):
        """Centre of the gate pad."""
        return self.y + self.w + 0.29 if self.gate_side == "top" else self.y - 0.29


class Tap:
    def __init__(self, pcell, net, w=1.0, l=1.0):
        self.pcell, self.net, self.w, self.l = pcell, net, w, l
        self.x = self.y = 0.0

    @property
    def key(self):
        return (self.pcell, self.w, self.l)

    @property
    def params(self):
        return {"w": f"{self.w}u", "l": f"{self.l}u"}


class Channel:
    """Horizontal Metal2 tracks between two rows, reached by Metal1 stubs."""

    def __init__(self, name):
        self.name = name
        self.pins = []       # (x, net, side, start); side "below" or "above", start() gives y
        self.drops = []      # (x, net): Metal3 columns and ring vias
        self.tracks = []     # per track, bottom first: [(net, x1, x2)]
        self.track_y = []
        self.bottom = 0.0

    def add(self, x, net, side, start):
        self.pins.append((x, net, side, start))

    def nets(self):
        return {pin[1] for pin in self.pins}

    def route(self):
        """Pack the nets into tracks, nets reached from below lowest."""
        spans, sides = {}, {}
        for x, net in [(pin[0], pin[1]) for pin in self.pins] + self.drops:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for x, net, side, _ in self.pins:
            sides.setdefault(net, set()).add(side)
        groups = {"below": [], "both": [], "above": []}
        for net, (low, high) in spans.items():
            side = sides.get(net, {"above"})
            groups["both" if len(side) > 1 else next(iter(side))].append((low, high, net))
        packed = {}
        for group, spans_of_group in groups.items():
            tracks = []
            for low, high, net in sorted(spans_of_group):
                for track in tracks:
                    if track[-1][2] + TRACK_GAP <= low:
                        track.append((net, low, high))
                        break
                else:
                    tracks.append([(net, low, high)])
            packed[group] = tracks

        # Order the shared tracks so that no stub from below meets one from above
        best = None
        for both in itertools.islice(itertools.permutations(packed["both"]), 5040):
            self.tracks = packed["below"] + list(both) + packed["above"]
            self.place(self.bottom)
            clashes = self.clashes()
            if best is None or len(clashes) < len(best[1]):
                best = (self.tracks, clashes)
            if not clashes:
                break
        self.tracks = best[0]

    @property
    def height(self):
        return max(3.0, (len(self.tracks) - 1) * TRACK_PITCH + 2 * CHANNEL_MARGIN)

    def place(self, bottom):
        self.bottom = bottom
        self.track_y = [bottom + CHANNEL_MARGIN + index * TRACK_PITCH
                        for index in range(len(self.tracks))]

    def y_of(self, net):
        for track, y in zip(self.tracks, self.track_y):
            if any(entry[0] == net for entry in track):
                return y
        raise KeyError(f"{net} has no track in {self.name}")

    def clashes(self):
        """Return the pairs of stubs of two nets that come too close."""
        stubs = []
        for x, net, side, _ in self.pins:
            y = self.y_of(net)
            # Relative heights are enough: rows below start under every track, rows above over it
            start = -1e3 if side == "below" else 1e3
            stubs.append((x, net, min(y, start) - 0.2, max(y, start) + 0.2))
        found = []
        for index, (x1, net1, low1, high1) in enumerate(stubs):
            for x2, net2, low2, high2 in stubs[index + 1:]:
                if net1 != net2 and abs(x1 - x2) < STUB_CLEAR and low1 < high2 and low2 < high1:
                    found.append((net1, net2, x1))
        return found


def gate_contact(top, item):
    """Draw a poly head, a contact and a Metal1 pad on the gate."""
    x, y = item.gate_x, item.gate_y()
    sign = 1 if item.gate_side == "top" else -1
    edge = item.y + item.w if sign > 0 else item.y
    kit.box(top, kit.GATPOLY, x - 0.15, edge, x + 0.15, edge + sign * 0.39)
    kit.box(top, kit.CONT, x - 0.08, y - 0.13 * sign, x + 0.08, y + 0.03 * sign)
    kit.box(top, kit.METAL1, x - 0.13, y - 0.18 * sign, x + 0.13, y + 0.18 * sign)


def stub(top, x, y1, y2):
    kit.box(top, kit.METAL1, x - STUB_WIDTH / 2, y1, x + STUB_WIDTH / 2, y2)


def bridge_pads(top, channel, ring_x):
    """Join pads of one net that sit closer than a spacing, which would leave a notch."""
    pads = {}
    for x, net, _, _ in channel.pins:
        pads.setdefault((net, kit.METAL1), []).append(x)
        pads.setdefault((net, kit.METAL2), []).append(x)
    for x, net in channel.drops:
        pads.setdefault((net, kit.METAL2), []).append(x)
        pads.setdefault((net, kit.METAL1 if x == ring_x else kit.METAL3), []).append(x)
    half = kit.VIA_PAD / 2
    for (net, spec), xs in pads.items():
        y = channel.y_of(net)
        xs = sorted(xs)
        for left, right in zip(xs, xs[1:]):
            if 0 < right - left < 0.7:
                kit.box(top, spec, left, y - half, right, y + half)


def build(path):
    devices = read_devices()

    def mos(name):
        drain, gate, source, model, w, l = devices[name]
        return Mos(name, "pmosHV" if "pmos" in model else "nmosHV", w, l, source, gate, drain)

    def dummy(pcell, net, size, gate_side="top"):
        return Mos("dummy", pcell, size[4], size[5], net, net, net, gate_side)

    # Place the rows along x
    print("placing the rows")
    unit = devices["XBA1"]
    array_rows = [[dummy("pmosHV", "VDD", unit, "bottom") for _ in range(11)]]
    for names in ARRAY:
        array_rows.append([dummy("pmosHV", "VDD", unit)] + [mos(name) for name in names]
                          + [dummy("pmosHV", "VDD", unit)])
    array_rows.append([dummy("pmosHV", "VDD", unit) for _ in range(11)])
    for row in array_rows:
        for column, item in enumerate(row):
            item.x = column * UNIT_PITCH
    array_right = 10 * UNIT_PITCH + array_rows[0][0].width

    split_size = devices["XND"]
    split_row = [dummy("nmosHV", "VSS", split_size) if name == "DUMMY" else mos(name) for name in SPLIT]
    split_left = round((array_right - (len(split_row) - 1) * UNIT_PITCH - split_row[0].width) / 2, 2)
    for column, item in enumerate(split_row):
        item.x = split_left + column * UNIT_PITCH

    inverters = [mos(name) for name in INVERTERS]
    steering = [mos(name) for name in STEERING]
    well_ties = [Tap("ntap1", "VDD"), Tap("ntap1", "VDD")]
    logic_tie = Tap("ptap1", "VSS")
    logic_tie.x = 0.0
    for index, item in enumerate(inverters):
        item.x = 1.8 + index * SMALL_PITCH
    # Keep the nMOS inverters 0.62 um clear of the well, which encloses its tie by 0.7 um
    well_ties[0].x = inverters[-1].x + inverters[-1].width + 1.5
    for index, item in enumerate(steering):
        item.x = well_ties[0].x + 1.8 + index * SMALL_PITCH
    well_ties[1].x = steering[-1].x + steering[-1].width + 1.0
    logic_row = [logic_tie] + inverters + [well_ties[0]] + steering + [well_ties[1]]
    shift = round((array_right - well_ties[1].x - 1.0) / 2, 2)
    for item in logic_row:
        item.x += shift

    # Collect the stubs of each channel
    names = ["substrate", "split", "logic", "array0", "array1", "array2", "array3"]
    channels = {name: Channel(name) for name in names}
    substrate_y = 0.0

    for item in (split_row[0], split_row[-1]):
        channels["substrate"].add(item.gate_x, "VSS", "below", lambda: substrate_y + 0.5)
    for item in split_row:
        for x, net in item.terminals():
            channels["substrate"].add(x, net, "above", lambda item=item: item.y)
        channels["split"].add(item.gate_x, item.gate, "below", item.gate_y)
    for item in logic_row:
        if isinstance(item, Tap):
            channels["split"].add(item.x + 0.5, item.net, "above", lambda item=item: item.y + 0.5)
            continue
        for x, net in item.terminals():
            channels["split"].add(x, net, "above", lambda item=item: item.y)
        channels["logic"].add(item.gate_x, item.gate, "below", item.gate_y)
    for index, row in enumerate(array_rows[1:4]):
        for item in row:
            for x, net in item.terminals():
                channels[f"array{index}"].add(x, net, "above", lambda item=item: item.y)
            channels[f"array{index + 1}"].add(item.gate_x, item.gate, "below", item.gate_y)

    # Tie the VDD tracks of the array to the left side of the ring
    ring_left = -RING_GAP - 1.0
    ring_right = array_right + RING_GAP
    for index in range(4):
        channels[f"array{index}"].drops.append((ring_left + 0.5, "VDD"))

    # Give every net that spans channels a Metal3 column
    print("choosing the Metal3 columns")
    order = {name: index for index, name in enumerate(names)}
    reach = {}
    for channel in channels.values():
        for net in channel.nets():
            reach.setdefault(net, []).append(channel.name)
    columns = []
    for net in sorted(reach, key=lambda net: (-len(reach[net]), net)):
        reached = sorted(reach[net], key=order.get)
        if len(reached) < 2:
            continue
        first, last = order[reached[0]], order[reached[-1]]
        xs = sorted(pin[0] for name in reached for pin in channels[name].pins if pin[1] == net)
        middle = xs[len(xs) // 2]
        stubs = [pin[0] for name in reached for pin in channels[name].pins]
        for step in range(4000):
            x = round(middle + (step // 2 + 0.5) * 0.2 * (1 if step % 2 else -1), 2)
            if not ring_left + 1.6 < x < ring_right - 0.6:
                continue
            if any(abs(x - other) < 0.5 for other in stubs):
                continue
            if any(abs(x - other) < COLUMN_CLEAR and low <= last and first <= high
                   for other, low, high, _, _ in columns):
                continue
            break
        else:
            raise RuntimeError(f"no room for the Metal3 column of {net}")
        columns.append((x, first, last, net, reached))
        for name in reached:
            channels[name].drops.append((x, net))
    for channel in channels.values():
        channel.route()

    # Stack strips, rows and channels along y
    print("stacking the rows")
    y = substrate_y + 1.0
    channels["substrate"].place(y)
    y += channels["substrate"].height + 0.2
    for item in split_row:
        item.y = y
    y += split_row[0].w + PAD_TOP
    channels["split"].place(y)
    y += channels["split"].height + 0.2
    logic_y = y
    for item in logic_row:
        item.y = y
    y += 0.6 + PAD_TOP
    channels["logic"].place(y)
    # Leave room between the two wells for their buried layers
    y += max(channels["logic"].height, 5.0)
    ring_bottom = y
    y += 1.0 + RING_GAP + PAD_TOP
    for index, row in enumerate(array_rows):
        if 0 < index < 5:
            channels[f"array{index - 1}"].place(y)
            y += channels[f"array{index - 1}"].height + 0.2
        for item in row:
            item.y = y
        y += row[0].w + (0.18 if index == 0 else PAD_TOP)
    ring_top = y + RING_GAP

    for channel in channels.values():
        clashes = channel.clashes()
        if clashes:
            raise RuntimeError(f"stubs too close in {channel.name}: {clashes[:4]}")
        print(f"  {channel.name}: {len(channel.tracks)} tracks from y {channel.bottom:.2f}")

    # Draw the devices
    print("drawing")
    layout, top = kit.new_layout("narsen_trim")
    cells = {}
    items = [item for row in array_rows for item in row] + split_row + logic_row
    for item in items:
        if item.key not in cells:
            cells[item.key] = kit.device(layout, item.pcell, **item.params)
        kit.place(top, cells[item.key], item.x, item.y)
        if isinstance(item, Mos):
            gate_contact(top, item)

    # Draw the substrate strip under the split row and the ring of well ties
    strip = Tap("ptap1", "VSS", round(split_row[-1].x + split_row[-1].width - split_left, 2))
    strip.x, strip.y = split_left, substrate_y
    ring = [Tap("ntap1", "VDD", round(ring_right + 1 - ring_left, 2)) for _ in range(2)]
    ring[0].x, ring[0].y = ring_left, ring_bottom
    ring[1].x, ring[1].y = ring_left, ring_top
    side = round(ring_top - ring_bottom - 1.6, 2)
    ring += [Tap("ntap1", "VDD", 1.0, side), Tap("ntap1", "VDD", 1.0, side)]
    ring[2].x, ring[2].y = ring_left, ring_bottom + 1.3
    ring[3].x, ring[3].y = ring_right, ring_bottom + 1.3
    for item in [strip] + ring:
        if item.key not in cells:
            cells[item.key] = kit.device(layout, item.pcell, **item.params)
        kit.place(top, cells[item.key], item.x, item.y)
    for x in (ring_left, ring_right):
        kit.box(top, kit.METAL1, x + 0.08, ring_bottom + 0.5, x + 0.92, ring_top + 0.5)

    # Tie the dummies of the bottom and top rows straight to the ring
    for item in array_rows[0]:
        for x, _ in item.terminals():
            stub(top, x, ring_bottom + 0.5, item.y + 0.1)
        stub(top, item.gate_x, ring_bottom + 0.5, item.gate_y())
    for item in array_rows[4]:
        for x, _ in item.terminals():
            stub(top, x, item.y + item.w - 0.1, ring_top + 0.5)
        stub(top, item.gate_x, item.gate_y(), ring_top + 0.5)

    # Draw the stubs, tracks and vias of each channel
    for channel in channels.values():
        for x, net, side, start in channel.pins:
            y = channel.y_of(net)
            stub(top, x, min(y, start()), max(y, start()))
            kit.via1(top, x, y)
        for track, y in zip(channel.tracks, channel.track_y):
            for net, low, high in track:
                kit.box(top, kit.METAL2, low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)
        bridge_pads(top, channel, ring_left + 0.5)
        for x, net in channel.drops:
            if x == ring_left + 0.5:
                kit.via1(top, x, channel.y_of(net))
            else:
                kit.via2(top, x, channel.y_of(net))

    # Draw the Metal3 columns
    for x, _, _, net, reached in columns:
        ys = [channels[name].y_of(net) for name in reached]
        kit.box(top, kit.METAL3, x - COLUMN_WIDTH / 2, min(ys) - 0.2, x + COLUMN_WIDTH / 2, max(ys) + 0.2)

    # Draw the wells, buried layer and thick oxide
    well = (ring_left - WELL_MARGIN, ring_bottom - WELL_MARGIN, ring_right + 1 + WELL_MARGIN,
            ring_top + 1 + WELL_MARGIN)
    kit.box(top, kit.NWELL, *well)
    kit.box(top, kit.THICKGATEOX, *well)
    # Cover the kit's own buried layer under the ties and the one the rule deck grows in the well
    kit.box(top, kit.NBULAY, ring_left - 0.24, ring_bottom - 0.24, ring_right + 1.24, ring_top + 1.24)
    logic_well = (well_ties[0].x - WELL_MARGIN, logic_y - WELL_MARGIN, well_ties[1].x + 1 + WELL_MARGIN,
                  logic_y + 1 + WELL_MARGIN)
    kit.box(top, kit.NWELL, *logic_well)
    kit.box(top, kit.THICKGATEOX, logic_tie.x - 0.5, logic_y - 0.8, logic_well[2] + 0.3, logic_well[3] + 0.3)
    split_y = split_row[0].y
    kit.box(top, kit.THICKGATEOX, split_left - 0.5, split_y - 0.7,
            split_row[-1].x + split_row[-1].width + 0.5, split_y + split_row[0].w + 0.7)

    # Label the ports on their tracks
    for port in PORTS:
        channel = next(channels[name] for name in names if port in channels[name].nets())
        track = next(entry for entry in sum(channel.tracks, []) if entry[0] == port)
        kit.pin(top, kit.METAL2, port, track[1], channel.y_of(port))

    box = top.dbbox()
    print(f"block {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    kit.save(layout, path)


if __name__ == "__main__":
    build(sys.argv[1])
