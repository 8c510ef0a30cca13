"""ngspice runs of the whole monitor"""
import os
import re
import subprocess
from pathlib import Path

from . import rawfile

ROOT = Path(__file__).resolve().parent.parent
OPTIONS = ".option method=gear reltol=1e-4"
MIDSCALE = 16


class SimulationError(RuntimeError):
    pass


class TimestepError(SimulationError):
    """ngspice stopped with a timestep too small."""


def nominal_header(header, temp=27, vdd=3.3):
    """Copy of a corner's header at another temperature and supply."""
    lines = []
    for line in header.splitlines():
        if re.match(r"\s*\.temp\b", line, re.I):
            line = f".temp {temp}"
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            line = f".param vdd={vdd}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def code_params(code):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} out of range")
    bits = " ".join(f"bit{k}={(code >> k) & 1}" for k in range(5))
    return f".param {bits}\n"


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set filetype=binary"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


class Bench:
    """Decks of the whole monitor in one run folder."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        self.header = header
        self.netlist = Path(netlist).resolve()
        self.count = 0

    def deck(self, title, code, sources, analysis, saves, power=""):
        return "\n".join([
            f"{title}",
            self.header,
            f".include {self.netlist}",
            f".include {ROOT / 'cells/narsen.spice'}",
            f".include {ROOT / 'benches/power_stage.spice'}",
            code_params(code),
            sources,
            f".include {ROOT / 'benches/fixture.spice'}",
            f"Xpower ctrl rail vin 0 power_stage {power}".rstrip(),
            "Xdut vdd 0 vref sense ctrl ovp trim4 trim3 trim2 trim1 trim0 narsen",
            OPTIONS,
            ".control",
            analysis,
            f"write out.raw {saves}",
            ".endc",
            ".end",
            "",
        ])

    def run(self, name, text, timeout=600):
        """Run one deck; return its raw vectors."""
        self.count += 1
        folder = self.folder / f"{self.count:02d}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "run.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{folder}: ngspice timed out") from error
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if re.search(r"timestep too small", log, re.I):
            raise TimestepError(f"{folder}: timestep too small, see run.log")
        # Pass a singular matrix that gmin stepping resolved, because the trim tool judges
        # the operating point itself.
        if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
            raise SimulationError(f"{folder}: ngspice failed, see run.log")
        return rawfile.read(folder / "out.raw")
