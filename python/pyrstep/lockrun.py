"""Parts of the lock run: the presets and their period law, the logic between the analog nets and its
monitors, the block cases and the model comparison. pyrstep.closedloop runs the lock itself."""

import concurrent.futures
import dataclasses
import pathlib

import numpy as np

from pyrstep import cosim, measure, spice, waveform

TREF = 4e-9
TARGET_HZ = 4.0e9
N_DIV = 16
RESET_RELEASE_S = 1.0e-9
FIRST_EDGE_S = RESET_RELEASE_S + 0.5e-9

# the ckr edge (counted from 0 after the reset release) whose TDC sample the
# filter takes first: two for the reset synchroniser, then RESTART_RELEASE and
# CLOSE_CYCLES of the restart block, less one because closed rises on that edge
CLOSE_EDGE = 2 + 3 + 2 - 2

# the decode reads 2 ones - 17 half steps, so a full (16 ones) or empty chain
# reads +15 or -17: a reading inside the chain lies strictly between them
TDC_HALF_STEPS_LOW = 17
TDC_HALF_STEPS_HIGH = 15
RESIDUAL_LIMIT_LSB = 0.1
DELAY_TOLERANCE_S = 10e-12
SPUR_CYCLES = 8

# open-loop counts of the ring in the IP's own deck
COUNT_CODES = (2, 30)
HOLD_RISE_S = 300e-12
BAND_TRIES = 3

# clock and data bridges take one threshold, so an edge is never read as 0 to x to 1
BRIDGE_THRESHOLD = 0.5

ROOT = pathlib.Path(__file__).resolve().parents[2]

IP_PORTS = {"fine", "band", "trim", "tap", "sel", "n", "restart", "en"}
PRESETS = {"band", "fine_preset", "trim", "phase_code", "n_div", "crossing"}


def law_loop_gain_s(period_fine2_s, period_fine30_s):
    """The loop's gain that the counted law gives, the step of e[k+1] - e[k] per word LSB: N times the
    period step per LSB, which is Tref^2 Kdco / N."""
    return N_DIV * -(period_fine30_s - period_fine2_s) / 28


@dataclasses.dataclass
class Presets:
    """Codes and fitted figures that the block runs and the IP's own deck give at one corner."""

    vdd: float
    band: int
    fine: float
    period_fine2_s: float
    period_fine30_s: float
    trim: int
    tdc_step_s: float
    tdc_zero_s: float
    code0_delay_s: float

    @property
    def period_slope_s(self):
        return (self.period_fine30_s - self.period_fine2_s) / 28

    def period(self, ones):
        return self.period_fine2_s + self.period_slope_s * (ones - 2)

    def frequency(self, ones):
        return 1.0 / self.period(ones)

    @property
    def kdco_hz(self):
        """Frequency per fine LSB at the preset, from the period-linear law."""
        return -self.period_slope_s * self.frequency(self.fine) ** 2

    @property
    def fine_word(self):
        """fine_preset input: 5 integer and 8 fractional bits."""
        word = int(round(self.fine * 256))
        if not 0 <= word < 32 * 256:
            raise spice.SimulationError(f"fine preset {self.fine:.3f} is outside the fine bank")
        return word


def fine_in_period(period_fine2_s, period_fine30_s, target_hz=TARGET_HZ):
    """Fine code whose period is the target's, interpolated in period between codes 2 and 30."""
    slope = (period_fine30_s - period_fine2_s) / 28
    if not slope < 0:
        raise spice.SimulationError(
            f"the ring's period does not fall with the fine code: {period_fine2_s * 1e12:.3f} ps at 2, "
            f"{period_fine30_s * 1e12:.3f} ps at 30")
    return 2 + (1.0 / target_hz - period_fine2_s) / slope


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def _names(name, width):
    return [name] if width == 1 else [f"{name}{i}" for i in range(width)]


def logic_block(model_card, preset_values, vdd, reset_node="rst_src", watched=()):
    """XSPICE lines that put the loop logic between the analog nets.

    Inputs named in PRESETS are driven by constant sources at the rails, rst_n
    by reset_node, the rest by the nets of the same name, each with the logic's
    1 fF input load. Outputs that are IP ports drive the nets of the same name,
    except those named in watched; the others drive mon_ nets.
    """
    lines = ["* loop logic"]
    analog_in, digital_in = [], []
    for name, width in cosim.INPUTS:
        nets = _names(name, width)
        if name in PRESETS:
            value = preset_values.get(name, 0)
            for net, bit in zip(nets, bits(value, width)):
                lines.append(f"Vpre_{net} pre_{net} 0 {vdd if bit else 0}")
            nets = [f"pre_{net}" for net in nets]
        elif name == "rst_n":
            nets = [reset_node]
        else:
            lines += [f"Clogic_{net} {net} 0 1f" for net in nets]
        analog_in += nets
        digital_in += [f"d_{net}" for net in nets]
    analog_out, digital_out = [], []
    for name, width in cosim.OUTPUTS:
        nets = _names(name, width)
        if name == "interp_rst_n":
            nets = ["irst_n"]
        elif name not in IP_PORTS or name in watched:
            nets = [f"mon_{net}" for net in nets]
        analog_out += nets
        digital_out += [f"q_{net}" for net in nets]
    lines.append(f"Aadc [{' '.join(analog_in)}] [{' '.join(digital_in)}] adc_logic")
    lines.append(f"Alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] loop_logic")
    lines.append(f"Adac [{' '.join(digital_out)}] [{' '.join(analog_out)}] dac_logic")
    lines.append(adc_model(vdd))
    lines.append(
        f".model dac_logic dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f}"
        " input_load=1e-15 t_rise=10e-12 t_fall=10e-12)"
    )
    lines.append(model_card)
    return "\n".join(lines)


def monitor_nets():
    nets = []
    for name, width in cosim.OUTPUTS:
        if name not in IP_PORTS and name != "interp_rst_n":
            nets += [f"mon_{net}" for net in _names(name, width)]
    return nets


def preset_values(presets):
    return {
        "band": presets.band,
        "fine_preset": presets.fine_word,
        "trim": presets.trim,
        "phase_code": 0,
        "n_div": N_DIV,
        "crossing": 0,
    }


def reference_edges(count, step_s=0.0, step_edge=None, t0=FIRST_EDGE_S):
    """Rising edges of ref, every edge from step_edge on moved by step_s (a phase step)."""
    edges = t0 + TREF * np.arange(count)
    if step_edge is not None:
        edges[step_edge:] += step_s
    return edges


def held_levels(band, ones, trim):
    """The logic's outputs in an open-loop count: the ring at one code, N = 16, code 0, running."""
    held = {f"band{i}": band >> i & 1 for i in range(6)}
    held.update({f"fine{i}": int(i < ones) for i in range(32)})
    held.update({f"sel{i}": int(i == 0) for i in range(6)})
    held.update({f"trim{i}": trim >> i & 1 for i in range(6)})
    held.update({f"tap{i}": 0 for i in range(5)})
    held.update({f"n{i}": N_DIV >> i & 1 for i in range(5)})
    held.update({"en": 1, "irst_n": 1, "restart": 0})
    return held


def held_sources(held, source):
    """A source a held net through 1 kohm, as from a logic cell; source(net, level) gives its waveform."""
    return "\n".join(
        f"Vhold_{net} hold_{net} 0 {source(net, level)}\nRhold_{net} hold_{net} {net} 1k\n"
        f"Cw_hold_{net} {net} 0 {{cwire}}"
        for net, level in held.items()
    )


def adc_model(vdd):
    threshold = BRIDGE_THRESHOLD * vdd
    return (f".model adc_logic adc_bridge(in_low={threshold:.4f} in_high={threshold:.4f}"
            " rise_delay=1e-12 fall_delay=1e-12)")


LOGIC_INPUT_NETS = [f"q{i}" for i in range(16)] + ["sign", "ckr", "ckd"]


def logic_loads():
    return "\n".join(f"Clogic_{net} {net} 0 1f" for net in LOGIC_INPUT_NETS)


def logic_inputs(vdd):
    """The logic's inputs as the loop presents them, with no logic behind them: each net's 1 fF and the
    bridge that reads it. The bridge's edges shorten the time step, and the ring's period moves with the
    step (Design failures), so a count without them runs apart from the loop."""
    digital = " ".join(f"d_{net}" for net in LOGIC_INPUT_NETS)
    return "\n".join([logic_loads(), f"Aadc [{' '.join(LOGIC_INPUT_NETS)}] [{digital}] adc_logic", adc_model(vdd)])


def ring_period(folder, vdd, start):
    """The ring's period from a least-squares line through p0's rising edges after start."""
    t, columns = waveform.read_wrdata(folder / "count.txt")
    edges = measure.edges(t, columns["v(xip.p0)"], vdd / 2, "rise")
    edges = edges[edges >= start]
    if len(edges) < 6:
        raise spice.SimulationError(f"{folder.name}: only {len(edges)} ring edges after {start * 1e9:.1f} ns")
    slope, _ = np.polyfit(np.arange(len(edges)), edges, 1)
    spacing = np.diff(edges)
    if np.ptp(spacing) > 0.05 * slope:
        raise spice.SimulationError(f"{folder.name}: the ring's period is not steady after {start * 1e9:.1f} ns")
    return float(slope)


def _ip_folder(folder, header, netlist):
    folder = spice.prepare(folder, header, netlist)
    (folder / "pyrstep.sp").write_text((ROOT / "spice" / "pyrstep.sp").read_text())
    return folder


def parallel(*calls):
    """Run independent block runs at once, one ngspice each, and return their results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


# the block cases' run folders: they feed nothing, so their runs yield the cores to the chain
CASE_FOLDERS = ("interp_reset", "arbiter", "tdc_range")


def block_cases(work, header, netlist, log=print):
    """The TDC's range, the arbiter's memory and the interpolator's reset at this corner, one ngspice
    each, side by side; they feed nothing, so the lock run starts them first. Returns figures to print."""
    from pyrstep.blocks import arbiter, interpolator, tdc

    work = pathlib.Path(work)
    reset_folder, memory_folder, range_folder = (work / name for name in CASE_FOLDERS)
    spice.in_background(reset_folder, memory_folder, range_folder)
    reset, memory, span = parallel(
        lambda: interpolator.reset_case(reset_folder, header, netlist, TARGET_HZ, workers=1),
        lambda: arbiter.memory(memory_folder, header, netlist),
        lambda: tdc.range_check(range_folder, header, netlist),
    )
    log(f"interpolator reset case: {'half-cell A first at all six releases' if reset['pass'] else 'FAILED'}, "
        f"steady phase spread {reset['phase_spread_s'] * 1e12:.3f} ps")
    log(f"arbiter threshold after a 0 {memory['after0_s'] * 1e12:+.2f} ps, after a 1 "
        f"{memory['after1_s'] * 1e12:+.2f} ps")
    log(f"tdc range case: {'every reading saturated with its sign' if span['ok'] else 'FAILED'}, clean from "
        f"{span['early_limit_s'] * 1e9:+.2f} to {span['late_limit_s'] * 1e9:+.2f} ns, bits at a level "
        f"{int(bool(span['levels_ok']))}")
    return {
        "tdc_range_ok": int(bool(span["ok"])),
        "tdc_range_early_ns": span["early_limit_s"] * 1e9,
        "tdc_range_late_ns": span["late_limit_s"] * 1e9,
        "tdc_levels_ok": int(bool(span["levels_ok"])),
        "interp_reset_ok": int(bool(reset["pass"])),
        "interp_reset_spread_ps": reset["phase_spread_s"] * 1e12,
        "arbiter_memory_ps": memory["difference_s"] * 1e12,
        "arbiter_memory_ok": int(bool(memory["memory_ok"])),
    }


def residual_lsb(presets, period_at_code, code):
    """Distance of a count at a whole code from the period-linear fit, in fine LSB."""
    return (period_at_code - presets.period(code)) / presets.period_slope_s


def counted_law(presets, residual):
    """Periods at fine 2 and 30 of the law moved by the residual count: same slope, through the count."""
    shift = residual * presets.period_slope_s
    return presets.period_fine2_s + shift, presets.period_fine30_s + shift


def sample_times(t, ckr, vdd, first=None):
    """Instants half a nanosecond before each rising edge of ckr, when the monitors are steady."""
    rises = measure.edges(t, ckr, vdd / 2, "rise")
    times = rises - 0.5e-9
    times = times[times > t[0]]
    if first is not None:
        times = times[times >= first]
    return times


def monitors(t, columns, vdd, times):
    def bus(name, width, signed=False):
        names = [f"v(mon_{name}{i})" for i in range(width)]
        return waveform.bus_value(t, [columns[n] for n in names], vdd, at=times, signed=signed)

    closed = waveform.bus_value(t, [columns["v(mon_closed)"]], vdd, at=times)
    return {
        "err_half": bus("err", 6, signed=True),
        "err_steps": bus("err", 6, signed=True) / 2.0,
        "word": bus("word", 13) / 256.0,
        "closed": closed.astype(bool),
    }


def wrapped(value, period):
    return (value + period / 2) % period - period / 2


def _cycle_pair(model_error_s, transistor_error_s):
    """The two per-cycle errors as arrays, refused unless they are alike, finite and two cycles or more."""
    model_error_s = np.asarray(model_error_s, dtype=float)
    transistor_error_s = np.asarray(transistor_error_s, dtype=float)
    if model_error_s.ndim != 1 or model_error_s.shape != transistor_error_s.shape or len(model_error_s) < 2:
        raise ValueError("the model and the transistors need the same number of cycles, two or more")
    if not (np.all(np.isfinite(model_error_s)) and np.all(np.isfinite(transistor_error_s))):
        raise ValueError("a cycle has no fb edge in the model or the transistor run")
    return model_error_s, transistor_error_s


def model_difference_pct(model_error_s, transistor_error_s, step_s):
    """Largest difference of the model's per-cycle fb-to-ref error from the transistors', as a share of the step."""
    model_error_s, transistor_error_s = _cycle_pair(model_error_s, transistor_error_s)
    if not abs(step_s) > 0:
        raise ValueError("the phase step is zero")
    return float(100 * np.max(np.abs(model_error_s - transistor_error_s)) / abs(step_s))


def frequency_difference_pct(model_error_s, transistor_error_s):
    """Largest difference of the model's per-cycle error from the transistors' on a frequency step, as a
    share of the transistors' swing (largest less smallest error) over the same cycles."""
    model_error_s, transistor_error_s = _cycle_pair(model_error_s, transistor_error_s)
    swing = float(np.max(transistor_error_s) - np.min(transistor_error_s))
    if not swing > 0:
        raise ValueError("the transistors' error does not move")
    return float(100 * np.max(np.abs(model_error_s - transistor_error_s)) / swing)


def model_comparison(work, presets, trim, counted, detector, measured, loop, log, residual=0.0, word_step=None):
    """model_over with the block runs' delays, or None, logged, when the comparison cannot run: a
    missing model_error_pct then fails its row alone. With word_step the run and the model move the
    word at the same cycle, and the figure is frequency_difference_pct's."""
    from pyrstep.model import ModelError

    blocks = {
        "interp_delay_code0_s": trim["delay_tap0_s"],
        "divider_delay_s": counted["t_in_to_fb_s"],
        "ckr_delay_s": detector["ckr_delay_s"],
    }
    try:
        return model_over(work, presets, blocks, measured, loop, log, residual, word_step)
    except (ModelError, ValueError, spice.SimulationError) as error:
        log(f"model comparison failed, so no model_error_pct: {error}")
        return None


def model_over(work, presets, blocks, measured, loop, log, residual=0.0, word_step=None):
    """The fitted model from the same state as a transistor run, over the cycles of measured.

    The state includes the ring's frequency at the preset word and the filter's gain codes:
    the model's period law keeps the slope of the counts at fine 2 and 30 and passes through
    the residual count at the preset's nearest code, and it runs with the transistor run's
    codes (loop, from cosim.loop_gains). Both errors are t_ref - t_fb of each reference cycle
    from the first sample on; the step is that first error taken from the TDC's zero, or with
    word_step, (cycles after the loop closes, word units), the word's move at that cycle.
    """
    from pyrstep import model

    period2, period30 = counted_law(presets, residual)
    figures = {
        "band": presets.band,
        "fine": presets.fine,
        "kdco_hz": (1 / period30 - 1 / period2) / 28,
        "f_fine2": 1 / period2,
        "f_fine30": 1 / period30,
        "trim": presets.trim,
        "tdc_step_s": presets.tdc_step_s,
        "tdc_zero_s": presets.tdc_zero_s,
    }
    parameters = model.fit(figures, blocks)
    built = model.build(work / "model", jobs=1)
    start_error_s = -(measured[0] + presets.tdc_zero_s)
    result = model.phase_step(parameters, start_error_s, len(measured), built["binary"], work / "model",
                              n=N_DIV, fine_word=presets.fine_word, gains=model.loop_codes(loop, "narrow"),
                              word_step=word_step, band=presets.band)
    if word_step is None:
        pct = model_difference_pct(result["error_s"], measured, measured[0] + presets.tdc_zero_s)
        log(f"model: phase step {start_error_s * 1e12:+.1f} ps from the TDC's zero, largest difference {pct:.1f}% "
            f"of the step over {len(measured)} cycles")
    else:
        pct = frequency_difference_pct(result["error_s"], measured)
        log(f"model: word moved by {word_step[1]} at cycle {word_step[0]} after closing, largest difference "
            f"{pct:.1f}% of the run's swing over {len(measured)} cycles")
    return {"model_error_pct": pct, "cpu_model_s": built["cpu_s"] + result["cpu_s"],
            "model_error_s": result["error_s"], "measured_error_s": measured}


def preset_figures(presets, loop):
    """The presets and narrow gains that a lock run starts from, as figures to print."""
    return {
        "band": presets.band,
        "fine_preset": presets.fine,
        "trim": presets.trim,
        "kdco_mhz": presets.kdco_hz / 1e6,
        "tdc_step_ps": presets.tdc_step_s * 1e12,
        "tdc_zero_ps": presets.tdc_zero_s * 1e12,
        "kp_narrow": loop["narrow"]["kp_code"],
        "ki_narrow": loop["narrow"]["ki_code"],
    }


def bench_corner(environment):
    """The corner's run folder, header, netlist and supply from signoff's environment."""
    return (pathlib.Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
            float(environment["SIGNOFF_VDD"]))


def bench_start(environment, log):
    """The corner's run folder, header, netlist and supply, and the block cases started beside the bench."""
    work, header, netlist, vdd = bench_corner(environment)

    # the range, memory and reset cases feed nothing, so they run beside the whole bench
    side = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    checked = side.submit(block_cases, work, header, netlist, log)
    side.shutdown(wait=False)
    return work, header, netlist, vdd, checked


