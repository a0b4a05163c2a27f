# ------------------------------------------------------------------------------
# cal.py    Model fit, calibration in both modes and phase-noise estimates
# ------------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from manor import amplitude, calibration, model, phase_noise, swing
from manor.logic import IcarusError, compile_testbench, run_testbench
from manor.tuning import read_runs, supply_from_levels, tune_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CODES = model.FIT_CODES + calibration.HELD_OUT_CODES
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Swing runs at amplitude codes other than 16, each at mid-rail. The fit
# takes the fit codes' mid-rail windows at amp = 16 as well.
SWING_FIT = ((0, 8), (0, 31), (16, 24), (31, 8), (32, 0), (32, 31), (63, 0), (63, 31))
SWING_HELD_OUT = ((11, 24), (37, 8), (54, 28))

# Instances that the swing deck adds to the tune benches' circuit, one line each
SWING_LOADS = ()

# A swing run settles for 3 ns from a kick sized to its expected swing, then
# reads five windows of 0.3 ns, at least two periods at code 0
SWING_WINDOWS = ".param first=3n measure=0.3n large=2p small=2p"
MIDDLE = ".param vlow={vdd/2} vminus={vdd/2} vplus={vdd/2} vhigh={vdd/2}"

# Phase noise at the two ends of the band, with the noise bench's windows cut
# to 3.8 ns, since only the swing and frequency are read from them
NOISE_CODES = (0, 63)
NOISE_WINDOWS = ".param first=3n settle=0.2n measure=0.3n"


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log):
    """Run a tool in the run folder with its output in a log; returns the log text and the CPU seconds."""
    start = child_cpu()
    # signoff points SPICE_USERINIT_DIR at its own start-up file, so it is
    # pointed back at the run folder, where this bench writes its own
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    # stderr goes to a file of its own, since ngspice's notes on stderr can
    # land inside a line that an echo writes to stdout
    errors = Path(folder / log).with_suffix(".stderr")
    with open(folder / log, "w") as handle, open(errors, "w") as error_handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=error_handle, env=environment)
    text = (folder / log).read_text() + errors.read_text()
    if done.returncode != 0:
        sys.exit(f"{command[0]} ended with exit code {done.returncode}, see {folder / log}")
    return text, child_cpu() - start


def spice_init(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    # numdgt also sets the digits of wrdata, and ten keep the time points of a 2 ps step exact
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init + [f"osdi {osdi / name}" for name in OSDI]) + "\n")


def ngspice(folder, name, lines):
    """Write a deck, run it and fail on any simulator error; returns the log text and the CPU seconds."""
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    text, spent = run(["ngspice", "-b", f"{name}.sp"], folder, f"ngspice_{name}.log")
    if errors := calibration.simulator_errors(text):
        sys.exit(f"ngspice: {errors[0]}, see {folder / f'ngspice_{name}.log'}")
    print(f"ngspice {folder.name}/{name}: {spent:.1f} CPU-s")
    return text, spent


def cells():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def bit_levels(prefix, code, bits, supply):
    return [f"alter {prefix}{bit} dc = {supply if code >> bit & 1 else 0}" for bit in range(bits)]


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def frequency_runs(folder):
    # Three kinds of run share the tune benches' circuit and levels. The
    # varactor codes visit the five tune levels. The other fit codes and two
    # held-out codes only need mid-rail, so every level is put there and read
    # in five short windows. One held-out code visits mid-rail +/- 0.25 V in
    # place of +/- 50 mV, with the settling of the large steps, so that the
    # model is also judged between the levels it was fitted on.
    held = calibration.HELD_OUT_DELTA_V
    middle = f"{MIDDLE} large=2p small=2p measure=0.4n"
    decks = {
        "levels":  (model.VARACTOR_CODES, []),
        "middle":  ([code for code in CODES if code not in model.VARACTOR_CODES + (calibration.LEVELS_CODE,)],
                    [middle]),
        "held":    ((calibration.LEVELS_CODE,),
                    [f".param vminus={{vdd/2-{held}}} vplus={{vdd/2+{held}}} small={{large}}"]),
    }
    seconds = 0.0
    for name, (codes, overrides) in decks.items():
        deck = [f"MANOR cal testbench, {name} runs", *cells(), ".control",
                f"set codes = ( {' '.join(map(str, codes))} )", ".endc",
                f".include {BENCHES / 'tune_run.inc'}", *overrides, ".end"]
        seconds += ngspice(folder, name, deck)[1]
    return seconds


def tail_runs(folder, supply):
    """Tail current of every DAC code, {amp: A}, from a pair held at vdd at the line's bias, and the rppd sheet."""
    deck = [
        "MANOR cal testbench, tail current against the DAC code", *cells(),
        f"vsup vdd 0 {supply}", "ibias vdd ibias 100u", f"ven en 0 {supply}",
        *(f"vamp{bit} amp{bit} 0 0" for bit in range(swing.AMP_BITS)),
        "xbias ibias en amp0 amp1 amp2 amp3 amp4 ntail nbuf ndiv ndet nthr vdd 0 bias",
        "xpair pairp pairn ntail 0 vco_core", "vpairp vdd pairp 0", "vpairn vdd pairn 0",
        ".csparam sheet={rsh_rppd}", ".control", "echo rppd_sheet $&sheet",
    ]
    for amp in range(swing.AMP_CODES):
        deck += [*bit_levels("vamp", amp, swing.AMP_BITS, supply), "op",
                 "let current = i(vpairp) + i(vpairn)", f"echo tail_current {amp} $&current", "destroy all"]
    deck += [".endc", ".end"]
    text, seconds = ngspice(folder, "tail", deck)
    currents = {}
    for match in re.finditer(r"^tail_current (\d+) (\S+)$", text, re.M):
        currents[int(match[1])] = float(match[2])
    sheet = re.search(r"^rppd_sheet (\S+)$", text, re.M)
    if sheet is None:
        sys.exit(f"no rppd sheet resistance in {folder / 'ngspice_tail.log'}")
    return currents, float(sheet[1]), seconds


def swing_runs(folder, points, middle, inductance, supply):
    """One run per (band, amp) point at mid-rail; middle holds {band: (f_hz, swing_v)} at amp = 16.

    Each run starts from a kick that puts the tank near the swing it is
    expected to settle at, the swing at amp = 16 scaled by the DAC's code.
    """
    deck = ["MANOR cal testbench, swing runs", *cells(), *SWING_LOADS, ".control", "set codes = ( )", ".endc",
            f".include {BENCHES / 'tune_run.inc'}", MIDDLE, SWING_WINDOWS, ".control"]
    for band, amp, ratio in points:
        frequency, level = middle[band]
        kick = level * ratio / (2 * math.pi * frequency * 2 * inductance)
        deck += [*bit_levels("vb", band, model.BITS, supply), *bit_levels("vamp", amp, swing.AMP_BITS, supply),
                 f"alter ikick pwl = [ 0 {kick:.5g} 2e-12 0 ]",
                 "tran $&freq_step $&tstop 0 $&freq_step",
                 f"wrdata swing_b{band}_a{amp}.dat v(outp)-v(outn) v(vts) v(win)", "destroy all"]
    deck += ["rusage", ".endc", ".end"]
    return ngspice(folder, "swing", deck)[1]


def noise_runs(folder, cases, temp_k):
    """Leeson figures of each (band, amp) case, from the noise bench at that code alone."""
    source = (BENCHES / "noise.sp").read_text().splitlines()
    body = [re.sub(r"^\.include (\S+)$", lambda match: f".include {BENCHES / match[1]}", line)
            for line in source[1:] if line.strip().lower() != ".end"]
    estimates, seconds = {}, 0.0
    for band, amp in cases:
        place = folder / f"noise_b{band}_a{amp}"
        spice_init(place)
        deck = [f"{source[0]}, code {band} at amp {amp}", *cells(), *body,
                f".param code={band} amp={amp}", NOISE_WINDOWS, ".end"]
        seconds += ngspice(place, "noise", deck)[1]
        estimates[(band, amp)] = phase_noise.estimate(place, band, temp_k)
    return estimates, seconds


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def icarus(folder, parameters):
    sources = [ROOT / "rtl" / name for name in ("manor_logic.sv", "manor_cal.sv", "manor_amp.sv")]
    sources += [ROOT / "model" / "manor_vco.sv", BENCHES / "cal_tb.sv"]
    start = child_cpu()
    try:
        compile_testbench(sources, folder / "cal_tb.vvp", [BENCHES], folder / "iverilog.log")
        text = run_testbench(folder / "cal_tb.vvp", [f"+vco_parameters={parameters}"], folder,
                             folder / "icarus.log")
    except IcarusError as error:
        sys.exit(str(error))
    return text, child_cpu() - start


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner, supply = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    spice_init(folder)

    # Frequency runs and fit, on the fit codes alone
    seconds = frequency_runs(folder)
    rows = model.merge_windows(read_runs(folder, CODES))
    transistors = tune_table(rows)
    tune_levels = [row for row in rows if row[0] in model.VARACTOR_CODES]
    if abs(supply_from_levels(tune_levels) - supply) > 1e-3:
        sys.exit(f"tune levels give vdd = {supply_from_levels(tune_levels):.4f} V, the corner has {supply} V")
    inductance = model.coil_inductance(os.environ["SIGNOFF_NETLIST"])
    fit_table = {code: transistors[code] for code in model.FIT_CODES}
    parameters = model.fit(fit_table, inductance, supply)
    for (code, level), error in model.residuals_pct(parameters, fit_table, model.FIT_CODES).items():
        print(f"fit code {code:2d} at {level:.4f} V: {error:+.4f} %")

    # Tail DAC and swing runs
    currents, sheet, spent = tail_runs(folder, supply)
    seconds += spent
    parameters |= swing.fit_tail(currents)
    mid = round(supply / 2, 4)
    middle = {code: transistors[code][mid] for code in CODES}
    points = [(band, amp, swing.tail_current(parameters, amp) / swing.tail_current(parameters, swing.AMP_MIDDLE))
              for band, amp in SWING_FIT + SWING_HELD_OUT]
    seconds += swing_runs(folder, points, middle, inductance, supply)
    runs = {(band, amp): swing.read_swing_run(folder / f"swing_b{band}_a{amp}.dat")
            for band, amp in SWING_FIT + SWING_HELD_OUT}

    # Swing fit on the fit codes at amp = 16 and the fit points, each at the
    # model's own mid-rail frequency at amp = 16
    fit_points = [(code, swing.AMP_MIDDLE, middle[code][1]) for code in model.FIT_CODES]
    fit_points += [(band, amp, runs[(band, amp)][1]) for band, amp in SWING_FIT if runs[(band, amp)][2]]
    parameters |= swing.fit_swing([(band, amp, model.frequency(parameters, band, supply / 2), level)
                                   for band, amp, level in fit_points], parameters)
    parameters |= swing.fit_shift([(band, runs[(band, amp)][1], middle[band][1],
                                    model.swing_capacitance_change(parameters, middle[band][0],
                                                                   runs[(band, amp)][0]))
                                   for band, amp in SWING_FIT if runs[(band, amp)][2]])
    # The comparator's threshold is ibias in rppd, so the target follows the corner's resistor
    parameters["target_swing_v"] = swing.TARGET_SWING_V * amplitude.threshold_ratio(sheet, temp_k - 273.15)
    print(f"target swing {parameters['target_swing_v']:.4f} V, rppd {sheet:g} ohm/sq")

    place = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    model.write_parameters(folder / "model.params", parameters,
                           f"manor_vco parameters, {corner}, written by benches/cal.py from the cal run in {place}")
    for band, amp, level in fit_points:
        error = model.tank_swing(parameters, band, amp) / level - 1
        print(f"swing fit band {band:2d} amp {amp:2d}: {level:.4f} V, model {100 * error:+.2f} %")
    held = {point: runs[point] for point in SWING_HELD_OUT}
    for (band, amp), (frequency, level, sustained) in held.items():
        print(f"swing held-out band {band:2d} amp {amp:2d}: {level:.4f} V{'' if sustained else ' (dies)'}, "
              f"model {model.tank_swing(parameters, band, amp):.4f} V, frequency {frequency / 1e9:.4f} GHz, "
              f"model {model.frequency(parameters, band, supply / 2, amp) / 1e9:.4f} GHz")

    # Calibration in both modes and the amplitude search at every band code
    text, icarus_seconds = icarus(folder, folder / "model.params")
    landings, table = calibration.read_testbench(text)
    targets = calibration.target_rows(landings, table, supply)
    result = calibration.figures(targets, table, transistors, model.FIT_CODES)
    amplitude_landings = calibration.read_amplitude_calibrations(text)
    searches = calibration.read_amplitude_searches(text)
    result |= calibration.amplitude_figures(calibration.amplitude_rows(amplitude_landings, table, supply), searches)
    result["swing_model_error_pct"] = swing.held_out_error_pct(
        {point: (model.tank_swing(parameters, *point), level if sustained else 0.0)
         for point, (_, level, sustained) in held.items()})
    result["swing_model_frequency_error_pct"] = calibration.worst(
        abs(model.frequency(parameters, band, supply / 2, amp) / frequency - 1) * 100
        for (band, amp), (frequency, _, sustained) in held.items() if sustained)

    # Phase noise at both ends of the band in both modes
    cases = list(dict.fromkeys([(band, swing.AMP_MIDDLE) for band in NOISE_CODES]
                               + [(band, searches[band][0]) for band in NOISE_CODES]))
    estimates, spent = noise_runs(folder, cases, temp_k)
    seconds += spent
    for (band, amp), figures in estimates.items():
        print(f"noise code {band:2d} amp {amp:2d}: {figures['frequency_hz'] / 1e9:.4f} GHz, "
              f"swing {figures['swing_v']:.4f} V, Q {figures['q']:.2f}, Rp {figures['rp_ohm']:.1f} ohm, "
              f"F {figures['noise_factor']:.3f}, {figures['pn_dbc']:.2f} dBc/Hz")
    for band, amp in ((band, searches[band][0]) for band in NOISE_CODES):
        result[f"pn_code{band}_dbc"] = estimates[(band, swing.AMP_MIDDLE)]["pn_dbc"]
        result[f"pn_code{band}_amp_dbc"] = estimates[(band, amp)]["pn_dbc"]
    result["pn_gain_code0_db"] = result["pn_code0_dbc"] - result["pn_code0_amp_dbc"]

    # Tables for the datasheet
    with open(folder / "cal_targets.csv", "w") as handle:
        handle.write(",".join(calibration.COLUMNS) + "\n")
        for row in targets:
            handle.write(",".join(f"{row[name]:.6g}" for name in calibration.COLUMNS) + "\n")
    with open(folder / "amp_table.csv", "w") as handle:
        handle.write("band,amp,swing_v,swing_amp16_v,top_swing_v,target_v\n")
        for band, (amp, level, top, target, _) in sorted(searches.items()):
            handle.write(f"{band},{amp},{level:.5f},{model.tank_swing(parameters, band, swing.AMP_MIDDLE):.5f},"
                         f"{top:.5f},{target:.5f}\n")
    with open(folder / "model_table.csv", "w") as handle:
        handle.write(",".join(calibration.MODEL_COLUMNS) + "\n")
        levels = (model.MARGIN_V, supply / 2, supply - model.MARGIN_V)
        for code in sorted(table):
            handle.write(f"{code}," + ",".join(f"{calibration.model_at(table, code, level) / 1e9:.6f}"
                                               for level in levels) + "\n")

    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"ngspice_cpu_s = {seconds:.1f}")
    print(f"icarus_cpu_s = {icarus_seconds:.2f}")


if __name__ == "__main__":
    main()
