"""Corner headers for runs outside signoff"""
import os
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff/narsen.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# Crossings of the ranges, for the block benches outside CI
CROSSINGS = {
    "ss_cold_3v6": {"process": "ss", "vdd": 3.6, "temp": -20, "res": "wcs", "cap": "wcs", "vin": 1.62},
    "ff_hot_3v0": {"process": "ff", "vdd": 3.0, "temp": 105, "res": "bcs", "cap": "bcs", "vin": 1.98},
    "ss_hot": {"process": "ss", "vdd": 3.0, "temp": 105, "res": "bcs", "cap": "bcs", "vin": 1.62},
    "ff_cold": {"process": "ff", "vdd": 3.6, "temp": -20, "res": "wcs", "cap": "wcs", "vin": 1.98},
    "tt_res_wcs": {"process": "tt", "vdd": 3.3, "temp": 27, "res": "wcs", "cap": "bcs", "vin": 1.8},
    "tt_res_bcs": {"process": "tt", "vdd": 3.3, "temp": 27, "res": "bcs", "cap": "wcs", "vin": 1.8},
}


def corners():
    table = {}
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        table[corner["name"]] = {
            "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
            "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
            "vin": corner["params"]["vin"],
        }
    table.update(CROSSINGS)
    return table


def header(name, seed=None):
    corner = corners()[name]
    mismatch = "_mismatch" if seed is not None else ""
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}{mismatch}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}{mismatch}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}{mismatch}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vin={corner['vin']}",
    ]
    return "\n".join(lines) + "\n"
