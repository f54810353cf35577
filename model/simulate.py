import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "cells" / "lna.spice"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", flags=re.I)
# The mode driver of the benches is a kit inverter, which signoff's netlist of a command bench lacks.
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", flags=re.I | re.M)


class SimulationError(RuntimeError):
    pass


class Setting:
    """Where a run takes its corner and its cells from: signoff's header and netlist, and a folder."""

    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"no file {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = {name.lower() for name in SUBCKT.findall(self.netlist.read_text())}

    @classmethod
    def from_environment(cls, folder=None):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set (run as a signoff command bench)")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder or os.environ["SIGNOFF_DIR"])

    def top(self):
        """The LNA's top level with the netlist's cells in place of their schematics."""
        copy = self.folder / "lna_from_netlist.spice"
        lines, swapped = [], []
        for line in TOP.read_text().splitlines():
            match = INCLUDE.match(line)
            if match:
                target = (TOP.parent / match.group(1)).resolve()
                if target.stem.lower() in self.cells:
                    swapped.append(target.stem)
                    line = "* " + line
                else:
                    line = f".include {target}"
            lines.append(line)
        if "lna_core" not in swapped:
            raise SimulationError(f"the netlist {self.netlist} holds no lna_core for {TOP.name}")
        kit_cells = [] if "sg13g2_inv_1" in self.cells else [f".include {STDCELLS}"]
        copy.write_text("\n".join([f".include {self.netlist.resolve()}", *kit_cells, *lines]) + "\n")
        return copy


def deck_text(deck, setting, parameters):
    """Title, the corner's header, the netlist's cells, then the deck with absolute includes."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = (Path(deck).parent / match.group(1)).resolve()
            line = f".include {setting.top() if target == TOP.resolve() else target}"
        body.append(line)

    # The deck's own defaults come first, so the parameters given here win.
    given = [f".param {name}={value}" for name, value in parameters.items()]
    end = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
    body[end:end] = given
    header = setting.header.read_text().rstrip()
    return "\n".join([lines[0], header, f".include {setting.netlist.resolve()}", *body]) + "\n"


def run(deck, data, setting, name=None, **parameters):
    """Run one deck in the setting's folder and return the path of the data file that it writes."""
    name = name or Path(deck).stem
    path = setting.folder / f"{name}.sp"
    path.write_text(deck_text(deck, setting, parameters))
    target = setting.folder / data
    target.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=setting.folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (setting.folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.match(r"^\s*error", line, flags=re.I)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {path} (exit {result.returncode}) {' | '.join(errors[:3])}")
    if not target.is_file():
        raise SimulationError(f"ngspice wrote no {data} for {path}")
    return target
