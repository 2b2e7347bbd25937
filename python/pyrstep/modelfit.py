"""The model bench: block runs at the corner, the model's fit, and its jitter transfer at every N."""

import concurrent.futures
import math
import pathlib
import re
import resource
import sys

import numpy as np

from pyrstep import cosim, model, quantum
from pyrstep.blocks import interpolator

TARGET_HZ = 4.0e9
LOW_HZ = 2.0e9
N_DIV = 16
FINE_CODES = (2, 30)
PROBE_BANDS = (32, 63)
PROBE_FINE = 16
BANDS = 64
WORKERS = 4
START_PHASES = 4
# cold starts at code 0 and at the code farthest round from the ramp's start at code 6
COLD_CODES = (0, 22)

# slope codes of the interpolator's runs, near the answer at every corner (interpolator.trim_fit's)
TRIM_CODES = (4, 12)

# rebuilt gain codes must match the loaded ones within rounding
GAIN_TOLERANCE = 0.01

# a law that misses a run by more than this, in fine LSB, does not describe the ring
LAW_LIMIT_LSB = 0.5

# model against the discrete linear loop with the same gains and latency
LINEAR_BANDWIDTH_PCT = 10.0
LINEAR_PEAKING_DB = 0.5

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# the fit as a parameter set, in the bench's folder
FIT_FILE = "fit.params"
BENCH = "the model bench (benches/model.py)"
FIT_SOURCE = re.compile(r"^the model bench \(benches/model\.py\) at (\w+), ([-+.\d]+) V, ([-+.\d]+) C$")

# fitted constants that a committed parameter set is compared on
COMPARED = (
    "dco_period_fine2_s",
    "dco_period_fine30_s",
    "dco_band_step_s",
    "interp_delay_code0_s",
    "interp_span_trim0_s",
    "interp_span_code_s",
    "divider_delay_s",
    "divider_ckd_delay_s",
    "tdc_step_s",
    "tdc_zero_s",
    "tdc_ckr_delay_s",
    "arbiter_threshold_s",
)
# constants near zero are compared as a share of the TDC step
BY_STEP = ("tdc_zero_s", "arbiter_threshold_s")


class FitError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{name} = {value} is not finite")
    return value


# oscillator band law

def band_law(points):
    """Least-squares law T = T_ref - step x + bow x^2 - (fine_step - fine_slope x) ones, x = band - reference
    band, through (band, ones, period) runs, with the highest band run as the reference.

    The fine bank and the band bank add capacitance, so the period, not the frequency, is
    linear in the fine code, and nearly so in the band, whose step grows slowly toward low
    bands (the bow). A fine code's period step grows a little toward low bands too (fine_slope,
    about 7% from 4.0 to 2.0 GHz at ss), which with the fine unit of 1.45 fF is more than half a
    code over the bands run. Raises unless the runs span three bands and two fine codes and the
    period falls with both codes over the bands run.
    """
    rows = []
    for index, point in enumerate(points):
        if len(point) != 3:
            raise FitError(f"oscillator run {index} is not (band, ones, period)")
        band, ones, period = (_finite(f"run {index} {name}", value)
                              for name, value in zip(("band", "ones", "period"), point))
        if band != int(band) or not 0 <= band < BANDS:
            raise FitError(f"run {index}: band {band} is not a code from 0 to {BANDS - 1}")
        if not 0 <= ones <= 32:
            raise FitError(f"run {index}: fine ones {ones} outside 0 to 32")
        if not 1e-11 < period < 1e-8:
            raise FitError(f"run {index}: period {period:.4g} s is not a ring period")
        rows.append((band, ones, period))
    if len(rows) < 6:
        raise FitError(f"the band law needs six or more runs, got {len(rows)}")
    bands, ones, periods = (np.array(column) for column in zip(*rows))
    if len(set(bands)) < 3 or len(set(ones)) < 2:
        raise FitError("the band law needs runs at three bands and two fine codes at least")
    reference = int(bands.max())
    x = bands - reference
    design = np.column_stack([np.ones(len(rows)), -x, x**2, -ones, x * ones])
    coefficients, *_ = np.linalg.lstsq(design, periods, rcond=None)
    period_ref, step, bow, fine_step, fine_slope = (float(value) for value in coefficients)
    lowest = float(x.min())
    if not (fine_step > 0 and fine_step - fine_slope * lowest > 0):
        raise FitError(f"the period does not fall with the fine code ({-fine_step * 1e12:+.3f} ps a code)")
    if not (step > 0 and step - 2 * bow * lowest > 0):
        raise FitError(f"the period does not fall with the band over bands {int(bands.min())} to {reference}")
    residual = periods - design @ coefficients
    worst = float(np.max(np.abs(residual)))
    return {
        "reference_band": reference,
        "period_ref_s": period_ref,
        "band_step_s": step,
        "bow_s": bow,
        "fine_step_s": fine_step,
        "fine_slope_s": fine_slope,
        "residual_s": residual,
        "residual_max_s": worst,
        "residual_max_lsb": worst / fine_step,
        "runs": len(rows),
    }


def law_period(law, band, ones):
    x = band - law["reference_band"]
    return (law["period_ref_s"] - law["band_step_s"] * x + law["bow_s"] * x**2
            - (law["fine_step_s"] - law["fine_slope_s"] * x) * ones)


def law_step(law, band):
    """Period step from band - 1 to band, taken as the slope at band."""
    return law["band_step_s"] - 2 * law["bow_s"] * (band - law["reference_band"])


def search_band(period_at_mid, target_hz):
    """The band that the logic's search at mid-scale fine keeps: the highest band still below the target, or the
    band above it where that one runs nearer the target."""
    band = 0
    for bit in reversed(range(6)):
        trial = band | 1 << bit
        if 1.0 / period_at_mid(trial) < target_hz:
            band = trial
    return model.nearer_band(period_at_mid, band, target_hz)


def plan_bands(probes, targets=(TARGET_HZ, 3.0e9, LOW_HZ)):
    """Bands for the law's runs from two probe runs at mid-scale fine: the bands the search finds at each target."""
    if len(probes) != 2:
        raise FitError("band planning needs two probe runs")
    (band_a, period_a), (band_b, period_b) = [(int(b), _finite("probe period", p)) for b, p in probes]
    if band_a == band_b or not (period_b - period_a) / (band_b - band_a) < 0:
        raise FitError("the probe runs do not show the period falling with the band")
    slope = (period_b - period_a) / (band_b - band_a)
    bands = [search_band(lambda band: period_a + slope * (band - band_a), target) for target in targets]
    return sorted(set(bands), reverse=True)


# block figures

NEEDED = {
    "tdc": ("step_s", "zero_s", "ckr_delay_s"),
    "divider": ("t_in_to_fb_s", "t_p0_to_ckd_s"),
    "trim": ("trim", "delay_tap0_s", "span_per_code_s", "sextant_error_s"),
}


def check_blocks(blocks):
    """Each block figure the fit needs, present and finite, with the divider's count right."""
    for block, names in NEEDED.items():
        if block not in blocks or blocks[block] is None:
            raise FitError(f"no {block} block run")
        for name in names:
            if name not in blocks[block]:
                raise FitError(f"{block} block run gave no {name}")
            _finite(f"{block}.{name}", blocks[block][name])
    if not blocks["divider"].get("count_ok", False):
        raise FitError(f"divider block run miscounts: {blocks['divider'].get('counts')}")
    taps = blocks.get("taps")
    if taps is None or len(taps) != 17:
        raise FitError("the regulator's run needs 17 tap voltages")
    taps = [_finite(f"tap {k}", value) for k, value in enumerate(taps)]
    if not all(b > a for a, b in zip(taps, taps[1:])):
        raise FitError("the regulator's taps do not rise with the tap code")
    if "oscillator" not in blocks or len(blocks["oscillator"]) < 4:
        raise FitError("the band law needs four or more oscillator runs")
    return True


def figures_for_fit(law, blocks, target_hz=TARGET_HZ):
    """model.fit's presets-like figures and block figures from the band law and the block runs.

    The fitted band is the one the logic's search finds for the target, and f at fine 2 and
    30 are the law's at that band.
    """
    check_blocks(blocks)
    # the slope bank's law: the tap 0 to 16 span is linear in the code
    trim, per_code = int(blocks["trim"]["trim"]), float(blocks["trim"]["span_per_code_s"])
    span = 1.0 / target_hz / 6 + float(blocks["trim"]["sextant_error_s"])
    band = search_band(lambda b: law_period(law, b, PROBE_FINE), target_hz)
    f2 = 1.0 / law_period(law, band, FINE_CODES[0])
    f30 = 1.0 / law_period(law, band, FINE_CODES[1])
    kdco = (f30 - f2) / 28
    presets = {
        "band": band,
        "fine": 2 + (target_hz - f2) / kdco,
        "kdco_hz": kdco,
        "f_fine2": f2,
        "f_fine30": f30,
        "trim": trim,
        "tdc_step_s": float(blocks["tdc"]["step_s"]),
        "tdc_zero_s": float(blocks["tdc"]["zero_s"]),
    }
    extra = {
        "interp_span_trim0_s": span - trim * per_code,
        "interp_span_code_s": per_code,
        "band_step_s": law_step(law, band),
        "band_bow_s": law["bow_s"],
        "interp_delay_code0_s": float(blocks["trim"]["delay_tap0_s"]),
        "divider_delay_s": float(blocks["divider"]["t_in_to_fb_s"]),
        "ckd_delay_s": float(blocks["divider"]["t_p0_to_ckd_s"]),
        "ckr_delay_s": float(blocks["tdc"]["ckr_delay_s"]),
    }
    return presets, extra


# block runs

def block_runs(work, header, netlist, workers=WORKERS, log=print):
    """Every block run the fit needs at this corner, one ngspice each, at most workers at once.

    Two probe runs at fine 16 place the bands that the search finds for 4.0, 3.0 and 2.0 GHz,
    which are then run at fine 2 and 30. The regulator's taps 0 and 16 feed the interpolator's
    runs at two slope codes, from which slope_trim takes the trim.
    """
    from pyrstep.blocks import dco, divider, start_reg, tdc

    work = pathlib.Path(work)
    if workers < 1:
        raise FitError("need at least one worker")

    def period(band, ones):
        return 1.0 / dco.frequency(work / "dco" / f"b{band}_f{ones}", header, netlist, band, ones)

    # a failed run cancels the runs not yet started
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    try:
        taps_job = pool.submit(start_reg.taps, work / "start_reg", header, netlist)
        probe_jobs = [(band, pool.submit(period, band, PROBE_FINE)) for band in PROBE_BANDS]
        tdc_job = pool.submit(tdc.characterise, work / "tdc", header, netlist)
        divider_job = pool.submit(divider.check, work / "divider", header, netlist, TARGET_HZ, N_DIV)

        probes = [(band, job.result()) for band, job in probe_jobs]
        bands = plan_bands(probes)
        log("probe runs: " + ", ".join(f"band {b} {1e-9 / p:.4f} GHz" for b, p in probes)
            + "; law bands " + " ".join(str(b) for b in bands))
        law_jobs = [(band, ones, pool.submit(period, band, ones)) for band in bands for ones in FINE_CODES]

        taps = taps_job.result()
        log(f"start_reg tap 0 {taps[0]:.4f} V, tap 16 {taps[16]:.4f} V")
        span_jobs = [pool.submit(interpolator.run, work / "interpolator" / f"trim{code}_tap{tap}", header, netlist,
                                 TARGET_HZ, 0, taps[tap], code) for code in TRIM_CODES for tap in (0, 16)]

        oscillator = [(band, ones, job.result()) for band, ones, job in law_jobs]
        blocks = {
            "oscillator": oscillator,
            "probes": probes,
            "taps": list(taps),
            "tdc": tdc_job.result(),
            "divider": divider_job.result(),
            "trim": slope_trim([job.result() for job in span_jobs]),
        }
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    return blocks


def slope_trim(runs, codes=TRIM_CODES, target_hz=TARGET_HZ):
    """Slope trim, code-0 delay and span a code from the interpolator's runs at tap 0 and 16 of two codes.

    The line through the two codes gives them, as interpolator.trim_fit does before its two
    runs at the fitted code, which the bench leaves out to save their CPU time.
    """
    if len(runs) != 2 * len(codes):
        raise FitError(f"slope trim needs a tap-0 and a tap-16 run at each of codes {codes}")
    delays = [_finite("interpolator delay_s", run.get("delay_s")) for run in runs]
    try:
        found = interpolator.fit_trim(codes, delays[0::2], delays[1::2], 1.0 / target_hz)
    except ValueError as error:
        raise FitError(f"slope trim: {error}") from None
    found["cpu_s"] = sum(run.get("cpu_s", 0.0) for run in runs)
    return found


# parameter sets under tests/cases

def fitted_constants(parameters, band=None):
    """The compared constants of a fit in seconds, its ring periods taken at the given band (its own by default)."""
    band = parameters.dco_band_fitted if band is None else int(band)
    values = {"dco_period_fine2_s": parameters.period(band, 2), "dco_period_fine30_s": parameters.period(band, 30)}
    values.update({name: float(getattr(parameters, name)) for name in COMPARED[2:]})
    return values


def fit_distance(parameters, committed):
    """Largest relative difference in percent over the fitted constants, and the constant that gives it.

    The ring's periods are compared at the committed set's band; the TDC's zero and the
    arbiter's threshold, which sit near zero, as a share of the committed TDC step.
    """
    fresh = fitted_constants(parameters, committed.dco_band_fitted)
    old = fitted_constants(committed)
    step = old["tdc_step_s"]
    if not (math.isfinite(step) and step > 0):
        raise FitError(f"the committed TDC step {step} s is not positive")
    distances = {}
    for name in COMPARED:
        _finite(f"fresh {name}", fresh[name])
        _finite(f"committed {name}", old[name])
        scale = step if name in BY_STEP else abs(old[name])
        if not scale > 0:
            raise FitError(f"the committed {name} is zero, so it has no relative difference")
        distances[name] = 100.0 * abs(fresh[name] - old[name]) / scale
    name = max(distances, key=distances.get)
    return distances[name], name


def committed_set(corner, cases=CASES):
    """The logic bench's committed parameter set for a corner, or None when there is none."""
    path = pathlib.Path(cases) / f"logic_{corner}.params"
    return path if path.is_file() else None


# cold starts of the IP's logic on the model

def cold_starts(parameters, folder, workers=WORKERS, ns=range(8, 17), phases=START_PHASES, codes=COLD_CODES,
                log=print):
    """The logic's cold start at every N, start phase and phase code; a run that gives no verdict counts as
    no lock.

    Returns the results and the CPU seconds of the build and the runs.
    """
    folder = pathlib.Path(folder)
    start = cpu_seconds()
    binary = model.build_ip(folder / "build", jobs=workers)["binary"]
    build_cpu = cpu_seconds() - start

    def one(n, phase, code):
        start_s = model.REFERENCE_START_S + phase * model.TREF / phases
        try:
            result = model.cold_start(parameters, n, start_s, folder / f"n{n}_p{phase}_c{code}", binary=binary,
                                      phase_code=code)
        except model.ModelError as error:
            log(f"cold start N {n} phase {phase} code {code}: no verdict: {error}")
            return {"n": n, "phase": phase, "phase_code": code, "lock": False, "lock_time_s": float("nan"),
                    "error": str(error)}
        result["phase"] = phase
        return result

    cases = [(n, phase, code) for code in codes for n in ns for phase in range(phases)]
    start = cpu_seconds()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda case: one(*case), cases))
    return results, build_cpu, cpu_seconds() - start


def lock_summary(results):
    """locked_all_n, the worst lock time over N, start phase and phase code and the worst at each phase code,
    when every run locked (else None)."""
    results = list(results)
    if not results:
        raise FitError("no cold start ran")
    locked = all(result["lock"] for result in results)
    if not locked:
        return {"locked_all_n": 0, "lock_time_us": None}
    slowest = model.worst(results, "lock_time_s")
    by_code = {}
    for code in sorted({result["phase_code"] for result in results}):
        worst = model.worst([result for result in results if result["phase_code"] == code], "lock_time_s")
        by_code[code] = worst["lock_time_s"] * 1e6
    return {"locked_all_n": 1, "lock_time_us": slowest["lock_time_s"] * 1e6, "slowest": slowest,
            "slowest_n": slowest["n"], "slowest_phase": slowest["phase"], "slowest_code": slowest["phase_code"],
            "by_code_us": by_code}


GAIN_NAMES = ("kp_narrow", "ki_narrow", "kp_wide", "ki_wide")


def calibrated_scales(nominal, loaded):
    """Factors on each gear's target G that give the gain codes the calibration loaded.

    nominal holds cosim.loop_gains' codes (as model.gear_gains gives them); each gear's loaded
    Kp over its nominal Kp gives that gear's factor, since the gears are loaded apart.
    """
    for name in GAIN_NAMES:
        for source, values in (("nominal", nominal), ("loaded", loaded)):
            if name not in values:
                raise FitError(f"{source} gains lack {name}")
            value = _finite(f"{source} {name}", values[name])
            if not value > 0:
                raise FitError(f"{source} {name} = {value} is not positive")
    return {gear: float(loaded[f"kp_{gear}"]) / float(nominal[f"kp_{gear}"]) for gear in ("narrow", "wide")}


def gains_off(rebuilt, loaded, gear):
    """Names of one gear's gain codes whose rebuilt value misses the loaded one by more than
    a code and GAIN_TOLERANCE of it."""
    names = (f"kp_{gear}", f"ki_{gear}")
    return [name for name in names
            if abs(float(rebuilt[name]) - float(loaded[name])) > max(1.0, GAIN_TOLERANCE * float(loaded[name]))]


def transfers(binary, parameters, folder, scales, workers=WORKERS, ns=range(8, 17)):
    """model.transfer at every N in both gears, each gear's target at N scaled by its factor
    in scales[n] (1 without one)."""
    folder = pathlib.Path(folder)
    cases = [(n, gear) for n in ns for gear in ("narrow", "wide")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(model.transfer, binary, parameters, n, gear, folder / f"n{n}_{gear}",
                               g_scale=scales.get(n, {}).get(gear, 1.0)) for n, gear in cases]
        return [future.result() for future in futures]


# jitter transfer summary

def summarise(rows):
    """Bandwidth and peaking over N in both gears, and the worst disagreement with the linear loop.

    bw_min and bw_max are the narrow gear's least and most, the loop after calibration; the
    wide gear, which runs only for the first 64 updates of acquisition, is printed apart.
    """
    rows = list(rows)
    for gear in ("narrow", "wide"):
        if not any(row.get("gear") == gear for row in rows):
            raise FitError(f"no {gear} gear run")
    for row in rows:
        for key in ("bandwidth_hz", "peaking_db", "predicted_bandwidth_hz", "predicted_peaking_db"):
            if key not in row:
                raise FitError(f"N = {row.get('n')} {row.get('gear')}: no {key}")
            _finite(key, row[key])
        if not row["bandwidth_hz"] > 0 or not row["predicted_bandwidth_hz"] > 0:
            raise FitError(f"N = {row['n']} {row['gear']}: bandwidth is not positive")
    narrow = [row for row in rows if row["gear"] == "narrow"]
    wide = [row for row in rows if row["gear"] == "wide"]
    lowest = model.worst(narrow, "bandwidth_hz", largest=False)
    high_narrow = model.worst(narrow, "bandwidth_hz")
    high_wide = model.worst(wide, "bandwidth_hz")
    peak_narrow = model.worst(narrow, "peaking_db")
    peak_wide = model.worst(wide, "peaking_db")
    for row in rows:
        row["bandwidth_error_pct"] = 100.0 * abs(row["bandwidth_hz"] / row["predicted_bandwidth_hz"] - 1)
        row["peaking_error_db"] = abs(row["peaking_db"] - row["predicted_peaking_db"])
    bandwidth_error = model.worst(rows, "bandwidth_error_pct")
    peaking_error = model.worst(rows, "peaking_error_db")
    return {
        "bw_min_mhz": lowest["bandwidth_hz"] / 1e6,
        "bw_min_n": lowest["n"],
        "bw_max_narrow_mhz": high_narrow["bandwidth_hz"] / 1e6,
        "bw_max_wide_mhz": high_wide["bandwidth_hz"] / 1e6,
        "bw_max_mhz": high_narrow["bandwidth_hz"] / 1e6,
        "peaking_narrow_db": peak_narrow["peaking_db"],
        "peaking_wide_db": peak_wide["peaking_db"],
        "peaking_db": max(peak_narrow["peaking_db"], peak_wide["peaking_db"]),
        "linear_bw_error_pct": bandwidth_error["bandwidth_error_pct"],
        "linear_peaking_error_db": peaking_error["peaking_error_db"],
        "linear_ok": int(bandwidth_error["bandwidth_error_pct"] <= LINEAR_BANDWIDTH_PCT
                         and peaking_error["peaking_error_db"] <= LINEAR_PEAKING_DB),
    }


# the bench

def run(environment, workers=WORKERS, log=print):
    """The model bench at one corner; returns the figures to print."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not environment.get(name):
            raise FitError(f"{name} is not set")
    work = pathlib.Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    corner = environment.get("SIGNOFF_CORNER") or environment.get("SIGNOFF_PROCESS", "")
    log(f"model bench at {corner}, {float(environment['SIGNOFF_VDD']):.3f} V, {environment['SIGNOFF_TEMP']} C")
    figures = {}

    start = cpu_seconds()
    built = model.build(work / "model", jobs=workers)
    figures["cpu_build_s"] = cpu_seconds() - start
    start = cpu_seconds()
    blocks = block_runs(work, header, netlist, workers, log)
    figures["cpu_blocks_s"] = cpu_seconds() - start
    source = f"{BENCH} at {corner}, {float(environment['SIGNOFF_VDD']):.3f} V, {float(environment['SIGNOFF_TEMP']):.1f} C"
    figures.update(model_runs(blocks, built["binary"], work, corner, workers, log, source=source))
    figures["cpu_s"] = sum(value for name, value in figures.items() if name.startswith("cpu_"))
    return figures


def model_runs(blocks, binary, work, corner, workers=WORKERS, log=print, source=None):
    """The fit from the block runs, the cold starts, the jitter transfer and the fit distance.

    The fit is written to FIT_FILE in work once the cold starts and the transfer have run, with
    source as its first line and the block figures that it takes from model.BLOCK_DEFAULTS as estimates.
    """
    work = pathlib.Path(work)
    figures = {}
    law = band_law(blocks["oscillator"])
    presets, extra = figures_for_fit(law, blocks)
    parameters = model.fit(presets, extra)
    for band, ones, period in blocks["oscillator"]:
        log(f"band {band} fine {ones}: {1e-9 / period:.4f} GHz, law {1e-9 / law_period(law, band, ones):.4f} GHz")
    # the probe nearest the bands run checks the law outside the runs it was fitted to
    for band, period in blocks["probes"]:
        log(f"probe band {band} fine {PROBE_FINE}: {period * 1e12:.2f} ps, off the law by "
            f"{(period - law_period(law, band, PROBE_FINE)) * 1e12:+.2f} ps")
    log(f"law: T = {law['period_ref_s'] * 1e12:.2f} ps - {law['band_step_s'] * 1e12:.3f} ps x + "
        f"{law['bow_s'] * 1e12:.4f} ps x^2 - ({law['fine_step_s'] * 1e12:.4f} - {law['fine_slope_s'] * 1e12:.5f} x) ps "
        f"a fine one, x = band - "
        f"{law['reference_band']}; worst run {law['residual_max_s'] * 1e12:.3f} ps ({law['residual_max_lsb']:.3f} LSB)")
    if law["residual_max_lsb"] > LAW_LIMIT_LSB:
        raise FitError(f"the band law misses a run by {law['residual_max_lsb']:.2f} fine LSB")
    points = [model.operating_point(parameters, n) for n in range(8, 17)]
    for point in points:
        log(f"N {point['n']:2d}: band {point['band']}, fine {point['fine']:.2f}, Kdco {point['kdco_hz'] / 1e6:.3f} MHz")
    figures.update(quantum_figures(parameters, log))
    tdc, divider, trim = blocks["tdc"], blocks["divider"], blocks["trim"]
    log(f"divider run {divider.get('cpu_s', math.nan):.0f} CPU s, slope trim runs {trim.get('cpu_s', math.nan):.0f} CPU s")
    figures.update(
        band_4g=presets["band"],
        fine_4g=parameters.fine_period_preset,
        kdco_4g_mhz=points[-1]["kdco_hz"] / 1e6,
        kdco_2g_mhz=points[0]["kdco_hz"] / 1e6,
        band_step_ps=parameters.dco_band_step_s * 1e12,
        band_bow_ps=law["bow_s"] * 1e12,
        fine_step_ps=law["fine_step_s"] * 1e12,
        law_residual_ps=law["residual_max_s"] * 1e12,
        law_residual_lsb=law["residual_max_lsb"],
        law_runs=law["runs"],
        tdc_step_ps=tdc["step_s"] * 1e12,
        tdc_zero_ps=tdc["zero_s"] * 1e12,
        tdc_ckr_delay_ps=tdc["ckr_delay_s"] * 1e12,
        divider_delay_ps=divider["t_in_to_fb_s"] * 1e12,
        ckd_delay_ps=divider["t_p0_to_ckd_s"] * 1e12,
        tap0_v=blocks["taps"][0],
        tap16_v=blocks["taps"][16],
        trim=trim["trim"],
        code0_delay_ps=trim["delay_tap0_s"] * 1e12,
        sextant_error_ps=trim["sextant_error_s"] * 1e12,
    )

    # cold starts of the logic, whose calibration loads the gains the transfer then runs with
    scales = {}
    results = None
    if not hasattr(model, "cold_start"):
        log("the model has no cold start, so no lock_time_us or locked_all_n, and the transfer takes "
            "cosim.loop_gains' codes")
    else:
        try:
            results, cpu_build_ip, cpu_cold = cold_starts(parameters, work / "cold", workers, log=log)
        except model.ModelError as error:
            log(f"the cold start could not be built, so no lock_time_us or locked_all_n: {error}")
    if results is not None:
        figures["cpu_build_ip_s"], figures["cpu_cold_s"] = cpu_build_ip, cpu_cold
        for result in results:
            if result["lock"]:
                log(f"cold start N {result['n']:2d} phase {result['phase']} code {result['phase_code']:2d}: lock at "
                    f"{result['lock_time_s'] * 1e6:.2f} us, band {result['band']:.0f}, trim {result['trim']:.0f} "
                    f"(ideal {result['trim_ideal']:.2f}), kp {result['kp_narrow']:.0f}/{result['kp_wide']:.0f}, "
                    f"G {result['g']:.4f} for {result['g_target']:.4f}")
            elif "error" not in result:
                log(f"cold start N {result['n']:2d} phase {result['phase']} code {result['phase_code']:2d}: no lock, "
                    f"cal_status "
                    f"{result['cal_status']}, {result['failures']} failed checks")
        locking = lock_summary(results)
        figures["locked_all_n"] = locking["locked_all_n"]
        if locking["lock_time_us"] is None:
            log("lock_time_us is not printed: not every cold start locked")
        else:
            figures["lock_time_us"] = locking["lock_time_us"]
            for code, worst in locking["by_code_us"].items():
                figures[f"lock_time_code{code}_us"] = worst
            slowest = locking["slowest"]
            steps = model.step_cycles(slowest["steps"])
            log(f"slowest cold start, N {slowest['n']} phase {slowest['phase']} code {slowest['phase_code']}, "
                f"cycles by step: " + ", ".join(f"{name} {count:.0f}" for name, count in steps.items())
                + f"; {sum(steps.values()):.0f} in all")
        for n in range(8, 17):
            loaded = [result for result in results if result["n"] == n and result["lock"]]
            if not loaded:
                log(f"N {n:2d}: no cold start locked, so the transfer takes cosim.loop_gains' codes")
                continue
            nominal = model.gear_gains(parameters, n, "narrow")
            scales[n] = calibrated_scales(nominal, loaded[0])
            for gear in ("narrow", "wide"):
                rebuilt = model.gear_gains(parameters, n, "narrow", g_scale=scales[n][gear])
                missed = gains_off(rebuilt, loaded[0], gear)
                if missed:
                    raise FitError(f"N {n}: rebuilt {', '.join(missed)} ({', '.join(str(rebuilt[m]) for m in missed)})"
                                   f" miss the loaded codes")
            spread = [result["kp_narrow"] for result in loaded]
            log(f"N {n:2d}: calibration loaded kp {loaded[0]['kp_narrow']:.0f} and {loaded[0]['kp_wide']:.0f}, "
                f"{scales[n]['narrow']:.4f} and {scales[n]['wide']:.4f} of the nominal {nominal['kp_narrow']} and "
                f"{nominal['kp_wide']}; narrow kp over start phases {min(spread):.0f} to {max(spread):.0f}")
    figures["gains_calibrated"] = int(len(scales) == 9)

    # jitter transfer at every N, both gears
    start = cpu_seconds()
    rows = transfers(binary, parameters, work / "transfer", scales, workers)
    figures["cpu_transfer_s"] = cpu_seconds() - start
    for row in rows:
        log(f"N {row['n']:2d} {row['gear']:6s}: G {row['g']:.3f}, latency {row['latency_cycles']:.2f}, "
            f"{row['bandwidth_hz'] / 1e6:.2f} MHz {row['peaking_db']:.2f} dB, linear "
            f"{row['predicted_bandwidth_hz'] / 1e6:.2f} MHz {row['predicted_peaking_db']:.2f} dB")
    figures.update(summarise(rows))

    if corner:
        estimates = [name for name in model.BLOCK_DEFAULTS if name not in extra]
        model.write_parameters(work / FIT_FILE, parameters, corner, source or f"{BENCH} at {corner}", estimates)
        log(f"fit written to {FIT_FILE}; estimates: {', '.join(estimates)}")
    else:
        log(f"no corner, so no {FIT_FILE}")

    figures.update(loop_figures(parameters, binary, work, scales, workers, log))

    committed = committed_set(corner) if corner else None
    if committed is None:
        log(f"no committed parameter set for {corner or 'this corner'} under tests/cases, so no fit distance")
    else:
        committed_corner, committed_parameters = model.read_parameters(committed)
        if committed_corner != corner:
            raise FitError(f"{committed.name} holds the {committed_corner} corner, not {corner}")
        distance, name = fit_distance(parameters, committed_parameters)
        log(f"fit distance from {committed.name}: {distance:.2f}% at {name}")
        figures["fit_distance_pct"] = distance
    return figures


# the oscillator's quantum and the loop's first gear and settling

def quantum_figures(parameters, log=print):
    """quantum_ratio, preset_codes and tone_dbc of the fit at cosim.CKD_RATIO."""
    ratio = quantum.quantum_ratio(parameters)
    preset = quantum.preset_codes(parameters)
    tone = quantum.hold_tone(parameters)
    log(f"quantum {ratio['quantum_s'] * 1e12:.3f} ps at DCO/{cosim.CKD_RATIO}, {ratio['ratio']:.3f} of the TDC step")
    for row in preset["rows"]:
        log(f"N {row['n']:2d}: band {row['band']}, half a band step {row['half_band_codes']:.2f} codes, one count "
            f"over {quantum.LAST_WINDOW_CYCLES} cycles {row['count_codes']:.2f} codes")
    for row in tone["rows"]:
        log(f"hold at word {row['word'] / quantum.WORD_FRACTION:.4f}, N {quantum.TONE_N}: "
            f"{row['dbc']:.2f} dBc at {row['frequency_hz'] / 1e6:.2f} MHz")
    return {"quantum_ratio": ratio["ratio"], "preset_codes": preset["codes"], "tone_dbc": tone["dbc"]}


def loop_figures(parameters, binary, work, scales, workers=WORKERS, log=print):
    """first_gear_bw_mhz, the wide gear with step 3's gains, and settle_cycles, the narrow gear at the
    loaded gains (nominal without a cold start's) from a 34 ps step, each worst over N."""
    work = pathlib.Path(work)
    figures = {}
    start = cpu_seconds()
    first = quantum.first_gear(parameters, binary, work / "first_gear", workers=workers)
    figures["cpu_first_gear_s"] = cpu_seconds() - start
    for row in first["rows"]:
        log(f"N {row['n']:2d} first gear: G {row['g']:.3f}, {row['bandwidth_hz'] / 1e6:.2f} MHz "
            f"{row['peaking_db']:.2f} dB, linear {row['predicted_bandwidth_hz'] / 1e6:.2f} MHz")
    start = cpu_seconds()
    narrow = {n: scale["narrow"] for n, scale in scales.items()}
    settling = quantum.step_settling(parameters, binary, work / "settle", narrow, workers=workers)
    figures["cpu_settle_s"] = cpu_seconds() - start
    log("settling from 34 ps, cycles: " + ", ".join(f"N {row['n']} {row['cycles']}" for row in settling["rows"]))
    figures.update(first_gear_bw_mhz=first["bandwidth_hz"] / 1e6, settle_cycles=settling["cycles"])
    return figures


# the logic bench's parameter sets from the fits

def commit_fit(fit, out, corner, temp_c, command):
    """Writes the model bench's fit at a corner as the logic bench's parameter set at that corner.

    The fit must be the bench's, at the corner and at temp_c; its estimates carry over, and its
    first line becomes one that names the command. Nothing is written when the fit does not read.
    """
    fit = pathlib.Path(fit)
    try:
        found, parameters = model.read_parameters(fit)
        notes = model.parameter_notes(fit)
    except model.ModelError as error:
        raise FitError(f"the model bench's fit: {error}") from None
    made = FIT_SOURCE.match(notes["source"])
    if not made:
        raise FitError(f"{fit} was not written by {BENCH}: {notes['source']!r}")
    if found != corner or made.group(1) != corner:
        raise FitError(f"{fit} is the {found} fit, not the {corner} one")
    if not math.isclose(float(made.group(3)), float(temp_c), abs_tol=1e-6):
        raise FitError(f"{fit} is a fit at {made.group(3)} C, not at the {corner} corner's {float(temp_c):g} C")
    source = f"make -C tests/cases -f Makefile.params ({command}), from the fit of {BENCH} at {corner}, " \
             f"{made.group(2)} V, {made.group(3)} C"
    model.write_parameters(out, parameters, corner, source, notes["estimates"])
    return parameters


def main(argv):
    """python3 -m pyrstep.modelfit commit FIT OUT CORNER TEMP COMMAND"""
    if len(argv) != 6 or argv[0] != "commit":
        print("usage: python3 -m pyrstep.modelfit commit FIT OUT CORNER TEMP COMMAND", file=sys.stderr)
        return 2
    try:
        commit_fit(*argv[1:])
    except (FitError, model.ModelError, ValueError) as error:
        print(f"modelfit: {error}", file=sys.stderr)
        return 1
    print(f"{argv[2]}: the {argv[3]} fit of {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
