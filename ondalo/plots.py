"""Datasheet figures from a sign-off run, one small PNG each."""

import argparse
import csv
import io
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.cm import ScalarMappable
from matplotlib.colors import BoundaryNorm, ListedColormap
from matplotlib.ticker import FuncFormatter, LogLocator, MultipleLocator
from PIL import Image

from . import compress, model_bench, noise, sparam
from .records import CORNERS, LIMITS
from .wrdata import DataError

RUN = Path("build/signoff/ondalo/spec")
DOC = Path("doc")
TYPICAL = "tt"
CODES = list(sparam.CODES)


def model_limits(path=LIMITS):
    """((last code, model error limit in dB), ...) of the locked rows model_low and model_high."""
    with open(path, "rb") as stream:
        bounds = {row["name"]: row.get("max") for row in tomllib.load(stream)["spec"]}
    return ((model_bench.LOW_CODES[-1], bounds["model_low"]), (model_bench.HIGH_CODES[-1], bounds["model_high"]))


SIZE = (6.0, 3.5)
DPI = 100
STYLE = {
    "font.size": 8,
    "axes.grid": True,
    "grid.alpha": 0.5,
    "grid.linewidth": 0.6,
    "legend.fontsize": 7,
    "legend.framealpha": 0.9,
    "lines.linewidth": 1.2,
    "lines.markersize": 3.5,
}
CORNER_COLORS = {
    "tt": "black",
    "slow_hot": "tab:red",
    "slow_cold": "tab:blue",
    "fast_cold": "tab:cyan",
    "fast_hot": "tab:orange",
}
# viridis stops short of its pale yellow end, which is hard to see on white
CODE_MAP = ListedColormap(plt.get_cmap("viridis")(np.linspace(0.0, 0.88, len(CODES))))
CODE_NORM = BoundaryNorm(np.arange(len(CODES) + 1) - 0.5, len(CODES))

S21_LABEL = r"$|S_{21}|$"


# Inputs

def corner_folder(run, bench, corner):
    folder = Path(run) / bench / corner
    if not folder.is_dir():
        raise DataError(f"{folder}: no such run folder")
    return folder


def read_table(path, columns):
    """{column: array} from a CSV file whose header must be exactly columns."""
    try:
        with open(path, newline="") as stream:
            rows = [row for row in csv.reader(stream) if row]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    if not rows or [name.strip() for name in rows[0]] != columns:
        raise DataError(f"{path}: the header is not {','.join(columns)}")
    if len(rows) < 2:
        raise DataError(f"{path}: no data rows")
    if any(len(row) != len(columns) for row in rows[1:]):
        raise DataError(f"{path}: rows do not have {len(columns)} columns")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise DataError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}


def sparam_sweeps(run, corner):
    return sparam.load(corner_folder(run, "sparam", corner))


def compression_sweep(run, corner):
    """(gain in dB at each of POWERS_DBM, 1-dB input power, reached) of one corner."""
    amplitudes = compress.load(corner_folder(run, "compress", corner))
    gain_db = compress.gains(compress.POWERS_DBM, amplitudes)
    point, reached = compress.p1db(compress.POWERS_DBM, gain_db)
    return gain_db, point, reached


def model_codes(run, corner):
    path = corner_folder(run, "model", corner) / "model_codes.csv"
    table = read_table(path, model_bench.CODE_COLUMNS)
    if len(table["code"]) != len(CODES) or not np.array_equal(np.sort(table["code"]), CODES):
        raise DataError(f"{path}: the rows are not codes 0 to {CODES[-1]}, one each")
    order = np.argsort(table["code"])
    return {name: column[order] for name, column in table.items()}


def am_noise_table(run):
    """{code: (frequency, gate noise, AM noise)} over the noise band for the noise codes at tt."""
    path = corner_folder(run, "model", TYPICAL) / "am_noise.csv"
    table = read_table(path, model_bench.NOISE_COLUMNS)
    low, high = noise.BAND
    curves = {}
    for code in noise.CODES:
        rows = table["code"] == code
        frequency = table["frequency_hz"][rows]
        if len(frequency) < 2:
            raise DataError(f"{path}: code {code} has fewer than two rows")
        if frequency.min() > low * (1 + 1e-6) or frequency.max() < high * (1 - 1e-6):
            raise DataError(f"{path}: code {code} does not span {low:g} Hz to {high:g} Hz")
        order = np.argsort(frequency)
        curves[code] = (frequency[order], table["gate_noise_v_rthz"][rows][order],
                        table["am_noise_dbc_hz"][rows][order])
    return curves


# Drawing

def code_axis(axes):
    axes.set_xlabel("Code")
    axes.set_xticks(CODES[::3])
    axes.set_xticks(CODES, minor=True)
    axes.set_xlim(CODES[0] - 0.5, CODES[-1] + 0.5)


def code_colorbar(figure, axes):
    colorbar = figure.colorbar(ScalarMappable(CODE_NORM, CODE_MAP), ax=axes, pad=0.02, aspect=30)
    colorbar.set_label("Code")
    colorbar.set_ticks(CODES[::3])
    colorbar.minorticks_off()


def save(figure, png):
    """Writes the figure as a 256-colour PNG, a third of the size of matplotlib's RGBA one."""
    picture = io.BytesIO()
    figure.savefig(picture, format="png", dpi=DPI)
    plt.close(figure)
    picture.seek(0)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    with Image.open(picture) as image:
        image.convert("RGB").quantize(256).save(png, optimize=True)


@matplotlib.rc_context(STYLE)
def s21_vs_code(run, png):
    centre = sparam.centre_index()
    levels = {}
    for corner in CORNERS:
        sweeps = sparam_sweeps(run, corner)
        levels[corner] = [sparam.db(sweeps[code][1][centre]) for code in CODES]

    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    for corner in CORNERS:
        axes.plot(CODES, levels[corner], marker="o", color=CORNER_COLORS[corner], label=corner)
    code_axis(axes)
    axes.yaxis.set_major_locator(MultipleLocator(2))
    axes.set_ylabel(f"{S21_LABEL} at 90 GHz (dB)")
    axes.legend(title="Corner", title_fontsize=7)
    save(figure, png)


@matplotlib.rc_context(STYLE)
def sparam_tt(run, png):
    sweeps = sparam_sweeps(run, TYPICAL)
    frequency_ghz = sparam.FREQUENCIES / 1e9

    figure, (through, match) = plt.subplots(1, 2, figsize=SIZE, sharex=True, layout="constrained")
    for code in CODES:
        s11, s21, _, s22 = sweeps[code]
        color = CODE_MAP(CODE_NORM(code))
        through.plot(frequency_ghz, sparam.db(s21), color=color)
        match.plot(frequency_ghz, np.minimum(-sparam.db(s11), -sparam.db(s22)), color=color)
    for axes in (through, match):
        axes.set_xlabel("Frequency (GHz)")
        axes.set_xlim(frequency_ghz[0], frequency_ghz[-1])
        axes.set_xticks(np.arange(80, 101, 5))
    through.set_ylabel(f"{S21_LABEL} (dB)")
    match.set_ylabel("Return loss, worse port (dB)")
    code_colorbar(figure, [through, match])
    save(figure, png)


@matplotlib.rc_context(STYLE)
def compression(run, png):
    sweeps = {corner: compression_sweep(run, corner) for corner in CORNERS}
    powers = np.asarray(compress.POWERS_DBM, dtype=float)

    figure, (output, gain) = plt.subplots(1, 2, figsize=SIZE, sharex=True, layout="constrained")
    for corner in CORNERS:
        gain_db, point, reached = sweeps[corner]
        color = CORNER_COLORS[corner]
        output.plot(powers, powers + gain_db, marker=".", color=color, label=corner)
        gain.plot(powers, gain_db, marker=".", color=color, label=corner)
        if reached:
            compressed = gain_db[0] - 1.0
            output.plot(point, point + compressed, "D", color=color, markerfacecolor="white")
            gain.plot(point, compressed, "D", color=color, markerfacecolor="white")
    linear = powers + sweeps[TYPICAL][0][0]
    output.plot(powers, linear, ":", color="gray", label="tt, small-signal gain")
    output.legend(handles=output.get_lines()[-1:], loc="upper left")
    for axes in (output, gain):
        axes.set_xlabel("Available input power (dBm)")
    output.set_ylabel("Output power (dBm)")
    gain.set_ylabel("Gain, code 0 (dB)")
    gain.plot([], [], "D", color="gray", markerfacecolor="white", label="1-dB point")
    gain.legend(loc="lower left")
    save(figure, png)


@matplotlib.rc_context(STYLE)
def model_vs_extracted(run, png):
    tables = {corner: model_codes(run, corner) for corner in CORNERS}
    typical = tables[TYPICAL]

    figure, (levels, error) = plt.subplots(1, 2, figsize=SIZE, layout="constrained",
                                           gridspec_kw={"width_ratios": [3, 2]})
    levels.plot(CODES, typical["simulated_s21_db"], marker="o", color="black", label="simulated")
    levels.plot(CODES, typical["model_s21_db"], marker="s", markerfacecolor="none", linestyle="--",
                color="tab:green", label="model")
    levels.set_ylabel(f"{S21_LABEL} at 90 GHz, tt (dB)")
    levels.legend()

    for corner in CORNERS:
        difference = tables[corner]["model_s21_db"] - tables[corner]["simulated_s21_db"]
        error.plot(CODES, difference, marker=".", color=CORNER_COLORS[corner], label=corner)
    bounds = model_limits()
    edges = [CODES[0] - 0.5] + [last + 0.5 for last, _ in bounds]
    limits = [limit for _, limit in bounds]
    for sign in (1, -1):
        error.stairs([sign * limit for limit in limits], edges, color="gray", linestyle=":",
                     linewidth=1.2, baseline=None, label="limit" if sign > 0 else None)
    error.set_ylabel("Model minus simulated (dB)")
    error.legend(ncols=2, fontsize=6, loc="upper left")
    top = max(limits) * 1.9
    error.set_ylim(-top, top)

    for axes in (levels, error):
        code_axis(axes)
    save(figure, png)


@matplotlib.rc_context(STYLE)
def am_noise(run, png):
    curves = am_noise_table(run)

    figure, (am, gate) = plt.subplots(1, 2, figsize=SIZE, sharex=True, layout="constrained")
    for code, (frequency, gate_noise, am_noise_dbc) in curves.items():
        color = CODE_MAP(CODE_NORM(code))
        am.semilogx(frequency, am_noise_dbc, color=color, label=f"code {code}")
        gate.loglog(frequency, gate_noise * 1e9, color=color, label=f"code {code}")
    am.set_xlim(*noise.BAND)
    am.set_xlabel("Offset frequency (Hz)")
    am.set_ylabel("AM noise (dBc/Hz)")
    gate.set_xlabel("Frequency (Hz)")
    gate.set_ylabel(r"Gate noise (nV/$\sqrt{\mathrm{Hz}}$)")
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    gate.yaxis.set_minor_locator(LogLocator(subs=(2.0, 5.0)))
    gate.yaxis.set_major_formatter(plain)
    gate.yaxis.set_minor_formatter(plain)
    gate.grid(True, which="minor", alpha=0.2)
    am.legend()
    save(figure, png)


PLOTS = {
    "s21_vs_code": s21_vs_code,
    "sparam_tt": sparam_tt,
    "compression": compression,
    "model_vs_extracted": model_vs_extracted,
    "am_noise": am_noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet figures from a sign-off run.")
    parser.add_argument("run", nargs="?", type=Path, default=RUN,
                        help=f"the run's spec folder (default {RUN})")
    parser.add_argument("--doc", type=Path, default=DOC, help=f"folder for the PNGs (default {DOC})")
    parser.add_argument("--only", help="comma-separated figures to draw: " + ",".join(PLOTS))
    args = parser.parse_args(argv)

    names = args.only.split(",") if args.only else list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"no figure named {', '.join(unknown)}")

    for name in names:
        png = args.doc / f"{name}.png"
        try:
            PLOTS[name](args.run, png)
        except DataError as error:
            sys.exit(f"error: {name}: {error}")
        print(f"wrote {png}")


if __name__ == "__main__":
    main()
