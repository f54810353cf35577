import re

import numpy as np

from .noise import BOLTZMANN
from .reader import DataError

# Groups of noise sources, by instance path, first match wins
GROUPS = [
    ("gate_bias", r"xdut\.xrb[12]_"),
    # Both halves of M3's three gate-group switches, and the input shunt's switch
    ("switches", r"xdut\.xcore\.(xmode\.xm[np](8|9|10)|xpair\.xmsh)\."),
    ("bias_generator", r"xdut\.xcore\.x(bias|mode)\.|xiref\."),
    ("cascode_gates", r"xdut\.(xrcg1|xccg)"),
    # The input shunt's rppd and the rhigh that holds its switch's node at S
    ("input_shunt", r"xdut\.(xrsh|xcsh)"),
    ("pair", r"xdut\.xcore\.xpair\."),
    # The extraction flattens the core and renumbers its devices, so pair and bias generator merge
    ("core_extracted", r"xdut\.xcore\."),
    ("follower", r"xdut\.xbuf\."),
    # Rd is a PMOS, an rsil and an rppd in series (xmpd, xrd1, xrd2)
    ("tank", r"xdut\.(xrd\d*\.|xmpd\.|xld\.)"),
    # The damped decoupling and the bond wires' resistance
    ("supply", r"xdut\.xrdd\.|xpower\."),
    ("source_coil", r"xdut\.xls\."),
    ("gate_coil", r"xin\."),
]


def read_contributions(path):
    if not path.is_file():
        raise DataError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, separator, text = line.partition(" = ")
        try:
            values[name.strip().lower()] = float(text)
        except ValueError:
            raise DataError(f"{path}:{number}: cannot read {line!r}") from None
        if not separator:
            raise DataError(f"{path}:{number}: cannot read {line!r}")
    return values


def device_totals(values):
    # ngspice prints each device's total and then its parts under longer names (NAME_thermal,
    # NAME_end 1 ...), so a name is a total when no shorter printed name is its prefix.
    names = [name for name in values if name.startswith("onoise_")]
    known = set(names)
    totals = {}
    for name in names:
        cuts = [match.start() for match in re.finditer(r"[_ ]", name) if match.start() > len("onoise")]
        if not any(name[:cut] in known for cut in cuts):
            totals[name[len("onoise_"):]] = values[name]
    return totals


def measure(folder, t0=290.0, rs=50.0):
    path = folder / "contrib.txt"
    values = read_contributions(path)
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise DataError(f"{path}: no {name}")
    totals = device_totals(values)
    totals.pop("spectrum")
    if not totals:
        raise DataError(f"{path}: no device contributions")

    # The parts must add up to the printed output noise, else a source was read twice or missed
    power = {name: density ** 2 for name, density in totals.items()}
    whole = values["onoise_spectrum"] ** 2
    if abs(sum(power.values()) / whole - 1) > 0.01:
        raise DataError(f"{path}: contributions add up to {sum(power.values()) / whole:.3f} of the output noise")
    shares = {group: 0.0 for group, _ in GROUPS}
    shares["other"] = 0.0
    for name, value in power.items():
        path = name.split(".", 1)[1] if "." in name else name
        group = next((group for group, pattern in GROUPS if re.match(pattern, path)), "other")
        shares[group] += value / whole

    added = values["inoise_spectrum"] ** 2 / (4 * BOLTZMANN * t0 * rs)
    bias = shares["gate_bias"] + shares["bias_generator"] + shares["cascode_gates"] + shares["switches"]
    figures = {"nf_db": 10 * np.log10(1 + added),
               "nf_without_bias_db": 10 * np.log10(1 + added * (1 - bias)),
               "bias_share_pct": 100 * bias}
    figures.update({f"{group}_share_pct": 100 * share for group, share in shares.items()})
    return figures
