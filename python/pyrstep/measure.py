"""Edges, frequency, duty, phase error, settling, lock, spurs and power."""

import numpy as np


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time {t.shape} and value {v.shape} must be 1-D records of one length")
    if len(t) < 2:
        raise ValueError("a record needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def edges(t, v, level, direction="rise", hysteresis=0.0, minimum=2):
    """Crossing times of level, linearly interpolated.

    A crossing counts only once the signal has gone hysteresis/2 past level
    after having been hysteresis/2 on the other side, so glitches that turn
    back inside that band are ignored. Fewer than minimum edges raise.
    """
    t, v = _trace(t, v)
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    sign = 1 if direction == "rise" else -1
    signal = sign * v
    threshold = sign * level

    upper = threshold + hysteresis / 2
    lower = threshold - hysteresis / 2
    state = np.where(signal >= upper, 1, np.where(signal < lower, -1, 0))
    known = np.maximum.accumulate(np.where(state != 0, np.arange(len(signal)), 0))
    state = state[known]
    armed = np.flatnonzero((state[1:] == 1) & (state[:-1] == -1)) + 1

    crossings = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold)) + 1
    last = crossings[np.searchsorted(crossings, armed, side="right") - 1]
    slope = (signal[last] - signal[last - 1]) / (t[last] - t[last - 1])
    found = t[last - 1] + (threshold - signal[last - 1]) / slope

    if len(found) < minimum:
        raise ValueError(f"{len(found)} {direction} edges at {level:.4g}, need at least {minimum}")
    return found


def frequency(edge_times):
    """Mean frequency from the first to the last edge."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or len(edge_times) < 2:
        raise ValueError("frequency needs at least two edges")
    if np.any(np.diff(edge_times) <= 0):
        raise ValueError("edge times do not increase")
    return float((len(edge_times) - 1) / (edge_times[-1] - edge_times[0]))


def duty(t, v, level, hysteresis=0.0):
    """Mean high fraction in percent, over whole periods from rise to rise."""
    rises = edges(t, v, level, "rise", hysteresis)
    falls = edges(t, v, level, "fall", hysteresis, minimum=1)
    position = np.searchsorted(falls, rises)
    if np.any(np.diff(position) != 1):
        raise ValueError("periods without exactly one falling edge")
    high = falls[position[:-1]] - rises[:-1]
    return float(100.0 * np.sum(high) / (rises[-1] - rises[0]))


def phase_error(ref_edges, fb_edges, period=None):
    """t_ref - t_fb for each ref edge with a fb edge within half a period.

    Positive when fb is early. The period is the median ref spacing unless
    given. Returns the ref times and the errors.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    for name, times in (("ref", ref_edges), ("fb", fb_edges)):
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ValueError(f"{name} edges must be a 1-D increasing list of times")
    if period is None:
        if len(ref_edges) < 2:
            raise ValueError("need two ref edges or a period")
        period = np.median(np.diff(ref_edges))
    if not period > 0:
        raise ValueError(f"reference period must be positive, got {period}")
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise ValueError("no ref or no fb edges")

    right = np.clip(np.searchsorted(fb_edges, ref_edges), 0, len(fb_edges) - 1)
    left = np.clip(right - 1, 0, len(fb_edges) - 1)
    nearest = np.where(np.abs(fb_edges[left] - ref_edges) < np.abs(fb_edges[right] - ref_edges),
                       fb_edges[left], fb_edges[right])
    error = ref_edges - nearest
    keep = np.abs(error) < period / 2
    if not np.any(keep):
        raise ValueError("no fb edge within half a reference period of any ref edge")
    return ref_edges[keep], error[keep]


def settling_time(times, errors, tolerance, hold):
    """First time after which |error| stays within tolerance to the end.

    Raises unless the record then stays settled for at least hold.
    """
    times, errors = _trace(times, errors)
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if len(outside) == 0:
        start = 0
    elif outside[-1] == len(errors) - 1:
        raise ValueError(f"error {errors[-1]:.4g} still outside {tolerance:.4g} at the end")
    else:
        start = outside[-1] + 1
    if times[-1] - times[start] < hold:
        raise ValueError(f"settled at {times[start]:.4g} but held only {times[-1] - times[start]:.4g}, "
                         f"need {hold:.4g}")
    return float(times[start])


def lock_decision(tdc_errors_steps, freq_hz, target_hz, ppm=100, steps=1):
    """Lock over a hold window: every TDC error within steps and the frequency within ppm."""
    errors = np.asarray(tdc_errors_steps, dtype=float)
    if errors.ndim != 1 or len(errors) == 0:
        raise ValueError("no TDC errors in the hold window")
    if not np.all(np.isfinite(errors)):
        raise ValueError("TDC errors hold non-finite values")
    if not (freq_hz > 0 and target_hz > 0):
        raise ValueError(f"frequencies must be positive, got {freq_hz} and {target_hz}")

    worst = errors[np.argmax(np.abs(errors))]
    offset_ppm = (freq_hz / target_hz - 1) * 1e6
    errors_held = bool(abs(worst) <= steps)
    frequency_held = bool(abs(offset_ppm) <= ppm)
    detail = {
        "cycles": len(errors),
        "worst_steps": float(worst),
        "frequency_ppm": offset_ppm,
        "errors_held": errors_held,
        "frequency_held": frequency_held,
    }
    return errors_held and frequency_held, detail


def loop_gain(ref_times, errors, word_times, words, lags=2):
    """The loop's gain from a run's own edges and words: the step of e[k+1] - e[k] per word LSB.

    errors are t_ref - t_fb at ref_times (phase_error), words the filter's word at word_times. Each
    interval from ref edge k to k+1 takes the word read inside it and the lags - 1 read before, and
    a least-squares fit of the error's step on them with a constant (the ring's offset from the
    target) gives the gain as the sum of their coefficients, whatever the latency inside those
    lags. Positive when a larger word makes fb earlier. Returns the gain in seconds a cycle per
    LSB and the fit's rms residual in seconds.
    """
    ref_times, errors, word_times, words = (np.asarray(x, dtype=float) for x in (ref_times, errors, word_times, words))
    for name, values in (("ref times", ref_times), ("errors", errors), ("word times", word_times), ("words", words)):
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} must be a 1-D list of finite values")
    if len(ref_times) != len(errors) or len(word_times) != len(words):
        raise ValueError("ref times and errors, and word times and words, must pair")
    for name, times in (("ref", ref_times), ("word", word_times)):
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"{name} times must increase")
    if lags < 1:
        raise ValueError(f"need at least one word a cycle, got {lags}")
    rows, steps = [], []
    for k in range(len(ref_times) - 1):
        inside = np.flatnonzero((word_times > ref_times[k]) & (word_times <= ref_times[k + 1]))
        if len(inside) != 1 or inside[0] < lags - 1:
            continue
        j = inside[0]
        rows.append([1.0] + [words[j - lag] for lag in range(lags)])
        steps.append(errors[k + 1] - errors[k])
    if len(rows) < 3 * (lags + 1):
        raise ValueError(f"{len(rows)} intervals with their words, need {3 * (lags + 1)}")
    design, steps = np.array(rows), np.array(steps)
    if np.ptp(design[:, 1]) <= 0:
        raise ValueError("the word never moved, so it gives no gain")
    coefficients, _, rank, _ = np.linalg.lstsq(design, steps, rcond=None)
    if rank < design.shape[1]:
        raise ValueError("the words do not separate the lags")
    residual = steps - design @ coefficients
    return float(np.sum(coefficients[1:])), float(np.sqrt(np.mean(residual ** 2)))


def _time_above(ta, va, tb, vb, level):
    """Time a straight segment from (ta, va) to (tb, vb) spends at or above level."""
    span = tb - ta
    rising = (va < level) & (vb >= level)
    falling = (va >= level) & (vb < level)
    with np.errstate(divide="ignore", invalid="ignore"):
        cut_rise = np.where(rising, (vb - level) / (vb - va), 0.0)
        cut_fall = np.where(falling, (va - level) / (va - vb), 0.0)
    both = (va >= level) & (vb >= level)
    return span * np.where(both, 1.0, np.where(rising, cut_rise, np.where(falling, cut_fall, 0.0)))


def share_high(t, v, level, starts, stops):
    """Share of each window from starts[i] to stops[i] in which v lies at or above level, with the
    record taken as straight between its samples."""
    t, v = _trace(t, v)
    starts, stops = np.asarray(starts, dtype=float), np.asarray(stops, dtype=float)
    if starts.ndim != 1 or starts.shape != stops.shape or not len(starts):
        raise ValueError("windows need starts and stops of one length, one or more")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(stops)) and np.all(stops > starts)):
        raise ValueError("each window must end after it starts")
    if np.min(starts) < t[0] or np.max(stops) > t[-1]:
        raise ValueError("a window lies outside the record")
    above = np.concatenate([[0.0], np.cumsum(_time_above(t[:-1], v[:-1], t[1:], v[1:], level))])

    def up_to(x):
        i = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
        vx = v[i] + (v[i + 1] - v[i]) * (x - t[i]) / (t[i + 1] - t[i])
        return above[i] + _time_above(t[i], v[i], x, vx, level)

    return (up_to(stops) - up_to(starts)) / (stops - starts)


def code_gain(errors, codes):
    """The loop's gain from a run's own edges and the code its bank held: a least-squares fit of
    e[k+1] - e[k] on the code held over that interval (its mean over time) and a constant. errors
    are t_ref - t_fb of consecutive reference cycles, codes one fewer. Unlike a fit on the filter's
    word, the modulator's quantization is in the code, so it does not enter the residual. Returns the
    gain in seconds a cycle per LSB and the fit's rms residual in seconds."""
    errors, codes = np.asarray(errors, dtype=float), np.asarray(codes, dtype=float)
    for name, values in (("errors", errors), ("codes", codes)):
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} must be a 1-D list of finite values")
    if len(codes) != len(errors) - 1:
        raise ValueError(f"{len(errors)} errors need {len(errors) - 1} codes, got {len(codes)}")
    if len(codes) < 6:
        raise ValueError(f"{len(codes)} intervals, need 6")
    if np.ptp(codes) <= 0:
        raise ValueError("the code never moved, so it gives no gain")
    design = np.column_stack([np.ones(len(codes)), codes])
    steps = np.diff(errors)
    coefficients, _, _, _ = np.linalg.lstsq(design, steps, rcond=None)
    residual = steps - design @ coefficients
    return float(coefficients[1]), float(np.sqrt(np.mean(residual ** 2)))


def _lobe(spectrum, centre, search, width):
    low = max(centre - search, 0)
    peak = low + int(np.argmax(spectrum[low:centre + search + 1]))
    return peak, np.sum(spectrum[max(peak - width, 0):peak + width + 1])


def spur_dbc(t, v, carrier_hz, offset_hz):
    """Larger of the two sidebands at carrier +- offset, in dBc.

    Returns the level and a dict with both sides, the worse side, the bin
    frequency of the carrier and its amplitude.
    """
    t, v = _trace(t, v)
    if not (carrier_hz > 0 and 0 < offset_hz < carrier_hz):
        raise ValueError(f"need 0 < offset < carrier, got {offset_hz} and {carrier_hz}")
    span = t[-1] - t[0]
    if span * offset_hz < 16:
        raise ValueError(f"record of {span:.4g} s is too short to resolve {offset_hz:.4g} Hz, "
                         f"need {16 / offset_hz:.4g} s")

    # resample no coarser than the simulator so edge harmonics do not alias
    step = min(np.median(np.diff(t)), 1 / (16 * (carrier_hz + offset_hz)))
    count = int(np.ceil(span / step)) + 1
    if count > 1 << 24:
        count = 1 << 24
        if span / (count - 1) > 1 / (16 * (carrier_hz + offset_hz)):
            raise ValueError(f"record of {span:.4g} s needs more than {count} uniform samples")
    uniform = np.linspace(t[0], t[-1], count)
    samples = np.interp(uniform, t, v)
    samples -= samples.mean()

    # blackman-harris, with each main lobe summed so a tone between bins reads the same as one on a bin
    angle = 2 * np.pi * np.arange(count) / count
    window = 0.35875 - 0.48829 * np.cos(angle) + 0.14128 * np.cos(2 * angle) - 0.01168 * np.cos(3 * angle)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    scale = count * np.sum(window ** 2)
    resolution = 1 / (count * (uniform[1] - uniform[0]))
    width = 5

    offset_bins = offset_hz / resolution
    centre = int(round(carrier_hz / resolution))
    search = max(int(offset_bins / 4), 2)
    carrier_bin, carrier_power = _lobe(spectrum, centre, search, width)
    if carrier_bin in (centre - search, centre + search):
        raise ValueError(f"no carrier peak within {search * resolution:.4g} Hz of {carrier_hz:.4g} Hz")

    level = {}
    for side, sign in (("lower", -1), ("upper", 1)):
        target = int(round(carrier_bin + sign * offset_bins))
        _, sideband = _lobe(spectrum, target, 2, width)
        level[side] = 10 * np.log10(max(sideband, 1e-300) / carrier_power)
    worst = max(level, key=level.get)
    if level[worst] >= 0:
        raise ValueError(f"{worst} sideband is {level[worst]:.1f} dBc, so no carrier was found")
    detail = {
        "lower": float(level["lower"]),
        "upper": float(level["upper"]),
        "side": worst,
        "carrier_hz": float(carrier_bin * resolution),
        "carrier_amplitude": float(2 * np.sqrt(carrier_power / scale)),
    }
    return float(level[worst]), detail


def edge_spur_dbc(edge_times, carrier_hz, offset_hz, cycles):
    """Spur at carrier +- offset in dBc from the phase of a clock's edges.

    The edges over the last `cycles` periods of the offset are compared with a
    quadratic fit, which takes out the frequency offset and a slow settling
    drift. The residual's component at the offset is phase modulation of
    amplitude A seconds, whose sidebands stand at 20 log10(pi f A) dBc each.
    Returns the level and the amplitude in seconds.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or not np.all(np.isfinite(edge_times)) or np.any(np.diff(edge_times) <= 0):
        raise ValueError("edges must be a 1-D increasing list of times")
    if not (carrier_hz > 0 and 0 < offset_hz < carrier_hz / 2):
        raise ValueError(f"need 0 < offset < carrier / 2, got {offset_hz} and {carrier_hz}")
    if not (isinstance(cycles, int) and cycles >= 2):
        raise ValueError(f"need at least 2 whole offset periods, got {cycles}")
    per_cycle = carrier_hz / offset_hz
    count = int(round(per_cycle * cycles))
    if abs(per_cycle * cycles - count) > 1e-6 or len(edge_times) < count + 1:
        raise ValueError(f"need {count + 1} edges for {cycles} whole offset periods, got {len(edge_times)}")
    window = edge_times[-count - 1:-1]
    spacing = np.diff(edge_times[-count - 1:])
    if np.any(np.abs(spacing * carrier_hz - 1) > 0.25):
        raise ValueError("edge spacing is more than a quarter period off the carrier: a lost or extra edge")

    index = np.arange(count)
    drift = np.polyval(np.polyfit(index, window, 2), index)
    residual = window - drift
    angle = 2 * np.pi * index / per_cycle
    in_phase = 2 * np.mean(residual * np.cos(angle))
    quadrature = 2 * np.mean(residual * np.sin(angle))
    amplitude = float(np.hypot(in_phase, quadrature))
    level = 20 * np.log10(max(np.pi * carrier_hz * amplitude, 1e-15))
    return float(level), amplitude


def power(t, i_supply, vdd):
    """Mean power from a supply current record.

    i_supply is the current out of the source's positive terminal, which is
    -i(Vdd) in ngspice. A negative mean raises, because it means the sign is
    swapped.
    """
    t, current = _trace(t, i_supply)
    voltage = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.all(voltage > 0):
        raise ValueError("supply voltage must be positive")
    product = voltage * current
    energy = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(t))
    mean = energy / (t[-1] - t[0])
    if mean < 0:
        raise ValueError(f"mean power {mean:.4g} W is negative, pass the current out of the positive "
                         "terminal (-i(Vdd))")
    return float(mean)
