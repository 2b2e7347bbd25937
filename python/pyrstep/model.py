"""The fitted real-number model: fit, Verilator build, runs, jitter transfer, phase step, and the
IP's own logic on the model (cold start and the logic bench's cases)."""

import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np

from pyrstep import cosim, measure

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
TOP = "pyrstep_model_top"
BINARY = "pyrstep_model"
MODEL_SOURCES = (
    "pyrstep_model.vlt",
    "pyrstep_model_pkg.sv",
    "pyrstep_reference_model.sv",
    "pyrstep_tdc_model.sv",
    "pyrstep_arbiter_model.sv",
    "pyrstep_dco_model.sv",
    "pyrstep_phase_mux_model.sv",
    "pyrstep_interpolator_model.sv",
    "pyrstep_divider_model.sv",
    "pyrstep_model_top.sv",
)
IP_TOP = "pyrstep_logic_bench"
IP_BINARY = "pyrstep_logic_bench"
IP_SOURCES = MODEL_SOURCES[:-1] + ("pyrstep_model_ip.sv", "pyrstep_logic_bench.sv")

TREF = cosim.REFERENCE_PERIOD
FINE_CODES = 32
BANDS = 64
RESET_RELEASE_S = 1.0e-9
REFERENCE_START_S = 1.5e-9
PS = 1e12

# tt figures of the lock run's block runs, as the datasheet gives them; f at fine codes 2
# and 30 follow from the preset 19.037 and Kdco 18.227 MHz, which were interpolated in frequency
TT_FIGURES = {
    "band": 54,
    "fine": 19.037,
    "kdco_hz": 18.227e6,
    "f_fine2": 4.0e9 - (19.037 - 2) * 18.227e6,
    "f_fine30": 4.0e9 + (30 - 19.037) * 18.227e6,
    "trim": 6,
    "tdc_step_s": 4.96e-12,
    "tdc_zero_s": -1.1e-12,
}

# block-run figures that the lock run's presets do not carry, with their tt values
BLOCK_DEFAULTS = {
    "band_step_s": 13.3e-12,
    "interp_delay_code0_s": 160.3e-12,
    "divider_delay_s": 18.5e-12,
    "ckd_delay_s": 32.2e-12,
    "ckr_delay_s": 41.0e-12,
    "arbiter_offset_s": 0.0,
    "mux_retime_s": 20.0e-12,
    "tdc_settle_s": 300.0e-12,
    "dco_start_s": 20.0e-12,
    "band_bow_s": 0.0,
    "interp_span_trim0_s": 1 / 4.0e9 / 6 - 9.58 * 3.07e-12,
    "interp_span_code_s": 3.07e-12,
    "interp_discharge_taps": 3.95,
}
REQUIRED = ("band", "fine", "kdco_hz", "f_fine2", "f_fine30", "trim", "tdc_step_s", "tdc_zero_s")


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Fitted constants of the block models at one corner, in seconds and codes."""

    dco_period_fine2_s: float
    dco_period_fine30_s: float
    dco_band_fitted: int
    dco_band_step_s: float
    dco_start_s: float
    mux_retime_s: float
    interp_delay_code0_s: float
    interp_inl_s: tuple
    divider_delay_s: float
    divider_ckd_delay_s: float
    tdc_step_s: float
    tdc_zero_s: float
    tdc_ckr_delay_s: float
    tdc_settle_s: float
    arbiter_threshold_s: float
    trim: int
    fine_frequency_preset: float
    fine_period_preset: float
    dco_fine_delay_s: float = 0.0
    dco_band_bow_s: float = 0.0
    interp_span_trim0_s: float = 0.0
    interp_span_code_s: float = 0.0
    interp_discharge_taps: float = 0.0

    def period(self, band, ones):
        """Ring period: linear in the fine count within a band, bands a period step apart with a bow."""
        below = self.dco_band_fitted - band
        shift = self.dco_band_step_s * below + self.dco_band_bow_s * below**2
        fine2 = self.dco_period_fine2_s + shift
        fine30 = self.dco_period_fine30_s + shift
        return fine2 + (fine30 - fine2) * (ones - 2) / 28

    def span(self, trim):
        """Time of 16 taps at a slope-bank code: the bank's capacitance is linear in the code."""
        return self.interp_span_trim0_s + trim * self.interp_span_code_s

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def _figure(figures, name):
    if isinstance(figures, dict):
        if name not in figures:
            raise ModelError(f"fit needs {name}")
        value = figures[name]
    else:
        if not hasattr(figures, name):
            raise ModelError(f"fit needs {name}")
        value = getattr(figures, name)
    try:
        value = float(value)
    except (TypeError, ValueError) as bad:
        raise ModelError(f"{name} = {value!r} is not a number") from bad
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value} is not finite")
    return value


def fit(figures, blocks=None, target_hz=4.0e9, inl_s=None):
    """Named model parameters from presets-like figures (band, fine, Kdco, f at fine 2 and 30,
    trim, TDC step and zero) and optional block figures (BLOCK_DEFAULTS names).

    The ring is fitted in period: T2 = 1/f(2), T30 = 1/f(30) in the preset band.
    """
    values = {name: _figure(figures, name) for name in REQUIRED}
    extra = dict(BLOCK_DEFAULTS)
    for name, value in (blocks or {}).items():
        if name not in BLOCK_DEFAULTS:
            raise ModelError(f"unknown block figure {name}")
        extra[name] = _figure({name: value}, name)

    band = values["band"]
    if band != int(band) or not 0 <= band < BANDS:
        raise ModelError(f"band {band} is not a code from 0 to {BANDS - 1}")
    f2, f30, kdco = values["f_fine2"], values["f_fine30"], values["kdco_hz"]
    if not 0 < f2 < f30:
        raise ModelError(f"f at fine 2 ({f2:.6g} Hz) must be positive and below f at fine 30 ({f30:.6g} Hz)")
    if abs((f30 - f2) / 28 / kdco - 1) > 0.01:
        raise ModelError(f"Kdco {kdco:.6g} Hz disagrees with (f30 - f2) / 28 = {(f30 - f2) / 28:.6g} Hz")
    step, zero = values["tdc_step_s"], values["tdc_zero_s"]
    if not 0.5e-12 <= step <= 50e-12:
        raise ModelError(f"TDC step {step:.3g} s outside 0.5 to 50 ps")
    if abs(zero) > 8 * step:
        raise ModelError(f"TDC zero {zero:.3g} s is beyond the chain")
    for name in ("band_step_s", "interp_delay_code0_s", "divider_delay_s", "ckd_delay_s", "ckr_delay_s",
                 "mux_retime_s", "tdc_settle_s", "dco_start_s", "interp_span_trim0_s", "interp_span_code_s",
                 "interp_discharge_taps"):
        if extra[name] < 0:
            raise ModelError(f"{name} {extra[name]:.3g} s is negative")
    inl = tuple(float(v) for v in (inl_s if inl_s is not None else [0.0] * FINE_CODES))
    if len(inl) != 32 or not all(math.isfinite(v) for v in inl):
        raise ModelError("the INL table needs 32 finite values")

    t2, t30 = 1.0 / f2, 1.0 / f30
    fine_period = 2 + 28 * (1.0 / target_hz - t2) / (t30 - t2)
    if not 0 <= fine_period <= FINE_CODES - 1:
        raise ModelError(f"band {int(band)} needs fine {fine_period:.2f} for {target_hz:.4g} Hz, outside the bank")
    return Parameters(
        dco_period_fine2_s=t2,
        dco_period_fine30_s=t30,
        dco_band_fitted=int(band),
        dco_band_step_s=extra["band_step_s"],
        dco_start_s=extra["dco_start_s"],
        mux_retime_s=extra["mux_retime_s"],
        interp_delay_code0_s=extra["interp_delay_code0_s"],
        interp_inl_s=inl,
        divider_delay_s=extra["divider_delay_s"],
        divider_ckd_delay_s=extra["ckd_delay_s"],
        tdc_step_s=step,
        tdc_zero_s=zero,
        tdc_ckr_delay_s=extra["ckr_delay_s"],
        tdc_settle_s=extra["tdc_settle_s"],
        arbiter_threshold_s=zero + extra["arbiter_offset_s"],
        trim=int(values["trim"]),
        fine_frequency_preset=values["fine"],
        fine_period_preset=fine_period,
        dco_band_bow_s=extra["band_bow_s"],
        interp_span_trim0_s=extra["interp_span_trim0_s"],
        interp_span_code_s=extra["interp_span_code_s"],
        interp_discharge_taps=extra["interp_discharge_taps"],
    )


def nearer_band(period_at_mid, band, target_hz):
    """The searched band or the band above, whichever runs nearer the target at mid-scale; the slower on a tie."""
    if band >= BANDS - 1:
        return band
    below, above = 1.0 / period_at_mid(band), 1.0 / period_at_mid(band + 1)
    return band + 1 if abs(above - target_hz) < abs(below - target_hz) else band


def operating_point(parameters, n):
    """Band, period-interpolated fine preset and Kdco for N x 250 MHz, found as the logic finds them.

    The band is the binary search at 16 fine ones, then the nearer of its result and the band above;
    Kdco is the two-count secant between fine 2 and 30 that the Kdco calibration measures, and
    kdco_local_hz the slope the loop sees at the target.
    """
    if not 8 <= n <= 16:
        raise ModelError(f"N {n} outside 8 to 16")
    target = n / TREF
    band = 0
    for bit in reversed(range(6)):
        trial = band | 1 << bit
        if 1.0 / parameters.period(trial, FINE_CODES // 2) < target:
            band = trial
    band = nearer_band(lambda code: parameters.period(code, FINE_CODES // 2), band, target)
    t2, t30 = parameters.period(band, 2), parameters.period(band, 30)
    if t30 <= 0:
        raise ModelError(f"band {band}: the period law gives no positive period at fine 30")
    fine = 2 + 28 * (1.0 / target - t2) / (t30 - t2)
    if not 0 <= fine <= FINE_CODES - 1:
        raise ModelError(f"N {n}: band {band} needs fine {fine:.2f}, outside the bank")
    return {
        "n": n,
        "target_hz": target,
        "band": band,
        "fine": fine,
        "fine_word": int(round(fine * 256)),
        "kdco_hz": (1.0 / t30 - 1.0 / t2) / 28,
        "kdco_local_hz": target**2 * (t2 - t30) / 28,
        "period_s": 1.0 / target,
    }


def gear_gains(parameters, n, gear, step_s=None, g_scale=1.0):
    """Gain codes for the filter's ports from cosim.loop_gains with the two-count Kdco.

    narrow skips the wide gear, wide drives its gains on both ports, start runs the wide
    gear for its updates and then the narrow one; g_scale scales both targets.
    """
    point = operating_point(parameters, n)
    step = parameters.tdc_step_s if step_s is None else step_s
    if g_scale == 1.0:
        loop = cosim.loop_gains(point["kdco_hz"], step, n)
        narrow, wide = loop["narrow"], loop["wide"]
    else:
        narrow = cosim.gains(point["kdco_hz"], step, n, cosim.target_g(n) * g_scale, cosim.NARROW_RATIO)
        wide = cosim.gains(point["kdco_hz"], step, n, cosim.WIDE[0] * g_scale, cosim.WIDE[1])
    return loop_codes({"narrow": narrow, "wide": wide}, gear)


def loop_codes(loop, gear):
    """The filter's port codes in one gear from narrow and wide gains as cosim.loop_gains gives them."""
    narrow, wide = loop["narrow"], loop["wide"]
    if gear == "narrow":
        codes = (narrow["kp_code"], narrow["ki_code"], wide["kp_code"], wide["ki_code"], 1)
    elif gear == "wide":
        codes = (wide["kp_code"], wide["ki_code"], wide["kp_code"], wide["ki_code"], 1)
    elif gear == "start":
        codes = (narrow["kp_code"], narrow["ki_code"], wide["kp_code"], wide["ki_code"], 0)
    else:
        raise ModelError(f"gear {gear!r} is not narrow, wide or start")
    return dict(zip(("kp_narrow", "ki_narrow", "kp_wide", "ki_wide", "skip_wide"), codes))


def effective_g(parameters, n, kp_code, step_s=None):
    """The loop gain per cycle that a Kp code gives with the ring's own slope at the target."""
    point = operating_point(parameters, n)
    step = parameters.tdc_step_s if step_s is None else step_s
    kp = kp_code / 2**cosim.GAIN_FRACTION
    return kp * point["kdco_local_hz"] * TREF**2 / (n * step)


# build

def build(folder, jobs=4, rtl=RTL):
    """Verilate the model top with the loop logic in rtl (the project's own by default) into folder.

    Returns the binary, the rtl files Verilator read and the CPU seconds.
    """
    return _verilate(folder, TOP, MODEL_SOURCES, BINARY, jobs, rtl)


def build_ip(folder, jobs=4, rtl=RTL):
    """Verilate the logic bench, pyrstep_logic itself around the block models, into folder."""
    return _verilate(folder, IP_TOP, IP_SOURCES, IP_BINARY, jobs, rtl)


def _verilate(folder, top, sources, binary_name, jobs, rtl):
    rtl = pathlib.Path(rtl).resolve()
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise ModelError("verilator not found on PATH")
    for name in sources:
        if not (MODEL / name).is_file():
            raise ModelError(f"model source {name} missing")
    objects = folder / "obj"
    if objects.exists():
        shutil.rmtree(objects)
    command = [
        "verilator", "--binary", "--timing", "--assert", "-Wno-ZERODLY",
        "-Wall", "-Wno-DECLFILENAME", "--timescale", "1ps/1fs",
        "-y", str(rtl), "--top-module", top, "-Mdir", str(objects), "-o", binary_name,
        "-j", str(jobs),
    ] + [str(MODEL / name) for name in sources]
    started = _children_cpu()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "build.log").write_text(log)
    problems = [line for line in log.splitlines() if line.startswith(("%Error", "%Warning"))]
    if result.returncode != 0 or problems:
        detail = "\n".join(problems[:20]) or log[-2000:]
        raise ModelError(f"verilator failed (exit {result.returncode}):\n{detail}")
    binary = objects / binary_name
    if not binary.is_file():
        raise ModelError(f"verilator wrote no {binary}")
    return {"binary": binary, "rtl": _rtl_read(objects, rtl), "cpu_s": _children_cpu() - started}


def _rtl_read(objects, rtl):
    """The rtl files Verilator read, from its dependency list."""
    found = set()
    for depend in objects.glob("*__ver.d"):
        for token in depend.read_text().split():
            path = pathlib.Path(token.rstrip(":"))
            if path.suffix == ".sv" and path.parent.resolve() == rtl:
                found.add(path.name)
    if not found:
        raise ModelError("the build read no rtl file")
    return sorted(found)


def _children_cpu():
    import resource

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# runs

def plusargs(parameters, n, gains, cycles, fine_word=None, band=None, step=None, tones=None,
             phase_code=0, code_change=None, word_step=None):
    """Command-line parameters of one run."""
    point = operating_point(parameters, n)
    period = point["period_s"]
    values = {
        "cycles": int(cycles),
        "reset_release_ps": RESET_RELEASE_S * PS,
        "ref_period_ps": TREF * PS,
        "ref_start_ps": REFERENCE_START_S * PS,
        "n_div": n,
        "band_preset": point["band"] if band is None else band,
        "fine_preset": point["fine_word"] if fine_word is None else int(fine_word),
        "trim_preset": parameters.trim,
        "phase_code": phase_code,
        "dco_period_fine2_ps": parameters.dco_period_fine2_s * PS,
        "dco_period_fine30_ps": parameters.dco_period_fine30_s * PS,
        "dco_band_fitted": parameters.dco_band_fitted,
        "dco_band_step_ps": parameters.dco_band_step_s * PS,
        "dco_start_ps": parameters.dco_start_s * PS,
        "dco_fine_delay_ps": parameters.dco_fine_delay_s * PS,
        "mux_retime_ps": parameters.mux_retime_s * PS,
        "interp_delay_code0_ps": parameters.interp_delay_code0_s * PS,
        "interp_tap_step_ps": period / 96 * PS,
        "divider_delay_ps": parameters.divider_delay_s * PS,
        "divider_ckd_delay_ps": parameters.divider_ckd_delay_s * PS,
        "tdc_step_ps": parameters.tdc_step_s * PS,
        "tdc_zero_ps": parameters.tdc_zero_s * PS,
        "tdc_ckr_delay_ps": parameters.tdc_ckr_delay_s * PS,
        "tdc_settle_ps": parameters.tdc_settle_s * PS,
        "arbiter_threshold_ps": parameters.arbiter_threshold_s * PS,
    }
    if parameters.dco_band_bow_s:
        values["dco_band_bow_ps"] = parameters.dco_band_bow_s * PS
    values.update(gains)
    for code, inl in enumerate(parameters.interp_inl_s):
        if inl:
            values[f"interp_inl{code}_ps"] = inl * PS
    if step is not None:
        values["ref_step_cycle"], values["ref_step_ps"] = int(step[0]), step[1] * PS
    if tones is not None:
        values.update(tone_count=len(tones["bins"]), tone_ps=tones["amplitude_s"] * PS,
                      tone_first=tones["first"], tone_settle=tones["settle"], tone_record=tones["record"])
        for i, tone_bin in enumerate(tones["bins"]):
            values[f"tone_bin{i}"] = int(tone_bin)
    if code_change is not None:
        values["code_cycle"], values["code_after"] = code_change
    if word_step is not None:
        values["step_after"], values["step_word"] = int(word_step[0]), int(word_step[1])
    return [f"+{name}={_text(value)}" for name, value in values.items()]


def _text(value):
    if isinstance(value, (bool, np.bool_)):
        return str(int(value))
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))


RECORD = {
    "R": re.compile(r"^R (\d+) (-?\d+\.\d+)$"),
    "F": re.compile(r"^F (-?\d+\.\d+)$"),
    "L": re.compile(r"^L (-?\d+\.\d+) (-?\d+) (\d+) ([01]) ([01]) (\d+)$"),
    "C": re.compile(r"^C (-?\d+\.\d+) (\d+) (\d+) (\d+) (\d+) (\d+)$"),
    "E": re.compile(r"^E (\d+) (-?\d+\.\d+) (-?\d+\.\d+) (-?\d+\.\d+) (\d+)$"),
}


def run(binary, arguments, folder, name="run"):
    """Run the model binary with its plusargs in folder; return the parsed records and CPU seconds."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / f"{name}.txt"
    if records.exists():
        records.unlink()
    command = [str(pathlib.Path(binary).resolve()), *arguments, f"+out={records}"]
    (folder / f"{name}.args").write_text("\n".join(command) + "\n")
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
    except OSError as missing:
        raise ModelError(f"cannot start {binary}: {missing}") from missing
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    output = log.read_text()
    failures = [line.strip() for line in output.splitlines() if re.search(r"%(Error|Fatal|Warning)", line)]
    if process.returncode != 0 or failures:
        detail = "; ".join(failures[:5]) or f"exit {process.returncode}"
        raise ModelError(f"model run {name} failed: {detail}")
    parsed = parse(records)
    parsed["cpu_s"] = cpu
    return parsed


def parse(path):
    """Records of one run: ref and fb edges, logic samples, close and end lines, all in seconds."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"model wrote no {path.name}")
    ref, fb, logic, close, end = [], [], [], None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        kind = line[:1]
        match = RECORD.get(kind, re.compile("$^")).match(line)
        if match is None:
            raise ModelError(f"{path.name} line {number} garbled: {line[:60]!r}")
        fields = match.groups()
        if kind == "R":
            ref.append((int(fields[0]), float(fields[1]) / PS))
        elif kind == "F":
            fb.append(float(fields[0]) / PS)
        elif kind == "L":
            logic.append((float(fields[0]) / PS, int(fields[1]), int(fields[2]), int(fields[3]),
                          int(fields[4]), int(fields[5])))
        elif kind == "C":
            close = {"t": float(fields[0]) / PS, "band": int(fields[1]), "trim": int(fields[2]),
                     "tap": int(fields[3]), "sel": int(fields[4]), "n": int(fields[5])}
        else:
            end = {"cycles": int(fields[0]), "latency_s": float(fields[1]) / PS,
                   "latency_min_s": float(fields[2]) / PS, "latency_max_s": float(fields[3]) / PS,
                   "loads": int(fields[4])}
    if end is None:
        raise ModelError(f"{path.name} has no end record: the run stopped early")
    if not ref or [k for k, _ in ref] != list(range(len(ref))):
        raise ModelError(f"{path.name}: reference cycles missing or out of order")
    logic = np.array(logic, dtype=float).reshape(-1, 6)
    return {
        "ref": np.array([t for _, t in ref]),
        "fb": np.array(fb),
        "logic_t": logic[:, 0],
        "err_steps": logic[:, 1] / 2.0,
        "word": logic[:, 2] / 256.0,
        "closed": logic[:, 3].astype(bool),
        "wide": logic[:, 4].astype(bool),
        "ones": logic[:, 5],
        "close": close,
        "end": end,
    }


def per_cycle(records):
    """Per reference cycle from the one at which the loop closed: the fb-to-ref error
    (t_ref - t_fb, positive when fb is early), the TDC reading in steps, and the word after
    that cycle's ckr edge, which the previous cycle's reading set."""
    if records["close"] is None:
        raise ModelError("the loop never closed")
    ref = records["ref"]
    close = records["close"]["t"]
    first = int(np.searchsorted(ref, close) - 1)
    if first < 0:
        raise ModelError("the loop closed before the first reference edge")
    ref = ref[first:]
    if len(records["fb"]) < 2:
        raise ModelError("fewer than two fb edges")
    times, error = measure.phase_error(ref, records["fb"], TREF)
    index = np.searchsorted(ref, times)
    slot = np.searchsorted(ref, records["logic_t"]) - 1
    keep = (slot >= 0) & (records["logic_t"] - ref[np.clip(slot, 0, None)] < TREF)
    reading = np.full(len(ref), np.nan)
    word = np.full(len(ref), np.nan)
    wide = np.zeros(len(ref), dtype=bool)
    reading[slot[keep]] = records["err_steps"][keep]
    word[slot[keep]] = records["word"][keep]
    wide[slot[keep]] = records["wide"][keep]
    error_full = np.full(len(ref), np.nan)
    error_full[index] = error
    return {"ref": ref, "error_s": error_full, "reading_steps": reading, "word": word, "wide": wide,
            "first_cycle": first}


# linear loop

def linear_transfer(frequencies_hz, g, ratio, latency, tref_s=TREF):
    """Closed-loop jitter transfer Y/X of the discrete loop.

    y[k+1] = y[k] + G ((1 - f) u[k-m] + f u[k-m-1]), u[k] = e[k] + ratio sum(e[j], j < k),
    e = x - y, with the latency d = m + f cycles from a sample to the start of its
    correction. It is e[k+1] = e[k] - (Tref^2/N) Kdco c[k-d] with G = Kp Kdco Tref^2 / (N step).
    """
    if not (g > 0 and ratio >= 0 and latency >= 0):
        raise ValueError(f"need G > 0, ratio >= 0 and latency >= 0, got {g}, {ratio}, {latency}")
    frequencies = np.asarray(frequencies_hz, dtype=float)
    z = np.exp(2j * np.pi * frequencies * tref_s)
    whole = math.floor(latency)
    fraction = latency - whole
    delay = z ** (-whole) * ((1 - fraction) + fraction / z)
    filter_ = 1 + ratio / (z - 1)
    loop = g * filter_ * delay / (z - 1)
    return loop / (1 + loop)


def transfer_figures(frequencies_hz, magnitude):
    """-3 dB bandwidth and peaking in dB from |H| at a set of frequencies, in any order.

    The bandwidth is the first fall through half power above the lowest frequency, interpolated
    in log frequency; peaking is the highest |H| in dB, or 0 when |H| never exceeds 1.
    """
    frequencies = np.asarray(frequencies_hz, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != magnitude.shape or len(frequencies) < 3:
        raise ValueError("need at least three frequencies with one magnitude each")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(magnitude))):
        raise ValueError("frequencies and magnitudes must be finite")
    if np.any(frequencies <= 0) or np.any(magnitude <= 0):
        raise ValueError("frequencies and magnitudes must be positive")
    order = np.argsort(frequencies)
    frequencies, decibels = frequencies[order], 20 * np.log10(magnitude[order])
    if len(np.unique(frequencies)) != len(frequencies):
        raise ValueError("a frequency appears twice")
    half = -10 * math.log10(2)
    if decibels[0] < half:
        raise ValueError(f"|H| is already {decibels[0]:.2f} dB at the lowest frequency {frequencies[0]:.4g} Hz")
    below = np.flatnonzero(decibels < half)
    if len(below) == 0:
        raise ValueError(f"|H| stays above -3 dB up to {frequencies[-1]:.4g} Hz")
    high = below[0]
    low = high - 1
    share = (half - decibels[low]) / (decibels[high] - decibels[low])
    bandwidth = math.exp(math.log(frequencies[low]) + share * math.log(frequencies[high] / frequencies[low]))
    return {"bandwidth_hz": bandwidth, "peaking_db": max(0.0, float(decibels.max()))}


def linear_figures(g, ratio, latency, tref_s=TREF):
    frequencies = np.geomspace(1e4, 0.49 / tref_s, 4000)
    return transfer_figures(frequencies, np.abs(linear_transfer(frequencies, g, ratio, latency, tref_s)))


def worst(rows, key, largest=True):
    """The row with the largest (or smallest) value of key."""
    rows = list(rows)
    if not rows:
        raise ValueError("no rows to pick a worst from")
    values = [row[key] for row in rows]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"{key} holds a value that is not a finite number")
    pick = max if largest else min
    return pick(rows, key=lambda row: row[key])


# cases

def place(binary, parameters, n, gains, start_error_s, folder, fine_word=None, band=None):
    """Reference step that puts the first fb start_error_s later than the TDC's zero at the first sample.

    A short run finds the first fb edge, which depends only on the ring and the restart; the
    reference edges from the closing cycle on are then moved by the step.
    """
    records = run(binary, plusargs(parameters, n, gains, 8, fine_word=fine_word, band=band), folder, "place")
    if records["close"] is None:
        raise ModelError("the loop did not close in the placing run")
    ref = records["ref"]
    cycle = int(np.searchsorted(ref, records["close"]["t"]) - 1)
    fb = records["fb"]
    if cycle < 0 or len(fb) == 0:
        raise ModelError("no fb edge or no closing cycle in the placing run")
    first = fb[np.argmin(np.abs(fb - ref[cycle]))]
    step = first - ref[cycle] - parameters.tdc_zero_s - start_error_s
    if abs(step) > 0.45 * TREF:
        raise ModelError(f"placing needs a reference step of {step * 1e12:.0f} ps, over 0.45 of a period")
    return cycle, step, records["cpu_s"]


def latency_cycles(parameters, n, end):
    """Cycles from a TDC sample to the ring's first period with the new word, from a run's load times."""
    period = operating_point(parameters, n)["period_s"]
    return 1 + (parameters.tdc_ckr_delay_s + end["latency_s"] + parameters.dco_fine_delay_s + period / 12) / TREF


TONE_SHARES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 1.0, 1.05, 1.1, 1.25, 1.5, 2.0)


def tone_plan(bandwidth_hz, record=1024, shares=TONE_SHARES):
    resolution = 1.0 / (record * TREF)
    bins = sorted({max(1, int(round(share * bandwidth_hz / resolution))) for share in shares})
    if bins[-1] >= record // 2:
        raise ModelError(f"a tone at {bins[-1] * resolution:.4g} Hz is past half the reference rate")
    return bins


def transfer(binary, parameters, n, gear, folder, amplitude_steps=3.0, record=1024, settle=None,
             lead=300, shares=TONE_SHARES, step_s=None, g_scale=1.0):
    """Jitter transfer of the model at N in one gear, from sinusoidal reference phase modulation.

    Each tone runs settle + record cycles; |H| is the lock-in ratio of the fb edges' phase to the
    reference's over the record. The gains come from cosim's targets with the fitted secant
    Kdco and TDC step; step_s replaces the model's TDC step while keeping those gains.
    """
    folder = pathlib.Path(folder)
    gains = gear_gains(parameters, n, gear, g_scale=g_scale)
    model_parameters = parameters if step_s is None else parameters.replace(tdc_step_s=step_s)
    kp = gains["kp_narrow"]
    ki = gains["ki_narrow"]
    g = effective_g(model_parameters, n, kp)
    ratio = ki / kp
    guess = linear_figures(g, ratio, cosim.latency_cycles(n))["bandwidth_hz"]
    settle = record // 2 if settle is None else settle
    if (settle * 2) % record:
        raise ModelError("settle must be a multiple of half the record, so each tone ends at zero phase")
    bins = tone_plan(guess, record, shares)

    cycle, step, cpu_place = place(binary, model_parameters, n, gains, 0.0, folder)
    first = cycle + lead
    tones = {"bins": bins, "amplitude_s": amplitude_steps * model_parameters.tdc_step_s, "first": first,
             "settle": settle, "record": record}
    cycles = first + len(bins) * (settle + record) + 2
    records = run(binary, plusargs(model_parameters, n, gains, cycles, step=(cycle, step), tones=tones),
                  folder, "transfer")
    ref, fb = records["ref"], records["fb"]
    ref_times, error = measure.phase_error(ref, fb, TREF)
    if len(ref_times) < cycles - cycle - 4:
        raise ModelError(f"only {len(ref_times)} reference cycles have an fb edge within half a period")
    fb_of = dict(zip(np.searchsorted(ref, ref_times).tolist(), (ref_times - error).tolist()))

    magnitude, phase = [], []
    nominal = REFERENCE_START_S + np.arange(len(ref)) * TREF
    for index, tone_bin in enumerate(bins):
        start = first + index * (settle + record) + settle
        cycles_in = np.arange(start, start + record)
        missing = [k for k in cycles_in if k not in fb_of]
        if missing:
            raise ModelError(f"tone {tone_bin}: {len(missing)} cycles without an fb edge")
        x = ref[cycles_in] - nominal[cycles_in]
        y = np.array([fb_of[k] for k in cycles_in]) - nominal[cycles_in]
        rotation = np.exp(-2j * np.pi * tone_bin * np.arange(record) / record)
        ratio_h = np.sum(y * rotation) / np.sum(x * rotation)
        magnitude.append(abs(ratio_h))
        phase.append(math.degrees(np.angle(ratio_h)))
    frequencies = np.array(bins) / (record * TREF)
    figures = transfer_figures(frequencies, magnitude)
    latency = latency_cycles(model_parameters, n, records["end"])
    predicted = linear_figures(g, ratio, latency)
    predicted_h = np.abs(linear_transfer(frequencies, g, ratio, latency))
    return {
        "n": n,
        "gear": gear,
        "g": g,
        "ratio": ratio,
        "latency_cycles": latency,
        "bandwidth_hz": figures["bandwidth_hz"],
        "peaking_db": figures["peaking_db"],
        "predicted_bandwidth_hz": predicted["bandwidth_hz"],
        "predicted_peaking_db": predicted["peaking_db"],
        "frequencies_hz": frequencies,
        "magnitude": np.array(magnitude),
        "phase_deg": np.array(phase),
        "predicted_magnitude": predicted_h,
        "cycles": cycles,
        "cpu_s": records["cpu_s"] + cpu_place,
    }


def phase_step(parameters, start_error_s, cycles, binary, folder, n=16, fine_word=None, gear="narrow",
               g_scale=1.0, gains=None, word_step=None, band=None):
    """A phase step from a stated state: the fine word (the period-interpolated preset unless
    given), the filter in one gear from its first update (or with the gain codes given, as
    gear_gains returns them), and the first fb edge start_error_s later than the TDC's zero
    at the first sample.

    word_step, (cycles after the loop closes, word units), moves the word by a fixed amount from that
    cycle on, a frequency step as the cosim wrapper's STEP_AFTER and STEP_WORD make it. band holds
    the ring in a given band (the operating point's by default), as a transistor run's preset does.

    Returns per reference cycle from that sample: error_s = t_ref - t_fb (positive when fb is
    early, as measure.phase_error gives it), the TDC reading in steps and the word.
    """
    if not abs(start_error_s) < 0.4 * TREF:
        raise ModelError(f"start error {start_error_s:.3g} s is not within 0.4 of a reference period")
    if int(cycles) < 1:
        raise ModelError("a phase step needs at least one cycle")
    folder = pathlib.Path(folder)
    if gains is None:
        gains = gear_gains(parameters, n, gear, g_scale=g_scale)
    cycle, step, cpu_place = place(binary, parameters, n, gains, start_error_s, folder, fine_word, band)
    records = run(binary, plusargs(parameters, n, gains, cycle + int(cycles) + 1, fine_word=fine_word, band=band,
                                   step=(cycle, step), word_step=word_step), folder, "phase_step")
    result = per_cycle(records)
    count = int(cycles)
    for key in ("ref", "error_s", "reading_steps", "word", "wide"):
        result[key] = result[key][:count]
    if np.isnan(result["error_s"][0]):
        raise ModelError("no fb edge within half a period of the first sample")
    point = operating_point(parameters, n)
    result.update(
        n=n,
        gear=gear,
        fine_word=point["fine_word"] if fine_word is None else int(fine_word),
        start_error_s=start_error_s,
        first_error_s=float(-(result["error_s"][0]) - parameters.tdc_zero_s),
        cpu_s=records["cpu_s"] + cpu_place,
        latency_cycles=latency_cycles(parameters, n, records["end"]),
    )
    return result


def hold(parameters, start_error_s, cycles, binary, folder, n=16, gear="start", hold_cycles=32,
         fine_word=None, g_scale=1.0):
    """The settling run's lock decision on the model: settled within one step, then the worst
    reading and the frequency (from the end fb edges) over the first hold_cycles after that.

    Over every hold window that starts after the wide gear it also gives the worst reading
    and the worst frequency, and the readings' counts.
    """
    result = phase_step(parameters, start_error_s, cycles, binary, folder, n=n, fine_word=fine_word,
                        gear=gear, g_scale=g_scale)
    reading = result["reading_steps"]
    times = result["ref"]
    valid = np.isfinite(reading)
    settled = measure.settling_time(times[valid], reading[valid], 1.0, hold_cycles * TREF)
    start = int(np.searchsorted(times, settled))
    window = slice(start, start + hold_cycles)
    fb = times[window] - result["error_s"][window]
    frequency = n * (len(fb) - 1) / (fb[-1] - fb[0])
    locked, detail = measure.lock_decision(reading[window], frequency, n / TREF)
    narrow = int(np.flatnonzero(~result["wide"])[0]) if np.any(~result["wide"]) else len(reading)
    worst_reading, worst_ppm = hunt_windows(reading[max(narrow, start):],
                                            (times - result["error_s"])[max(narrow, start):], n, hold_cycles)
    tail = reading[max(narrow, start):]
    values, counts = np.unique(tail[np.isfinite(tail)], return_counts=True)
    tail_error = result["error_s"][max(narrow, start):]
    result.update(
        settle_cycles=start,
        hold_worst_steps=detail["worst_steps"],
        hold_ppm=detail["frequency_ppm"],
        locked=bool(locked),
        narrow_worst_steps=worst_reading,
        narrow_worst_ppm=worst_ppm,
        narrow_readings=dict(zip(values.tolist(), counts.tolist())),
        narrow_error_pp_s=float(np.nanmax(tail_error) - np.nanmin(tail_error)) if len(tail_error) else float("nan"),
    )
    return result


def hunt_windows(reading, fb_edges, n, hold_cycles=32):
    """Worst |reading| and worst frequency offset in ppm (from each window's end fb edges,
    as the settling run's lock decision takes it) over every hold window of a record."""
    reading = np.asarray(reading, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if reading.shape != fb_edges.shape or len(reading) < hold_cycles or hold_cycles < 2:
        raise ValueError(f"need readings and fb edges of one length, at least {hold_cycles}")
    if not (np.all(np.isfinite(reading)) and np.all(np.isfinite(fb_edges))):
        raise ValueError("readings and fb edges must be finite")
    worst_reading, worst_ppm = 0.0, 0.0
    target = n / TREF
    for first in range(len(reading) - hold_cycles + 1):
        edges = fb_edges[first:first + hold_cycles]
        ppm = (n * (hold_cycles - 1) / (edges[-1] - edges[0]) / target - 1) * 1e6
        worst_reading = max(worst_reading, float(np.max(np.abs(reading[first:first + hold_cycles]))))
        worst_ppm = max(worst_ppm, abs(ppm))
    return worst_reading, worst_ppm


def scale_fine_step(parameters, factor, n=16):
    """Parameters with the fine bank's period step times factor, the period at N's preset kept."""
    point = operating_point(parameters, n)
    slope = (parameters.dco_period_fine30_s - parameters.dco_period_fine2_s) / 28 * factor
    shift = parameters.dco_band_step_s * (parameters.dco_band_fitted - point["band"])
    fine2 = point["period_s"] - slope * (point["fine"] - 2) - shift
    return parameters.replace(dco_period_fine2_s=fine2, dco_period_fine30_s=fine2 + 28 * slope)


def transfer_table(binary, parameters, folder, ns=range(8, 17), gears=("narrow", "wide"), workers=4, **options):
    """transfer() at every N in both gears, runs side by side, rows in N then gear order."""
    from concurrent.futures import ThreadPoolExecutor

    folder = pathlib.Path(folder)
    cases = [(n, gear) for n in ns for gear in gears]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(transfer, binary, parameters, n, gear, folder / f"n{n}_{gear}", **options)
                   for n, gear in cases]
        return [future.result() for future in futures]


# the IP's logic on the model

CORNER_NAMES = ("tt", "ss", "ff")
PARAMETER_FIELDS = tuple(field.name for field in dataclasses.fields(Parameters))
INTEGER_FIELDS = ("dco_band_fitted", "trim")
GENERATED = "# generated by "
ESTIMATES = re.compile(r"^# model parameters at (\w+); estimates, not block figures at \1: (.*)$")


def write_parameters(path, parameters, corner, source, estimates):
    """One parameter set as 'name = value' lines (seconds and codes): the first line says what made it,
    the second names the figures that are estimates, not block figures at the corner.

    The file is written whole or not at all.
    """
    if corner not in CORNER_NAMES:
        raise ModelError(f"corner {corner!r} is not one of {', '.join(CORNER_NAMES)}")
    if not source or "\n" in source:
        raise ModelError("a parameter set needs a one-line source")
    estimates = tuple(estimates)
    if not all(re.fullmatch(r"\w+", name) for name in estimates):
        raise ModelError(f"estimates {estimates} are not figure names")
    lines = [f"{GENERATED}{source}; do not edit",
             f"# model parameters at {corner}; estimates, not block figures at {corner}: "
             + (", ".join(estimates) or "none"),
             f"corner = {corner}"]
    for name in PARAMETER_FIELDS:
        value = getattr(parameters, name)
        if name == "interp_inl_s":
            lines.append(f"{name} = " + " ".join(repr(float(v)) for v in value))
        elif name in INTEGER_FIELDS:
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {float(value)!r}")
    path = pathlib.Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)


def parameter_notes(path):
    """The source and the estimates that a parameter set's first two lines give."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(GENERATED) or not lines[0].endswith("; do not edit"):
        raise ModelError(f"{path.name}: the first line does not say that the file is generated")
    found = ESTIMATES.match(lines[1]) if len(lines) > 1 else None
    if not found:
        raise ModelError(f"{path.name}: the second line does not name the estimates")
    names = found.group(2).split(", ")
    estimates = () if names == ["none"] else tuple(names)
    if not all(re.fullmatch(r"\w+", name) for name in estimates):
        raise ModelError(f"{path.name}: estimates {found.group(2)!r} garbled")
    return {"source": lines[0][len(GENERATED):-len("; do not edit")], "corner": found.group(1),
            "estimates": estimates}


def read_parameters(path):
    """A parameter set written by write_parameters; a missing file, field or number raises."""
    path = pathlib.Path(path)
    notes = parameter_notes(path)
    lines = path.read_text().splitlines()
    values = {}
    for number, line in enumerate(lines[2:], 3):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, text = (part.strip() for part in line.partition("="))
        if not equals or not text:
            raise ModelError(f"{path.name} line {number} garbled: {line[:60]!r}")
        if name in values:
            raise ModelError(f"{path.name}: {name} given twice")
        values[name] = text
    corner = values.pop("corner", None)
    if corner not in CORNER_NAMES:
        raise ModelError(f"{path.name}: corner {corner!r} is not one of {', '.join(CORNER_NAMES)}")
    if notes["corner"] != corner:
        raise ModelError(f"{path.name}: the second line is about {notes['corner']}, the set about {corner}")
    unknown = sorted(set(values) - set(PARAMETER_FIELDS))
    missing = [name for name in PARAMETER_FIELDS if name not in values]
    if unknown or missing:
        raise ModelError(f"{path.name}: unknown {unknown}, missing {missing}")
    fields = {}
    for name in PARAMETER_FIELDS:
        try:
            if name == "interp_inl_s":
                value = tuple(float(v) for v in values[name].split())
                if len(value) != FINE_CODES:
                    raise ValueError
            elif name in INTEGER_FIELDS:
                value = int(values[name])
            else:
                value = float(values[name])
        except ValueError as bad:
            raise ModelError(f"{path.name}: {name} = {values[name]!r} is not a number") from bad
        if not all(math.isfinite(v) for v in (value if isinstance(value, tuple) else (value,))):
            raise ModelError(f"{path.name}: {name} is not finite")
        fields[name] = value
    return corner, Parameters(**fields)


def ip_plusargs(parameters, case, n=16, phase_code=0, start_phase_s=REFERENCE_START_S, faults=None):
    """Command line of one logic bench case: the block models' constants and the case.

    The interpolator runs on its slope-bank law; its fixed delay keeps the fitted code-0 delay at the
    fitted trim.
    """
    if not 8 <= n <= 16 or not 0 <= phase_code <= 31:
        raise ModelError(f"N {n} or phase code {phase_code} out of range")
    if not 0 <= start_phase_s < 100e-9:
        raise ModelError(f"reference start {start_phase_s:.3g} s outside 0 to 100 ns")
    if parameters.interp_span_code_s <= 0:
        raise ModelError("the parameters carry no slope-bank law")
    fixed = parameters.interp_delay_code0_s - parameters.interp_discharge_taps * parameters.span(parameters.trim) / 16
    values = {
        "case": case,
        "n_div": n,
        "phase_code": phase_code,
        "ref_period_ps": TREF * PS,
        "ref_start_ps": start_phase_s * PS,
        "dco_period_fine2_ps": parameters.dco_period_fine2_s * PS,
        "dco_period_fine30_ps": parameters.dco_period_fine30_s * PS,
        "dco_band_fitted": parameters.dco_band_fitted,
        "dco_band_step_ps": parameters.dco_band_step_s * PS,
        "dco_band_bow_ps": parameters.dco_band_bow_s * PS,
        "dco_start_ps": parameters.dco_start_s * PS,
        "dco_fine_delay_ps": parameters.dco_fine_delay_s * PS,
        "mux_retime_ps": parameters.mux_retime_s * PS,
        "interp_delay_fixed_ps": fixed * PS,
        "interp_span_trim0_ps": parameters.interp_span_trim0_s * PS,
        "interp_span_code_ps": parameters.interp_span_code_s * PS,
        "interp_discharge_taps": parameters.interp_discharge_taps,
        "divider_delay_ps": parameters.divider_delay_s * PS,
        "divider_ckd_delay_ps": parameters.divider_ckd_delay_s * PS,
        "tdc_step_ps": parameters.tdc_step_s * PS,
        "tdc_zero_ps": parameters.tdc_zero_s * PS,
        "tdc_ckr_delay_ps": parameters.tdc_ckr_delay_s * PS,
        "tdc_settle_ps": parameters.tdc_settle_s * PS,
        "arbiter_threshold_ps": parameters.arbiter_threshold_s * PS,
    }
    for code, inl in enumerate(parameters.interp_inl_s):
        if inl:
            values[f"interp_inl{code}_ps"] = inl * PS
    values.update(faults or {})
    return [f"+{name}={value if isinstance(value, str) else _text(value)}" for name, value in values.items()]


CHECK = re.compile(r"^CHECK (pass|FAIL) (\w+) ?(.*)$")
RESULT = re.compile(r"^RESULT (\w+) (\S+)$")
DONE = re.compile(r"^DONE (\w+) checks (\d+) failures (\d+)$")


def run_case(binary, parameters, case, folder, name=None, **options):
    """Run one logic bench case; returns its checks, failures, results and CPU seconds.

    A model assertion that stops the run counts as one failure more than the checks that failed
    before it; a run that stops for any other reason, or leaves no DONE line, raises.
    """
    name = name or case
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(pathlib.Path(binary).resolve()), *ip_plusargs(parameters, case, **options)]
    (folder / f"{name}.args").write_text("\n".join(command) + "\n")
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
    except OSError as missing:
        raise ModelError(f"cannot start {binary}: {missing}") from missing
    code = os.waitstatus_to_exitcode(status)
    output = log.read_text()
    checks, results, done, assertion = [], {}, None, None
    for line in output.splitlines():
        line = line.strip()
        if match := CHECK.match(line):
            checks.append({"name": match.group(2), "ok": match.group(1) == "pass", "detail": match.group(3)})
        elif match := RESULT.match(line):
            try:
                results[match.group(1)] = float(match.group(2))
            except ValueError as bad:
                raise ModelError(f"case {name}: garbled result {line!r}") from bad
        elif match := DONE.match(line):
            done = match
        elif assertion is None and re.search(r"%Error", line):
            assertion = line
        elif re.search(r"%(Fatal|Warning)", line):
            raise ModelError(f"case {name} could not run: {line}")
    failed = sum(not check["ok"] for check in checks)
    if assertion is not None:
        if code == 0:
            raise ModelError(f"case {name}: an error line with exit 0: {assertion}")
        failed += 1
    elif code != 0 or done is None:
        raise ModelError(f"case {name} stopped without a verdict (exit {code})")
    elif int(done.group(2)) != len(checks) or int(done.group(3)) != failed:
        raise ModelError(f"case {name}: DONE counts disagree with its CHECK lines")
    elif not checks:
        raise ModelError(f"case {name} made no check")
    return {"case": case, "name": name, "checks": checks, "failures": failed, "results": results,
            "assertion": assertion, "cpu_s": usage.ru_utime + usage.ru_stime}


# cycle from the reset release at which the sequencer enters each step, and at which the ramp arrives
STEP_RESULTS = ("entered_band", "entered_kdco", "entered_preset", "entered_acquisition", "entered_trim",
                "entered_gain", "entered_gains", "entered_ramp", "ramp_arrived", "lock_cycles")
STEP_NAMES = ("start", "band search", "Kdco", "preset arithmetic", "acquisition", "slope trim", "loop gain",
              "gain arithmetic", "ramp", "lock detection")


def step_cycles(steps):
    """Cycles of each start-up step from a cold start's entry cycles, in STEP_NAMES' order.

    A step that was never entered, or entries out of order, raise ModelError."""
    marks = [0.0] + [steps.get(key, math.nan) for key in STEP_RESULTS]
    if not all(math.isfinite(mark) and mark >= 0 for mark in marks):
        raise ModelError(f"a start-up step was not reached: {steps}")
    cycles = [later - earlier for earlier, later in zip(marks, marks[1:])]
    if any(count < 0 for count in cycles):
        raise ModelError(f"start-up steps out of order: {steps}")
    return dict(zip(STEP_NAMES, cycles))


def cold_start(parameters, n, start_phase_s, folder, binary=None, phase_code=0, faults=None):
    """Cold start of the IP's logic on the model at N: reset, band search, Kdco, acquisition, slope trim,
    loop gain, ramp and lock, with the logic bench's checks.

    Returns lock, lock_time_s (from the reset release), cal_status, the loaded gains, the fine preset
    against the model's true code in the chosen band, band, trim against the model's ideal trim, G against
    its target, the checks and failures, and the CPU seconds. Builds the bench into folder unless given.
    """
    folder = pathlib.Path(folder)
    if binary is None:
        binary = build_ip(folder / "build")["binary"]
    outcome = run_case(binary, parameters, "cold_start", folder, name=f"cold_n{n}", n=n,
                       phase_code=phase_code, start_phase_s=start_phase_s, faults=faults)
    results = outcome["results"]
    if "lock" not in results:
        raise ModelError(f"cold start at N = {n} reported no result")
    summary = {key: results.get(key, float("nan")) for key in (
        "lock_time_s", "band", "trim", "trim_ideal", "fine_preset", "fine_true", "kp_narrow", "ki_narrow",
        "kp_wide", "ki_wide", "g", "g_target", "hold_worst_steps")}
    summary["steps"] = {key: results[key] for key in STEP_RESULTS if key in results}
    summary.update(
        n=n,
        phase_code=phase_code,
        lock=bool(results["lock"]),
        cal_status=int(results.get("cal_status", -1)),
        checks=outcome["checks"],
        failures=outcome["failures"],
        cpu_s=outcome["cpu_s"],
    )
    if not summary["lock"]:
        summary["lock_time_s"] = float("nan")
    return summary
