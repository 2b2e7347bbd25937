"""The lock as one closed-loop run of the whole IP on transistors from the in-situ presets: signoff's
loop bench (benches/loop.py) at each corner."""

import concurrent.futures
import dataclasses
import pathlib
import re

import numpy as np

from pyrstep import cosim, measure, spice, waveform
from pyrstep.lockrun import (
    CASE_FOLDERS, CLOSE_EDGE, COUNT_CODES, BAND_TRIES, DELAY_TOLERANCE_S, FIRST_EDGE_S, HOLD_RISE_S, N_DIV, RESET_RELEASE_S,
    RESIDUAL_LIMIT_LSB, ROOT, SPUR_CYCLES, TARGET_HZ, TDC_HALF_STEPS_HIGH, TDC_HALF_STEPS_LOW, TREF, Presets,
    _ip_folder, bench_corner, bench_start, counted_law, fine_in_period, law_loop_gain_s, logic_block, model_comparison, monitor_nets, monitors,
    parallel,
    held_levels, held_sources, logic_inputs, preset_figures, preset_values, reference_edges, residual_lsb, ring_period, sample_times, wrapped,
)

# held within one TDC step for 16 cycles and no longer (Closed-loop run); the hold's frequency reads the
# zero's slow tail, -54 ppm at tt and -32 at ss over 16 cycles of the 539487c CI runs
HOLD_CYCLES = 16

# ref's closing edge is placed this far after the TDC's zero from fb's first rise
START_ERROR_S = 34e-12
START_ERROR_LIMIT_S = 30e-12
# the tail of ref edges starts this late until the run has seen fb, so fb always comes first
TAIL_MARGIN_S = 0.4e-9
# fb is low again this long after the ckr edge that releases the restart
RESTART_DONE_S = 2.5e-9
# a saturated reading needs the edges within this of the chain's end or past it
SATURATION_MARGIN_STEPS = 1.0
# a run that has not settled and held after this many readings ends unlocked
MAX_CYCLES = 90

# a corner of the loop deck's dead sources every GRID_STEP_S from GRID_BEFORE_S before each ref edge to
# GRID_AFTER_S after it, which takes in the chain at ss; with them the tdc reads as in its block runs
# (Design failures)
GRID_STEP_S = 4e-12
GRID_BEFORE_S = 30e-12
GRID_AFTER_S = 154e-12

# the frequency step: the word moved by 1/8 LSB 8 cycles after the loop closes, from fb placed at the
# TDC's zero, compared with the model over 56 readings (about 20 ps of swing at tt on the model)
STEP_WORD = 32
STEP_AFTER = 8
STEP_CYCLES = 56

# the largest step at which the IP's decks run at each corner without 'timestep too small' (Design
# failures); the counts and the closed-loop run take the same one, since the step moves the ring's period
MAX_STEP_S = {"tt": 4e-12, "ss": 5e-12, "ff": 2.5e-12}

# counted once the ring has settled from power-up (within 0.01 ps of its 10 ns value from 1.5 ns at tt, ss and ff)
COUNT_FROM_S = 2e-9
# a stop time on a whole number of maximum steps can leave a last step of about 1e-23 s, which aborts
COUNT_STOP_S = 6.003e-9
SUPPLY_RAMP_S = 200e-12

BENCHES = ROOT / "benches"
COUNT_DECK = BENCHES / "lock_count.sp"
LOOP_DECK = BENCHES / "lock_loop.sp"


REF_EDGE_S = 30e-12


def reference_points(vdd, edges, edge_s=REF_EDGE_S):
    """PWL points of ref with 30 ps edges, high for half a period, low after the last edge."""
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise, 0.0), (rise + edge_s, vdd), (rise + TREF / 2, vdd), (rise + TREF / 2 + edge_s, 0.0)]
    if np.any(np.diff([p[0] for p in points]) <= 0):
        raise spice.SimulationError("reference edges overlap")
    return "\n+ ".join(" ".join(f"{t:.6e} {v:.4f}" for t, v in points[i:i + 6]) for i in range(0, len(points), 6))


def fill(template, fields):
    """A deck file with its @FIELD@ slots filled; a slot left open or a field not in the deck fails."""
    text = pathlib.Path(template).read_text()
    for name, value in fields.items():
        slot = f"@{name}@"
        if slot not in text:
            raise spice.SimulationError(f"{pathlib.Path(template).name} has no slot {slot}")
        text = text.replace(slot, str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise spice.SimulationError(f"{pathlib.Path(template).name}: slots not filled: {', '.join(sorted(set(left)))}")
    return text


def bank_high(vdd):
    """A bank bit that rises with the supply. A switch that opens once the stopped ring has raised its
    node leaves the plate below ground, and it recovers over tens of nanoseconds (Design failures)."""
    return f"pwl(0 0 {SUPPLY_RAMP_S:.3e} {vdd:.4f})"


def held_band(vdd, band):
    """The band's bits held at the preset from power-up, as in the counts."""
    return held_sources({f"band{i}": band >> i & 1 for i in range(6)},
                        lambda net, level: bank_high(vdd) if level else "0")


def count_deck(vdd, band, ones, trim, max_step_s, stop_s=COUNT_STOP_S):
    """Open-loop run of the IP's own deck: every block and load, the ring at one code.

    The logic is absent, so its outputs are held by sources that rise with the
    supply, and its inputs are the 1 fF loads it presents. The divider counts
    N = 16 and the interpolator runs at code 0, so every phase carries its load.
    """
    high = f"pwl(0 0 {HOLD_RISE_S:.3e} 0 {HOLD_RISE_S + 20e-12:.3e} {vdd:.4f})"

    def level_source(net, level):
        if not level:
            return "0"
        return bank_high(vdd) if net.startswith(("band", "fine")) else high

    sources = held_sources(held_levels(band, ones, trim), level_source)
    loads = logic_inputs(vdd)
    edges = reference_edges(2, t0=0.5e-9)
    grid, _ = tdc_grid(edges[0] + REF_EDGE_S / 2)
    return fill(COUNT_DECK, {
        "GRID": grid,
        "RAMP": f"{SUPPLY_RAMP_S:.3e}",
        "REF": f"Vref ref_src 0 pwl({reference_points(vdd, edges)})\nRref ref_src ref 100",
        "HELD": sources,
        "LOADS": loads,
        "STOP": f"{stop_s:.4e}",
        "MAX_STEP": f"{max_step_s:.3e}",
    })


def count(work, name, header, netlist, vdd, band, ones, trim, max_step_s):
    folder = _ip_folder(work / name, header, netlist)
    found = spice.run(folder, "count.sp", text=checked_deck(count_deck(vdd, band, ones, trim, max_step_s)))
    return ring_period(folder, vdd, start=COUNT_FROM_S), found[spice.CPU]


# elements that may stand in a lock deck besides the kit's devices, resistors, capacitors and
# sources: the logic's bridges and its d_cosim instance, which carry logic, not an analog block
LOGIC_MODELS = {"adc_logic", "loop_logic", "dac_logic"}
IDEAL_ELEMENTS = "BEFGHTOU"


def ideal_elements(text):
    """Lines of a deck that put an ideal source, switch, delay or amplifier in the circuit: behavioural,
    controlled, line and switch elements, and any XSPICE element other than the logic's."""
    found = []
    continued = None
    control = False
    for line in text.splitlines()[1:]:
        body = line.strip()
        if body.lower().startswith(".control"):
            control = True
        elif body.lower().startswith(".endc"):
            control = False
        if control or not body or body.startswith(("*", ".")):
            continued = None
            continue
        if body.startswith("+"):
            if continued is not None:
                found[continued] += " " + body
            continue
        continued = None
        first = body[0].upper()
        if first in IDEAL_ELEMENTS or first == "S" or first == "W":
            found.append(body)
            continued = len(found) - 1
        elif first == "A" and body.split()[-1] not in LOGIC_MODELS:
            found.append(body)
    return found


def checked_deck(text):
    """The deck, refused when an ideal element stands in it or in the IP's top level."""
    found = ideal_elements(text) + ideal_elements((ROOT / "spice" / "pyrstep.sp").read_text())
    if found:
        raise spice.SimulationError("ideal element in a lock deck: " + "; ".join(line[:60] for line in found[:3]))
    return text


BAND_WATCH = [f"mon_band{i}" for i in range(6)]
LOOP_SAVE = ("v(ref)", "v(xip.fb)", "v(ckr)", "v(xip.p0)", "v(spine_end)", "i(vdd)", "v(restart)")
# the fine bank's bits, whose held code the loop-gain fit reads
FINE_SAVE = tuple(f"v(fine{i})" for i in range(32))


def tail_start():
    """Where ref's tail starts until the run has seen fb: the closing edge, late by the margin."""
    return FIRST_EDGE_S + CLOSE_EDGE * TREF + TAIL_MARGIN_S


def tdc_grid(first_s):
    """Dead pulse sources in series, one node each, whose corners fall every GRID_STEP_S of each ref
    edge's window, GRID_BEFORE_S before the edge to GRID_AFTER_S after it, every reference period from
    first_s; and the alter lines that move them to start grid_from before the window, once the control
    block knows the tail's edges."""
    count = int(np.ceil((GRID_BEFORE_S + GRID_AFTER_S) / (4 * GRID_STEP_S)))
    corner = f"{GRID_STEP_S * 1e12:g}p"
    lines, alters = [], []
    for k in range(count):
        low = f"grid{k - 1}" if k else "0"
        offset = k * 4 * GRID_STEP_S - GRID_BEFORE_S
        lines.append(f"Vgrid{k} grid{k} {low} pulse(0 0 {first_s + offset:.6e} {corner} {corner} {corner} 4n)")
        alters.append(f"let grid_at = grid_from {'-' if offset < 0 else '+'} {abs(offset):.4e}")
        alters.append(f"alter @vgrid{k}[pulse] = [ 0 0 $&grid_at {corner} {corner} {corner} 4n ]")
    lines.append(f"Rgrid grid{count - 1} 0 1k")
    return "\n".join(lines), "\n".join(alters)


def loop_deck(presets, model_card, max_step_s, start_error_s=START_ERROR_S, held_readings=HOLD_CYCLES + 2,
              max_cycles=MAX_CYCLES):
    """The closed-loop run: every analog block on transistors through the IP's top level, the logic
    through d_cosim at its narrow gain, from the presets. The control block places ref's closing
    edge start_error_s after the TDC's zero from fb's first rise and ends the run once held_readings
    readings in a row lie within one step, or after max_cycles readings."""
    vdd = presets.vdd
    lead = reference_edges(CLOSE_EDGE)
    restart_done = FIRST_EDGE_S + (CLOSE_EDGE - 1) * TREF + RESTART_DONE_S
    stop = tail_start() + (max_cycles + 3) * TREF + 3e-12
    grid, grid_alter = tdc_grid(tail_start())
    return fill(LOOP_DECK, {
        "RAMP": f"{SUPPLY_RAMP_S:.3e}",
        "REF_LEAD": reference_points(vdd, lead),
        "TAIL_DELAY": f"{tail_start():.6e}",
        "GRID": grid,
        "GRID_ALTER": grid_alter,
        "RESET": f"{RESET_RELEASE_S:.4e}",
        "RESET_END": f"{RESET_RELEASE_S + 30e-12:.4e}",
        "BAND": held_band(vdd, presets.band),
        "LOGIC": logic_block(model_card, preset_values(presets), vdd, watched=("band",)),
        "STOP": f"{stop:.6e}",
        "MAX_STEP": f"{max_step_s:.3e}",
        "RESTART_DONE": f"{restart_done:.6e}",
        "HALF": f"{vdd / 2:.4f}",
        "VDD": f"{vdd:.4f}",
        "START_ERROR": f"{start_error_s:.3e}",
        "FIRST_EDGE": f"{FIRST_EDGE_S:.6e}",
        "TAIL_FROM_FB": f"{start_error_s - presets.tdc_zero_s:.6e}",
        "HELD_READINGS": str(held_readings),
        "MAX_CYCLES": str(max_cycles),
        "SAVE": " ".join(LOOP_SAVE + FINE_SAVE + tuple(f"v({net})" for net in monitor_nets() + BAND_WATCH)),
    })


def cpu_parts(work):
    """CPU seconds of the bench's ngspice runs by part, from the profile each run leaves."""
    from pyrstep import profile

    parts = {"cpu_blocks_s": 0.0, "cpu_cases_s": 0.0, "cpu_counts_s": 0.0, "cpu_loop_s": 0.0}
    for row in profile.rows(work):
        top = pathlib.PurePath(row["run"]).parts[0]
        if top == "loop":
            part = "cpu_loop_s"
        elif top.startswith("count_"):
            part = "cpu_counts_s"
        elif top in CASE_FOLDERS:
            part = "cpu_cases_s"
        else:
            part = "cpu_blocks_s"
        parts[part] += row["cpu_s"]
    return parts


def block_runs(work, header, netlist, vdd, max_step_s, log):
    """Band, tap voltages, slope trim, divider and TDC figures from block runs at this corner, and the
    fine preset and Kdco from the IP deck's counts, which start as soon as the band is known, with one
    more count at the preset's nearest code once slope trim is known."""
    from pyrstep.blocks import dco, divider, interpolator, start_reg, tdc

    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        oscillator = pool.submit(dco.preset, work / "dco", header, netlist, TARGET_HZ)
        divided = pool.submit(divider.check, work / "divider", header, netlist, TARGET_HZ, N_DIV)
        detected = pool.submit(tdc.characterise, work / "tdc", header, netlist)

        # slope trim follows the regulator's taps; the counts take a mid-bank trim because the mux's
        # phase inverters keep the slope bank off the ring
        def trimmed():
            taps = start_reg.taps(work / "start_reg", header, netlist)
            log(f"start_reg tap0 {taps[0]:.4f} V tap16 {taps[16]:.4f} V")
            return interpolator.trim_fit(work / "interpolator", header, netlist, TARGET_HZ, taps[0], taps[16],
                                         workers=2)

        trim = pool.submit(trimmed)
        band = oscillator.result()["band"]
        log(f"dco block run: band {band} (fine {oscillator.result()['fine']:.3f} with estimated loads)")
        counted = ip_presets(work, header, netlist, vdd, band, 32, max_step_s, log)

        # one more count at the preset's nearest code, at the trim the run takes, while the TDC's runs go on
        band, fine = counted[0], counted[1]
        nearest = int(round(fine))
        period_nearest, _ = count(work, f"count_b{band}_f{nearest}", header, netlist, vdd, band, nearest,
                                  trim.result()["trim"], max_step_s)
        figures = {"trim": trim.result(), "divider": divided.result(), "tdc": detected.result(), "counts": counted,
                   "nearest": (nearest, period_nearest)}
    if not figures["divider"]["count_ok"]:
        raise spice.SimulationError(f"divider block run miscounts: {figures['divider']['counts']}")
    log(f"divider in-to-fb {figures['divider']['t_in_to_fb_s'] * 1e12:.2f} ps, first fb after "
        f"{figures['divider']['first_edges']} edges")
    log(f"tdc step {figures['tdc']['step_s'] * 1e12:.3f} ps zero {figures['tdc']['zero_s'] * 1e12:.2f} ps")
    log(f"slope trim {figures['trim']['trim']} tap0 delay {figures['trim']['delay_tap0_s'] * 1e12:.2f} ps")
    return figures


def ip_presets(work, header, netlist, vdd, band, trim, max_step_s, log):
    """Fine preset and Kdco from open-loop counts of the IP's own deck at fine codes 2 and 30.

    The band from the oscillator's block run is kept when the target lies inside
    the fine bank; otherwise the next band toward it is counted, at most
    BAND_TRIES bands in all.
    """
    for _ in range(BAND_TRIES):
        (period2, _), (period30, _) = parallel(
            lambda: count(work, f"count_b{band}_f2", header, netlist, vdd, band, COUNT_CODES[0], trim, max_step_s),
            lambda: count(work, f"count_b{band}_f30", header, netlist, vdd, band, COUNT_CODES[1], trim, max_step_s),
        )
        fine = fine_in_period(period2, period30)
        log(f"ip deck band {band}: {1e-9 / period2:.5f} GHz at fine 2, {1e-9 / period30:.5f} GHz at fine 30, "
            f"preset {fine:.3f}")
        if 0.5 <= fine <= 30.5:
            return band, fine, period2, period30
        band += 1 if fine > 30.5 else -1
        if not 0 <= band < 64:
            break
    raise spice.SimulationError(f"no band puts {TARGET_HZ / 1e9:.1f} GHz inside the fine bank in the IP's deck")


def loop_decision(counts, err_half, word, edge_steps, delay_error_s, start_error_s, settle):
    """Lock on transistors: every check of the closed-loop run, each as 0 or 1.

    counts: ring periods in each fb period; err_half: TDC readings in half steps
    from the first update on; word: the filter's word at the same samples;
    edge_steps: fb-to-ref error from the edges at each reference cycle from the
    closing edge on, in TDC steps (positive when fb is early); delay_error_s:
    ring-to-fb delay less the block runs' code-0 delay; start_error_s: the first
    edge error from the TDC's zero; settle: the readings' settling, a dict with
    settled (0 or 1) and the hold figures, or settled 0 alone.
    """
    err_half = np.asarray(err_half, dtype=float)
    word = np.asarray(word, dtype=float)
    edge_steps = np.asarray(edge_steps, dtype=float)
    for name, values in (("readings", err_half), ("words", word), ("edge errors", edge_steps)):
        if values.ndim != 1 or len(values) < 3 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name}: need three or more finite values")
    if len(word) != len(err_half):
        raise ValueError("one word per TDC reading is needed")
    if not np.isfinite(delay_error_s) or not np.isfinite(start_error_s):
        raise ValueError("no ring-to-fb delay or no start error")

    # a reading at either end of the chain is saturated, and stands only where the edges put fb
    # past that end, within a step for the TDC's step and zero from its block runs, with its sign
    first, moved = err_half[0], word[1] - word[0]
    saturated = np.flatnonzero((err_half <= -TDC_HALF_STEPS_LOW) | (err_half >= TDC_HALF_STEPS_HIGH))
    chain_end = np.where(err_half[saturated] > 0, TDC_HALF_STEPS_HIGH, TDC_HALF_STEPS_LOW) / 2
    beyond = [k < len(edge_steps) and np.sign(edge_steps[k]) == np.sign(err_half[k])
              and abs(edge_steps[k]) >= end - SATURATION_MARGIN_STEPS for k, end in zip(saturated, chain_end)]
    expected = np.sign(edge_steps[0])
    return {
        "count_ok": int(bool(counts) and all(c == N_DIV for c in counts)),
        "sign_ok": int(first != 0 and moved != 0 and np.sign(moved) == -np.sign(first)),
        "range_ok": int(all(beyond)),
        "start_ok": int(abs(start_error_s) >= START_ERROR_LIMIT_S and np.sign(first) == expected),
        "settle_ok": int(bool(settle.get("settled"))),
        "delay_ok": int(abs(delay_error_s) <= DELAY_TOLERANCE_S),
    }


def settling(times, err_steps, fb_edges):
    """Settled within one TDC step and held for HOLD_CYCLES, with the hold's worst reading and frequency."""
    try:
        # readings a reference period apart, so half a period less than the hold spares edge jitter
        settled = measure.settling_time(times, err_steps, 1.0, (HOLD_CYCLES - 0.5) * TREF)
    except ValueError:
        return {"settled": 0}
    hold = times >= settled
    held_fb = fb_edges[(fb_edges >= settled) & (fb_edges <= times[hold][-1])]
    if len(held_fb) < 2:
        return {"settled": 0}
    frequency = N_DIV * (len(held_fb) - 1) / (held_fb[-1] - held_fb[0])
    locked, detail = measure.lock_decision(err_steps[hold], frequency, TARGET_HZ)
    return {
        "settled": int(locked),
        "settled_s": settled,
        "hold_cycles": int(hold.sum()) - 1,
        "hold_worst_steps": detail["worst_steps"],
        "hold_ppm": detail["frequency_ppm"],
    }


def analyse_loop(folder, presets, found):
    """Every figure of the closed-loop run from its record and the control block's prints."""
    vdd = presets.vdd
    fb_low, fb_first, tail_delay = spice.require(found, "fb_low", "fb_first", "tail_delay")
    if not fb_low < vdd / 2:
        raise spice.SimulationError(f"fb was high when the restart was done ({fb_low:.3f} V)")
    t, columns = waveform.read_wrdata(folder / "loop.txt")
    restart = measure.edges(t, columns["v(restart)"], vdd / 2, "fall", minimum=1)[0]
    fb_edges = measure.edges(t, columns["v(xip.fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > restart]
    p0_edges = measure.edges(t, columns["v(xip.p0)"], vdd / 2)
    if len(fb_edges) < 3 or abs(fb_edges[0] - fb_first) > 1e-12:
        raise spice.SimulationError("fb's first rise after restart is not the one the control block placed ref by")
    counts = [int(np.count_nonzero((p0_edges > a) & (p0_edges <= b))) for a, b in zip(fb_edges, fb_edges[1:])]

    ref_edges = measure.edges(t, columns["v(ref)"], vdd / 2)
    tail = ref_edges[ref_edges > tail_delay]
    if len(tail) < 3:
        raise spice.SimulationError("too few reference edges after the closing edge")
    ref_times, analog_error = measure.phase_error(tail, fb_edges, TREF)
    if abs(ref_times[0] - tail[0]) > 1e-12:
        raise spice.SimulationError("no fb edge within half a period of the closing edge")
    edge_steps = (analog_error + presets.tdc_zero_s) / presets.tdc_step_s
    try:
        code_times, codes = held_codes(t, columns, vdd, ref_times, analog_error, presets.code0_delay_s)
        codes_missing = None
    except (KeyError, ValueError, spice.SimulationError) as error:
        # only the gain fit needs them, so its figures alone go
        code_times = codes = None
        codes_missing = f"no held codes: {error}"
    start_error = float(analog_error[0] + presets.tdc_zero_s)

    times = sample_times(t, columns["v(ckr)"], vdd)
    mon = monitors(t, columns, vdd, times)
    if not mon["closed"].any():
        raise spice.SimulationError("the loop never closed")
    close = times[np.argmax(mon["closed"])]
    after = times >= close
    band = waveform.bus_value(t, [columns[f"v({net})"] for net in BAND_WATCH], vdd, at=times[after])
    if np.any(band != presets.band):
        raise spice.SimulationError(f"the logic's band {sorted(set(band.astype(int)))} is not the preset {presets.band}")
    times, err_half, word = times[after], mon["err_half"][after], mon["word"][after]
    if len(err_half) < 3:
        raise spice.SimulationError("too few closed cycles")

    period = float(np.median(np.diff(p0_edges[p0_edges > restart])))
    delays = np.array([fb - p0_edges[p0_edges <= fb][-1] for fb in fb_edges])
    delay_error = float(np.mean(wrapped(delays - presets.code0_delay_s, period)))
    settle = settling(times, err_half / 2, fb_edges)
    checks = loop_decision(counts, err_half, word, edge_steps, delay_error, start_error, settle)

    last = ref_edges[-1]
    window = (t >= last - SPUR_CYCLES * TREF) & (t <= last)
    power = measure.power(t[window], -columns["i(vdd)"][window], vdd)
    clock = measure.edges(t, columns["v(spine_end)"], vdd / 2)
    spur, amplitude = measure.edge_spur_dbc(clock[clock <= last], TARGET_HZ, 1.0 / TREF, SPUR_CYCLES)
    late_refs = ref_edges[ref_edges > last - 4 * TREF]
    offsets = [((clock[clock >= r][0] - r) if np.any(clock >= r) else np.nan) for r in late_refs]
    phase = float(np.nanmean(np.mod(offsets, 1.0 / TARGET_HZ)))
    return {
        **checks,
        **settle,
        "counts": counts,
        "close_s": close,
        "start_error_s": start_error,
        "first_reading_steps": float(err_half[0] / 2),
        "word_moved": float(word[1] - word[0]),
        "delay_error_s": delay_error,
        "power_w": power,
        "spur_dbc": spur,
        "spur_amplitude_s": amplitude,
        "clk_phase_s": phase,
        "end_s": float(t[-1]),
        "times": times,
        "err": err_half / 2,
        "word": word,
        "ref_times": ref_times,
        "analog_error": analog_error,
        "code_times": code_times,
        "codes": codes,
        "codes_missing": codes_missing,
    }


def held_codes(t, columns, vdd, ref_times, errors, delay_s):
    """The fine code the bank held between each pair of consecutive fb edges, as the mean count of
    its set bits over the ring edges that make up the interval (each fb edge less the delay from
    the ring's edge to fb). Returns the intervals' start times and the codes."""
    fb = ref_times - errors
    consecutive = np.abs(np.diff(ref_times) - TREF) < 0.01 * TREF
    if not np.all(consecutive):
        raise spice.SimulationError("a reference cycle has no fb edge, so the held codes have gaps")
    starts, stops = fb[:-1] - delay_s, fb[1:] - delay_s
    codes = sum(measure.share_high(t, columns[name], vdd / 2, starts, stops) for name in FINE_SAVE)
    return starts, codes


def loop_gain(closed, presets):
    """The loop's gain fitted from the closed-loop run's own edges and the code its bank held
    (measure.code_gain), and the model's, N times the counted law's period step per LSB, which is
    Tref^2 Kdco / N. The fit on the filter's word (measure.loop_gain) is printed beside it: the
    modulator's quantization stays in its residual."""
    if closed.get("codes") is None:
        raise ValueError(closed.get("codes_missing") or "no held codes")
    gain_s, rms_s = measure.code_gain(closed["analog_error"], closed["codes"])
    word_s, word_rms_s = measure.loop_gain(closed["ref_times"], closed["analog_error"], closed["times"],
                                           closed["word"])
    model_s = law_loop_gain_s(presets.period_fine2_s, presets.period_fine30_s)
    return {
        "gain_ps_per_lsb": gain_s * 1e12,
        "model_gain_ps_per_lsb": model_s * 1e12,
        "gain_ratio": gain_s / model_s,
        "gain_fit_rms_ps": rms_s * 1e12,
        "word_gain_ratio": word_s / model_s,
        "word_fit_rms_ps": word_rms_s * 1e12,
    }


def compared_cycles(loop):
    """Reference cycles of the settling that the model is compared over: from the closing edge to
    the settled instant, and at least ten."""
    ref_times = loop["ref_times"]
    if loop.get("settled"):
        cycles = int(np.count_nonzero(ref_times <= loop["settled_s"]))
    else:
        cycles = len(ref_times)
    return min(max(cycles, 10), len(ref_times))


LONGEST_CHAIN = "ff"


def corner_step(environment, log):
    corner = environment["SIGNOFF_CORNER"]
    if corner not in MAX_STEP_S:
        raise spice.SimulationError(f"no time step is set for corner {corner!r}")
    log(f"lock decks at {MAX_STEP_S[corner] * 1e12:.1f} ps at most a step")
    return MAX_STEP_S[corner]


def run_presets(work, header, netlist, vdd, max_step_s, log):
    """Block runs and counts, the presets of the closed-loop run from them, and its gain codes."""
    blocks_found = block_runs(work, header, netlist, vdd, max_step_s, log)
    band, fine, period2, period30 = blocks_found["counts"]
    trim, counted, detector = blocks_found["trim"], blocks_found["divider"], blocks_found["tdc"]
    fitted = Presets(
        vdd=vdd, band=band, fine=fine, period_fine2_s=period2, period_fine30_s=period30, trim=trim["trim"],
        tdc_step_s=detector["step_s"], tdc_zero_s=detector["zero_s"],
        code0_delay_s=trim["delay_tap0_s"] + counted["t_in_to_fb_s"],
    )

    # the closed-loop run starts from the law through the count at the preset's nearest code
    nearest, period_nearest = blocks_found["nearest"]
    residual = residual_lsb(fitted, period_nearest, nearest)
    presets = dataclasses.replace(fitted, fine=fine_in_period(*counted_law(fitted, residual)))
    log(f"residual at fine {nearest}: {residual:+.3f} lsb from the period-linear fit; closed-loop run from "
        f"fine {presets.fine:.3f}")

    loop = cosim.loop_gains(presets.kdco_hz, presets.tdc_step_s, N_DIV)
    log(f"kdco {presets.kdco_hz / 1e6:.3f} MHz per lsb at fine {presets.fine:.3f}; narrow kp "
        f"{loop['narrow']['kp_code']} ki {loop['narrow']['ki_code']}")
    return blocks_found, fitted, presets, residual, loop


def run(environment, log=print):
    """The whole lock run at one corner; returns the figures to print."""
    work, header, netlist, vdd, checked = bench_start(environment, log)
    # the chain at ff is CI's longest, so the other corners' block runs and counts yield it the cores; their
    # own closed-loop runs do not
    if environment["SIGNOFF_CORNER"] != LONGEST_CHAIN:
        spice.in_background(work)
        spice.in_foreground(work / "loop")
    figures = {}
    max_step_s = corner_step(environment, log)
    blocks_found, fitted, presets, residual, loop = run_presets(work, header, netlist, vdd, max_step_s, log)
    trim, counted, detector = blocks_found["trim"], blocks_found["divider"], blocks_found["tdc"]
    narrow_logic = cosim.build(
        work / "logic_narrow", parameters=cosim.gain_parameters(loop, skip_wide=True), name="loop_logic")

    folder = _ip_folder(work / "loop", header, netlist)
    found = spice.run(folder, "loop.sp", text=checked_deck(loop_deck(presets, narrow_logic["card"], max_step_s)))
    closed = analyse_loop(folder, presets, found)
    simulated_ns = closed["end_s"] * 1e9
    log(f"closed-loop run: start {closed['start_error_s'] * 1e12:+.1f} ps, counts {sorted(set(closed['counts']))}, "
        f"first reading {closed['first_reading_steps']:+.1f} steps, word moved {closed['word_moved']:+.3f}, "
        f"settled {closed['settled']}, delay error {closed['delay_error_s'] * 1e12:+.1f} ps, "
        f"{simulated_ns:.1f} ns in {found[spice.CPU]:.0f} cpu s")

    # the model runs the same start from the same state over the settling
    compared = model_comparison(work, presets, trim, counted, detector,
                                closed["analog_error"][:compared_cycles(closed)], loop, log, residual)
    figures["cpu_model_s"] = compared["cpu_model_s"] if compared else 0.0

    try:
        gain = loop_gain(closed, presets)
        log(f"loop gain from the run's edges and the bank's held code {gain['gain_ps_per_lsb']:.3f} ps a cycle "
            f"per lsb, the model's {gain['model_gain_ps_per_lsb']:.3f}, ratio {gain['gain_ratio']:.3f} (fit rms "
            f"{gain['gain_fit_rms_ps']:.3f} ps); on the filter's word, ratio {gain['word_gain_ratio']:.3f} (fit rms "
            f"{gain['word_fit_rms_ps']:.3f} ps)")
    except ValueError as error:
        # a missing gain_ratio then fails its goal alone
        log(f"loop gain fit failed, so no gain_ratio: {error}")
        gain = {}

    preset_ok = int(abs(residual) < RESIDUAL_LIMIT_LSB)
    checks = ("count_ok", "sign_ok", "range_ok", "start_ok", "settle_ok", "delay_ok")
    figures.update(
        locked=int(preset_ok and all(closed[key] for key in checks)),
        preset_ok=preset_ok,
        **{key: closed[key] for key in checks},
        spur_dbc=closed["spur_dbc"],
        power_mw=closed["power_w"] * 1e3,
        residual_lsb=residual,
        start_error_ps=closed["start_error_s"] * 1e12,
        first_reading_steps=closed["first_reading_steps"],
        delay_error_ps=closed["delay_error_s"] * 1e12,
        clk_phase_ps=closed["clk_phase_s"] * 1e12,
        clk_phase_deg=closed["clk_phase_s"] * TARGET_HZ * 360,
        loop_ns=simulated_ns,
        loop_cpu_s_per_ns=found[spice.CPU] / simulated_ns,
        loop_peak_mb=found[spice.PEAK_MB],
        fine_fit=fitted.fine,
        **preset_figures(presets, loop),
        **gain,
    )
    if compared:
        figures["model_error_pct"] = compared["model_error_pct"]
    if closed["settled"]:
        figures.update(
            settle_ns=(closed["settled_s"] - closed["close_s"]) * 1e9,
            hold_cycles=closed["hold_cycles"],
            hold_worst_steps=closed["hold_worst_steps"],
            hold_ppm=closed["hold_ppm"],
        )
    figures.update(checked.result())
    figures.update(cpu_parts(work))
    figures["cpu_s"] = sum(figures[key] for key in ("cpu_blocks_s", "cpu_cases_s", "cpu_counts_s", "cpu_loop_s",
                                                    "cpu_model_s"))
    arrays = {f"loop_{k}": v for k, v in closed.items() if isinstance(v, np.ndarray)}
    if compared:
        arrays["model_error_s"] = compared["model_error_s"]
        arrays["measured_error_s"] = compared["measured_error_s"]
    arrays["tdc_step_s"] = np.array(presets.tdc_step_s)
    arrays["tdc_zero_s"] = np.array(presets.tdc_zero_s)
    np.savez(work / "lock.npz", **arrays)
    return figures


def frequency_step(environment, log=print):
    """The closed-loop run on a frequency step: from the presets with fb at the TDC's zero, the word
    moved by STEP_WORD STEP_AFTER cycles after the loop closes, STEP_CYCLES readings, and the model
    from the same state with the same move. Returns the figures to print."""
    work, header, netlist, vdd = bench_corner(environment)
    max_step_s = corner_step(environment, log)
    blocks_found, fitted, presets, residual, loop = run_presets(work, header, netlist, vdd, max_step_s, log)
    parameters = dict(cosim.gain_parameters(loop, skip_wide=True), STEP_AFTER=STEP_AFTER, STEP_WORD=STEP_WORD)
    logic = cosim.build(work / "logic_step", parameters=parameters, name="loop_logic")

    folder = _ip_folder(work / "loop", header, netlist)
    deck = loop_deck(presets, logic["card"], max_step_s, start_error_s=0.0, held_readings=STEP_CYCLES + 1,
                     max_cycles=STEP_CYCLES)
    found = spice.run(folder, "loop.sp", text=checked_deck(deck))
    closed = analyse_loop(folder, presets, found)
    measured = closed["analog_error"]
    log(f"frequency step: word moved by {STEP_WORD / 256:.4f} lsb at cycle {STEP_AFTER} after closing, "
        f"error from {np.min(measured) * 1e12:+.1f} to {np.max(measured) * 1e12:+.1f} ps over {len(measured)} cycles, "
        f"{closed['end_s'] * 1e9:.1f} ns in {found[spice.CPU]:.0f} cpu s")
    compared = model_comparison(work, presets, blocks_found["trim"], blocks_found["divider"], blocks_found["tdc"],
                                measured, loop, log, residual, word_step=(STEP_AFTER, STEP_WORD))
    figures = dict(
        step_word_lsb=STEP_WORD / 256,
        step_swing_ps=(np.max(measured) - np.min(measured)) * 1e12,
        step_cycles=len(measured),
        count_ok=closed["count_ok"],
        loop_ns=closed["end_s"] * 1e9,
        cpu_loop_s=found[spice.CPU],
        residual_lsb=residual,
    )
    if compared:
        figures["step_model_error_pct"] = compared["model_error_pct"]
        figures["cpu_model_s"] = compared["cpu_model_s"]
        np.savez(work / "frequency_step.npz", model_error_s=compared["model_error_s"], measured_error_s=measured,
                 tdc_step_s=np.array(presets.tdc_step_s), tdc_zero_s=np.array(presets.tdc_zero_s))
    return figures
