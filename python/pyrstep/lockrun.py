"""The lock run: presets from block runs, the settling run and the transistor run."""

import dataclasses
import math
import pathlib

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

ROOT = pathlib.Path(__file__).resolve().parents[2]

IP_PORTS = {"fine", "band", "trim", "tap", "sel", "n", "restart", "en"}
PRESETS = {"band", "fine_preset", "trim", "phase_code", "n_div", "crossing"}


@dataclasses.dataclass
class Presets:
    """Codes and fitted figures that the block runs give at one corner."""

    vdd: float
    band: int
    fine: float
    kdco_hz: float
    f_fine2: float
    f_fine30: float
    trim: int
    tdc_step_s: float
    tdc_zero_s: float

    def frequency(self, ones):
        return self.f_fine2 + (self.f_fine30 - self.f_fine2) * (ones - 2) / 28

    @property
    def fine_word(self):
        """fine_preset input: 5 integer and 8 fractional bits."""
        word = int(round(self.fine * 256))
        if not 0 <= word < 32 * 256:
            raise spice.SimulationError(f"fine preset {self.fine:.3f} is outside the fine bank")
        return word


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def _names(name, width):
    return [name] if width == 1 else [f"{name}{i}" for i in range(width)]


def logic_block(model_card, preset_values, vdd, reset_node="rst_src"):
    """XSPICE lines that put the loop logic between the analog nets.

    Inputs named in PRESETS are driven by constant sources at the rails, rst_n
    by reset_node, the rest by the nets of the same name. Outputs that are IP
    ports drive the nets of the same name; the others drive mon_ nets.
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
        elif name not in ("ckr", "ckd"):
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
    lines.append(
        f".model adc_logic adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f}"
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


def reference_source(vdd, t0):
    return (
        f"Vref ref_src 0 pulse(0 {vdd} {t0:.6e} 30p 30p {TREF / 2 - 30e-12:.6e} {TREF:.6e})\n"
        "Rref ref_src ref 100\n"
        f"Vrst rst_src 0 pwl(0 0 {RESET_RELEASE_S:.4e} 0 {RESET_RELEASE_S + 30e-12:.4e} {vdd})"
    )


def breakpoints(t0, tstop, before=150e-12, after=450e-12, step=4e-12, ramp=400e-12):
    """A dead source whose corners hold the time step near each reference edge.

    The extracted kit cells abort a transient with 'timestep too small' when a
    step across an edge is longer than about 2 ps, while a fixed 2 ps step
    over the whole run costs ten times as long.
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


def settling_deck(presets, model_card, t0, tstop):
    """Behavioural oscillator and dividers fitted at the corner, TDC and arbiter on transistors."""
    vdd = presets.vdd
    offset = t0 + presets.tdc_zero_s + START_ERROR_S
    phase0 = (TARGET_HZ * offset) % N_DIV
    slope = (presets.f_fine30 - presets.f_fine2) / 28
    ones = " + ".join(f"v(fine{i})" for i in range(32))
    return f"""settling run: behavioural oscillator and dividers, detector on transistors
.include header.spice
.include cells.spice

* no DC operating point with the dynamic stages, so the run starts from a supply ramp
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
{reference_source(vdd, t0)}

* detector
Xtdc ref fb {' '.join(f'q{i}' for i in range(16))} ckr rz fz vdd vss tdc
Xarb rz fz sign vdd vss arbiter
Cw_rz rz 0 {{cwire}}
Cw_fz fz 0 {{cwire}}

{logic_block(model_card, preset_values(presets), vdd)}

* stand-in oscillator, fitted: f = {presets.f_fine2:.6e} + {slope:.6e} (ones - 2), at the preset until restart falls
Bones ones 0 V = ({ones}) / {vdd}
Bphase 0 phase I = 1e-9 * (v(restart) > {vdd / 2} ? {presets.frequency(presets.fine) - TARGET_HZ:.9e} : {presets.f_fine2 - TARGET_HZ:.9e} + {slope:.9e} * (v(ones) - 2))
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
set wr_vecnames
wrdata settle.txt v(ref) v(fb) v(ckr) v(phase) v(restart) {' '.join(f'v({net})' for net in monitor_nets())}
rusage totcputime
.endc
.end
"""


def transistor_deck(presets, model_card, t0, tstop):
    """Every analog block on transistors through the IP's top level."""
    vdd = presets.vdd

    def bus(name, width):
        return " ".join(f"{name}{i}" for i in range(width))

    return f"""transistor run: every analog block on transistors
.include header.spice
.include cells.spice
.include pyrstep.sp

* no DC operating point with the dynamic stages, so the run starts from a supply ramp
Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0
{reference_source(vdd, t0)}

Xip ref clk_out {bus('band', 6)} {bus('fine', 32)} en {bus('sel', 6)} {bus('trim', 6)} irst_n
+ {bus('tap', 5)} {bus('n', 5)} restart {bus('q', 16)} sign ckr ckd vdd vss pyrstep

* clock spine
Cspine_near clk_out 0 {{50f*cfac}}
Rspine clk_out spine_end {{40*rfac}}
Cspine_far spine_end 0 {{50f*cfac}}
Creceiver spine_end 0 {{20f*cfac}}

{logic_block(model_card, preset_values(presets), vdd)}

.options method=trap klu
.tran 1p {tstop:.6e} 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata transistor.txt v(ref) v(xip.fb) v(ckr) v(xip.p0) v(spine_end) i(vdd) v(restart) {' '.join(f'v({net})' for net in monitor_nets())}
rusage totcputime
.endc
.end
"""


def cpu_seconds():
    import resource

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parallel(*calls):
    """Run independent block runs at once, one ngspice each, and return their results in order."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def block_presets(work, header, netlist, vdd, log):
    """Presets and fits from block runs at this corner, each in a folder of its own."""
    from pyrstep.blocks import dco, divider, interpolator, start_reg, tdc

    oscillator, taps, count, detector = parallel(
        lambda: dco.preset(work / "dco", header, netlist, TARGET_HZ),
        lambda: start_reg.taps(work / "start_reg", header, netlist),
        lambda: divider.check(work / "divider", header, netlist, TARGET_HZ, N_DIV),
        lambda: tdc.characterise(work / "tdc", header, netlist),
    )
    log(f"dco preset band {oscillator['band']} fine {oscillator['fine']:.3f} "
        f"kdco {oscillator['kdco_hz'] / 1e6:.3f} MHz")
    log(f"start_reg tap0 {taps[0]:.4f} V tap16 {taps[16]:.4f} V")
    if not count["count_ok"]:
        raise spice.SimulationError(f"divider block run miscounts: {count['counts']}")
    log(f"divider in-to-fb {count['t_in_to_fb_s'] * 1e12:.2f} ps, first fb after {count['first_edges']} edges")
    log(f"tdc step {detector['step_s'] * 1e12:.3f} ps zero {detector['zero_s'] * 1e12:.2f} ps")
    trim = interpolator.trim_fit(work / "interpolator", header, netlist, TARGET_HZ, taps[0], taps[16])
    log(f"slope trim {trim['trim']} tap0 delay {trim['delay_tap0_s'] * 1e12:.2f} ps")
    return Presets(
        vdd=vdd,
        band=oscillator["band"],
        fine=oscillator["fine"],
        kdco_hz=oscillator["kdco_hz"],
        f_fine2=oscillator["f_fine2"],
        f_fine30=oscillator["f_fine30"],
        trim=trim["trim"],
        tdc_step_s=detector["step_s"],
        tdc_zero_s=detector["zero_s"],
    )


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
        "err_steps": bus("err", 6, signed=True) / 2.0,
        "word": bus("word", 13) / 256.0,
        "closed": closed.astype(bool),
    }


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
    err, word = mon["err_steps"][after], mon["word"][after]
    if len(err) < 3:
        raise spice.SimulationError("too few closed cycles in the transistor run")
    # the first reading that sees fb moves the word on the next update
    first = err[0]
    moved = word[1] - word[0]
    sign_ok = bool(first != 0 and moved != 0 and np.sign(moved) == -np.sign(first))

    ref_edges = measure.edges(t, columns["v(ref)"], vdd / 2)
    ref_times, analog_error = measure.phase_error(ref_edges, fb_edges, TREF)

    last = ref_edges[-1]
    window = (t >= last - 8 * TREF) & (t <= last)
    power = measure.power(t[window], -columns["i(vdd)"][window], vdd)
    clock = measure.edges(t, columns["v(spine_end)"], vdd / 2)
    late_refs = ref_edges[ref_edges > last - 4 * TREF]
    offsets = [((clock[clock >= r][0] - r) if np.any(clock >= r) else np.nan) for r in late_refs]
    period = 1.0 / TARGET_HZ
    phase = float(np.nanmean(np.mod(offsets, period)))
    ring = p0_edges[p0_edges > restart]
    return {
        "ring_ppm": (measure.frequency(ring) / TARGET_HZ - 1) * 1e6,
        "count_ok": int(bool(counts) and all(c == N_DIV for c in counts)),
        "counts": counts,
        "sign_ok": int(sign_ok),
        "first_error_steps": float(first),
        "last_error_steps": float(err[-1]),
        "word_moved": float(moved),
        "power_w": power,
        "clk_phase_s": phase,
        "times": times[after],
        "err": err,
        "word": word,
        "ref_times": ref_times,
        "analog_error": analog_error,
    }


def oscillator_spur(folder, hold_start, hold_end):
    """Reference spur of the stand-in oscillator over the hold window, from its phase record."""
    t, columns = waveform.read_wrdata(folder / "settle.txt")
    step = 1.0 / TARGET_HZ / 32
    grid = np.arange(hold_start, hold_end, step)
    phase = TARGET_HZ * grid + np.interp(grid, t, columns["v(phase)"])
    clock = np.sin(2 * np.pi * phase)
    return measure.spur_dbc(grid, clock, TARGET_HZ, 1.0 / TREF)


def run(environment, log=print):
    """The whole lock run at one corner; returns the figures to print."""
    work = pathlib.Path(environment["SIGNOFF_DIR"])
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])
    figures = {}

    logic = cosim.build(work / "logic", name="loop_logic")
    start = cpu_seconds()
    presets = block_presets(work, header, netlist, vdd, log)
    figures["cpu_blocks_s"] = cpu_seconds() - start

    # the settling run and the transistor run share nothing, so they run at once
    t0 = RESET_RELEASE_S + 0.5e-9
    settle_folder = spice.prepare(work / "settle", header, netlist)
    transistor_folder = spice.prepare(work / "transistor", header, netlist)
    (transistor_folder / "pyrstep.sp").write_text((ROOT / "spice" / "pyrstep.sp").read_text())
    settle_text = settling_deck(presets, logic["card"], t0, t0 + SETTLE_CYCLES * TREF)
    transistor_text = transistor_deck(presets, logic["card"], t0, t0 + (4 + TRANSISTOR_CYCLES) * TREF)
    settle_run, transistor_run = parallel(
        lambda: spice.run(settle_folder, "settle.sp", text=settle_text),
        lambda: spice.run(transistor_folder, "transistor.sp", text=transistor_text),
    )
    figures["cpu_settle_s"] = settle_run[spice.CPU]
    figures["cpu_transistor_s"] = transistor_run[spice.CPU]

    settle = analyse_settling(settle_folder, presets)
    log(f"settling run: locked {settle['locked']}, start error {settle['start_error_s'] * 1e12:.1f} ps")
    transistor = analyse_transistor(transistor_folder, presets)
    log(f"transistor run: counts {transistor['counts']}, error {transistor['first_error_steps']:+.1f} "
        f"to {transistor['last_error_steps']:+.1f} steps, word moved {transistor['word_moved']:+.3f}")

    figures.update(
        settle_locked=settle["locked"],
        count_ok=transistor["count_ok"],
        sign_ok=transistor["sign_ok"],
        locked=int(settle["locked"] and transistor["count_ok"] and transistor["sign_ok"]),
        start_error_ps=settle["start_error_s"] * 1e12,
        power_mw=transistor["power_w"] * 1e3,
        clk_phase_ps=transistor["clk_phase_s"] * 1e12,
        clk_phase_deg=transistor["clk_phase_s"] * TARGET_HZ * 360,
        transistor_first_error_steps=transistor["first_error_steps"],
        transistor_last_error_steps=transistor["last_error_steps"],
        transistor_ring_ppm=transistor["ring_ppm"],
        band=presets.band,
        fine_preset=presets.fine,
        trim=presets.trim,
        kdco_mhz=presets.kdco_hz / 1e6,
        tdc_step_ps=presets.tdc_step_s * 1e12,
    )
    if settle["locked"]:
        hold_start = settle["close_s"] + settle["settle_s"]
        spur, _ = oscillator_spur(settle_folder, hold_start, hold_start + HOLD_CYCLES * TREF)
        figures.update(
            settle_ns=settle["settle_s"] * 1e9,
            spur_dbc=spur,
            hold_worst_steps=settle["hold_worst_steps"],
            hold_ppm=settle["hold_ppm"],
        )
    figures["cpu_s"] = figures["cpu_blocks_s"] + figures["cpu_settle_s"] + figures["cpu_transistor_s"]
    arrays = {f"settle_{k}": v for k, v in settle.items() if isinstance(v, np.ndarray)}
    arrays.update({f"transistor_{k}": v for k, v in transistor.items() if isinstance(v, np.ndarray)})
    np.savez(work / "lock.npz", **arrays)
    return figures
