# ------------------------------------------------------------------------------
# cal.py    Model fit and calibration of six targets
# ------------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
from pathlib import Path

from manor import calibration, model
from manor.tuning import read_runs, supply_from_levels, tune_table

ROOT = Path(__file__).resolve().parent.parent
CODES = model.FIT_CODES + calibration.HELD_OUT_CODES
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log):
    """Run a tool in the run folder with its output in a log; returns the log text and the CPU seconds."""
    start = child_cpu()
    # signoff points SPICE_USERINIT_DIR at its own start-up file, so it is
    # pointed back at the run folder, where this bench writes its own
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    with open(folder / log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    text = (folder / log).read_text()
    if done.returncode != 0:
        sys.exit(f"{command[0]} ended with exit code {done.returncode}, see {folder / log}")
    return text, child_cpu() - start


def simulate(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    # numdgt also sets the digits of wrdata, and ten keep the time points of a 2 ps step exact
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (folder / ".spiceinit").write_text("\n".join(init + [f"osdi {osdi / name}" for name in OSDI]) + "\n")

    # Three kinds of run share the tune benches' circuit and levels. The
    # varactor codes visit the five tune levels. The other fit codes and two
    # held-out codes only need mid-rail, so every level is put there and read
    # in five short windows. One held-out code visits mid-rail +/- 0.25 V in
    # place of +/- 50 mV, with the settling of the large steps, so that the
    # model is also judged between the levels it was fitted on.
    held = calibration.HELD_OUT_DELTA_V
    middle = ".param vlow={vdd/2} vminus={vdd/2} vplus={vdd/2} vhigh={vdd/2} large=2p small=2p measure=0.4n"
    decks = {
        "levels":  (model.VARACTOR_CODES, []),
        "middle":  ([code for code in CODES if code not in model.VARACTOR_CODES + (calibration.LEVELS_CODE,)],
                    [middle]),
        "held":    ((calibration.LEVELS_CODE,),
                    [f".param vminus={{vdd/2-{held}}} vplus={{vdd/2+{held}}} small={{large}}"]),
    }
    seconds = 0.0
    for name, (codes, overrides) in decks.items():
        deck = [
            f"MANOR cal testbench, {name} runs",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            ".control",
            f"set codes = ( {' '.join(map(str, codes))} )",
            ".endc",
            f".include {ROOT / 'benches' / 'tune_run.inc'}",
            *overrides,
            ".end",
        ]
        (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
        text, spent = run(["ngspice", "-b", f"{name}.sp"], folder, f"ngspice_{name}.log")
        if errors := calibration.simulator_errors(text):
            sys.exit(f"ngspice: {errors[0]}, see {folder / f'ngspice_{name}.log'}")
        seconds += spent
    return seconds


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner, supply = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])

    # Transistor runs
    ngspice_seconds = simulate(folder)
    rows = model.merge_windows(read_runs(folder, CODES))
    transistors = tune_table(rows)
    tune_levels = [row for row in rows if row[0] in model.VARACTOR_CODES]
    if abs(supply_from_levels(tune_levels) - supply) > 1e-3:
        sys.exit(f"tune levels give vdd = {supply_from_levels(tune_levels):.4f} V, the corner has {supply} V")

    # Fit on the fit codes alone
    inductance = model.coil_inductance(os.environ["SIGNOFF_NETLIST"])
    fit_table = {code: transistors[code] for code in model.FIT_CODES}
    parameters = model.fit(fit_table, inductance, supply)
    place = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    model.write_parameters(folder / "model.params", parameters,
                           f"manor_vco parameters, {corner}, written by benches/cal.py from the cal run in {place}")
    for (code, level), error in model.residuals_pct(parameters, fit_table, model.FIT_CODES).items():
        print(f"fit code {code:2d} at {level:.4f} V: {error:+.4f} %")

    # Six targets in Icarus
    sources = [ROOT / "rtl" / "manor_cal.sv", ROOT / "model" / "manor_vco.sv", ROOT / "benches" / "cal_tb.sv"]
    _, compile_seconds = run(["iverilog", "-g2012", "-o", "cal_tb.vvp", *map(str, sources)], folder, "iverilog.log")
    text, icarus_seconds = run(["vvp", "-n", "cal_tb.vvp", f"+vco_parameters={folder / 'model.params'}"],
                               folder, "icarus.log")
    landings, table = calibration.read_testbench(text)
    targets = calibration.target_rows(landings, table, supply)
    result = calibration.figures(targets, table, transistors, model.FIT_CODES)

    # Tables for the datasheet
    with open(folder / "cal_targets.csv", "w") as handle:
        handle.write(",".join(calibration.COLUMNS) + "\n")
        for row in targets:
            handle.write(",".join(f"{row[name]:.6g}" for name in calibration.COLUMNS) + "\n")
    with open(folder / "model_table.csv", "w") as handle:
        handle.write(",".join(calibration.MODEL_COLUMNS) + "\n")
        levels = (model.MARGIN_V, supply / 2, supply - model.MARGIN_V)
        for code in sorted(table):
            handle.write(f"{code}," + ",".join(f"{calibration.model_at(table, code, level) / 1e9:.6f}"
                                               for level in levels) + "\n")

    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"ngspice_cpu_s = {ngspice_seconds:.1f}")
    print(f"icarus_cpu_s = {compile_seconds + icarus_seconds:.2f}")


if __name__ == "__main__":
    main()
