"""Narsen comparator layout"""
import sys

import kit

# Rows from bottom to top
# Each device is (name, w, l, left net, gate net, right net), with an optional extra gap before it.
# The PCell draws a source or drain column at each side of the gate, and LVS may swap them.
MATCHED_N = [
    ("DN1", 10.4, 10, "VSS", "VSS", "VSS"),
    ("XM10A", 10.4, 10, "VSS", "NGATE", "CTRL"),
    ("XM11A", 10.4, 10, "VSS", "NGATE", "REPLICA"),
    ("XM11B", 10.4, 10, "REPLICA", "NGATE", "VSS"),
    ("XM10B", 10.4, 10, "CTRL", "NGATE", "VSS"),
    ("DN2", 10.4, 10, "VSS", "VSS", "VSS"),
]
OTHER_N = [
    ("XM11C", 6, 1, "TRIP", "NCAS", "REPLICA"),
    ("XIN1", 0.5, 0.5, "VSS", "TRIP", "FLAG"),
    ("XHN", 2, 0.5, "FLAG", "OVPHOLD", "VSS"),
    ("XIN2", 0.5, 0.5, "VSS", "FLAG", "FLAGB"),
    ("XIN3", 1, 0.5, "VSS", "FLAGB", "OVP"),
    ("XNCB", 0.75, 1, "NCAS", "NCAS", "NREF"),
    ("XMK", 8, 1, "REPLICA", "NREF", "VDD", 0.5),
    ("XNRF", 2, 10, "NREF", "NREF", "VSS"),
    ("XNB", 2.6, 10, "VSS", "NGATE", "NGATE"),
    ("XNS", 2.6, 10, "VSS", "NGATE", "PCAS"),
]
OTHER_P = [
    ("XM8C", 4, 1, "MID", "PCAS", "TRIP"),
    ("XIP1", 1, 0.5, "FLAG", "TRIP", "FLAGH"),
    ("XHP", 2, 0.5, "FLAGH", "OVPHOLD", "VDD"),
    ("XIP2", 1, 0.5, "VDD", "FLAG", "FLAGB"),
    ("XIP3", 2, 0.5, "VDD", "FLAGB", "OVP"),
    ("XM9", 1, 0.5, "I2", "FLAG", "SNS"),
    ("XMS", 1, 0.5, "SNS", "VSS", "I1"),
    ("XPB1", 2, 8, "VDD", "PBIAS", "NGATE"),
    ("XPB2", 2, 8, "VDD", "PBIAS", "NCAS"),
    ("XPR1", 5, 20, "VDD", "PREP", "PREP"),
    ("XPR2", 2, 4, "PREP", "PCAS", "PCAS"),
]
MATCHED_P = [
    ("DP1", 7, 7, "VDD", "VDD", "VDD"),
    ("XM7A", 7, 7, "VDD", "SNS", "SNS"),
    ("XM8A", 7, 7, "VDD", "SNS", "MID"),
    ("XM8B", 7, 7, "MID", "SNS", "VDD"),
    ("XM7B", 7, 7, "SNS", "SNS", "VDD"),
    ("DP2", 7, 7, "VDD", "VDD", "VDD"),
]

# Routing channels, tracks listed from bottom to top
CHANNELS = {
    "C0": ["VSS", "NGATE"],
    "C1": ["VSS", "CTRL", "REPLICA", "FLAG", "FLAGB", "OVPHOLD", "NGATE", "NREF", "NCAS", "TRIP"],
    "C2": ["VSS", "REPLICA", "NREF", "NCAS", "TRIP", "PCAS", "NGATE", "FLAG", "FLAGB", "OVP",
           "MID", "FLAGH", "I2", "SNS", "I1", "PREP", "VDD"],
    "C3": ["FLAG", "PCAS", "TRIP", "VSS", "FLAGB", "OVPHOLD", "PBIAS", "PREP", "SNS", "VDD"],
    "C4": ["VDD", "SNS", "MID"],
}

# Vertical spines beside the rows, from the rows outwards
# Leave a free slot beside TRIP to keep its coupling to the next spine low.
LEFT_SPINES = ["TRIP", None, "OVPHOLD", "FLAG", "FLAGB", "MID", "REPLICA", "SNS",
               "CTRL", "OVP", "I1", "I2", "VDD", "VSS"]
RIGHT_SPINES = ["NGATE", "NCAS", "NREF", "PCAS", "PREP", "PBIAS"]
PORTS = ["VDD", "VSS", "SNS", "CTRL", "I1", "I2", "OVP", "PBIAS", "OVPHOLD"]

GAP = 0.6          # Activ to Activ inside a row, keeps the via pads of neighbours 0.21 apart
PITCH = 0.6        # track and spine pitch, via pad to next line
LINE = 0.2
TAP_OFFSET = 2.1   # tap centre from the row's Activ edge, clear of ThickGateOx and pSD
MARGIN = {"n": 0.27, "p": 0.62}


class Block:
    def __init__(self, name):
        self.layout, self.top = kit.new_layout(name)
        self.tracks = {}      # (channel, net) -> y
        self.points = {}      # (channel, net) -> x of every stub and spine on the track
        self.rows = []

    def track(self, channel, net, x):
        self.points.setdefault((channel, net), []).append(x)
        return self.tracks[(channel, net)]

    # Place a row with its source and drain edge at edge_y
    def row(self, kind, devices, edge_y, sd_dir, sd_channel, gate_channel):
        pcell = "nmosHV" if kind == "n" else "pmosHV"
        x = 0.0
        placed = []
        for name, w, l, left, gate, right, *extra in devices:
            x += extra[0] if extra else 0.0
            cell = kit.device(self.layout, pcell, w=f"{w}u", l=f"{l}u", ng="1")
            origin_y = edge_y if sd_dir < 0 else edge_y - w
            kit.place(self.top, cell, x, origin_y)
            placed.append((name, x, origin_y, w, l))

            # Take source and drain to the channel on the edge side
            via_y = edge_y - sd_dir * 0.2
            for strip_x, net in ((x + 0.15, left), (x + l + 0.53, right)):
                self.stub(sd_channel, net, strip_x, via_y)

            # Contact the gate beyond the far end of the Activ
            gate_x = x + 0.34 + l / 2
            gate_edge = origin_y + w if sd_dir < 0 else origin_y
            self.gate_contact(gate_x, gate_edge, -sd_dir)
            self.stub(gate_channel, gate, gate_x, gate_edge - sd_dir * 0.5)
            x += l + 0.68 + GAP
        self.rows.append((kind, placed))
        return placed

    def gate_contact(self, x, edge_y, direction):
        def span(a, b):
            return edge_y + direction * a, edge_y + direction * b
        y1, y2 = span(0, 0.37)
        kit.box(self.top, kit.GATPOLY, x - 0.15, y1, x + 0.15, y2)
        y1, y2 = span(0.14, 0.30)
        kit.box(self.top, kit.CONT, x - 0.08, y1, x + 0.08, y2)
        y1, y2 = span(0.09, 0.695)
        kit.box(self.top, kit.METAL1, x - 0.15, y1, x + 0.15, y2)

    # Join a Metal1 point to its net's track with Via1, a Metal2 stub and Via2
    def stub(self, channel, net, x, y):
        track_y = self.track(channel, net, x)
        kit.via1(self.top, x, y)
        kit.wire(self.top, kit.METAL2, [(x, y), (x, track_y)], LINE)
        kit.via2(self.top, x, track_y)

    # Place a substrate or well tap and join it to a supply track
    def tap(self, kind, channel, x, y):
        cell = kit.device(self.layout, "ptap1" if kind == "n" else "ntap1", w="1u", l="1u")
        kit.place(self.top, cell, x - 0.5, y - 0.5)
        self.stub(channel, "VSS" if kind == "n" else "VDD", x, y)

    # Join each net's tracks through one Metal2 spine, and label the ports on it
    def spines(self, nets, x0, step):
        for index, net in enumerate(nets):
            x = x0 + index * step
            if net is None:
                continue
            ys = [y for (channel, name), y in self.tracks.items()
                  if name == net and (channel, name) in self.points]
            for channel, name in list(self.points):
                if name == net:
                    self.points[(channel, name)].append(x)
                    kit.via2(self.top, x, self.tracks[(channel, name)])
            if len(ys) > 1:
                kit.wire(self.top, kit.METAL2, [(x, min(ys)), (x, max(ys))], LINE)
            if net in PORTS:
                kit.pin(self.top, kit.METAL2, net, x, max(ys))

    # Draw each Metal3 track across its stubs and spines
    def draw_tracks(self):
        for key, xs in self.points.items():
            y = self.tracks[key]
            kit.wire(self.top, kit.METAL3, [(min(xs), y), (max(xs), y)], LINE)

    # Cover each row with one ThickGateOx rectangle, and pMOS rows with pSD
    def row_layers(self, kind, placed):
        margin = MARGIN[kind]
        x1 = min(x for _, x, _, _, _ in placed) - margin
        x2 = max(x + l + 0.68 for _, x, _, _, l in placed) + margin
        y1 = min(y for _, _, y, _, _ in placed) - max(margin, 0.52)
        y2 = max(y + w for _, _, y, w, _ in placed) + max(margin, 0.52)
        kit.box(self.top, kit.THICKGATEOX, x1, y1, x2, y2)
        if kind == "p":
            kit.box(self.top, kit.PSD, x1 + 0.44, y1 + 0.22, x2 - 0.44, y2 - 0.22)


def channel_tracks(block, channel, first_y):
    for index, net in enumerate(CHANNELS[channel]):
        block.tracks[(channel, net)] = first_y + index * PITCH
    return first_y + (len(CHANNELS[channel]) - 1) * PITCH


def main(path):
    block = Block("narsen_cmp")
    tallest = {name: max(d[1] for d in devices) for name, devices in
               (("N2", OTHER_N), ("P2", OTHER_P))}

    # Stack channels and rows
    c0_top = channel_tracks(block, "C0", 0.0)
    n1_bottom = c0_top + 1.1
    n1_top = n1_bottom + 10.4
    c1_top = channel_tracks(block, "C1", n1_top + TAP_OFFSET)
    n2_top = c1_top + 1.1 + tallest["N2"]
    c2_top = channel_tracks(block, "C2", n2_top + TAP_OFFSET)
    p2_bottom = c2_top + TAP_OFFSET
    c3_bottom = p2_bottom + tallest["P2"] + 1.1
    c3_top = channel_tracks(block, "C3", c3_bottom)
    p1_bottom = c3_top + 1.1
    p1_top = p1_bottom + 7
    channel_tracks(block, "C4", p1_top + TAP_OFFSET)

    # Draw the device rows
    n1 = block.row("n", MATCHED_N, n1_top, +1, "C1", "C0")
    n2 = block.row("n", OTHER_N, n2_top, +1, "C2", "C1")
    p2 = block.row("p", OTHER_P, p2_bottom, -1, "C2", "C3")
    p1 = block.row("p", MATCHED_P, p1_top, +1, "C4", "C3")

    # Tie the substrate above each long nMOS and at the row ends
    for name, x, y, w, l in n1:
        block.tap("n", "C1", x + 0.34 + l / 2, n1_top + TAP_OFFSET)
    for name, x, y, w, l in n2:
        if l >= 10:
            block.tap("n", "C2", x + 0.34 + l / 2, n2_top + TAP_OFFSET)
    n2_right = max(x + l + 0.68 for _, x, _, _, l in n2)
    block.tap("n", "C2", -1.7, n2_top - 0.5)
    block.tap("n", "C2", n2_right + 1.7, n2_top - 0.5)

    # Tie the well under each long pMOS and at the row ends
    for name, x, y, w, l in p2:
        if l >= 8:
            block.tap("p", "C2", x + 0.34 + l / 2, p2_bottom - TAP_OFFSET)
    p2_right = max(x + l + 0.68 for _, x, _, _, l in p2)
    block.tap("p", "C2", -1.7, p2_bottom + 0.5)
    block.tap("p", "C2", p2_right + 1.7, p2_bottom + 0.5)
    for name, x, y, w, l in p1:
        block.tap("p", "C4", x + 0.34 + l / 2, p1_top + TAP_OFFSET)

    # Join the channels through the spines
    right_edge = max(n2_right, p2_right, max(x + l + 0.68 for _, x, _, _, l in n1 + p1)) + 3.2
    block.spines(LEFT_SPINES, -3.2, -PITCH)
    block.spines(RIGHT_SPINES, right_edge, PITCH)
    block.draw_tracks()

    # Cover the rows, then one well with its buried layer over both pMOS rows
    for kind, placed in block.rows:
        block.row_layers(kind, placed)
    well = (-2.7, p2_bottom - TAP_OFFSET - 1.0,
            max(p2_right, max(x + l + 0.68 for _, x, _, _, l in p1)) + 2.7, p1_top + TAP_OFFSET + 1.0)
    kit.box(block.top, kit.NWELL, *well)
    kit.box(block.top, kit.NBULAY, *well)

    kit.save(block.layout, path)


if __name__ == "__main__":
    main(sys.argv[1])
