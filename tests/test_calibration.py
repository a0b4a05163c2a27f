# ------------------------------------------------------------------------------
# test_calibration.py    Tests of the cal bench figures
# ------------------------------------------------------------------------------

import pytest

from manor import calibration
from manor.tuning import tune_table

LEVELS = (0.2, 0.55, 0.6, 0.65, 1.0)
HELD_LEVELS = (0.2, 0.35, 0.6, 0.85, 1.0)
TABLE_LEVELS = LEVELS + (0.35, 0.85)
WORDS = (950, 990, 1036, 1060, 1140, 1180)


def linear_hz(code, vt):
    """f = 9.01 GHz + 46 MHz a code + 150 MHz/V about mid-rail at vdd = 1.2 V."""
    return 9.01e9 + 46e6 * code + 150e6 * (vt - 0.6)


def bench_output(landings, times=None, end=True):
    times = times or [39518.0] * len(landings)
    lines = [f"calibration target {word} band {band} time_ns {time:.3f}"
             for word, band, time in zip(WORDS, landings, times)]
    lines += [f"model code {code} vt {level:.6f} frequency {linear_hz(code, level):.9e}"
              for code in range(64) for level in TABLE_LEVELS]
    if end:
        lines.append("end of table")
    lines.append("benches/cal_tb.sv:99: $finish called at 237737500000 (1fs)")
    return "\n".join(lines) + "\n"


# Best codes of the linear table: 9.5 GHz lies 10.65 codes up, so code 11;
# 9.9 at 19.35, 10.36 at 29.35, 10.6 at 34.57, 11.4 at 51.96, 11.8 at 60.65
BEST = (11, 19, 29, 35, 52, 61)


def figures_of(landings, times=None):
    found, table = calibration.read_testbench(bench_output(landings, times))
    rows = calibration.target_rows(found, table, 1.2)
    transistors = tune_table([(code, level, linear_hz(code, level), 0.8)
                              for code in (0, 11, 37, 54) for level in LEVELS])
    return rows, calibration.figures(rows, table, transistors, (0,))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_target_words():
    assert [calibration.target_word(ghz) for ghz in calibration.TARGETS_GHZ] == list(WORDS)


def test_exact_landing():
    rows, result = figures_of(BEST)
    assert [row["best_code"] for row in rows] == list(BEST)
    assert result["code_error"] == 0
    assert result["contain_misses"] == 0
    assert result["time_us"] == pytest.approx(39.518, rel=1e-9)
    # Code 32 sits at 10.482 GHz, 1318 MHz below 11.8 GHz
    assert result["error_before_mhz"] == pytest.approx(1318, rel=1e-9)
    # 10.6 GHz against code 35 at 10.62 GHz
    assert result["error_after_mhz"] == pytest.approx(20, rel=1e-6)
    assert result["model_error_pct"] == pytest.approx(0, abs=1e-9)


def test_fine_range_of_a_row():
    rows, _ = figures_of(BEST)
    assert rows[0]["fine_low_ghz"] == pytest.approx(9.516 - 0.06, rel=1e-9)
    assert rows[0]["fine_high_ghz"] == pytest.approx(9.516 + 0.06, rel=1e-9)
    assert rows[0]["f_landing_ghz"] == pytest.approx(9.516, rel=1e-9)
    assert rows[0]["error_before_mhz"] == pytest.approx(982, rel=1e-9)


def test_far_landing_misses_its_fine_range():
    # Code 14 at 9.654 GHz reaches down to 9.594 GHz only
    landings = list(BEST)
    landings[0] = 14
    _, result = figures_of(landings)
    assert result["code_error"] == 3
    assert result["contain_misses"] == 1


def test_model_error_known():
    _, table = calibration.read_testbench(bench_output(BEST))
    transistors = tune_table([(code, level, linear_hz(code, level) * (1 + 0.004 * (code == 37) * (level == 1.0)), 0.8)
                              for code in calibration.HELD_OUT_CODES for level in LEVELS])
    expected = 100 * (1 - 1 / 1.004)
    assert calibration.agreement_pct(table, transistors, calibration.HELD_OUT_CODES) == pytest.approx(expected, rel=1e-6)


# ------------------------------------------------------------------------------
# Worst picked in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_code_and_time(order):
    shifts = [0, 1, 0, 0, 0, 2][::order]
    times = [39518.0, 39600.0, 39518.0, 39518.0, 39518.0, 45900.0][::order]
    _, result = figures_of([best + shift for best, shift in zip(BEST, shifts)], times)
    assert result["code_error"] == 2
    assert result["time_us"] == pytest.approx(45.9, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_agreement(order):
    errors = dict(zip(calibration.HELD_OUT_CODES, [0.001, -0.003, 0.002][::order]))
    _, table = calibration.read_testbench(bench_output(BEST))
    transistors = tune_table([(code, level, linear_hz(code, level) / (1 + errors[code]), 0.8)
                              for code in calibration.HELD_OUT_CODES for level in LEVELS])
    assert calibration.agreement_pct(table, transistors, calibration.HELD_OUT_CODES) == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("values", [[1.0, 3.0, -5.0, 2.0], [2.0, -5.0, 3.0, 1.0]])
def test_worst_takes_the_largest(values):
    assert calibration.worst(values) == 3.0


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_refuses(values):
    with pytest.raises(ValueError):
        calibration.worst(values)


def test_timeout_fails():
    text = bench_output(BEST).replace("calibration target 1060 band 35 time_ns 39518.000",
                                        "timeout target 1060 cycles 4000")
    with pytest.raises(ValueError, match="1060 did not finish"):
        calibration.read_testbench(text)


def test_missing_target_fails():
    text = bench_output(BEST).replace("calibration target 1140 band 52 time_ns 39518.000\n", "")
    with pytest.raises(ValueError, match="targets"):
        calibration.read_testbench(text)


def test_garbled_line_fails():
    text = bench_output(BEST).replace("calibration target 990 band 19", "calibration target 990 band x19")
    with pytest.raises(ValueError, match="garbled"):
        calibration.read_testbench(text)


def test_missing_end_fails():
    with pytest.raises(ValueError, match="end line"):
        calibration.read_testbench(bench_output(BEST, end=False))


def test_missing_table_entry_fails():
    text = bench_output(BEST).replace(f"model code 40 vt 0.650000 frequency {linear_hz(40, 0.65):.9e}\n", "")
    with pytest.raises(ValueError, match="model table"):
        calibration.read_testbench(text)


def test_held_out_code_missing_from_transistors_fails():
    _, table = calibration.read_testbench(bench_output(BEST))
    transistors = tune_table([(code, level, linear_hz(code, level), 0.8) for code in (11, 54) for level in LEVELS])
    with pytest.raises(ValueError, match="code 37"):
        calibration.agreement_pct(table, transistors, calibration.HELD_OUT_CODES)


def test_simulator_errors():
    log = "Note: No compatibility mode selected!\nError: unknown subckt: xcoil\ntran done\n"
    assert calibration.simulator_errors(log) == ["Error: unknown subckt: xcoil"]
    assert calibration.simulator_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert calibration.simulator_errors("Note: Simulation executed from .control section\n") == []


def test_held_out_levels_are_judged():
    # The held-out runs visit mid-rail +/- 0.25 V, and a miss there alone counts
    found, table = calibration.read_testbench(bench_output(BEST))
    rows = []
    for code in calibration.HELD_OUT_CODES:
        for level in HELD_LEVELS:
            f = linear_hz(code, level) * (1.004 if (code, level) == (37, 0.35) else 1.0)
            rows.append((code, level, f, 0.8))
    rows += [(0, level, linear_hz(0, level), 0.8) for level in LEVELS]
    result = calibration.figures(calibration.target_rows(found, table, 1.2), table, tune_table(rows), (0,))
    assert result["model_error_pct"] == pytest.approx(0.4 / 1.004, rel=1e-3)


def test_table_without_held_out_levels_fails():
    text = "".join(line + "\n" for line in bench_output(BEST).splitlines()
                   if " vt 0.350000 " not in line)
    with pytest.raises(ValueError, match="7 levels"):
        calibration.read_testbench(text)


# ------------------------------------------------------------------------------
# Amplitude mode
# ------------------------------------------------------------------------------

def amplitude_output(landings=BEST, amps=(31, 31, 31, 30, 22, 17), searches=None, end=True, recounts=None):
    """Amplitude-mode lines of the linear table: the fine range is 0.2 V to 1.0 V about each landing,
    read 40 MHz low at the landing amp, and the searches land by the rules of swing_rows. By default
    every recount reads the target, so the band search's landing is kept, and the best is BEST."""
    lines = []
    recounts = recounts or [(band, word, 5) for word, band in zip(WORDS, landings)]
    for word, band, amp, best, (landing, count, step) in zip(WORDS, landings, amps, BEST, recounts):
        low, mid, high = (linear_hz(band, level) - 40e6 for level in (0.2, 0.6, 1.0))
        lines.append(f"amplitude calibration target {word} band {band} amp {amp} time_ns 40193.000 "
                     f"f_low {low:.9e} f_mid {mid:.9e} f_high {high:.9e} swing 0.95 "
                     f"landing {landing} count {count} step {step} best {best}")
    for band, (amp, level, top) in (searches or swing_rows()).items():
        lines.append(f"amplitude search band {band} amp {amp} swing {level:.6f} top_swing {top:.6f} "
                     f"target 1.000000 time_ns 675.000")
    if end:
        lines.append("end of searches")
    return bench_output(landings) + "\n".join(lines) + "\n"


def swing_rows():
    """Swing 0.6 V at code 0 to 1.3 V at code 63 at the top; from code 25 up the top reaches 1.0 V
    and the landing sits at 1.02 V, below it the search ends on the top code."""
    rows = {}
    for band in range(64):
        top = 0.6 + 0.7 * band / 63
        rows[band] = (31, top, top) if top <= 1.0 else (20, 1.02, top)
    return rows


def amplitude_figures_of(text):
    _, table = calibration.read_testbench(text)
    rows = calibration.amplitude_rows(calibration.read_amplitude_calibrations(text), table, 1.2)
    return rows, calibration.amplitude_figures(rows, calibration.read_amplitude_searches(text))


def test_amplitude_figures_known():
    rows, figures = amplitude_figures_of(amplitude_output())
    assert figures["amp_code_error"] == 0
    assert figures["amp_time_us"] == pytest.approx(40.193)
    assert figures["amp_contain_misses"] == 0
    assert figures["swing_errors"] == 0
    assert figures["swing_landing_min_v"] == pytest.approx(0.6)
    assert figures["swing_landing_max_v"] == pytest.approx(1.02)
    assert figures["amp_search_time_us"] == pytest.approx(0.675)
    assert [row["amp"] for row in rows] == [31, 31, 31, 30, 22, 17]
    # The fine range is the one at the landing amplitude code, 40 MHz below amp = 16's
    assert rows[0]["fine_low_ghz"] == pytest.approx((linear_hz(11, 0.2) - 40e6) / 1e9)


def test_amplitude_far_landing_misses_its_fine_range():
    landings = list(BEST)
    landings[4] = 40
    _, figures = amplitude_figures_of(amplitude_output(landings))
    assert figures["amp_code_error"] == 12
    assert figures["amp_contain_misses"] == 1


@pytest.mark.parametrize("band, row", [(10, (30, 0.72, 0.74)), (50, (12, 0.86, 1.2)), (60, (17, 1.17, 1.28))])
def test_swing_errors_counted(band, row):
    searches = swing_rows()
    searches[band] = row
    _, figures = amplitude_figures_of(amplitude_output(searches=searches))
    assert figures["swing_errors"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_landing_extremes_in_both_orders(order):
    searches = dict(list(swing_rows().items())[::order])
    searches[40] = (25, 1.14, 1.2)
    _, figures = amplitude_figures_of(amplitude_output(searches=searches))
    assert figures["swing_landing_max_v"] == pytest.approx(1.14)
    assert figures["swing_landing_min_v"] == pytest.approx(0.6)


def test_amplitude_search_missing_band_fails():
    searches = swing_rows()
    del searches[17]
    with pytest.raises(ValueError, match="band codes"):
        calibration.read_amplitude_searches(amplitude_output(searches=searches))


def test_amplitude_search_timeout_fails():
    text = amplitude_output().replace("amplitude search band 3 amp 31", "timeout band 3 cycles 100\nx")
    with pytest.raises(ValueError, match="band code 3 did not finish"):
        calibration.read_amplitude_searches(text)


def test_amplitude_search_without_end_fails():
    with pytest.raises(ValueError, match="end line"):
        calibration.read_amplitude_searches(amplitude_output(end=False))


def test_amplitude_garbled_lines_fail():
    text = amplitude_output().replace("amp 22 time_ns", "amp twenty-two time_ns")
    with pytest.raises(ValueError, match="garbled"):
        calibration.read_amplitude_calibrations(text)
    text = amplitude_output().replace("amplitude search band 5 amp 31 swing", "amplitude search band 5 amp 31 level")
    with pytest.raises(ValueError, match="garbled"):
        calibration.read_amplitude_searches(text)


def test_amplitude_missing_target_fails():
    text = "\n".join(line for line in amplitude_output().splitlines()
                     if not line.startswith("amplitude calibration target 1140"))
    with pytest.raises(ValueError, match="amplitude-mode targets"):
        calibration.read_amplitude_calibrations(text)


# ------------------------------------------------------------------------------
# Recount after the amplitude search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("landing, target, count, step, code", [
    (30, 1000, 990, 5, 32),     # 2 steps up
    (30, 990, 1003, 5, 27),     # -2.6 steps rounds to 3 down
    (30, 1003, 990, 5, 33),     # 2.6 steps rounds to 3 up
    (30, 1002, 990, 5, 32),     # 2.4 steps rounds to 2 up
    (30, 1005, 1000, 10, 30),   # half a step up stays
    (30, 995, 1000, 10, 30),    # half a step down stays
    (30, 1006, 1000, 10, 31),
    (30, 994, 1000, 10, 29),
    (62, 2000, 1000, 5, 63),    # stops at the top
    (1, 0, 900, 5, 0),          # stops at the bottom
    (40, 2000, 0, 0, 40),       # div64 stopped
])
def test_recount_code(landing, target, count, step, code):
    assert calibration.recount_code(landing, target, count, step) == code


def test_recount_followed():
    recounts = [(band, word, 5) for word, band in zip(WORDS, BEST)]
    landings = list(BEST)
    recounts[1] = (BEST[1] + 2, WORDS[1] + 10, 5)
    recounts[4] = (BEST[4] - 3, WORDS[4] - 14, 5)
    found = calibration.read_amplitude_calibrations(amplitude_output(landings, recounts=recounts))
    assert found[WORDS[1]]["landing"] == BEST[1] + 2 and found[WORDS[1]]["band"] == BEST[1]
    assert found[WORDS[4]]["count"] == WORDS[4] - 14 and found[WORDS[4]]["step"] == 5


@pytest.mark.parametrize("recount", [(BEST[2] + 1, WORDS[2], 5), (BEST[2], WORDS[2] - 10, 5),
                                     (BEST[2], WORDS[2] + 10, 5)])
def test_recount_broken_fails(recount):
    recounts = [(band, word, 5) for word, band in zip(WORDS, BEST)]
    recounts[2] = recount
    with pytest.raises(ValueError, match="recount"):
        calibration.read_amplitude_calibrations(amplitude_output(recounts=recounts))


def test_recount_fields_missing_fail():
    text = amplitude_output().replace(" best 29", "")
    with pytest.raises(ValueError, match="garbled"):
        calibration.read_amplitude_calibrations(text)


def test_amplitude_best_is_read_from_the_line():
    text = amplitude_output().replace(" best 52", " best 50")
    _, figures = amplitude_figures_of(text)
    assert figures["amp_code_error"] == 2
