#!/usr/bin/env python3
"""Logic bench: the Icarus reset test, the self-checking Verilator bench of pyrstep_logic around the
model at every corner's committed parameter set, with its robust, band-edge, slope-trim edge and first-gain
cases, and the Icarus bench around its behavioural plant.

Usage: benches/logic.py [folder] [--reset-only] [--jobs=N]

Prints reset_unknowns, failures, cal_fail_flagged, the case counts and the plant bench's figures as
name = value lines.
Exits non-zero when a bench can't be built or run.
"""
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "rtl"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

from pyrstep import cosim, model, quantum  # noqa: E402

CORNERS = ("tt", "ss", "ff")
TREF_S = model.TREF

LOGIC_SOURCES = (
    "pyrstep_reset_sync.sv",
    "pyrstep_sync.sv",
    "pyrstep_tdc_decode.sv",
    "pyrstep_phase_decode.sv",
    "pyrstep_settings.sv",
    "pyrstep_restart.sv",
    "pyrstep_filter.sv",
    "pyrstep_sigma_delta.sv",
    "pyrstep_loop.sv",
    "pyrstep_gray_count.sv",
    "pyrstep_watchdog.sv",
    "pyrstep_muldiv.sv",
    "pyrstep_regs.sv",
    "pyrstep_lock_detect.sv",
    "pyrstep_ramp.sv",
    "pyrstep_sequencer.sv",
    "pyrstep_logic.sv",
)
RESET_BENCH = ("pyrstep_logic_reset_tb", "pyrstep_logic_reset_tb.sv")
LOGIC_BENCH = ("pyrstep_logic_tb", "pyrstep_logic_tb.sv")
LOCK_RATIOS = (8, 12, 16)


class BenchError(RuntimeError):
    pass


def build(folder, top, testbench, sources=LOGIC_SOURCES):
    """Compile a bench with Icarus; any error or warning is a build failure."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog not found on PATH")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = [TESTS / testbench] + [RTL / name for name in sources]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError("missing sources: " + ", ".join(missing))
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(output)]
    result = subprocess.run(command + [str(path) for path in files], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    warnings = [line for line in log.splitlines() if "warning" in line.lower() or "error" in line.lower()]
    if result.returncode != 0 or warnings or not output.is_file():
        raise BenchError(f"iverilog failed on {top} (exit {result.returncode}):\n" + "\n".join(warnings or [log]))
    return output


def run(folder, model, plusargs=()):
    """Run a compiled bench with vvp and return its log; a crash or FATAL line is a run failure."""
    if shutil.which("vvp") is None:
        raise BenchError("vvp not found on PATH")
    result = subprocess.run(["vvp", "-n", str(model), *plusargs], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (pathlib.Path(folder) / (pathlib.Path(model).stem + ".log")).write_text(log)
    fatal = [line for line in log.splitlines() if re.match(r"\s*FATAL\b", line)]
    if result.returncode != 0 or fatal:
        raise BenchError(f"{pathlib.Path(model).stem} did not run (exit {result.returncode}): " + "; ".join(fatal[:3]))
    return log


def figure(log, name):
    """The integer figure printed as 'name = value', or None."""
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", log, flags=re.MULTILINE)
    return int(found[-1]) if found else None


def reset_test(folder, plusargs=()):
    """Output bits of pyrstep_logic that read X or Z around reset."""
    folder = pathlib.Path(folder)
    log = run(folder, build(folder, *RESET_BENCH), plusargs)
    unknowns = figure(log, "reset_unknowns")
    if unknowns is None:
        raise BenchError("reset test printed no reset_unknowns")
    return unknowns


def logic_bench(folder, plusargs=()):
    """Run the self-checking bench; returns its figures, raises if it ran without a verdict."""
    folder = pathlib.Path(folder)
    log = run(folder, build(folder, *LOGIC_BENCH), plusargs)
    lines = [line.strip() for line in log.splitlines()]
    errors = [line for line in lines if line.startswith("ERROR")]
    passed = "PASS" in lines
    if not passed and not any(line.startswith("FAIL") for line in lines):
        raise BenchError("logic bench ended without PASS or FAIL")
    figures = {"plant_bench_errors": len(errors), "plant_bench_pass": int(passed and not errors)}
    for n in LOCK_RATIOS:
        value = figure(log, f"lock_cycles_n{n}")
        if value is not None:
            figures[f"plant_lock_cycles_n{n}"] = value
    failed = re.search(r"^cal_fail: .* cal_status (\d{4}), loop open (\d)", log, flags=re.MULTILINE)
    if failed:
        figures["plant_cal_fail_flagged"] = int(failed.group(1) == "0001" and failed.group(2) == "1")
    return {"figures": figures, "errors": errors, "log": log}


def check(result):
    """Raise unless the self-checking bench passed."""
    if not result["figures"]["plant_bench_pass"]:
        raise BenchError("logic bench failed: " + "; ".join(result["errors"][:5]))
    return result


# the slope law's crossing a share of a bank step above a code: at N = 16 with 0.9 in the model bench, where
# calibration must end on the code above, and at 0.1 and 0.9 over every N in the listed-miss cases
TRIM_CASE_N = 16
TRIM_CASE_SHARE = 0.9
TRIM_EDGE_SHARES = (0.1, 0.9)
TRIM_EDGE_RATIOS = tuple(range(8, 17))

# the model bench's cases: name, bench case, N, phase code, variant of the parameters
MODEL_CASES = tuple(
    [(f"cold_n{n}", "cold_start", n, (7 * n) % 32, None) for n in range(8, 17)]
    + [("moves_n8", "phase_moves", 8, 0, None), ("moves_n16", "phase_moves", 16, 0, None),
       ("ndiv_change", "ndiv_change", 12, 9, None), ("ndiv_refused", "ndiv_refused", 12, 0, None),
       ("reset_mid", "reset_mid", 16, 3, None), ("band_fail", "band_fail", 16, 0, "ring_too_slow"),
       ("trim_fail", "trim_fail", 16, 0, "slope_too_slow"), ("reference_stop", "reference_stop", 12, 5, None),
       ("registers", "registers", 10, 0, None), ("bank_end", "bank_end", 8, 0, None),
       ("trim_above", "trim_nearest", TRIM_CASE_N, 0, "crossing_above")]
)


def start_phase(n):
    """Reference start phase of a case, spread over a reference period with N."""
    return 1.5e-9 + (n - 8) * 0.45e-9


def variant(parameters, name):
    """Parameters of a case whose calibration can't succeed."""
    if name is None:
        return parameters
    if name == "ring_too_slow":
        # band 63 at mid-scale runs at 3.6 GHz, below N = 16's 4.0 GHz
        shift = 1 / 3.6e9 - parameters.period(63, 16)
        return parameters.replace(dco_period_fine2_s=parameters.dco_period_fine2_s + shift,
                                  dco_period_fine30_s=parameters.dco_period_fine30_s + shift)
    if name == "slope_too_slow":
        # the least slope capacitance already spans 1.5 sextants at 4.0 GHz
        return parameters.replace(interp_span_trim0_s=1.5 * 250e-12 / 6)
    if name == "crossing_above":
        return crossing_above(parameters, TRIM_CASE_N, TRIM_CASE_SHARE)
    raise BenchError(f"no parameter variant {name}")


def crossing_above(parameters, n, share):
    """The slope law shifted so that the code whose span is one sextant at N lies share of a bank step above
    the code below the set's own crossing."""
    if not 0.0 < share < 1.0:
        raise BenchError(f"crossing share {share} outside 0 to 1 of a bank step")
    sextant = TREF_S / n / 6
    code = math.floor((sextant - parameters.interp_span_trim0_s) / parameters.interp_span_code_s)
    return parameters.replace(interp_span_trim0_s=sextant - (code + share) * parameters.interp_span_code_s)


# start-up with the oscillator moved from the committed set: period law scaled, Kdco scaled about
# mid-scale, at N = 8, 10, 12 and 16; and the target 0.95 of a band step above mid-scale at N = 8
ROBUST_MOVES = (("period_m1", 0.99, 1.0), ("period_m03", 0.997, 1.0), ("period_p03", 1.003, 1.0),
                ("period_p1", 1.01, 1.0), ("kdco_075", 1.0, 0.75), ("kdco_125", 1.0, 1.25))
ROBUST_RATIOS = (8, 10, 12, 16)
BAND_EDGE_CASES = (("edge_kdco_100", 1.0), ("edge_kdco_075", 0.75))
BAND_EDGE_SHARE = 0.95
# band-edge cold starts at N = 8 at each corner's set: the target a share of a band step above band b's
# mid-scale, each over 16 start delays of the ring spread over one ckd period
BAND_EDGE_SHARES = (0.55, 0.70, 0.95)
BAND_EDGE_N = 8
BAND_EDGE_PHASES = 16
PRESET_CODES = (4.0, 28.0)
# the first gains at ff, N = 8, with the count at fine code 30 one short
FIRST_GEAR_CORNER = "ff"
FIRST_GEAR_N = 8
FIRST_GEAR_LIMIT_HZ = 25.0e6
# the review's case: period 0.8 ps longer than the set at N = 10
LONGER_S = 0.8e-12
BANDWIDTH_HZ = (6.0e6, 12.0e6)
ROBUST_LOCK_LIMIT_S = 10.0e-6


def moved(parameters, period_scale=1.0, kdco_scale=1.0):
    """The ring's law with every period times period_scale and the fine step times kdco_scale about
    mid-scale, so a band's mid-scale period stays where period_scale puts it."""
    mid = (parameters.dco_period_fine2_s + parameters.dco_period_fine30_s) / 2 * period_scale
    half = (parameters.dco_period_fine2_s - parameters.dco_period_fine30_s) / 2 * period_scale * kdco_scale
    return parameters.replace(dco_period_fine2_s=mid + half, dco_period_fine30_s=mid - half,
                              dco_band_step_s=parameters.dco_band_step_s * period_scale,
                              dco_band_bow_s=parameters.dco_band_bow_s * period_scale)


def band_edge(parameters, n=8, share=BAND_EDGE_SHARE):
    """The law shifted so that N's target lies share of a band step above mid-scale of its band b:
    band b + 1 at mid-scale is then a little fast and band b needs a code near the bank's top."""
    if not 0.0 < share < 1.0:
        raise BenchError(f"band-edge share {share} outside 0 to 1 of a band step")
    target = TREF_S / n
    band = quantum.search_band(parameters, n)
    slow, fast = parameters.period(band, 16), parameters.period(band + 1, 16)
    shift = target - (slow - share * (slow - fast))
    return parameters.replace(dco_period_fine2_s=parameters.dco_period_fine2_s + shift,
                              dco_period_fine30_s=parameters.dco_period_fine30_s + shift)


def edge_share(parameters, n):
    """The share of a band step by which N's target lies above mid-scale of its band b, in period."""
    target = TREF_S / n
    band = quantum.search_band(parameters, n)
    slow, fast = parameters.period(band, 16), parameters.period(band + 1, 16)
    return (slow - target) / (slow - fast)


def ring_starts(parameters, n=BAND_EDGE_N, phases=BAND_EDGE_PHASES):
    """The ring's start delay stepped over one ckd period at N in equal steps. The ring starts a fixed time
    after a ckr edge, so a later reference moves the whole run, while a later ring moves ckd against every
    count window and puts the count's quantisation at as many places."""
    ckd_period = cosim.CKD_RATIO * TREF_S / n
    return tuple(parameters.dco_start_s + k * ckd_period / phases for k in range(phases))


def reachable(parameters, n):
    """Whether start-up can lock: the band whose mid-scale frequency lies nearer the target, of the highest
    band below the target and the one above it, is neither end of the bank and needs a code inside 1 to 31."""
    target = TREF_S / n
    below = [band for band in range(64) if parameters.period(band, 16) > target]
    if not below:
        return False
    band = max(below)
    if band < 63 and abs(1 / parameters.period(band + 1, 16) - 1 / target) < abs(1 / parameters.period(band, 16)
                                                                                  - 1 / target):
        band += 1
    if band in (0, 63):
        return False
    step = (parameters.period(band, 2) - parameters.period(band, 30)) / 28
    code = 2 + (parameters.period(band, 2) - target) / step
    return 1.0 <= code <= 31.0


def robust_cases(corner, parameters):
    """Name, parameters, N, phase code, reachable and move of every robust case at a corner's set."""
    cases = []
    for tag, period_scale, kdco_scale in ROBUST_MOVES:
        law = moved(parameters, period_scale, kdco_scale)
        for n in ROBUST_RATIOS:
            cases.append((f"robust_{tag}_n{n}", law, n, (7 * n) % 32, reachable(law, n), False))
    law = parameters.replace(dco_period_fine2_s=parameters.dco_period_fine2_s + LONGER_S,
                             dco_period_fine30_s=parameters.dco_period_fine30_s + LONGER_S)
    cases.append(("robust_period_p08ps_n10", law, 10, (7 * 10) % 32, reachable(law, 10), False))
    for tag, kdco_scale in BAND_EDGE_CASES:
        law = band_edge(moved(parameters, 1.0, kdco_scale))
        cases.append((f"robust_{tag}_n8", law, 8, 0, reachable(law, 8), True))
    return cases


def bandwidth_check(row, n):
    """The narrow gear's bandwidth from the loaded gains and the model's true gain, against 6 to 12 MHz."""
    results = row["results"]
    g, kp, ki = (results.get(name, math.nan) for name in ("g", "kp_narrow", "ki_narrow"))
    if not (g > 0 and kp > 0 and ki >= 0):
        return {"name": "robust_bandwidth", "ok": False, "detail": f"no gains (G {g}, Kp {kp}, Ki {ki})"}
    bandwidth = model.linear_figures(g, ki / kp, cosim.latency_cycles(n))["bandwidth_hz"]
    ok = BANDWIDTH_HZ[0] <= bandwidth <= BANDWIDTH_HZ[1]
    return {"name": "robust_bandwidth", "ok": ok, "detail": f"{bandwidth / 1e6:.2f} MHz at G {g:.4f}",
            "bandwidth_hz": bandwidth}


def model_agrees(row, n):
    """Raise unless the model's ckd ratio and the bench's narrow target are pyrstep.cosim's."""
    results = row["results"]
    if results.get("ckd_ratio") != cosim.CKD_RATIO:
        raise BenchError(f"case {row['name']}: the model's ckd ratio {results.get('ckd_ratio')} is not "
                         f"cosim.CKD_RATIO = {cosim.CKD_RATIO}")
    n = int(results.get("g_target_n", n))
    if "g_target" in results and not math.isclose(results["g_target"], cosim.target_g(n), rel_tol=1e-5):
        raise BenchError(f"case {row['name']}: the bench's target G {results['g_target']} at N = {n} is not "
                         f"cosim.target_g = {cosim.target_g(n):.6g}")
    return row


def robust_bench(folder, binary, corners=CORNERS, jobs=4, case_folder=CASES, names=None):
    """Every robust case at every corner's set (or those named); returns each case's row and the count that
    ended as it should.

    A reachable case must lock within 10 us, hold lock with loss_of_lock and fail low, and load a narrow
    gear of 6 to 12 MHz with the model's true gain; an unreachable one must end failed with lock low.
    """
    folder = pathlib.Path(folder).resolve()
    runs = [(corner, case) for corner in corners for case in robust_cases(corner, corner_set(corner, case_folder))
            if names is None or case[0] in names]

    def one(run):
        corner, (name, law, n, code, reach, move) = run
        row = model.run_case(binary, law, "robust_start", folder / corner, name=name, n=n, phase_code=code,
                             start_phase_s=start_phase(n),
                             faults={"reachable": int(reach), "move_up": int(move)})
        model_agrees(row, n)
        if reach and row["results"].get("lock"):
            check = bandwidth_check(row, n)
            row["checks"].append(check)
            row["failures"] += int(not check["ok"])
            row["results"]["bandwidth_hz"] = check.get("bandwidth_hz", math.nan)
        return dict(row, corner=corner, reachable=reach)

    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            rows = list(pool.map(one, runs))
    except model.ModelError as error:
        raise BenchError(str(error)) from error
    if not all(row["checks"] or row["assertion"] for row in rows):
        raise BenchError("the robust cases did not all run")
    return {"rows": rows, "run": len(rows), "ok": sum(row["failures"] == 0 for row in rows),
            "cpu_s": sum(row["cpu_s"] for row in rows)}


def band_edge_cases(parameters, shares=BAND_EDGE_SHARES, n=BAND_EDGE_N, phases=BAND_EDGE_PHASES):
    """Name, law and N of every band-edge cold start at a corner's set."""
    cases = []
    for share in shares:
        law = band_edge(parameters, n, share)
        for k, start in enumerate(ring_starts(law, n, phases)):
            cases.append((f"edge_{round(share * 100):02d}_n{n}_p{k:02d}", law.replace(dco_start_s=start), n))
    return cases


def preset_check(row):
    """The fine preset the logic computed, inside codes 4 to 28."""
    preset = row["results"].get("fine_preset", math.nan)
    ok = PRESET_CODES[0] <= preset <= PRESET_CODES[1]
    return {"name": "band_edge_preset", "ok": ok,
            "detail": f"preset {preset:.3f} against {PRESET_CODES[0]:g} to {PRESET_CODES[1]:g}"}


def band_edge_bench(folder, binary, corners=CORNERS, jobs=4, case_folder=CASES, names=None):
    """Every band-edge cold start at every corner's set (or those named); a case ends as it should when it
    locks within 10 us, holds lock 100 cycles with loss_of_lock and fail low, and its preset lies inside
    codes 4 to 28."""
    folder = pathlib.Path(folder).resolve()
    runs = [(corner, case) for corner in corners for case in band_edge_cases(corner_set(corner, case_folder))
            if names is None or case[0] in names]

    def one(run):
        corner, (name, law, n) = run
        row = model.run_case(binary, law, "robust_start", folder / corner, name=name, n=n, phase_code=0,
                             start_phase_s=start_phase(n), faults={"reachable": 1, "move_up": 0})
        model_agrees(row, n)
        check = preset_check(row)
        row["checks"].append(check)
        row["failures"] += int(not check["ok"])
        return dict(row, corner=corner)

    return pooled(one, runs, jobs, "the band-edge cases")


def trim_edge_cases(parameters, shares=TRIM_EDGE_SHARES, ratios=TRIM_EDGE_RATIOS):
    """Name, law and N of every slope-trim edge cold start at a corner's set."""
    return [(f"trim_{round(share * 100):02d}_n{n}", crossing_above(parameters, n, share), n)
            for share in shares for n in ratios]


def trim_edge_bench(folder, binary, corners=CORNERS, jobs=4, case_folder=CASES, names=None):
    """Every slope-trim edge cold start at every corner's set (or those named); a case ends as it should when it
    passes the cold start's checks and its trim lies within half a bank step of the model's crossing."""
    folder = pathlib.Path(folder).resolve()
    runs = [(corner, case) for corner in corners for case in trim_edge_cases(corner_set(corner, case_folder))
            if names is None or case[0] in names]

    def one(run):
        corner, (name, law, n) = run
        row = model.run_case(binary, law, "trim_nearest", folder / corner, name=name, n=n, phase_code=0,
                             start_phase_s=start_phase(n))
        return dict(model_agrees(row, n), corner=corner)

    return pooled(one, runs, jobs, "the slope-trim edge cases")


def pooled(one, runs, jobs, what):
    """Cold starts run side by side; their rows, counts of run and passed, and CPU seconds."""
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            rows = list(pool.map(one, runs))
    except model.ModelError as error:
        raise BenchError(str(error)) from error
    if not rows or not all(row["checks"] or row["assertion"] for row in rows):
        raise BenchError(f"{what} did not all run")
    return {"rows": rows, "run": len(rows), "ok": sum(row["failures"] == 0 for row in rows),
            "cpu_s": sum(row["cpu_s"] for row in rows)}


def first_gear_bandwidth(kp_code, ki_code, parameters, n):
    """The wide gear's G and bandwidth from step 3's gain codes and the model's true gain at N."""
    if not (kp_code > 0 and ki_code >= 0):
        raise BenchError(f"no first wide gains (Kp {kp_code}, Ki {ki_code})")
    fine_step = (parameters.dco_period_fine2_s - parameters.dco_period_fine30_s) / 28
    g = kp_code / 2**cosim.GAIN_FRACTION * n * fine_step / parameters.tdc_step_s
    figures = model.linear_figures(g, ki_code / kp_code, cosim.latency_cycles(n))
    return {"g": g, "ratio": ki_code / kp_code, "bandwidth_hz": figures["bandwidth_hz"],
            "peaking_db": figures["peaking_db"]}


def first_gear_bench(folder, binary, corner=FIRST_GEAR_CORNER, n=FIRST_GEAR_N, jobs=2, case_folder=CASES):
    """Start-up at a corner's set with the count at fine code 30 one ckd edge short, beside the same start
    without the fault; the wide gear's bandwidth from step 3's gains must stay under 25 MHz."""
    folder = pathlib.Path(folder).resolve()
    parameters = corner_set(corner, case_folder)
    runs = (("first_gear_exact", 0), (f"first_gear_n{n}", 1))

    def one(run):
        name, short = run
        row = model.run_case(binary, parameters, "robust_start", folder / corner, name=name, n=n, phase_code=0,
                             start_phase_s=start_phase(n),
                             faults={"reachable": 1, "move_up": 0, "fault_fine30_count_short": short})
        return dict(model_agrees(row, n), corner=corner)

    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            exact, row = pool.map(one, runs)
    except model.ModelError as error:
        raise BenchError(str(error)) from error
    results = row["results"]
    kp, ki = (results.get(name, math.nan) for name in ("kp_wide_first", "ki_wide_first"))
    kp_exact = exact["results"].get("kp_wide_first", math.nan)
    short = results.get("swallowed_ckd_edges") == 1 and kp > kp_exact
    checks = [{"name": "first_gear_count_short", "ok": short,
               "detail": f"{results.get('swallowed_ckd_edges')} ckd edge swallowed, first Kp {kp:g} "
                         f"against {kp_exact:g} without"}]
    try:
        found = first_gear_bandwidth(kp, ki, parameters, n)
    except BenchError as error:
        found = {"bandwidth_hz": math.nan}
        checks.append({"name": "first_gear_bandwidth", "ok": False, "detail": str(error)})
    else:
        checks.append({"name": "first_gear_bandwidth", "ok": found["bandwidth_hz"] < FIRST_GEAR_LIMIT_HZ,
                       "detail": f"{found['bandwidth_hz'] / 1e6:.2f} MHz at G {found['g']:.4f}, Ki/Kp "
                                 f"1/{1 / found['ratio']:.1f}, {found['peaking_db']:.2f} dB"})
    row["checks"] += checks
    row["failures"] += sum(not check["ok"] for check in checks)
    row["results"]["first_gear_bandwidth_hz"] = found["bandwidth_hz"]
    return {"row": row, "exact": exact, "bandwidth_hz": found["bandwidth_hz"], "ok": int(row["failures"] == 0),
            "cpu_s": row["cpu_s"] + exact["cpu_s"]}


def corner_set(corner, cases=CASES):
    """A corner's committed parameter set; a missing or garbled file, or one for another corner, fails."""
    try:
        found, parameters = model.read_parameters(pathlib.Path(cases) / f"logic_{corner}.params")
    except model.ModelError as error:
        raise BenchError(str(error)) from error
    if found != corner:
        raise BenchError(f"logic_{corner}.params holds the {found} set")
    return parameters


def model_bench(folder, corners=CORNERS, cases=MODEL_CASES, jobs=4, binary=None, faults=None, case_folder=CASES):
    """Every case at every corner's committed set; returns the failures, cal_fail_flagged and each case's result.

    A case that can't run, a missing parameter set or a failed build raises BenchError.
    """
    folder = pathlib.Path(folder).resolve()
    sets = {corner: corner_set(corner, case_folder) for corner in corners}
    try:
        if binary is None:
            built = model.build_ip(folder / "verilator", jobs=jobs)
            binary = built["binary"]
            build_cpu = built["cpu_s"]
        else:
            build_cpu = 0.0
        runs = [(corner, case) for corner in corners for case in cases]

        def one(run):
            corner, (name, case, n, code, change) = run
            row = model.run_case(binary, variant(sets[corner], change), case, folder / corner, name=name, n=n,
                                 phase_code=code, start_phase_s=start_phase(n), faults=faults)
            return model_agrees(row, n)

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            outcomes = list(pool.map(one, runs))
    except model.ModelError as error:
        raise BenchError(str(error)) from error
    rows = []
    for (corner, case), outcome in zip(runs, outcomes):
        rows.append(dict(outcome, corner=corner))
    if len(rows) != len(corners) * len(cases) or not all(row["checks"] or row["assertion"] for row in rows):
        raise BenchError("the model bench did not run every case")
    flagged = [row for row in rows if row["name"] == "band_fail"]
    cal_fail = int(len(flagged) == len(corners) and all(
        row["failures"] == 0 and any(check["name"] == "band_fail" and check["ok"] for check in row["checks"])
        for row in flagged))
    starts = [row for row in rows if row["case"] == "cold_start"]
    lock_times = [row["results"]["lock_time_s"] for row in starts if row["results"].get("lock_time_s", -1) > 0]
    return {
        "failures": sum(row["failures"] for row in rows),
        "cal_fail_flagged": cal_fail,
        "rows": rows,
        "cold_starts": len(starts),
        "cold_starts_locked": len(lock_times),
        "lock_time_max_s": max(lock_times) if lock_times else math.nan,
        "cpu_s": build_cpu + sum(row["cpu_s"] for row in rows),
        "binary": binary,
    }


def case_line(row):
    missed = [check["name"] for check in row["checks"] if not check["ok"]]
    if row["assertion"]:
        missed.append(row["assertion"])
    return (f"# {row['corner']} {row['name']}: {len(row['checks'])} checks, {row['failures']} failed"
            + (f" ({'; '.join(missed)})" if missed else ""))


def print_cases(name, cases):
    """A listed-miss bench's rows, its misses and its counts, as name_ok, name_run and name_cpu_seconds."""
    for row in cases["rows"]:
        print(case_line(row), flush=True)
    misses = [f"{row['corner']} {row['name']}" for row in cases["rows"] if row["failures"]]
    print(f"# {name.replace('_', '-')} misses: " + (", ".join(misses) or "none"), flush=True)
    print(f"{name}_ok = {cases['ok']}", flush=True)
    print(f"{name}_run = {cases['run']}", flush=True)
    print(f"{name}_cpu_seconds = {cases['cpu_s']:.1f}", flush=True)


def main(argv):
    reset_only = "--reset-only" in argv
    jobs = next((int(arg.split("=", 1)[1]) for arg in argv if arg.startswith("--jobs=")), min(4, os.cpu_count() or 1))
    names = [arg for arg in argv if not arg.startswith("--")]
    folder = pathlib.Path(names[0]) if names else pathlib.Path(tempfile.mkdtemp(prefix="pyrstep_logic_"))
    try:
        print(f"reset_unknowns = {reset_test(folder)}", flush=True)
        if not reset_only:
            bench = model_bench(folder / "model", jobs=jobs)
            for row in bench["rows"]:
                print(case_line(row), flush=True)
            print(f"failures = {bench['failures']}", flush=True)
            print(f"cal_fail_flagged = {bench['cal_fail_flagged']}", flush=True)
            print(f"model_cold_starts = {bench['cold_starts']}", flush=True)
            print(f"model_cold_starts_locked = {bench['cold_starts_locked']}", flush=True)
            if bench["cold_starts_locked"]:
                print(f"model_lock_time_max_us = {bench['lock_time_max_s'] * 1e6:.3f}", flush=True)
            print(f"model_bench_cpu_seconds = {bench['cpu_s']:.1f}", flush=True)
            print_cases("robust", robust_bench(folder / "robust", bench["binary"], jobs=jobs))
            print_cases("band_edge", band_edge_bench(folder / "band_edge", bench["binary"], jobs=jobs))
            print_cases("trim_edge", trim_edge_bench(folder / "trim_edge", bench["binary"], jobs=jobs))
            first = first_gear_bench(folder / "first_gear", bench["binary"], jobs=jobs)
            print(case_line(first["exact"]), flush=True)
            print(case_line(first["row"]), flush=True)
            print("# first-gear misses: " + (f"{FIRST_GEAR_CORNER} {first['row']['name']}" if not first["ok"]
                                             else "none"), flush=True)
            print(f"first_gear_bw_mhz_{FIRST_GEAR_CORNER} = {first['bandwidth_hz'] / 1e6:.2f}", flush=True)
            print(f"first_gear_ok = {first['ok']}", flush=True)
            print(f"first_gear_cpu_seconds = {first['cpu_s']:.1f}", flush=True)
            for name, value in logic_bench(folder)["figures"].items():
                print(f"{name} = {value}", flush=True)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
