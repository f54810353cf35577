import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "cells" / "lna.spice"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", flags=re.I)
# The mode driver of the benches is a kit inverter, which signoff's netlist of a command bench may lack.
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", flags=re.I | re.M)


class SimulationError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None


class Setting:
    """Where a run takes its corner and its cells from: signoff's header, the netlist whose cells
    replace their schematics (none for the schematics of cells/), and a folder."""

    def __init__(self, header, netlist, folder):
        self.header = Path(header)
        self.netlist = Path(netlist) if netlist is not None else None
        self.folder = Path(folder)
        for kind, path in (("header", self.header), ("netlist", self.netlist)):
            if path is not None and not path.is_file():
                raise SimulationError(f"no {kind} {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = {name.lower() for name in SUBCKT.findall(read(self.netlist))} if self.netlist else set()

    @classmethod
    def from_environment(cls, folder=None, schematic=False):
        names = ("SIGNOFF_HEADER", "SIGNOFF_DIR") if schematic else ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set (run as a signoff command bench)")
        netlist = None if schematic else os.environ["SIGNOFF_NETLIST"]
        return cls(os.environ["SIGNOFF_HEADER"], netlist, folder or os.environ["SIGNOFF_DIR"])

    def inside(self, name):
        return Setting(self.header, self.netlist, self.folder / name)

    def top(self):
        """The LNA's top level with every cell that the netlist defines in place of its schematic."""
        if self.netlist is None:
            return TOP
        copy = self.folder / "lna_from_netlist.spice"
        lines, swapped = [], []
        for line in read(TOP).splitlines():
            match = INCLUDE.match(line)
            if match:
                target = (TOP.parent / match.group(1)).resolve()
                if target.stem.lower() in self.cells:
                    swapped.append(target.stem)
                    line = "* " + line
                else:
                    line = f".include {target}"
            lines.append(line)
        if not swapped:
            raise SimulationError(f"the netlist {self.netlist} holds none of the cells of {TOP.name}")
        copy.write_text("\n".join(lines) + "\n")
        return copy


def deck_text(deck, setting, parameters):
    """Title, the corner's header, the netlist's cells, then the deck with absolute includes, and
    the header's and the given parameters once more ahead of the control block."""
    lines = read(deck).splitlines()
    if not lines:
        raise SimulationError(f"{deck} is empty")
    body, top = [], False
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = (Path(deck).parent / match.group(1)).resolve()
            top |= target == TOP.resolve()
            line = f".include {setting.top() if target == TOP.resolve() else target}"
        body.append(line)
    cells = []
    if setting.netlist is not None:
        if not top and not setting.cells & {"lna_core", "lna_buffer"}:
            raise SimulationError(f"{deck} does not include {TOP.relative_to(ROOT)}, so it takes nothing from the netlist")
        cells = [f".include {setting.netlist.resolve()}"]
    if "sg13g2_inv_1" not in setting.cells:
        cells.append(f".include {STDCELLS}")

    # The deck's own defaults (board.spice's wires and reference) come first, so that the header's
    # values for a row or a crossing, and then the parameters given here, win.
    header = read(setting.header).rstrip()
    given = [line for line in header.splitlines() if line.lower().startswith(".param")]
    given += [f".param {name}={value}" for name, value in parameters.items()]
    end = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
    body[end:end] = given
    return "\n".join([lines[0], header, *cells, *body]) + "\n"


def run(deck, data, setting, name=None, **parameters):
    """Run one deck in the setting's folder and return the path of the last data file that it writes."""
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
