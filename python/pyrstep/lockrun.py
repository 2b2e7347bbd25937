"""The lock run: presets from block runs and the IP's own deck, the settling run and the transistor run."""

import concurrent.futures
import dataclasses
import pathlib
import resource

import numpy as np

from pyrstep import cosim, measure, spice, waveform

TREF = 4e-9
TARGET_HZ = 4.0e9
N_DIV = 16
HOLD_CYCLES = 32
SETTLE_CYCLES = 130
TRANSISTOR_CYCLES = 10
START_ERROR_S = 60e-12
RESET_RELEASE_S = 1.0e-9
FIRST_EDGE_S = RESET_RELEASE_S + 0.5e-9

# the ckr edge (counted from 0 after the reset release) whose TDC sample the
# filter takes first: two for the reset synchroniser, then RESTART_RELEASE and
# CLOSE_CYCLES of the restart block, less one because closed rises on that edge
CLOSE_EDGE = 2 + 3 + 2 - 2

# the transistor run starts with fb this many TDC steps early, inside the chain
STEP_OFFSET_STEPS = 5.5

# the pre-run ends this long after the closing edge; a first fb later than that is refused
PRE_RUN_TAIL_S = 1.0e-9

# the decode reads 2 ones - 17 half steps, so a full (16 ones) or empty chain
# reads +15 or -17: a reading inside the chain lies strictly between them
TDC_HALF_STEPS_LOW = 17
TDC_HALF_STEPS_HIGH = 15
RESIDUAL_LIMIT_LSB = 0.1
DELAY_TOLERANCE_S = 10e-12
# the IP's deck aborts with 'timestep too small' across 4 to 6 ps edges above 2.5 ps at ff (Design
# failures); the two-run method's decks keep the 2 ps that they were validated at
MAX_STEP_S = 2e-12
SPUR_CYCLES = 8

# open-loop counts of the ring in the IP's own deck
COUNT_CODES = (2, 30)
# counted after the period's slow rise from power-up (tt: within 0.02 lsb of its 28 ns value)
COUNT_STOP_S = 16e-9
COUNT_FROM_S = 12e-9
HOLD_RISE_S = 300e-12
BAND_TRIES = 3

# clock and data bridges take one threshold, so an edge is never read as 0 to x to 1
BRIDGE_THRESHOLD = 0.5

ROOT = pathlib.Path(__file__).resolve().parents[2]

IP_PORTS = {"fine", "band", "trim", "tap", "sel", "n", "restart", "en"}
PRESETS = {"band", "fine_preset", "trim", "phase_code", "n_div", "crossing"}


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


def logic_block(model_card, preset_values, vdd, reset_node="rst_src"):
    """XSPICE lines that put the loop logic between the analog nets.

    Inputs named in PRESETS are driven by constant sources at the rails, rst_n
    by reset_node, the rest by the nets of the same name, each with the logic's
    1 fF input load. Outputs that are IP ports drive the nets of the same name;
    the others drive mon_ nets.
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
        elif name not in IP_PORTS:
            nets = [f"mon_{net}" for net in nets]
        analog_out += nets
        digital_out += [f"q_{net}" for net in nets]
    lines.append(f"Aadc [{' '.join(analog_in)}] [{' '.join(digital_in)}] adc_logic")
    lines.append(f"Alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] loop_logic")
    lines.append(f"Adac [{' '.join(digital_out)}] [{' '.join(analog_out)}] dac_logic")
    threshold = BRIDGE_THRESHOLD * vdd
    lines.append(
        f".model adc_logic adc_bridge(in_low={threshold:.4f} in_high={threshold:.4f}"
        " rise_delay=1e-12 fall_delay=1e-12)"
    )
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


def reference_source(vdd, edges, edge_s=30e-12):
    """ref from 100 ohm with 30 ps edges, high for half a period, and the reset."""
    points = ["0 0"]
    for rise in edges:
        for t, v in ((rise, 0), (rise + edge_s, vdd), (rise + TREF / 2, vdd), (rise + TREF / 2 + edge_s, 0)):
            points.append(f"{t:.6e} {v:.4f}")
    times = [float(p.split()[0]) for p in points]
    if np.any(np.diff(times) <= 0):
        raise spice.SimulationError("reference edges overlap: the phase step is too large")
    rows = ["Vref ref_src 0 pwl("]
    for i in range(0, len(points), 6):
        rows.append("+ " + " ".join(points[i:i + 6]))
    rows.append("+ )")
    rows.append("Rref ref_src ref 100")
    rows.append(f"Vrst rst_src 0 pwl(0 0 {RESET_RELEASE_S:.4e} 0 {RESET_RELEASE_S + 30e-12:.4e} {vdd})")
    return "\n".join(rows)


def breakpoints(t0, tstop, before=150e-12, after=450e-12, step=4e-12, ramp=400e-12):
    """A dead source whose corners hold the time step near each reference edge.

    The TDC's and arbiter's regenerating nodes abort a transient with 'timestep
    too small' when a step across an edge is too long, while a fixed fine step
    over the whole settling run costs ten times as long.
    """
    points = [i * step for i in range(int(round(ramp / step)) + 1)]
    edge = t0
    while edge < tstop:
        for centre in (edge, edge + TREF / 2):
            start = max(centre - before, 0.0)
            count = int(round((before + after) / step))
            points.extend(start + i * step for i in range(count + 1))
        edge += TREF
    points = sorted(set(round(p, 14) for p in points if p < tstop))
    rows = [f"{p:.9e} 0" for p in points]
    lines = ["Vbreak break 0 pwl(0 0"]
    for i in range(0, len(rows), 8):
        lines.append("+ " + " ".join(rows[i:i + 8]))
    lines.append("+ )")
    lines.append("Rbreak break 0 1meg")
    return "\n".join(lines)


def _bus(name, width):
    return " ".join(f"{name}{i}" for i in range(width))


def _ip_instance():
    return f"""Xip ref clk_out {_bus('band', 6)} {_bus('fine', 32)} en {_bus('sel', 6)} {_bus('trim', 6)} irst_n
+ {_bus('tap', 5)} {_bus('n', 5)} restart {_bus('q', 16)} sign ckr ckd vdd vss pyrstep

* clock spine
Cspine_near clk_out 0 {{50f*cfac}}
Rspine clk_out spine_end {{40*rfac}}
Cspine_far spine_end 0 {{50f*cfac}}
Creceiver spine_end 0 {{20f*cfac}}"""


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


def logic_loads():
    return "\n".join(f"Clogic_{net} {net} 0 1f" for net in [f"q{i}" for i in range(16)] + ["sign", "ckr", "ckd"])


def count_deck(vdd, band, ones, trim, max_step_s=MAX_STEP_S):
    """Open-loop run of the IP's own deck: every block and load, the ring at one code.

    The logic is absent, so its outputs are held by sources that rise with the
    supply, and its inputs are the 1 fF loads it presents. The divider counts
    N = 16 and the interpolator runs at code 0, so every phase carries its load.
    """
    # each held level comes from a 1 kohm source, as from a logic cell, and rises once the supply is up
    high = f"pwl(0 0 {HOLD_RISE_S:.3e} 0 {HOLD_RISE_S + 20e-12:.3e} {vdd:.4f})"
    sources = held_sources(held_levels(band, ones, trim), lambda net, level: high if level else "0")
    loads = logic_loads()
    return f"""count run: the IP's own deck with every block, ring at band {band} fine {ones}
.include header.spice
.include cells.spice
.include pyrstep.sp

Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
{reference_source(vdd, reference_edges(2, t0=0.5e-9))}

{_ip_instance()}

* logic outputs held, logic input loads
{sources}
{loads}

.options method=trap klu
.tran 1p {COUNT_STOP_S:.4e} 0 {max_step_s:.3e} uic
.control
run
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata count.txt v(xip.p0)
rusage all
.endc
.end
"""


def ring_period(folder, vdd, start=COUNT_FROM_S):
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


def count(work, name, header, netlist, vdd, band, ones, trim):
    folder = _ip_folder(work / name, header, netlist)
    found = spice.run(folder, "count.sp", text=count_deck(vdd, band, ones, trim))
    return ring_period(folder, vdd), found[spice.CPU]


def _ip_folder(folder, header, netlist):
    folder = spice.prepare(folder, header, netlist)
    (folder / "pyrstep.sp").write_text((ROOT / "spice" / "pyrstep.sp").read_text())
    return folder


def settling_deck(presets, model_card, t0, tstop):
    """Behavioural oscillator and dividers fitted at the corner, TDC and arbiter on transistors."""
    vdd = presets.vdd
    offset = t0 + presets.tdc_zero_s + START_ERROR_S
    phase0 = (TARGET_HZ * offset) % N_DIV
    ones = " + ".join(f"v(fine{i})" for i in range(32))
    edges = reference_edges(int(np.ceil((tstop - t0) / TREF)) + 1, t0=t0)
    return f"""settling run: behavioural oscillator and dividers, detector on transistors
.include header.spice
.include cells.spice

* no DC operating point with the dynamic stages, so the run starts from a supply ramp
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
{reference_source(vdd, edges)}

* detector
Xtdc ref fb {' '.join(f'q{i}' for i in range(16))} ckr rz fz vdd vss tdc
Xarb rz fz sign vdd vss arbiter
Cw_rz rz 0 {{cwire}}
Cw_fz fz 0 {{cwire}}

{logic_block(model_card, preset_values(presets), vdd)}

* stand-in oscillator, period-linear in the fine code as fitted to the IP's own deck:
* T = {presets.period_fine2_s:.6e} + {presets.period_slope_s:.6e} (ones - 2), at the preset until restart falls
Bones ones 0 V = ({ones}) / {vdd}
Bphase 0 phase I = 1e-9 * (v(restart) > {vdd / 2} ? {presets.frequency(presets.fine) - TARGET_HZ:.9e} : 1 / ({presets.period_fine2_s:.9e} + {presets.period_slope_s:.9e} * (v(ones) - 2)) - {TARGET_HZ:.9e})
Cphase phase 0 1n
Rphase phase 0 1e21
Bckd ckd_src 0 V = {vdd / 2} * (1 + tanh(20 * sin(2 * pi * ({TARGET_HZ:.9e} * time + v(phase)) / 4)))
Rckd ckd_src ckd 200
Cckd ckd 0 1f

* stand-in interpolator and divider, fb placed at the preset start error
Bfb fb_src 0 V = {vdd / 2} * (1 + tanh(60 * sin(2 * pi * ({TARGET_HZ:.9e} * time + v(phase) - {phase0:.9f}) / {N_DIV})))
Rfb fb_src fb 200
Cw_fb fb 0 {{cwire}}

{breakpoints(t0, tstop)}

.ic v(phase)=0
.options method=trap klu
.tran 2p {tstop:.6e} 0 10p uic
.control
run
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata settle.txt v(ref) v(fb) v(ckr) v(phase) v(restart) {' '.join(f'v({net})' for net in monitor_nets())}
rusage all
.endc
.end
"""


def transistor_deck(presets, model_card, ref_edges, tstop, max_step_s=MAX_STEP_S):
    """Every analog block on transistors through the IP's top level."""
    vdd = presets.vdd
    return f"""transistor run: every analog block on transistors
.include header.spice
.include cells.spice
.include pyrstep.sp

* no DC operating point with the dynamic stages, so the run starts from a supply ramp
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
{reference_source(vdd, ref_edges)}

{_ip_instance()}

{logic_block(model_card, preset_values(presets), vdd)}

.options method=trap klu
.tran 1p {tstop:.6e} 0 {max_step_s:.3e} uic
.control
run
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata transistor.txt v(ref) v(xip.fb) v(ckr) v(xip.p0) v(spine_end) i(vdd) v(restart) {' '.join(f'v({net})' for net in monitor_nets())}
rusage all
.endc
.end
"""


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parallel(*calls):
    """Run independent block runs at once, one ngspice each, and return their results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def block_runs(work, header, netlist, log):
    """Band, tap voltages, divider and TDC figures from block runs at this corner."""
    from pyrstep.blocks import dco, divider, start_reg, tdc

    oscillator, taps, counted, detector = parallel(
        lambda: dco.preset(work / "dco", header, netlist, TARGET_HZ),
        lambda: start_reg.taps(work / "start_reg", header, netlist),
        lambda: divider.check(work / "divider", header, netlist, TARGET_HZ, N_DIV),
        lambda: tdc.characterise(work / "tdc", header, netlist),
    )
    log(f"dco block run: band {oscillator['band']} (fine {oscillator['fine']:.3f} with estimated loads)")
    log(f"start_reg tap0 {taps[0]:.4f} V tap16 {taps[16]:.4f} V")
    if not counted["count_ok"]:
        raise spice.SimulationError(f"divider block run miscounts: {counted['counts']}")
    log(f"divider in-to-fb {counted['t_in_to_fb_s'] * 1e12:.2f} ps, first fb after {counted['first_edges']} edges")
    log(f"tdc step {detector['step_s'] * 1e12:.3f} ps zero {detector['zero_s'] * 1e12:.2f} ps")
    return oscillator, taps, counted, detector


def block_cases(work, header, netlist, log=print):
    """The TDC's range, the arbiter's memory and the interpolator's reset at this corner, one ngspice
    each, side by side; they feed nothing, so the lock run starts them first. Returns figures to print."""
    from pyrstep.blocks import arbiter, interpolator, tdc

    work = pathlib.Path(work)
    reset, memory, span = parallel(
        lambda: interpolator.reset_case(work / "interp_reset", header, netlist, TARGET_HZ, workers=1),
        lambda: arbiter.memory(work / "arbiter", header, netlist),
        lambda: tdc.range_check(work / "tdc_range", header, netlist),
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


def ip_presets(work, header, netlist, vdd, band, trim, log):
    """Fine preset and Kdco from open-loop counts of the IP's own deck at fine codes 2 and 30.

    The band from the oscillator's block run is kept when the target lies inside
    the fine bank; otherwise the next band toward it is counted, at most
    BAND_TRIES bands in all.
    """
    cpu = 0.0
    for _ in range(BAND_TRIES):
        (period2, cpu2), (period30, cpu30) = parallel(
            lambda: count(work, f"count_b{band}_f2", header, netlist, vdd, band, COUNT_CODES[0], trim),
            lambda: count(work, f"count_b{band}_f30", header, netlist, vdd, band, COUNT_CODES[1], trim),
        )
        cpu += cpu2 + cpu30
        fine = fine_in_period(period2, period30)
        log(f"ip deck band {band}: {1e-9 / period2:.5f} GHz at fine 2, {1e-9 / period30:.5f} GHz at fine 30, "
            f"preset {fine:.3f}")
        if 0.5 <= fine <= 30.5:
            return band, fine, period2, period30, cpu
        band += 1 if fine > 30.5 else -1
        if not 0 <= band < 64:
            break
    raise spice.SimulationError(f"no band puts {TARGET_HZ / 1e9:.1f} GHz inside the fine bank in the IP's deck")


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


def first_fb(folder, vdd):
    """First fb rise after restart, and the ref edge that the loop compares it with, from the pre-run."""
    t, columns = waveform.read_wrdata(folder / "transistor.txt")
    restart = measure.edges(t, columns["v(restart)"], vdd / 2, "fall", minimum=1)[0]
    fb = measure.edges(t, columns["v(xip.fb)"], vdd / 2, "rise", minimum=1)
    fb = fb[fb > restart]
    if len(fb) == 0:
        raise spice.SimulationError("no fb edge after restart in the pre-run")
    ref = measure.edges(t, columns["v(ref)"], vdd / 2, "rise")
    nearest = int(np.argmin(np.abs(ref - fb[0])))
    if nearest != CLOSE_EDGE:
        raise spice.SimulationError(
            f"the first fb after restart is nearest ref edge {nearest}, not the closing edge {CLOSE_EDGE}")
    return {"fb_s": float(fb[0]), "ref_s": float(ref[nearest])}


def analyse_settling(folder, presets):
    t, columns = waveform.read_wrdata(folder / "settle.txt")
    vdd = presets.vdd
    times = sample_times(t, columns["v(ckr)"], vdd)
    mon = monitors(t, columns, vdd, times)
    if not mon["closed"].any():
        raise spice.SimulationError("the loop never closed in the settling run")
    close = times[np.argmax(mon["closed"])]
    after = times > close + TREF
    times, err, word = times[after], mon["err_steps"][after], mon["word"][after]

    ref_edges = measure.edges(t, columns["v(ref)"], vdd / 2)
    fb_edges = measure.edges(t, columns["v(fb)"], vdd / 2)
    ref_times, analog_error = measure.phase_error(ref_edges, fb_edges, TREF)
    start = analog_error[ref_times > close][0] + presets.tdc_zero_s

    try:
        settled = measure.settling_time(times, err, 1.0, HOLD_CYCLES * TREF)
    except ValueError:
        return {"locked": 0, "close_s": close, "start_error_s": start, "times": times, "err": err,
                "word": word, "ref_times": ref_times, "analog_error": analog_error}
    hold = (times >= settled) & (times < settled + HOLD_CYCLES * TREF)
    held_times = times[hold]
    phase = np.interp([held_times[0], held_times[-1]], t, columns["v(phase)"])
    frequency = TARGET_HZ + (phase[1] - phase[0]) / (held_times[-1] - held_times[0])
    locked, detail = measure.lock_decision(err[hold], frequency, TARGET_HZ)
    return {
        "locked": int(locked and hold.sum() >= HOLD_CYCLES - 1),
        "close_s": close,
        "settle_s": settled - close,
        "start_error_s": start,
        "frequency_hz": frequency,
        "hold_worst_steps": detail["worst_steps"],
        "hold_ppm": detail["frequency_ppm"],
        "times": times,
        "err": err,
        "word": word,
        "ref_times": ref_times,
        "analog_error": analog_error,
    }


def wrapped(value, period):
    return (value + period / 2) % period - period / 2


def transistor_decision(counts, err_half, word, analog_steps, delay_error_s):
    """Lock on transistors: every check of the ten-cycle run, each as 0 or 1.

    counts: ring periods in each fb period; err_half: TDC readings in half
    steps from the first update on; word: the filter's word at the same
    samples; analog_steps: fb-to-ref error from the edges, in TDC steps;
    delay_error_s: ring-to-fb delay less the block runs' code-0 delay.
    """
    err_half = np.asarray(err_half, dtype=float)
    word = np.asarray(word, dtype=float)
    analog_steps = np.asarray(analog_steps, dtype=float)
    for name, values in (("readings", err_half), ("words", word), ("edge errors", analog_steps)):
        if values.ndim != 1 or len(values) < 3 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name}: need three or more finite values")
    if len(word) != len(err_half):
        raise ValueError("one word per TDC reading is needed")
    if not np.isfinite(delay_error_s):
        raise ValueError("no ring-to-fb delay")
    first, moved = err_half[0], word[1] - word[0]
    checks = {
        "count_ok": int(bool(counts) and all(c == N_DIV for c in counts)),
        "sign_ok": int(first != 0 and moved != 0 and np.sign(moved) == -np.sign(first)),
        "range_ok": int(np.all((err_half > -TDC_HALF_STEPS_LOW) & (err_half < TDC_HALF_STEPS_HIGH))),
        "shrink_ok": int(abs(analog_steps[-1]) < abs(analog_steps[0])),
        "delay_ok": int(abs(delay_error_s) <= DELAY_TOLERANCE_S),
    }
    return checks


def analyse_transistor(folder, presets):
    t, columns = waveform.read_wrdata(folder / "transistor.txt")
    vdd = presets.vdd
    restart = measure.edges(t, columns["v(restart)"], vdd / 2, "fall", minimum=1)[0]
    fb_edges = measure.edges(t, columns["v(xip.fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > restart]
    p0_edges = measure.edges(t, columns["v(xip.p0)"], vdd / 2)
    if len(fb_edges) < 3:
        raise spice.SimulationError(f"only {len(fb_edges)} fb edges after restart in the transistor run")
    counts = [int(np.count_nonzero((p0_edges > a) & (p0_edges <= b))) for a, b in zip(fb_edges, fb_edges[1:])]

    times = sample_times(t, columns["v(ckr)"], vdd)
    mon = monitors(t, columns, vdd, times)
    if not mon["closed"].any():
        raise spice.SimulationError("the loop never closed in the transistor run")
    close = times[np.argmax(mon["closed"])]
    after = times >= close
    err_half, word = mon["err_half"][after], mon["word"][after]
    if len(err_half) < 3:
        raise spice.SimulationError("too few closed cycles in the transistor run")

    ref_edges = measure.edges(t, columns["v(ref)"], vdd / 2)
    ref_times, analog_error = measure.phase_error(ref_edges, fb_edges, TREF)
    analog_steps = (analog_error + presets.tdc_zero_s) / presets.tdc_step_s

    # ring-to-fb delay against the interpolator and divider block runs, modulo the ring period
    period = float(np.median(np.diff(p0_edges[p0_edges > restart])))
    delays = np.array([fb - p0_edges[p0_edges <= fb][-1] for fb in fb_edges])
    delay_error = float(np.mean(wrapped(delays - presets.code0_delay_s, period)))
    checks = transistor_decision(counts, err_half, word, analog_steps, delay_error)

    last = ref_edges[-1]
    window = (t >= last - SPUR_CYCLES * TREF) & (t <= last)
    power = measure.power(t[window], -columns["i(vdd)"][window], vdd)
    clock = measure.edges(t, columns["v(spine_end)"], vdd / 2)
    spur, amplitude = measure.edge_spur_dbc(clock[clock <= last], TARGET_HZ, 1.0 / TREF, SPUR_CYCLES)
    late_refs = ref_edges[ref_edges > last - 4 * TREF]
    offsets = [((clock[clock >= r][0] - r) if np.any(clock >= r) else np.nan) for r in late_refs]
    phase = float(np.nanmean(np.mod(offsets, 1.0 / TARGET_HZ)))
    ring = p0_edges[p0_edges > restart]
    return {
        **checks,
        "ring_ppm": (measure.frequency(ring) / TARGET_HZ - 1) * 1e6,
        "counts": counts,
        "first_error_steps": float(err_half[0] / 2),
        "last_error_steps": float(err_half[-1] / 2),
        "first_edge_error_steps": float(analog_steps[0]),
        "last_edge_error_steps": float(analog_steps[-1]),
        "word_moved": float(word[1] - word[0]),
        "delay_error_s": delay_error,
        "power_w": power,
        "spur_dbc": spur,
        "spur_amplitude_s": amplitude,
        "clk_phase_s": phase,
        "times": times[after],
        "err": err_half / 2,
        "word": word,
        "ref_times": ref_times,
        "analog_error": analog_error,
    }


def model_difference_pct(model_error_s, transistor_error_s, step_s):
    """Largest difference of the model's per-cycle fb-to-ref error from the transistors', as a share of the step."""
    model_error_s = np.asarray(model_error_s, dtype=float)
    transistor_error_s = np.asarray(transistor_error_s, dtype=float)
    if model_error_s.ndim != 1 or model_error_s.shape != transistor_error_s.shape or len(model_error_s) < 2:
        raise ValueError("the model and the transistors need the same number of cycles, two or more")
    if not (np.all(np.isfinite(model_error_s)) and np.all(np.isfinite(transistor_error_s))):
        raise ValueError("a cycle has no fb edge in the model or the transistor run")
    if not abs(step_s) > 0:
        raise ValueError("the phase step is zero")
    return float(100 * np.max(np.abs(model_error_s - transistor_error_s)) / abs(step_s))


def model_comparison(work, presets, trim, counted, detector, measured, log, residual=0.0):
    """model_over with the block runs' delays, or None, logged, when the comparison cannot run: a
    missing model_error_pct then fails its row alone."""
    from pyrstep.model import ModelError

    blocks = {
        "interp_delay_code0_s": trim["delay_tap0_s"],
        "divider_delay_s": counted["t_in_to_fb_s"],
        "ckr_delay_s": detector["ckr_delay_s"],
    }
    try:
        return model_over(work, presets, blocks, measured, log, residual)
    except (ModelError, ValueError, spice.SimulationError) as error:
        log(f"model comparison failed, so no model_error_pct: {error}")
        return None


def model_over(work, presets, blocks, measured, log, residual=0.0):
    """The fitted model from the same state as a transistor run, over the cycles of measured.

    The state includes the ring's frequency at the preset word: the model's period law keeps
    the slope of the counts at fine 2 and 30 and passes through the residual count at the
    preset's nearest code. Both errors are t_ref - t_fb of each reference cycle from the
    first sample on; the step is that first error taken from the TDC's zero.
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
                              n=N_DIV, fine_word=presets.fine_word, gear="narrow")
    pct = model_difference_pct(result["error_s"], measured, measured[0] + presets.tdc_zero_s)
    log(f"model: phase step {start_error_s * 1e12:+.1f} ps from the TDC's zero, largest difference {pct:.1f}% "
        f"of the step over {len(measured)} cycles")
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


def bench_start(environment, log):
    """The corner's run folder, header, netlist and supply, and the block cases started beside the bench."""
    work = pathlib.Path(environment["SIGNOFF_DIR"])
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])

    # the range, memory and reset cases feed nothing, so they run beside the whole bench
    side = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    checked = side.submit(block_cases, work, header, netlist, log)
    side.shutdown(wait=False)
    return work, header, netlist, vdd, checked


def run(environment, log=print):
    """The whole lock run at one corner; returns the figures to print."""
    from pyrstep.blocks import interpolator

    work, header, netlist, vdd, checked = bench_start(environment, log)
    figures = {}

    # block runs, then slope trim beside the IP deck's counts, which take a mid-bank
    # trim because the mux's phase inverters keep the slope bank off the ring
    start = cpu_seconds()
    oscillator, taps, counted, detector = block_runs(work, header, netlist, log)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        trim_future = pool.submit(
            interpolator.trim_fit, work / "interpolator", header, netlist, TARGET_HZ, taps[0], taps[16], workers=2)
        band, fine, period2, period30, cpu_counts = ip_presets(
            work, header, netlist, vdd, oscillator["band"], 32, log)
        trim = trim_future.result()
    log(f"slope trim {trim['trim']} tap0 delay {trim['delay_tap0_s'] * 1e12:.2f} ps")
    figures["cpu_blocks_s"] = cpu_seconds() - start - cpu_counts

    presets = Presets(
        vdd=vdd, band=band, fine=fine, period_fine2_s=period2, period_fine30_s=period30, trim=trim["trim"],
        tdc_step_s=detector["step_s"], tdc_zero_s=detector["zero_s"],
        code0_delay_s=trim["delay_tap0_s"] + counted["t_in_to_fb_s"],
    )
    loop = cosim.loop_gains(presets.kdco_hz, presets.tdc_step_s, N_DIV)
    log(f"kdco {presets.kdco_hz / 1e6:.3f} MHz per lsb at fine {fine:.3f}; narrow kp {loop['narrow']['kp_code']} "
        f"ki {loop['narrow']['ki_code']}, wide kp {loop['wide']['kp_code']} ki {loop['wide']['ki_code']}")
    settle_logic = cosim.build(work / "logic_settle", parameters=cosim.gain_parameters(loop), name="loop_logic")
    narrow_logic = cosim.build(
        work / "logic_narrow", parameters=cosim.gain_parameters(loop, skip_wide=True), name="loop_logic")

    # the settling run goes alongside the residual count, the pre-run and the transistor run
    t0 = FIRST_EDGE_S
    settle_folder = spice.prepare(work / "settle", header, netlist)
    settle_text = settling_deck(presets, settle_logic["card"], t0, t0 + SETTLE_CYCLES * TREF)
    nearest = int(round(fine))
    pre_folder = _ip_folder(work / "prerun", header, netlist)
    pre_edges = reference_edges(CLOSE_EDGE + 1)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        settle_future = pool.submit(spice.run, settle_folder, "settle.sp", settle_text)
        residual_future = pool.submit(count, work, f"count_b{band}_f{nearest}", header, netlist, vdd, band,
                                      nearest, presets.trim)
        pre_run = spice.run(pre_folder, "transistor.sp", text=transistor_deck(
            presets, narrow_logic["card"], pre_edges, pre_edges[-1] + PRE_RUN_TAIL_S))
        found = first_fb(pre_folder, vdd)

        # a reference phase step puts fb the chosen number of TDC steps early at the first sample
        target = found["fb_s"] - presets.tdc_zero_s + STEP_OFFSET_STEPS * presets.tdc_step_s
        step = target - found["ref_s"]
        ref_edges = reference_edges(CLOSE_EDGE + TRANSISTOR_CYCLES + 1, step, CLOSE_EDGE)
        log(f"pre-run: first fb {(found['fb_s'] - found['ref_s']) * 1e12:+.1f} ps from ref edge {CLOSE_EDGE}, "
            f"reference phase step {step * 1e12:+.1f} ps")
        transistor_folder = _ip_folder(work / "transistor", header, netlist)
        # the same deck and step as the pre-run, so fb arrives where the pre-run found it
        transistor_run = spice.run(transistor_folder, "transistor.sp", text=transistor_deck(
            presets, narrow_logic["card"], ref_edges, ref_edges[-1] + 0.4e-9))
        period_nearest, cpu_residual = residual_future.result()
        settle_run = settle_future.result()
    residual = residual_lsb(presets, period_nearest, nearest)
    log(f"residual at fine {nearest}: {residual:+.3f} lsb from the period-linear fit")

    figures["cpu_counts_s"] = cpu_counts + cpu_residual
    figures["cpu_prerun_s"] = pre_run[spice.CPU]
    figures["cpu_settle_s"] = settle_run[spice.CPU]
    figures["cpu_transistor_s"] = transistor_run[spice.CPU]

    settle = analyse_settling(settle_folder, presets)
    log(f"settling run: locked {settle['locked']}, start error {settle['start_error_s'] * 1e12:.1f} ps")
    transistor = analyse_transistor(transistor_folder, presets)
    log(f"transistor run: counts {transistor['counts']}, reading {transistor['first_error_steps']:+.1f} "
        f"to {transistor['last_error_steps']:+.1f} steps, edges {transistor['first_edge_error_steps']:+.2f} to "
        f"{transistor['last_edge_error_steps']:+.2f} steps, word moved {transistor['word_moved']:+.3f}, "
        f"delay error {transistor['delay_error_s'] * 1e12:+.1f} ps")

    sampled = transistor["ref_times"] >= ref_edges[CLOSE_EDGE] - TREF / 4
    compared = model_comparison(work, presets, trim, counted, detector,
                                transistor["analog_error"][sampled][:TRANSISTOR_CYCLES], log, residual)
    figures["cpu_model_s"] = compared["cpu_model_s"] if compared else 0.0

    preset_ok = int(abs(residual) < RESIDUAL_LIMIT_LSB)
    transistor_ok = all(transistor[key] for key in ("count_ok", "sign_ok", "range_ok", "shrink_ok", "delay_ok"))
    figures.update(
        locked=int(bool(settle["locked"] and preset_ok and transistor_ok)),
        settle_locked=settle["locked"],
        preset_ok=preset_ok,
        count_ok=transistor["count_ok"],
        sign_ok=transistor["sign_ok"],
        range_ok=transistor["range_ok"],
        shrink_ok=transistor["shrink_ok"],
        delay_ok=transistor["delay_ok"],
        spur_dbc=transistor["spur_dbc"],
        power_mw=transistor["power_w"] * 1e3,
        residual_lsb=residual,
        start_error_ps=settle["start_error_s"] * 1e12,
        reference_step_ps=step * 1e12,
        delay_error_ps=transistor["delay_error_s"] * 1e12,
        clk_phase_ps=transistor["clk_phase_s"] * 1e12,
        clk_phase_deg=transistor["clk_phase_s"] * TARGET_HZ * 360,
        transistor_first_error_steps=transistor["first_error_steps"],
        transistor_last_error_steps=transistor["last_error_steps"],
        transistor_first_edge_steps=transistor["first_edge_error_steps"],
        transistor_last_edge_steps=transistor["last_edge_error_steps"],
        transistor_ring_ppm=transistor["ring_ppm"],
        **preset_figures(presets, loop),
    )
    if compared:
        figures["model_error_pct"] = compared["model_error_pct"]
    if settle["locked"]:
        figures.update(
            settle_ns=settle["settle_s"] * 1e9,
            hold_worst_steps=settle["hold_worst_steps"],
            hold_ppm=settle["hold_ppm"],
        )
    figures.update(checked.result())
    figures["cpu_s"] = sum(figures[key] for key in
                           ("cpu_blocks_s", "cpu_counts_s", "cpu_prerun_s", "cpu_settle_s", "cpu_transistor_s",
                            "cpu_model_s"))
    arrays = {f"settle_{k}": v for k, v in settle.items() if isinstance(v, np.ndarray)}
    arrays.update({f"transistor_{k}": v for k, v in transistor.items() if isinstance(v, np.ndarray)})
    if compared:
        arrays["model_error_s"] = compared["model_error_s"]
        arrays["measured_error_s"] = compared["measured_error_s"]
    arrays["tdc_step_s"] = np.array(presets.tdc_step_s)
    arrays["tdc_zero_s"] = np.array(presets.tdc_zero_s)
    np.savez(work / "lock.npz", **arrays)
    return figures
