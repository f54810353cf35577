import json
import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# Rules of the kit's deck, section 7.1 of the layout rules
RULES = ("a", "b", "c", "d", "e", "f", "g", "h", "i")


class AntennaError(Exception):
    pass


def kit_deck():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"


# Every limit at zero makes the deck list each gate with its ratios, which it gives only for a violation
SURVEY = {"Ant_a": 0, "Ant_b": 0, "Ant_c": 0, "Ant_d": 0, "Ant_e": 0, "Ant_f": 0, "Ant_g": 0}

# Cumulative ratios up to TopMetal2 and TopVia2, without and with a diode on the net
RATIOS = {
    "max_metal_ratio": ("Ant.b_TopMetal2", "sum_m1_tm2"),
    "max_via_ratio": ("Ant.d_TopVia2", "sum_v1_tv2"),
    "max_metal_ratio_diode": ("Ant.e_TopMetal2", "sum_m1_tm2"),
    "max_via_ratio_diode": ("Ant.f_TopVia2", "sum_v1_tv2"),
}


def run(deck, gds, cell, folder, klayout="klayout", name="antenna", limits=None):
    deck = Path(deck)
    if not deck.is_file():
        raise AntennaError(f"{deck}: no such deck")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{name}.lyrdb"
    report.unlink(missing_ok=True)

    # One thread, as the kit's deck takes every core by default
    command = [klayout, "-b", "-r", str(deck.resolve()),
               "-rd", f"input={Path(gds).resolve()}", "-rd", f"topcell={cell}",
               "-rd", f"report={report}", "-rd", f"log={folder / name}.log",
               "-rd", "threads=1", "-rd", "run_mode=deep"]

    # The deck lets its default rule file override the kit's, so the survey's limits go in as that file
    if limits is not None:
        rules = folder / f"{name}.json"
        rules.write_text(json.dumps({"drc_rules": limits}))
        command += ["-rd", f"drc_json_default={rules}"]

    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise AntennaError(f"{klayout}: {error.strerror}") from None
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise AntennaError(f"the deck ended with code {result.returncode}:\n{tail}")
    if not report.is_file():
        raise AntennaError(f"the deck wrote no report {report}")
    return report


def rule_of(category):
    match = re.fullmatch(r"Ant\.([a-z])(_\w+)?", category)
    if match is None or match.group(1) not in RULES:
        raise AntennaError(f"category {category!r} is no antenna rule")
    return match.group(1)


def read(report, cell):
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"{report}: unreadable: {error}") from None
    if root.tag != "report-database":
        raise AntennaError(f"{report}: no report database (root element {root.tag})")

    top = root.findtext("top-cell")
    if top != cell:
        raise AntennaError(f"{report}: top cell {top!r}, expected {cell}")

    categories = [element.findtext("name") for element in root.iterfind("categories/category")]
    seen = {rule_of(name) for name in categories}
    missing = [f"Ant.{rule}" for rule in RULES if rule not in seen]
    if missing:
        raise AntennaError(f"{report}: no category for {', '.join(missing)}")

    items = root.find("items")
    if items is None:
        raise AntennaError(f"{report}: no items list")
    found = []
    for item in items.iterfind("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in categories:
            raise AntennaError(f"{report}: an item of unknown category {name!r}")
        values = {}
        for value in item.iterfind("values/value"):
            match = re.fullmatch(r"\[#(\w+)\] float: (\S+)", (value.text or "").strip())
            if match is not None:
                values[match.group(1)] = float(match.group(2))
        found.append((name, values))
    return found


def count(report, cell):
    counts = {rule: 0 for rule in RULES}
    for name, _ in read(report, cell):
        counts[rule_of(name)] += 1
    return counts


def worst(report, cell):
    items = read(report, cell)
    figures = {"unprotected_gates": sum(name == RATIOS["max_metal_ratio"][0] for name, _ in items)}
    protected = sum(name == RATIOS["max_metal_ratio_diode"][0] for name, _ in items)
    if figures["unprotected_gates"] + protected == 0:
        raise AntennaError(f"{report}: the survey listed no gate, so its zero limits were not applied")
    for figure, (category, key) in RATIOS.items():
        ratios = []
        for name, values in items:
            if name != category:
                continue
            if key not in values:
                raise AntennaError(f"{report}: an item of {category} without {key}")
            ratios.append(values[key])
        if ratios:
            figures[figure] = max(ratios)
    return figures
