"""Narsen comparator layout"""
import sys

import kit
from rows import PITCH, TAP_OFFSET, Block, channel_tracks

# Rows from bottom to top
# Each device is (name, w, l, left net, gate net, right net), with an optional extra gap before it.
# The PCell draws a source or drain column at each side of the gate, and LVS may swap them.
SINK_W = 31.2
SINK_L = 12
MATCHED_N = [
    ("DN1", SINK_W, SINK_L, "VSS", "VSS", "VSS"),
    ("XM10A", SINK_W, SINK_L, "VSS", "NGATE", "CTRL"),
    ("XM11A", SINK_W, SINK_L, "VSS", "NGATE", "REPLICA"),
    ("XM11B", SINK_W, SINK_L, "REPLICA", "NGATE", "VSS"),
    ("XM10B", SINK_W, SINK_L, "CTRL", "NGATE", "VSS"),
    ("DN2", SINK_W, SINK_L, "VSS", "VSS", "VSS"),
]
# The gaps open a lane for FLAG's spine between XIN1 and XHN and between XIP1 and XIP2A, and
# put the FLAG stubs of XIN1 and XIP1, and the VDD stubs of XIN2F and XIP4, on one x each.
OTHER_N = [
    ("XM11C", 6, 1, "TRIP", "NCAS", "REPLICA"),
    ("XIND", 4, 1, "VSS", "FS", "FS"),
    ("XIN1", 0.5, 2, "FS", "TRIP", "FLAG"),
    ("XHN", 1, 0.5, "FLAG", "OVPHOLD", "VSS", 0.7),
    ("XIN2B", 0.5, 2, "VSS", "FLAG", "NX"),
    ("XIN2A", 0.5, 0.5, "NX", "FLAG", "FLAGB"),
    ("XIN2F", 0.5, 0.5, "VDD", "FLAGB", "NX", 0.28),
    ("XIN3", 1, 0.5, "VSS", "FLAGB", "OVP"),
    ("XIN4", 0.5, 0.5, "SW", "FLAGB", "VSS"),
    ("XNCB", 0.75, 1, "NCAS", "NCAS", "NREF"),
    ("XMK", 8, 1, "VDD", "NREF", "REPLICA"),
    ("XNRF", 2, 10, "NREF", "NREF", "VSS"),
    ("XNB", 7.8, SINK_L, "NGATE", "NGATE", "VSS"),
    ("XNS", 7.8, SINK_L, "VSS", "NGATE", "PCAS"),
]
OTHER_P = [
    ("XM8C", 4, 1, "MID", "PCAS", "TRIP"),
    ("XFP", 2, 0.5, "VSS", "FS", "TRIP"),
    ("XHP", 2, 0.5, "FLAGL", "OVPHOLD", "FLAGH"),
    ("XIP1", 1, 0.5, "FLAGH", "TRIP", "FLAG", 0.22),
    ("XIP2A", 1, 0.5, "FLAGB", "FLAG", "PX", 0.7),
    ("XIP2B", 1, 0.5, "PX", "FLAG", "VDD"),
    ("XIP2F", 1, 0.5, "VSS", "FLAGB", "PX"),
    ("XIP3", 2, 0.5, "VDD", "FLAGB", "OVP"),
    ("XIP4", 1, 0.5, "VDD", "FLAGB", "SW"),
    ("XPS", 2, 8, "FLAGL", "PBIAS", "VDD"),
    ("XM9", 1, 0.5, "I2", "SW", "SNS"),
    ("XMS", 1, 0.5, "SNS", "VSS", "I1"),
    ("XM9D", 1, 0.5, "I2", "FLAGB", "D2"),
    ("XDD", 3.5, 7, "D2", "D2", "VDD"),
    ("XPB1", 2, 8, "VDD", "PBIAS", "NGATE"),
    ("XPB2", 2, 8, "NCAS", "PBIAS", "VDD"),
    ("XPR1", 0.5, 20, "VDD", "PCAS", "PCAS"),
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
    "C1": ["VSS", "REPLICA", "CTRL", "NGATE", "FLAGB", "OVPHOLD", "FLAG", "NREF", "FS", "NCAS",
           "TRIP"],
    "C2": ["VSS", "FS", "REPLICA", "NREF", "NCAS", "TRIP", "PCAS", "MID", "NGATE", "NX", "FLAG",
           "FLAGB", "OVP", "SW", "FLAGH", "PX", "FLAGL", "D2", "I2", "SNS", "I1", "VDD"],
    "C3": ["FLAG", "PCAS", "TRIP", "VSS", "FS", "OVPHOLD", "FLAGB", "SW", "D2", "PBIAS", "SNS", "VDD"],
    "C4": ["VDD", "SNS", "MID"],
}

# Vertical spines beside the rows, from the rows outwards
# Leave a free slot beside TRIP to keep its coupling to the next spine low.
LEFT_SPINES = ["TRIP", None, "OVPHOLD", "FS", "MID", "REPLICA", "SNS", "I1", "I2", "CTRL",
               "OVP", "SW", "FLAGB", "VDD", "VSS"]
RIGHT_SPINES = ["NGATE", "NCAS", "NREF", "PCAS", "D2", "PBIAS"]
PORTS = ["VDD", "VSS", "SNS", "CTRL", "I1", "I2", "OVP", "PBIAS", "OVPHOLD"]

def main(path):
    block = Block("narsen_cmp", PORTS)
    tallest = {name: max(d[1] for d in devices) for name, devices in
               (("N2", OTHER_N), ("P2", OTHER_P))}

    # Stack channels and rows
    c0_top = channel_tracks(block, "C0", CHANNELS["C0"], 0.0)
    n1_bottom = c0_top + 1.1
    n1_top = n1_bottom + SINK_W
    c1_top = channel_tracks(block, "C1", CHANNELS["C1"], n1_top + TAP_OFFSET)
    n2_top = c1_top + 1.1 + tallest["N2"]
    c2_top = channel_tracks(block, "C2", CHANNELS["C2"], n2_top + TAP_OFFSET)
    p2_bottom = c2_top + TAP_OFFSET
    c3_bottom = p2_bottom + tallest["P2"] + 1.1
    c3_top = channel_tracks(block, "C3", CHANNELS["C3"], c3_bottom)
    p1_bottom = c3_top + 1.1
    p1_top = p1_bottom + 7
    channel_tracks(block, "C4", CHANNELS["C4"], p1_top + TAP_OFFSET)

    # Draw the device rows
    n1 = block.row("n", MATCHED_N, n1_top, +1, "C1", "C0")
    n2 = block.row("n", OTHER_N, n2_top, +1, "C2", "C1")
    p2 = block.row("p", OTHER_P, p2_bottom, -1, "C2", "C3")
    p1 = block.row("p", MATCHED_P, p1_top, +1, "C4", "C3")

    # Tie the substrate above each long nMOS and at the row ends
    # The sinks are too tall for ties on one side to reach their far end, so tie below them too,
    # clear of the gate contact.
    for name, x, y, w, l in n1:
        block.tap("n", "C1", x + 0.34 + l / 2, n1_top + TAP_OFFSET)
        block.tap("n", "C0", x + 2.0, n1_bottom - TAP_OFFSET - 0.5)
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

    # Run FLAG's spine through its lane
    # FLAG is pulled up by 0.5 uA, so each fF on it adds 4 to 5 ns to the trip delay at ff_hot.
    placed = {name: (x, l) for name, x, _, _, l in n2 + p2}
    flag_x = (placed["XIN1"][0] + placed["XIN1"][1] + 0.53 + placed["XHN"][0] + 0.15) / 2
    block.spines(["FLAG"], flag_x, PITCH)
    block.draw_tracks()
    block.check()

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
