"""Narsen trim DAC layout"""
import sys

import kit
from rows import PITCH, TAP_OFFSET, Block, channel_tracks

COLUMN = 9.28   # unit pitch, 8.68 um of device and the row gap
DUMMY_P = ("DUMMY", 2, 8, "VDD", "VDD", "VDD")
DUMMY_N = ("DUMMY", 1, 8, "VSS", "VSS", "VSS")

# Unit array inside its ring of dummies, bottom row first
# Each device is (name, w, l, left net, gate net, right net), with an optional extra gap before it.
# Pairs are point-symmetric about XS43, so the partner of a device is turned round as well.
ARRAY = [
    [DUMMY_P] * 11,
    [DUMMY_P,
     ("XBA1", 2, 8, "VDD", "PBIAS", "BASE1"),
     ("XH1", 2, 8, "VDD", "PBIAS", "LADA"),
     ("XR0A", 2, 8, "LADE", "PBIAS", "RUNG0M"),
     ("XR2A", 2, 8, "LADC", "PBIAS", "RUNG2M"),
     ("XR3A", 2, 8, "LADB", "PBIAS", "RUNG3M"),
     ("XR1A", 2, 8, "LADD", "PBIAS", "RUNG1M"),
     ("XRTA", 2, 8, "LADE", "PBIAS", "RUNGTM"),
     ("XH3", 2, 8, "VDD", "PBIAS", "LADA"),
     ("XBB1", 2, 8, "BASE1", "PBIAS", "BASE2"),
     DUMMY_P],
    [DUMMY_P,
     ("XBA3", 2, 8, "VDD", "PBIAS", "BASE1"),
     ("XS10", 2, 8, "LADD", "PBIAS", "LADE"),
     ("XS32", 2, 8, "LADB", "PBIAS", "LADC"),
     ("XR4A", 2, 8, "LADA", "PBIAS", "RUNG4M"),
     ("XS43", 2, 8, "LADA", "PBIAS", "LADB"),
     ("XR4B", 2, 8, "RUNG4", "PBIAS", "RUNG4M"),
     ("XS21", 2, 8, "LADD", "PBIAS", "LADC"),
     ("XBC1", 2, 8, "TAIL", "PBIAS", "BASE2"),
     ("XBB3", 2, 8, "BASE2", "PBIAS", "BASE1"),
     DUMMY_P],
    [DUMMY_P,
     ("XBB2", 2, 8, "BASE2", "PBIAS", "BASE1"),
     ("XH4", 2, 8, "LADA", "PBIAS", "VDD"),
     ("XRTB", 2, 8, "VSS", "PBIAS", "RUNGTM"),
     ("XR1B", 2, 8, "RUNG1", "PBIAS", "RUNG1M"),
     ("XR3B", 2, 8, "RUNG3", "PBIAS", "RUNG3M"),
     ("XR2B", 2, 8, "RUNG2", "PBIAS", "RUNG2M"),
     ("XR0B", 2, 8, "RUNG0", "PBIAS", "RUNG0M"),
     ("XH2", 2, 8, "LADA", "PBIAS", "VDD"),
     ("XBA2", 2, 8, "BASE1", "PBIAS", "VDD"),
     DUMMY_P],
    [DUMMY_P] * 11,
]

# Split row under columns 2 to 8 of the array
SPLIT = [
    DUMMY_N + (2 * COLUMN,),
    ("XNI2A", 1, 8, "I2", "TAIL", "VSS"),
    ("XNI2B", 1, 8, "VSS", "TAIL", "I2"),
    ("XNI1", 1, 8, "I1", "TAIL", "VSS"),
    ("XND", 1, 8, "TAIL", "TAIL", "VSS"),
    ("XNI2C", 1, 8, "VSS", "TAIL", "I2"),
    DUMMY_N,
]

# Logic row, the nMOS of the bit inverters outside the well and the pMOS in it
INVERTERS = [
    ("XTI4N", 0.3, 0.5, "TRIM4B", "TRIM4", "VSS", 29.6),
    ("XTI3N", 0.3, 0.5, "TRIM3B", "TRIM3", "VSS"),
    ("XTI2N", 0.3, 0.5, "TRIM2B", "TRIM2", "VSS"),
    ("XTI1N", 0.3, 0.5, "TRIM1B", "TRIM1", "VSS"),
    ("XTI0N", 0.3, 0.5, "TRIM0B", "TRIM0", "VSS"),
]
STEERING = [
    ("XTI4P", 0.6, 0.5, "VDD", "TRIM4", "TRIM4B", 41.5),
    ("XSW4T", 0.6, 0.5, "TAIL", "TRIM4B", "RUNG4"),
    ("XSW4D", 0.6, 0.5, "RUNG4", "TRIM4", "VSS"),
    ("XTI3P", 0.6, 0.5, "VDD", "TRIM3", "TRIM3B"),
    ("XSW3T", 0.6, 0.5, "TAIL", "TRIM3B", "RUNG3"),
    ("XSW3D", 0.6, 0.5, "RUNG3", "TRIM3", "VSS"),
    ("XTI2P", 0.6, 0.5, "VDD", "TRIM2", "TRIM2B"),
    ("XSW2T", 0.6, 0.5, "TAIL", "TRIM2B", "RUNG2"),
    ("XSW2D", 0.6, 0.5, "RUNG2", "TRIM2", "VSS"),
    ("XTI1P", 0.6, 0.5, "VDD", "TRIM1", "TRIM1B"),
    ("XSW1T", 0.6, 0.5, "TAIL", "TRIM1B", "RUNG1"),
    ("XSW1D", 0.6, 0.5, "RUNG1", "TRIM1", "VSS"),
    ("XTI0P", 0.6, 0.5, "VDD", "TRIM0", "TRIM0B"),
    ("XSW0T", 0.6, 0.5, "TAIL", "TRIM0B", "RUNG0"),
    ("XSW0D", 0.6, 0.5, "RUNG0", "TRIM0", "VSS"),
]

# Routing channels, tracks listed from bottom to top
CHANNELS = {
    "C0": ["VSS", "I2", "I1", "TAIL"],
    "C1": ["TAIL", "VSS", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
           "TRIM4B", "TRIM3B", "TRIM2B", "TRIM1B", "TRIM0B"],
    "C2": ["VDD", "VSS", "TRIM4B", "TRIM3B", "TRIM2B", "TRIM1B", "TRIM0B",
           "TAIL", "RUNG4", "RUNG3", "RUNG2", "RUNG1", "RUNG0"],
    "A0": ["VDD", "BASE1", "LADA", "LADE", "RUNG0M", "LADC", "RUNG2M", "LADB", "RUNG3M",
           "LADD", "RUNG1M", "RUNGTM", "BASE2"],
    "A1": ["PBIAS", "VDD", "BASE1", "LADE", "LADD", "LADC", "LADB", "LADA", "RUNG4M",
           "RUNG4", "TAIL", "BASE2"],
    "A2": ["PBIAS", "VDD", "BASE2", "BASE1", "LADA", "VSS", "RUNGTM", "RUNG1", "RUNG1M",
           "RUNG3", "RUNG3M", "RUNG2", "RUNG2M", "RUNG0", "RUNG0M"],
    "A3": ["PBIAS", "VDD"],
}

# Metal2 spines as (x of the first, step, nets)
# Every spine crossing the array sits between the stubs of one column, at least 0.6 um from them.
SPINES = [
    (29.15, -PITCH, ["TRIM4B", "TRIM3B", "TRIM2B", "TRIM1B", "TRIM0B", "VDD", "VSS"]),
    (69.9, PITCH, ["RUNG4", "RUNG3", "RUNG2", "RUNG1", "RUNG0"]),
    (75.3, PITCH, ["TAIL"]),
    (10.03, PITCH, ["BASE1"]),
    (28.59, PITCH, ["LADE", "RUNGTM"]),
    (37.87, PITCH, ["LADC", "RUNG1M"]),
    (42.06, PITCH, ["LADB", "RUNG2M"]),
    (47.15, PITCH, ["LADA", None, None, "RUNG3M"]),
    (51.34, PITCH, ["PBIAS"]),
    (56.43, PITCH, ["LADD", "RUNG0M"]),
    (84.27, PITCH, ["BASE2"]),
    (30.19, 1.78, ["TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]),
    (45.65, 0.9, ["I2", "I1"]),
]
SUBSTRATE_TAPS = [21.1, 48.35, 80.0]
WELL_TAPS = [2.0, 21.1, 48.35, 80.0, 94.8]
PORTS = ["VDD", "VSS", "PBIAS", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "I1", "I2"]


def main(path):
    block = Block("narsen_trim", PORTS)

    # Stack the split and logic rows with their channels
    print("stacking rows and channels")
    c0_top = channel_tracks(block, "C0", CHANNELS["C0"], 0.0)
    split_bottom = c0_top + 1.1
    c1_top = channel_tracks(block, "C1", CHANNELS["C1"], split_bottom + 1 + 1.1)
    logic_top = c1_top + 1.1 + 0.6
    c2_top = channel_tracks(block, "C2", CHANNELS["C2"], logic_top + 1.1)

    # Stack the array, each active row facing the channel below with its sources and drains
    array_edges = [c2_top + 1.1 + 2]
    top = channel_tracks(block, "A0", CHANNELS["A0"], array_edges[0] + TAP_OFFSET)
    for channel in ("A1", "A2", "A3"):
        array_edges.append(top + 1.1)
        top = channel_tracks(block, channel, CHANNELS[channel], array_edges[-1] + 2 + 1.1)
    array_edges.append(top + TAP_OFFSET)

    # Draw the device rows
    print("placing rows")
    block.row("n", SPLIT, split_bottom, -1, "C0", "C1")
    block.row("n", INVERTERS, logic_top, +1, "C2", "C1")
    steering = block.row("p", STEERING, logic_top, +1, "C2", "C1")
    block.row("p", ARRAY[0], array_edges[0], +1, "A0", "A0")
    for index, (sd_channel, gate_channel) in enumerate([("A0", "A1"), ("A1", "A2"), ("A2", "A3")]):
        block.row("p", ARRAY[index + 1], array_edges[index + 1], -1, sd_channel, gate_channel)
    block.row("p", ARRAY[4], array_edges[4], -1, "A3", "A3")

    # Tie the substrate under the split row and the wells at both ends of the logic row
    for x in SUBSTRATE_TAPS:
        block.tap("n", "C0", x, block.tracks[("C0", "VSS")])
    steering_left = steering[0][1]
    steering_right = steering[-1][1] + 1.18
    block.tap("p", "C2", steering_left - 1.7, logic_top - 0.5)
    block.tap("p", "C2", steering_right + 1.7, logic_top - 0.5)

    # Tie the array's well on the VDD track of every channel
    for channel in ("A0", "A1", "A2", "A3"):
        for x in WELL_TAPS:
            block.tap("p", channel, x, block.tracks[(channel, "VDD")])

    # Join the channels through the spines
    print("joining channels")
    for x0, step, nets in SPINES:
        block.spines(nets, x0, step)
    block.draw_tracks()
    block.check()

    # Cover the rows, then the logic well and the array's well with its buried layer
    for kind, placed in block.rows:
        block.row_layers(kind, placed)
    kit.box(block.top, kit.NWELL, steering_left - 2.82, logic_top - 1.62,
            steering_right + 2.82, logic_top + 0.62)
    array_right = 10 * COLUMN + 8.68
    well = (-1.0, array_edges[0] - 3.0, array_right + 1.0, array_edges[4] + 3.0)
    kit.box(block.top, kit.NWELL, *well)
    kit.box(block.top, kit.NBULAY, *well)

    box = block.top.dbbox()
    print(f"block {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    kit.save(block.layout, path)


if __name__ == "__main__":
    main(sys.argv[1])
