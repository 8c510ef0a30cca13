"""Rows and channels of a drawn block"""
import kit

GAP = 0.6          # Activ to Activ inside a row, keeps the via pads of neighbours 0.21 apart
PITCH = 0.6        # track and spine pitch, via pad to next line
LINE = 0.2
TAP_OFFSET = 2.1   # tap centre from the row's Activ edge, clear of ThickGateOx and pSD
MARGIN = {"n": 0.27, "p": 0.62}
SPACE = 0.21       # Metal2 to Metal2


class Block:
    """Rows of PCells joined through Metal3 tracks in channels and Metal2 spines."""

    def __init__(self, name, ports):
        self.layout, self.top = kit.new_layout(name)
        self.ports = ports
        self.tracks = {}      # (channel, net) -> y
        self.points = {}      # (channel, net) -> x of every stub and spine on the track
        self.rows = []
        self.metal2 = []      # (net, x1, y1, x2, y2) of every stub and spine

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
            # A device under 0.5 um wide gets its via on the Activ edge, clear of its gate contact.
            via_y = edge_y - sd_dir * min(0.2, w - 0.3)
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
        self.mark(net, x, [y, track_y])

    # Place a substrate or well tap and join it to a supply track
    def tap(self, kind, channel, x, y):
        cell = kit.device(self.layout, "ptap1" if kind == "n" else "ntap1", w="1u", l="1u")
        kit.place(self.top, cell, x - 0.5, y - 0.5)
        self.stub(channel, "VSS" if kind == "n" else "VDD", x, y)

    # Join each net's tracks through one Metal2 spine, and label the ports on it
    def spines(self, nets, x0, step):
        for index, net in enumerate(nets):
            if net is not None:
                self.spine(net, x0 + index * step)

    def spine(self, net, x):
        keys = [key for key in self.points if key[1] == net]
        ys = [self.tracks[key] for key in keys]
        for key in keys:
            self.points[key].append(x)
            kit.via2(self.top, x, self.tracks[key])
        if len(ys) > 1:
            kit.wire(self.top, kit.METAL2, [(x, min(ys)), (x, max(ys))], LINE)
        if net in self.ports:
            kit.pin(self.top, kit.METAL2, net, x, max(ys))
        if ys:
            self.mark(net, x, ys)

    # Draw each Metal3 track across its stubs and spines
    def draw_tracks(self):
        for key, xs in self.points.items():
            y = self.tracks[key]
            kit.wire(self.top, kit.METAL3, [(min(xs), y), (max(xs), y)], LINE)

    # Keep the line and via pads of a vertical Metal2 wire for the check
    def mark(self, net, x, ys):
        half = kit.VIA_PAD / 2
        self.metal2.append((net, x - LINE / 2, min(ys), x + LINE / 2, max(ys)))
        self.metal2 += [(net, x - half, y - half, x + half, y + half) for y in ys]

    # Stop when the stubs and spines of two nets come closer than the Metal2 spacing
    def check(self):
        # Allow half a database unit, so shapes exactly 0.21 um apart pass
        space = SPACE - 0.0005
        shapes = sorted(self.metal2, key=lambda shape: shape[1])
        for index, (net, x1, y1, x2, y2) in enumerate(shapes):
            for other, u1, v1, u2, v2 in shapes[index + 1:]:
                if u1 - x2 >= space:
                    break
                if other != net and v1 - y2 < space and y1 - v2 < space:
                    raise RuntimeError(f"Metal2 of {net} and {other} too close near ({x1:.2f}, {y1:.2f})")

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


def channel_tracks(block, channel, nets, first_y):
    """Give each net of a channel its track, bottom first, and return the top track's y."""
    for index, net in enumerate(nets):
        block.tracks[(channel, net)] = first_y + index * PITCH
    return first_y + (len(nets) - 1) * PITCH
