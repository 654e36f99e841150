"""Long records outside CI: the model's gate sweep and spectra, a mismatch run, and the code tables."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import crossings, model, model_bench, sparam, taps
from .wrdata import DataError

LIMITS = model_bench.ROOT / "signoff/ondalo.limits.toml"
with open(LIMITS, "rb") as stream:
    CORNERS = [corner["name"] for corner in tomllib.load(stream)["corner"]]
SWEEP_STEP_V = 1e-3
VREF = 1.2


def gate_sweep(folder, taps_folder):
    """The model's |S21| at 90 GHz over a fine gate sweep, against the taps bench's sweep.

    Between the codes the model interpolates each termination's R and C in the
    gate voltage. The taps bench simulates the termination and gate network
    alone at every string unit, so it checks that interpolation.
    """
    parts = model_bench.load_model(folder)
    interpolation = model_bench.interpolations(parts.fits)
    lowest, highest = interpolation.lowest, interpolation.highest
    gates = np.arange(lowest, highest, SWEEP_STEP_V)
    level = sparam.db(model.s21_against_gate(parts.coupler, interpolation, parts.inductor, parts.access, gates))
    rises = np.diff(level)

    simulated = taps.load(taps_folder)
    unit_gates = np.arange(taps.UNITS + 1) * VREF / taps.UNITS
    inside = (unit_gates >= lowest) & (unit_gates <= highest)
    modelled = sparam.db(model.s21_against_gate(parts.coupler, interpolation, parts.inductor, parts.access,
                                                unit_gates[inside]))
    difference = modelled - simulated[inside]
    return {
        "span_v": (lowest, highest),
        "largest_rise_db": float(rises.max()),
        "steepest_db_per_v": float(rises.min() / SWEEP_STEP_V),
        "against_taps_db": (float(difference.min()), float(difference.max())),
    }


def spectra(folder):
    """Worst |model - element| of |S21| over 80 to 100 GHz for each code, in dB."""
    modelled = model_bench.model_s21(model_bench.load_model(folder))
    element = sparam.load(folder)
    return {code: float(np.max(np.abs(sparam.db(modelled[code]) - sparam.db(element[code][1]))))
            for code in model_bench.CODES}


def mismatch(bench_folder):
    """{figure: (lowest, median, highest, samples)} over the sample folders of a --samples run."""
    figures = {}
    folders = sorted(Path(bench_folder).glob("tt_sample_*"))
    if not folders:
        raise DataError(f"{bench_folder}: no sample folders")
    for folder in folders:
        printed = {}
        for line in (folder / "post.log").read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                printed[name.strip()] = float(value)
        if not printed:
            raise DataError(f"{folder}: the post script printed no figures")
        for name, value in printed.items():
            figures.setdefault(name, []).append(value)
    counts = {len(values) for values in figures.values()}
    if counts != {len(folders)}:
        raise DataError(f"{bench_folder}: a figure is missing from some samples")
    return {name: (min(values), float(np.median(values)), max(values), len(values)) for name, values in figures.items()}


def code_record(folder):
    """The figures at 90 GHz of one corner's sparam run folder, each over the codes but the step spread.

    The insertion phase is unwrapped along the codes. The step spread is the rms
    over every code of the distance of |S21| in dB from the straight line through
    codes 0 and 15, which equal dB steps would follow.
    """
    sweeps = sparam.load(folder)
    centre = sparam.centre_index()
    through = np.array([sweeps[code][1][centre] for code in sparam.CODES])
    phase = np.degrees(np.unwrap(np.angle(through)))
    level = sparam.db(through)
    line = level[0] + (level[-1] - level[0]) * np.arange(len(level)) / (len(level) - 1)
    return {
        "phase_deg": phase,
        "relative_phase_deg": phase - phase[0],
        "level_db": level,
        "step_spread_db": float(np.sqrt(np.mean((level - line) ** 2))),
    }


def code_tables(root):
    """The datasheet's code tables at 90 GHz from a sign-off run's sparam folders, one a corner."""
    records = {}
    for corner in CORNERS:
        folder = Path(root) / corner
        if not folder.is_dir():
            raise DataError(f"{folder}: no such run folder")
        records[corner] = code_record(folder)

    columns = "  ".join(["=========="] * len(CORNERS))
    corners = "  ".join(f"{corner:>10}" for corner in CORNERS)
    tables = [
        ("Insertion phase of S21 at 90 GHz (degrees, unwrapped along the codes)", "phase_deg", "{:10.1f}"),
        ("Insertion phase of S21 at 90 GHz relative to code 0 (degrees)", "relative_phase_deg", "{:+10.1f}"),
        ("\\|S21\\| at 90 GHz (dB)", "level_db", "{:10.2f}"),
    ]
    lines = []
    for title, key, form in tables:
        lines += [title, "", f"====  {columns}", f"Code  {corners}", f"====  {columns}"]
        for code in sparam.CODES:
            lines.append(f"{code:4d}  " + "  ".join(form.format(records[corner][key][code]) for corner in CORNERS))
        lines += [f"====  {columns}", ""]

    spread = "  ".join(f"{records[corner]['step_spread_db']:10.3f}" for corner in CORNERS)
    lines += ["RMS deviation of \\|S21\\| at 90 GHz from equal dB steps over codes 0 to 15 (dB)", "",
              columns, corners, columns, spread, columns]
    return "\n".join(lines)


def characteristics(values_csv, limits_path=LIMITS, project_path=model_bench.ROOT / "signoff/ondalo.toml"):
    """An RST list-table of every row at the five corners and over the samples, from a run's values.csv."""
    with open(limits_path, "rb") as stream:
        limits = tomllib.load(stream)
    with open(project_path, "rb") as stream:
        rows = limits["spec"] + tomllib.load(stream).get("spec", [])
    printed = {}
    with open(values_csv) as stream:
        for entry in csv.DictReader(stream):
            where = "samples" if "sample" in entry["where"] else entry["where"]
            printed.setdefault(entry["row"], {}).setdefault(where, []).append(entry["value"])
    if not printed:
        raise DataError(f"{values_csv}: no rows")

    places = CORNERS + ["samples"]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {place}" for place in places]
    for row in rows:
        found = printed.get(row["name"], {})
        limit = crossings.limit_text(dict(row, stretch=False)) + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {row['name']}", f"     - {limit}"]
        lines += [f"     - {float(crossings.worst(row, found[place])):.4g}" if place in found else "     -"
                  for place in places]
    return "\n".join(lines)


def model_records(root, taps_root):
    print("Model gate sweep at 90 GHz (1 mV steps) and the model against the taps bench")
    print()
    print("=========  ===============  ==============  ===============  ===================")
    print("Corner     Span (V)         Largest rise    Steepest         Model - taps (dB)")
    print("=========  ===============  ==============  ===============  ===================")
    for corner in CORNERS:
        record = gate_sweep(root / corner, taps_root / corner)
        low, high = record["span_v"]
        below, above = record["against_taps_db"]
        print(f"{corner:<9}  {low:.3f} to {high:.3f}   {record['largest_rise_db']:+.4f} dB     "
              f"{record['steepest_db_per_v']:7.1f} dB/V     {below:+.2f} to {above:+.2f}")
    print("=========  ===============  ==============  ===============  ===================")
    print()
    print("Worst |model - element| of |S21| over 80 to 100 GHz, dB")
    print()
    rule = "=========  " + "  ".join(["====="] * 16)
    print(rule)
    print("Corner     " + "  ".join(f"{code:>5d}" for code in model_bench.CODES))
    print(rule)
    for corner in CORNERS:
        worst = spectra(root / corner)
        print(f"{corner:<9}  " + "  ".join(f"{worst[code]:5.2f}" for code in model_bench.CODES))
    print(rule)


def mismatch_record(bench_folder):
    print("Mismatch run of the sparam bench at tt, extracted core")
    print()
    print("==================  =========  =========  =========  =======")
    print("Figure              Lowest     Median     Highest    Samples")
    print("==================  =========  =========  =========  =======")
    for name, (lowest, median, highest, count) in sorted(mismatch(bench_folder).items()):
        print(f"{name:<18}  {lowest:9.3f}  {median:9.3f}  {highest:9.3f}  {count:7d}")
    print("==================  =========  =========  =========  =======")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["model", "mismatch", "characteristics", "codes"])
    parser.add_argument("paths", nargs="+", type=Path)
    arguments = parser.parse_args()
    try:
        if arguments.record == "model":
            model_records(*arguments.paths)
        elif arguments.record == "mismatch":
            mismatch_record(*arguments.paths)
        elif arguments.record == "codes":
            print(code_tables(*arguments.paths))
        else:
            print(characteristics(*arguments.paths))
    except (DataError, OSError, ValueError, TypeError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
