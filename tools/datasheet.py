#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py    Datasheet plots and tables from a signoff run
# ------------------------------------------------------------------------------

import argparse
import csv
import shlex
import sys
from pathlib import Path

import matplotlib.pyplot as plt

from manor.calibration import COLUMNS as CAL_COLUMNS, HELD_OUT_CODES
from manor.datasheet import (CORNERS, DRAWN, MODEL_COLUMNS, cell_size, corner_rows, holds_drawn_core,
                             model_errors, read_columns, read_figures, read_tune, read_values,
                             read_varactor_cv, spec_rows, tuning_curves)
from manor.model import read_parameters

plt.switch_backend("Agg")

ROOT = Path(__file__).resolve().parents[1]
GROUPS = ("electrical", "tuning", "varactor", "noise", "calibration", "amplitude", "power", "area", "logic")
COLOURS = {"typ": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
BENCH_SOURCES = {"cal": "model", "logic": "RTL and model", "flow": "routed logic"}
CORNER_COLUMNS = ["Parameter", "Limit", "Unit", *CORNERS, "Source"]
TARGETS_GHZ = (9.5, 11.8)
KVCO_LIMITS = (50, 350)
MODEL_LIMIT_PCT = 0.5
AMP_COLUMNS = ("band", "amp", "swing_v", "swing_amp16_v", "top_swing_v", "target_v")
SWING_WINDOW_V = (0.88, 1.15)

# Rows that compare the two modes, in the order of the datasheet's table
MODE_ROWS = ("power", "power_amp", "carrier_power", "cal_time", "amp_cal_time", "cal_code", "amp_cal_code",
             "phase_noise_code0", "phase_noise_code0_amp", "phase_noise_code63", "phase_noise_code63_amp",
             "amp_phase_noise_gain", "amp_swing", "swing_model_agreement", "amplitude", "trip_error",
             "trip_corner_error", "device_stress_amp")

# cal_targets.csv gives frequencies to six digits, about 0.1 MHz
ERROR_TOLERANCE_MHZ = 0.5
SIZE = (6.4, 3.6)

# Figures of the noise bench: name, label, unit, format
NOISE_FIGURES = (("noise_code", "Code nearest 11.8 GHz", "", ".0f"),
                 ("f_osc_ghz", "Oscillation frequency", "GHz", ".3f"),
                 ("tank_f0_ghz", "Tank resonance with the core off", "GHz", ".3f"),
                 ("tank_q", "Tank Q", "", ".1f"),
                 ("tank_rp_ohm", "Tank parallel resistance", "ohm", ".0f"),
                 ("swing_v", "Peak differential swing", "V", ".3f"),
                 ("noise_factor", "Noise factor of pair and tail", "", ".2f"),
                 ("pn_dbc", "Phase noise at 1 MHz, Leeson estimate", "dBc/Hz", ".1f"),
                 ("kvco_mhz_v", "KVCO at that code", "MHz/V", ".0f"),
                 ("vt_noise_nv", "Noise density on vt", "nV/rtHz", ".2f"),
                 ("fm_dbc", "FM term at 1 MHz from the noise on vt", "dBc/Hz", ".1f"))

# Parameter units of the model, by name ending, with the scale to the table's unit
MODEL_UNITS = (("_a_v3", "mS/V2", 1e3), ("_a_v", "mS", 1e3), ("_a", "mA", 1e3),
               ("_f_v3", "fF/V3", 1e15), ("_f_v2", "fF/V2", 1e15), ("_f_v", "fF/V", 1e15),
               ("_h", "nH", 1e9), ("_f", "fF", 1e15), ("_v", "V", 1.0), ("_s", "ns", 1e9))


# ------------------------------------------------------------------------------
# Run folders and rows
# ------------------------------------------------------------------------------

def rows_of(name):
    return spec_rows(ROOT / "signoff" / name, ROOT)


def bench_of(spec):
    return spec["figure"].split(".")[0]


def need(path):
    if not Path(path).exists():
        raise SystemExit(f"datasheet: missing {path}")
    return Path(path)


class Run:
    def __init__(self, folder, varactor):
        self.folder = Path(folder)
        self.manor = self.folder / "manor"
        self.spec = self.manor / "spec"
        self.varactor = Path(varactor) if varactor else self.folder / "varactor"
        self._values = {}

    def values(self, config):
        if config not in self._values:
            path = need(self.folder / config / "spec" / "values.csv")
            self._values[config] = (path, checked(read_values, path))
        return self._values[config]

    def source(self, spec, row):
        bench = bench_of(spec)
        if bench in BENCH_SOURCES:
            return BENCH_SOURCES[bench]
        if row["netlist"] == "layout":
            return "extracted cell"
        if row["netlist"] == "configured" or holds_drawn_core(self.spec / bench):
            return "extracted core"
        return row["netlist"]

    def table(self, config, specs, corners=CORNERS):
        path, values = self.values(config)
        try:
            return corner_rows(values, specs, corners, self.source)
        except ValueError as error:
            raise SystemExit(f"datasheet: {path}: {error}") from None

    def corner_folder(self, bench, corner):
        return need(self.spec / bench / corner)


def write_csv(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def checked(function, *args):
    try:
        return function(*args)
    except ValueError as error:
        raise SystemExit(f"datasheet: {error}") from None


# ------------------------------------------------------------------------------
# Electrical characteristics
# ------------------------------------------------------------------------------

def electrical(run, out):
    specs = [spec for spec in rows_of("manor.toml") if bench_of(spec) not in BENCH_SOURCES]
    rows = run.table("manor", specs)
    for cell in DRAWN:
        rows += run.table(cell, rows_of(f"{cell}.toml"))
    write_csv(out / "electrical.csv", rows, CORNER_COLUMNS)


# ------------------------------------------------------------------------------
# Tuning curves and KVCO
# ------------------------------------------------------------------------------

def tune_curves(run):
    curves = {}
    for corner in CORNERS:
        folders = sorted((run.spec / "tune").glob(f"{corner}_half_*"))
        if not folders:
            raise SystemExit(f"datasheet: missing {run.spec / 'tune' / (corner + '_half_0')}")
        table, vdd = checked(read_tune, folders)
        curves[corner] = (table, vdd, *tuning_curves(table, vdd))
    return curves


def tuning(run, out):
    curves = tune_curves(run)

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (_, vdd, codes, levels, _) in curves.items():
        axes.fill_between(codes, levels["low"] / 1e9, levels["high"] / 1e9, color=COLOURS[corner],
                          alpha=0.25, linewidth=0, label=f"{corner}, 0.2 to {vdd - 0.2:.2f} V")
        axes.plot(codes, levels["mid"] / 1e9, color=COLOURS[corner], linewidth=1, label=f"{corner}, mid-rail")
    for target in TARGETS_GHZ:
        axes.axhline(target, color="grey", linewidth=0.6)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, 63)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    save(figure, out / "tuning.png")

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (_, _, codes, _, gains) in curves.items():
        axes.plot(codes, gains / 1e6, ".-", color=COLOURS[corner], linewidth=1, markersize=3, label=corner)
    for limit in KVCO_LIMITS:
        axes.axhline(limit, color="grey", linewidth=0.6)
    axes.set_xlabel("band code")
    axes.set_ylabel("KVCO at mid-rail (MHz/V)")
    axes.set_xlim(0, 63)
    axes.set_ylim(0, 400)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "kvco.png")
    return curves


# ------------------------------------------------------------------------------
# Varactor C-V
# ------------------------------------------------------------------------------

def varactor(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = need(run.varactor / "spec" / "cell_varactor" / corner / "varactor_cv.dat")
        vt, positive, _ = checked(read_varactor_cv, path)
        axes.plot(vt, positive, color=COLOURS[corner], linewidth=1, label=f"{corner}, vdd {vt[-1]:.2f} V")
        for edge in (0.2, vt[-1] - 0.2):
            axes.plot(edge, positive[abs(vt - edge).argmin()], "|", color=COLOURS[corner], markersize=10)
    axes.set_xlabel("vt (V)")
    axes.set_ylabel("capacitance a side at 10 GHz (fF)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "varactor_cv.png")


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def noise(run, out):
    figures = {}
    for corner in CORNERS:
        log = need(run.corner_folder("noise", corner) / "post.log")
        figures[corner] = checked(read_figures, log)
        missing = [name for name, *_ in NOISE_FIGURES if name not in figures[corner]]
        if missing:
            raise SystemExit(f"datasheet: no {', '.join(missing)} in {log}")
    rows = [{"Parameter": label, "Unit": unit, **{corner: f"{figures[corner][name]:{style}}" for corner in CORNERS}}
            for name, label, unit, style in NOISE_FIGURES]
    write_csv(out / "noise.csv", rows, ["Parameter", "Unit", *CORNERS])


# ------------------------------------------------------------------------------
# Calibration and model
# ------------------------------------------------------------------------------

def calibration(run, out):
    targets, models, params = {}, {}, {}
    for corner in CORNERS:
        folder = run.corner_folder("cal", corner)
        targets[corner] = checked(read_columns, need(folder / "cal_targets.csv"), CAL_COLUMNS)
        models[corner] = checked(read_columns, need(folder / "model_table.csv"), MODEL_COLUMNS)
        params[corner] = checked(read_parameters, need(folder / "model.params"))

    # Signed errors from the frequencies, held to the bench's own error columns
    for corner in CORNERS:
        for target in targets[corner]:
            for column, frequency in (("error_before_mhz", "f_code32_ghz"), ("error_after_mhz", "f_landing_ghz")):
                signed = (target[frequency] - target["target_ghz"]) * 1e3
                if abs(abs(signed) - abs(target[column])) > ERROR_TOLERANCE_MHZ:
                    raise SystemExit(f"datasheet: {corner} target {target['target_ghz']:g} GHz: {column} "
                                     f"{target[column]:g} does not match {frequency} ({signed:+.1f} MHz)")
                target[column] = signed

    # Targets
    rows = []
    for corner in CORNERS:
        for target in targets[corner]:
            rows.append({"Corner": corner, "Target (GHz)": f"{target['target_ghz']:g}",
                         "Word": f"{target['target_word']:.0f}",
                         "Landing code": f"{target['landing_code']:.0f}",
                         "Best code": f"{target['best_code']:.0f}",
                         "Before (MHz)": f"{target['error_before_mhz']:+.0f}",
                         "After (MHz)": f"{target['error_after_mhz']:+.1f}",
                         "Fine range (GHz)": f"{target['fine_low_ghz']:.3f} to {target['fine_high_ghz']:.3f}",
                         "Time (us)": f"{target['time_us']:.1f}"})
    write_csv(out / "calibration.csv", rows, list(rows[0]))

    specs = [spec for spec in rows_of("manor.toml") if bench_of(spec) == "cal"]
    write_csv(out / "calibration_rows.csv", run.table("manor", specs), CORNER_COLUMNS)

    figure, (before, after) = plt.subplots(1, 2, figsize=SIZE)
    for offset, corner in zip((-0.03, 0, 0.03), CORNERS):
        ghz = [target["target_ghz"] + offset for target in targets[corner]]
        before.plot(ghz, [target["error_before_mhz"] for target in targets[corner]], "o",
                    color=COLOURS[corner], markersize=4, label=corner)
        after.plot(ghz, [target["error_after_mhz"] for target in targets[corner]], "o",
                   color=COLOURS[corner], markersize=4, label=corner)
    for axes, title in ((before, "before, code 32 parked"), (after, "after, landing code parked")):
        axes.axhline(0, color="grey", linewidth=0.6)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("target (GHz)")
        axes.grid(alpha=0.3)
    before.set_ylabel("error from target (MHz)")
    after.legend(fontsize=7)
    save(figure, out / "calibration.png")

    # Model parameters
    names = list(params["typ"])
    if any(list(params[corner]) != names for corner in CORNERS):
        raise SystemExit("datasheet: the model.params files of the corners name different parameters")
    rows = []
    for name in names:
        unit, scale = next(((unit, scale) for ending, unit, scale in MODEL_UNITS if name.endswith(ending)),
                           (None, None))
        if unit is None:
            raise SystemExit(f"datasheet: no unit for model parameter {name}")
        rows.append({"Parameter": name, "Unit": unit,
                     **{corner: f"{params[corner][name] * scale:.5g}" for corner in CORNERS}})
    write_csv(out / "model.csv", rows, ["Parameter", "Unit", *CORNERS])

    # Model against the tune tables
    curves = tune_curves(run)
    figure, axes = plt.subplots(figsize=SIZE)
    rows = []
    for corner in CORNERS:
        table, vdd = curves[corner][:2]
        errors = checked(model_errors, models[corner], table, vdd)
        codes = [error[0] for error in errors]
        axes.plot(codes, [error[2] for error in errors], ".-", color=COLOURS[corner], linewidth=1,
                  markersize=3, label=corner)
        held = [error for error in errors if error[0] in HELD_OUT_CODES]
        axes.plot([error[0] for error in held], [error[2] for error in held], "o", color=COLOURS[corner],
                  markerfacecolor="none", markersize=7)
        row = {"Corner": corner, "Codes": f"{len(codes)}"}
        for index, level in ((1, "0.2 V"), (2, "mid-rail"), (3, "vdd - 0.2 V")):
            largest = max(errors, key=lambda error: abs(error[index]))
            row[f"Worst at {level} (%)"] = f"{largest[index]:+.3f} (code {largest[0]})"
        rows.append(row)
    write_csv(out / "model_agreement.csv", rows, list(rows[0]))
    for limit in (-MODEL_LIMIT_PCT, MODEL_LIMIT_PCT):
        axes.axhline(limit, color="grey", linewidth=0.6)
    axes.set_xlabel("band code")
    axes.set_ylabel("model against tune bench at mid-rail (%)")
    axes.set_xlim(0, 63)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "model_error.png")


# ------------------------------------------------------------------------------
# Amplitude mode
# ------------------------------------------------------------------------------

def amplitude(run, out):
    searches = {corner: checked(read_columns, need(run.corner_folder("cal", corner) / "amp_table.csv"),
                                AMP_COLUMNS)
                for corner in CORNERS}
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = sorted(searches[corner], key=lambda row: row["band"])
        codes = [row["band"] for row in rows]
        axes.plot(codes, [row["swing_amp16_v"] for row in rows], "--", color=COLOURS[corner], linewidth=1,
                  label=f"{corner}, amp_en low")
        axes.plot(codes, [row["swing_v"] for row in rows], "-", color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, amplitude mode")
    for level in SWING_WINDOW_V:
        axes.axhline(level, color="grey", linewidth=0.6)
    axes.set_xlabel("band code")
    axes.set_ylabel("peak differential swing (V)")
    axes.set_xlim(0, 63)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, out / "amplitude.png")

    rows = []
    for corner in CORNERS:
        table = searches[corner]
        reached = [row for row in table if row["top_swing_v"] > row["target_v"]]
        rows.append({"Corner": corner, "Target (V)": f"{table[0]['target_v']:.3f}",
                     "Codes that reach it": f"{len(reached)}",
                     "Swing, amp_en low (V)": f"{min(row['swing_amp16_v'] for row in table):.3f} to "
                                              f"{max(row['swing_amp16_v'] for row in table):.3f}",
                     "Swing, mode (V)": f"{min(row['swing_v'] for row in table):.3f} to "
                                        f"{max(row['swing_v'] for row in table):.3f}",
                     "Amp codes": f"{min(row['amp'] for row in table):.0f} to {max(row['amp'] for row in table):.0f}"})
    write_csv(out / "amplitude.csv", rows, list(rows[0]))

    named = {spec["name"]: spec for spec in rows_of("manor.toml")}
    missing = [name for name in MODE_ROWS if name not in named]
    if missing:
        raise SystemExit(f"datasheet: no row {', '.join(missing)} in signoff/")
    write_csv(out / "amplitude_rows.csv", run.table("manor", [named[name] for name in MODE_ROWS]), CORNER_COLUMNS)


# ------------------------------------------------------------------------------
# Power, area and logic
# ------------------------------------------------------------------------------

def power(run, out):
    folder = run.corner_folder("power", "typ")
    logs = [need(folder / "run.log")] + [path for path in [folder / "post.log"] if path.exists()]
    figures = {name: value for name, value in checked(read_figures, *logs).items() if name.endswith("_mw")}
    if "total_mw" not in figures:
        raise SystemExit(f"datasheet: no total_mw in {', '.join(map(str, logs))}")
    source = "extracted core" if holds_drawn_core(run.spec / "power") else "schematic"
    blocks = {"core_mw": "core (pair and tail, from the coil's centre tap)", "buffer_mw": "CML buffer",
              "dividers_mw": "two CML divide-by-2 stages",
              "rest_mw": "converter, TSPC stages, bias and bank drivers (remainder)",
              "converter_mw": "CML-to-CMOS converter alone (also in the remainder)",
              "carrier_mw": "carrier path: buffer, CML dividers and converter",
              "total_mw": "every transistor block"}
    rows = [{"Block": blocks.get(name, name[:-3]),
             "Power (mW)": f"{value:.2f}", "Source": source}
            for name, value in sorted(figures.items(), key=lambda item: item[0] == "total_mw")]
    write_csv(out / "power.csv", rows, ["Block", "Power (mW)", "Source"])


def area(run, out):
    rows, total = [], 0.0
    for cell in DRAWN:
        width, height, size = checked(cell_size, need(run.folder / cell), cell)
        total += size
        rows.append({"Cell": cell, "Width (um)": f"{width:.2f}", "Height (um)": f"{height:.2f}",
                     "Area (um2)": f"{size:.0f}"})
    rows.append({"Cell": "sum of the drawn cells", "Width (um)": "", "Height (um)": "", "Area (um2)": f"{total:.0f}"})
    write_csv(out / "area.csv", rows, list(rows[0]))


def logic(run, out):
    folder = run.corner_folder("flow", "typ")
    figures = checked(read_figures, need(folder / "command.log"))
    if "logic_area_um2" not in figures:
        raise SystemExit(f"datasheet: no logic_area_um2 in {folder / 'command.log'}")
    specs = [spec for spec in rows_of("manor.toml") if bench_of(spec) in ("logic", "flow")]
    rows = [dict(row, Figure=row.pop("typ")) for row in run.table("manor", specs, corners=("typ",))]
    rows.append({"Parameter": "Area of the routed logic", "Limit": "", "Unit": "um2",
                 "Figure": f"{figures['logic_area_um2']:.0f}", "Source": "routed logic"})
    write_csv(out / "logic.csv", rows, ["Parameter", "Limit", "Unit", "Figure", "Source"])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots and tables from a signoff run")
    parser.add_argument("run", nargs="?", default="build/signoff", help="output folder of signoff")
    parser.add_argument("--name", help="name of the run, for the datasheet text")
    parser.add_argument("--varactor", help="run folder of the varactor C-V sweep (default RUN/varactor)")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet"))
    parser.add_argument("--only", help="comma-separated groups: " + ", ".join(GROUPS))
    args = parser.parse_args(argv)

    groups = args.only.split(",") if args.only else list(GROUPS)
    unknown = sorted(set(groups) - set(GROUPS))
    if unknown:
        parser.error(f"unknown group {', '.join(unknown)}")
    run = Run(need(args.run), args.varactor)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    makers = {"electrical": electrical, "tuning": tuning, "varactor": varactor, "noise": noise,
              "calibration": calibration, "amplitude": amplitude, "power": power, "area": area,
              "logic": logic}
    for group in GROUPS:
        if group in groups:
            makers[group](run, out)

    command = shlex.join(["tools/datasheet.py", *argv])
    named = f" ({args.name})" if args.name else ""
    text = (f"The generated tables and plots ({', '.join(group for group in GROUPS if group in groups)}) "
            f"were written by ``{command}`` from the signoff run in {args.run}{named}.")
    if "varactor" in groups:
        text += f" The varactor sweep was read from {run.varactor}."
    (out / "source.rst").write_text(text + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
