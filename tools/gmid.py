#!/usr/bin/env python3
"""gm/ID tables of the sg13_hv devices"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/osdi"
LENGTHS_UM = [0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH_UM = 10.0
VDS = 1.0
QUANTITIES = ["ids", "gm", "gds", "vdss", "cgg", "vth"]


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {OSDI / name}" for name in ("psp103.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(kind, length_um, out):
    device = f"@n.x1.nsg13_hv_{kind}"
    sign = 1 if kind == "nmos" else -1
    saves = " ".join(f"{device}[{q}]" for q in QUANTITIES)
    return f"""gm/ID sweep {kind} L={length_um}u
.lib {MODELS}/cornerMOShv.lib mos_tt
.temp 27
vg g 0 0
vd d 0 {sign * VDS}
X1 d g 0 0 sg13_hv_{kind} w={WIDTH_UM}u l={length_um}u
.control
save {saves}
dc vg 0 {sign * 2.5} {sign * 0.01}
wrdata {out} {saves}
.endc
.end
"""


def sweep(kind, folder):
    rows = []
    for length_um in LENGTHS_UM:
        out = folder / f"{kind}_{length_um}.dat"
        path = folder / f"{kind}_{length_um}.sp"
        path.write_text(deck(kind, length_um, out.name))
        subprocess.run(["ngspice", "-b", path.name], cwd=folder, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        data = np.loadtxt(out)
        vgs = np.abs(data[:, 0])
        ids, gm, gds, vdsat, cgg, vth = (np.abs(data[:, 2 * k + 1]) for k in range(6))
        keep = ids > 1e-12
        for v, i, g, o, s, c, t in zip(vgs[keep], ids[keep], gm[keep], gds[keep],
                                        vdsat[keep], cgg[keep], vth[keep]):
            rows.append((length_um, v, i / WIDTH_UM, g / i, o / i, g / (2 * np.pi * c), s, t))
    return rows


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gmid")
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    header = "l_um,vgs_v,id_per_w_a_per_um,gm_over_id_per_v,gds_over_id_per_v,ft_hz,vdsat_v,vth_v"
    for kind in ("nmos", "pmos"):
        print(f"sweeping sg13_hv_{kind} at tt, 27 C, |VDS| {VDS} V")
        rows = sweep(kind, folder)
        table = folder / f"sg13_hv_{kind}.csv"
        np.savetxt(table, np.array(rows), delimiter=",", header=header, comments="", fmt="%.6g")
        print(f"wrote {table} with {len(rows)} points")


if __name__ == "__main__":
    main()
