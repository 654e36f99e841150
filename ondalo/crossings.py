"""Sign-off configuration of the crossing corners, run outside CI."""

import csv
import sys
import tomllib
from pathlib import Path

BENCHES = ["term", "loop", "control", "current", "powerup", "sparam"]

# The five locked corners pair slow devices with wcs passives and fast ones with bcs.
# The crossings pair them the other way round, at low supply and hot, and at high supply and cold.
CORNERS = [
    {"name": "ss_bcs_hot", "process": "ss", "vdd": 3.0, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_bcs_cold", "process": "ss", "vdd": 3.6, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_wcs_hot", "process": "ff", "vdd": 3.0, "temp": 105, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_wcs_cold", "process": "ff", "vdd": 3.6, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
]


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    raise TypeError(f"no TOML form for {item!r}")


def table(header, entries):
    lines = [header]
    lines += [f"{key} = {value(entry)}" for key, entry in entries.items()]
    return "\n".join(lines) + "\n"


def configuration(project, limits):
    """Text of the crossings configuration from the parsed project and limits files."""
    known = {bench["name"]: bench for bench in project.get("bench", [])}
    missing = [name for name in BENCHES if name not in known]
    if missing:
        raise ValueError(f"signoff/ondalo.toml has no bench {', '.join(missing)}")

    parts = [f"# Written by ondalo/crossings.py from signoff/ondalo.toml and the locked limits\n"
             f'kind = {value(limits["kind"])}\nkit = {value(limits["kit"])}\n']
    parts.append(table("[models]", limits["models"]))
    for key in ("library", "spice"):
        if key in project:
            parts.append(table(f"[{key}]", project[key]))
    for cell in project.get("cell", []):
        parts.append(table("[[cell]]", cell))

    vref = {"vref": limits["corner"][0]["params"]["vref"]}
    for corner in CORNERS:
        parts.append(table("[[corner]]", dict(corner, params=vref)))
    for name in BENCHES:
        parts.append(table("[[bench]]", known[name]))

    # Sampled rows are left out. Rows bound at typical only are printed as stretch rows,
    # so that their figures are still recorded here without gating.
    for row in limits["spec"]:
        bench = row["figure"].split(".")[0]
        if bench not in BENCHES or "samples" in row:
            continue
        kept = {key: entry for key, entry in row.items() if key in ("name", "figure", "min", "max", "unit", "about", "stretch")}
        if "corners" in row:
            kept["stretch"] = True
        parts.append(table("[[spec]]", kept))
    return "\n".join(parts)


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    text = " and ".join(bounds) + f" {row.get('unit', '')}".rstrip()
    return text + (" (typical only)" if row.get("stretch") else "")


def worst(row, figures):
    """The printed figure with the least margin to the row's bounds (negative where it misses)."""
    def margin(text):
        value = float(text)
        margins = []
        if "min" in row:
            margins.append(value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value)
        return min(margins)
    return min(figures, key=margin)


def record(config, values):
    """An RST list-table of every row's figure at each crossing corner, from a run's values.csv rows."""
    corners = [corner["name"] for corner in config["corner"]]
    printed = {}
    for entry in values:
        printed.setdefault(entry["row"], {}).setdefault(entry["where"], []).append(entry["value"])
    rows = {row["name"]: row for row in config["spec"]}
    found = {name: {where: worst(rows[name], figures) for where, figures in places.items()}
             for name, places in printed.items() if name in rows}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    for row in config["spec"]:
        figures = found.get(row["name"], {})
        lines += [f"   * - {row['name']}", f"     - {limit_text(row)}"]
        lines += [f"     - {figures.get(corner, 'no value')}" for corner in corners]
    return "\n".join(lines)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--record":
        with open(sys.argv[2], "rb") as stream:
            config = tomllib.load(stream)
        values = Path("build/signoff/crossings/spec/values.csv")
        if not values.exists():
            sys.exit(f"error: no {values}: run make crossings first")
        with open(values) as stream:
            print(record(config, list(csv.DictReader(stream))))
        return
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m ondalo.crossings OUTPUT.toml, or --record OUTPUT.toml after a run")
    with open("signoff/ondalo.toml", "rb") as stream:
        project = tomllib.load(stream)
    with open(project["include"], "rb") as stream:
        limits = tomllib.load(stream)
    try:
        text = configuration(project, limits)
    except (KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


if __name__ == "__main__":
    main()
