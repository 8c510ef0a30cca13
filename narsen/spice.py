"""ngspice runs of the whole monitor"""
import os
import re
import subprocess
from pathlib import Path

from . import rawfile

ROOT = Path(__file__).resolve().parent.parent
OPTIONS = ".option method=gear reltol=1e-4"
MIDSCALE = 16
STEP_AT = 200e-9
EDGE = 10e-9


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


def design_header(header):
    """Copy of a header without the mismatch draw, for the design's own block parameters."""
    return re.sub(r"^(\s*\.lib\s+\S+\s+\S+?)_mismatch\b", r"\1", header, flags=re.M | re.I)


def check_regulation(vectors, vdd):
    """Refuse a whole-circuit run that does not start in regulation with OVP low."""
    rail, ovp = vectors["v(rail)"], vectors["v(ovp)"]
    if abs(rail[0] - 1.2) > 0.05 or ovp[0] > vdd / 2:
        raise SimulationError(f"operating point out of regulation: rail {rail[0]:.3f} V, "
                              f"OVP {ovp[0]:.2f} V")


def code_params(code):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} out of range")
    bits = " ".join(f"bit{k}={(code >> k) & 1}" for k in range(5))
    return f".param {bits}\n"


# Lead a whole-circuit operating point to regulation, as the plain decks do
REGULATION_NODESET = f".include {ROOT / 'benches/nodeset.spice'}\n"


def step_sources(step_mv, vdd):
    """Supply and the rail step at SENSE, with a 10 ns edge."""
    height = step_mv / 1000
    return (f"Vdd vdd 0 {vdd}\n"
            f"Vstep sense rail PWL(0 0 {STEP_AT} 0 {STEP_AT + EDGE} {height})\n")


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    # Let a failed DC operating point fall back to 100 us of transient, long enough for the soft
    # start, because the default 10 us fallback ends mid start-up.
    lines = ["set num_threads=1", "set ng_nomodcheck", "set filetype=binary",
             "optran 1 1 1 100n 100u 0"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9}


def spice_number(text):
    """A SPICE number such as 10.4u or 2meg as a float; trailing unit letters are ignored."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"cannot read {text!r} as a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def _netlist_lines(path, seen=None):
    """Lines of a netlist with its includes in place and continuations joined."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        include = re.match(r"\s*\.inc(?:lude)?\s+['\"]?([^'\"]+)['\"]?", line, re.I)
        if include:
            lines += _netlist_lines(path.parent / include.group(1).strip(), seen)
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_devices(netlist, cell):
    """Each MOS of a subcircuit as name: (model, drain, gate, source, body, w, l)."""
    devices, inside = {}, False
    for line in _netlist_lines(netlist):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xXmM" and len(words) > 5 and "=" not in words[5]:
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params or "l" not in params:
                continue
            nets = [net.lower() for net in words[1:5]]
            devices[words[0].lower()] = (words[5].lower(), *nets,
                                         spice_number(params["w"]), spice_number(params["l"]))
    if not devices:
        raise SimulationError(f"{netlist}: no devices of {cell}")
    return devices


def _signature(device):
    model, drain, gate, source, body, width, length = device
    return model, gate, frozenset((drain, source)), body, round(width * 1e9), round(length * 1e9)


def instance_names(netlist, cell, names):
    """Instances in a netlist that stand for schematic devices of a cell.

    An extraction renumbers the devices, so each is found by its model, nets and size.
    """
    schematic = subckt_devices(ROOT / f"cells/{cell}.spice", cell)
    found = subckt_devices(netlist, cell)
    result = {}
    for name in names:
        if name in found:
            result[name] = name
            continue
        matches = [instance for instance, device in found.items()
                   if _signature(device) == _signature(schematic[name])
                   and instance not in result.values()]
        if not matches:
            raise SimulationError(f"{netlist}: no instance of {cell} matches {name}")
        result[name] = matches[0]
    return result


class Bench:
    """Decks of the whole monitor in one run folder."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        self.header = header
        self.netlist = Path(netlist).resolve()
        self.count = 0
        self.names = {}
        self.nodesets = {}
        self.last = None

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
        self.last = self.folder / f"{self.count:02d}_{name}"
        return run_deck(self.last, text, timeout)


def initial_solution(log):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    if "Initial Transient Solution" not in log:
        return {}
    lines = iter(log.split("Initial Transient Solution", 1)[1].splitlines())

    # Skip to the rule under the column titles
    for line in lines:
        if line.split()[:1] == ["----"]:
            break
    voltages = {}
    for line in lines:
        words = line.split()
        if len(words) != 2:
            break
        name, value = words
        if re.fullmatch(r"[\w.]+", name):
            voltages[name] = float(value)
    return voltages


def nodeset(voltages):
    """A .nodeset card for node voltages, or nothing."""
    if not voltages:
        return ""
    return ".nodeset " + " ".join(f"v({name})={value:.9g}" for name, value in voltages.items())


def run_deck(folder, text, timeout=600):
    """Run one deck in its own folder; return the vectors of its out.raw."""
    folder = Path(folder)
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
    # Pass a singular matrix that gmin stepping resolved, because the callers judge the
    # operating point themselves.
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise SimulationError(f"{folder}: ngspice failed, see run.log")
    return rawfile.read(folder / "out.raw")
