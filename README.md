# Pyrstep

Pyrstep is a clock generator IP for the PHY of a wide stacked-memory interface. It is an integer-N
all-digital PLL that multiplies a 250 MHz reference by N = 8 to 16 into a 2.0 to 4.0 GHz clock, with a
constant-slope phase interpolator in its feedback path that places the memory clock against the
reference in 32 steps per output cycle. The analog blocks are transistor-level SPICE on the ASAP7
predictive models at 0.7 V, run in ngspice 45. The logic (start-up sequencer with band, Kdco, slope-trim
and loop-gain calibrations, register block, loop filter, sigma-delta, lock detection) is synthesisable
SystemVerilog. The analog blocks also have a fitted real-number model in SystemVerilog, run in Verilator
around the real logic. Python with numpy makes the measurements and the fits.

```
              +-----------------------------------------------------------+
  ref --+---->| tdc (16 TSPC flops) --q[15:0]--+                          |
        |     | arbiter (SAFF) ------sign-----+--> logic (ckr): sequencer, |
        |     +--------^----------------------|    calibrations, filter,   |
        |              | fb                   |    lock, registers         |
        |          divider /N <--- interpolator <--- phase_mux <--- p0..p5 |
        |          and /2 --ckd-->   ^    ^ vstart        ^ sel    |       |
        |              ^ n, restart  trim  start_reg <-- tap        dco <--+ band, fine
        +-- ckr clocks the logic        logic (ckd): sigma-delta,  |
                                        counter, watchdog          +--> outbuf --> clk_out
```

## Results

Every figure names its run and says where it comes from: the schematic (no layout is drawn), the
fitted model, or the logic in simulation. The lock on transistors is the specification's own method,
one closed-loop run of the whole IP on transistors at each corner from the in-situ presets, with the
logic in d_cosim (doc/datasheet.rst, Lock run).

Every figure below comes from `.ci/run` on a clean clone of commit fc4066c with an empty HOME and nothing
else on the 8 cores (build/signoff/pyrstep in that clone), which ended SIGNOFF OPEN with 19 of the specification's 26
rows met, the project's row lock_time_far_code met and every goal met, in 6276 s (42,928 CPU seconds). That
machine ran the same decks at about twice the CPU seconds of the run of c935f6a (3007 s, 20,060 CPU seconds):
the closed-loop run at tt took 24.2 CPU seconds a simulated ns against 12.2. Every figure equals that run's
but the model's lock times, which now take the worst over phase codes 0 and 22, the logic bench's robust
cases and the CPU seconds.

| Figure | tt | ss | ff | Limit | Run | From |
|---|---|---|---|---|---|---|
| lock on transistors (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | lock bench, closed-loop run | schematic |
| reference spur at 4.0 GHz (ref_spur) | -53.6 dBc | -54.0 dBc | -60.5 dBc | at most -35 | lock bench, clk_out at the spine's end, last 8 cycles | schematic |
| power of every analog block (power) | 3.07 mW | 2.14 mW | | at most 30 (tt) | lock bench, last 8 cycles | schematic |
| model against the run over its settling (model_agreement) | 6.9% | 15.7% | 7.7% | at most 20 | lock bench | model and schematic |
| settled within one step after the close; hold of 16 cycles, frequency | 44 ns; -69 ppm | 52 ns; -35 ppm | 52 ns; -37 ppm | within 100 ppm | lock bench | schematic |
| loop's gain from the run's edges and the bank's held code over the model's (loop.gain_ratio, goal); fit on the filter's word | 1.020; 1.005 | 1.020; 1.154 | 1.024; 1.020 | 0.9 to 1.1 | lock bench | schematic and model |
| closed-loop run: simulated, CPU, peak memory | 137.9 ns, 3342 s, 108 MB | 146.0 ns, 2789 s, 100 MB | 145.9 ns, 4511 s, 144 MB | at most 27 CPU minutes | lock bench (ff at a 2.5 ps step) | schematic |
| narrow-gear bandwidth after calibration, N = 8 to 16, at -40 and 125 C (bandwidth_low, bandwidth_high, bandwidth_limit) | 7.75 to 8.34, 7.60 to 8.36 MHz | 7.53 to 8.30, 7.50 to 8.50 MHz | 7.84 to 8.29, 8.10 to 8.61 MHz | 6 to 12, under 25 | model bench | model |
| peaking, both gears (peaking) | 1.19, 1.17 dB | 1.26, 1.17 dB | 1.20, 1.16 dB | under 2 | model bench | model |
| wide-gear bandwidth after calibration (first 64 updates) | 16.79, 16.81 MHz | 16.46, 16.76 MHz | 16.49, 16.92 MHz | under 25 | model bench | model |
| wide gear with the first gains of calibration (model.first_gear_bw_mhz, goal) | 12.41, 10.14 MHz | 9.49, 8.27 MHz | 16.08, 13.03 MHz | at most 25 | model bench | model |
| oscillator's quantum over the TDC step (model.quantum_ratio, goal) | 0.315, 0.332 | 0.397, 0.406 | 0.238, 0.258 | at most 0.5 | model bench | model |
| half a band step and one band-search count, fine codes (model.preset_codes, goal) | 9.87, 9.75 | 9.54, 9.77 | 10.76, 10.34 | under 12 | model bench | model |
| modulator tone at a word 1/32 from an integer, open loop (model.tone_dbc) | -44.9, -43.2 dBc | -41.3, -39.8 dBc | -48.7, -46.9 dBc | printed | model bench | model |
| cycles to settle within one step from a 34 ps step (model.settle_cycles, goal) | 12, 12 | 12, 11 | 13, 13 | at most 20 | model bench | model |
| lock time from reset, worst N, start phase and phase codes 0 and 22 (lock_time; lock_time_far_code at code 22) | 9.79, 9.78 us | 9.32, 9.44 us | 9.36, 9.64 us | at most 10 | model bench | model |
| every N locks (every_n_locks) | 1, 1 | 1, 1 | 1, 1 | 1 | model bench | model |
| oscillator range, band 0 at fine 0 to band 63 at fine 32, at -40 and 125 C (range_low, range_high) | 1.133 to 8.531, 0.920 to 6.771 GHz | 0.751 to 6.403, 0.615 to 5.118 GHz | 1.696 to 10.887, 1.371 to 8.633 GHz | at most 2.0, at least 4.0 | oscillator bench, the ring in its real loads | schematic |
| least overlap of adjacent selectable bands, at -40 and 125 C (band_overlap) | 74.7%, 83.6% (bands 31 to 52, 39 to 56) | 88.9%, 100.0% (44 to 58, 49 to 61) | 73.3%, 69.6% (10 to 42, 23 to 49) | at least 20% of a band step | oscillator bench | schematic |
| duty at the spine's receiver at 4.0 GHz, nominal and seeds 1 to 3 (duty_low, duty_high) | 49.62 to 50.38% | 49.09 to 50.03% | 49.85 to 50.49% | 47 to 53% | buffer bench, ring and outbuf with threshold mismatch | schematic |
| logic bench: failed checks, failing calibration flagged (logic_bench, logic_cal_fail) | 0, 1 | | | 0, 1 | logic bench, Verilator around the model at each corner's committed set | model and RTL |
| outputs unknown after reset (logic_reset) | 0 | | | 0 | logic bench, Icarus | RTL |
| start-up with the oscillator moved from its fit; band-edge cold starts (not rows) | 81 of 81 (slowest 9.975 us); 144 of 144 | | | | logic bench, all three corners' sets | model and RTL |
| wide gear at ff, N = 8, with the fine-30 count one short (not a row) | | | 18.59 MHz | under 25 | logic bench | model and RTL |
| interpolator, nominal circuit at 4.0 GHz: peak INL after the logic's slope trim, at -40 and 125 C (interpolator.inl_4g_nominal_pct; inl_4g is over seeds) | 0.192, 0.551% | 0.322, 0.637% | 0.331, 0.260% | at most 1.5 (stretch 0.75) | interpolator bench, replayed ring phases | schematic |
| interpolator: logic's trim code, residual in bank steps | 9, +0.30; 11, +0.44 | 7, +0.11; 8, +0.10 | 14, +0.29; 15, +0.35 | within half a step | interpolator bench | schematic |
| interpolator: codes in order, select moves counted right (interpolator.monotonic_nominal) | 1, 1 | 1, 0 (one lost edge, 125 C) | 1, 1 | 1 | interpolator bench | schematic |

The model rows are at -40 C and 125 C at each corner. The ff lock run's power is not a row (power is held at
tt) and is left out. The model's lock time grew from 8.2 to 8.6 us to 9.0 to 9.5 us with the band search's
128-cycle windows, and to 9.2 to 9.7 us with the slope trim's last decision (64 cycles), at phase code 0. At
phase code 22, 16 steps from the ramp's start at code 6, it read 10.02 and 10.03 us at tt (development run)
while the ramp stepped every 8 cycles; the ramp after calibration now steps every 4 cycles, so code 22 is the
slowest at 9.32 to 9.79 us, within the 10 us allowed. The frequency-step comparison at tt (`make frequency-step`,
development run) reads 28.4% of the run's 12.1 ps swing (doc/model.rst); it is not a row.

Met and off the pending list: lock_typical, lock_corners, ref_spur, power, model_agreement, bandwidth_low,
bandwidth_high, bandwidth_limit, peaking, lock_time, lock_time_far_code (the project's row), every_n_locks, logic_bench, logic_cal_fail,
logic_reset, range_low, range_high, band_overlap, duty_low and duty_high, with the project's goals on the quantum, the preset's reach, the first gear, the settling and
the loop's gain. The gain is fitted on the code that the fine bank held over each fb interval; fitted on the
filter's word it read 1.106 at ss, set apart by the modulator's quantization, which fb carries and the word
does not (doc/design_failures.rst).

Every other row of the specification is on the pending list (signoff/pending) with its reason. The
interpolator bench runs in CI on the nominal circuit at 4.0 GHz alone, because reading every code from a
settled regulator costs 1065 to 1564 CPU seconds a corner and temperature even so; inl_2g, inl_4g and
monotonic, which are over mismatch seeds at both frequencies, stay pending, with `make interpolator-full` not yet
run. An unfinished 20-seed sweep at tt read 0.94 to 2.47% on the seven seeds whose codes ran, two of them past
1.5%, and could not judge eight seeds whose vstart was still moving. The start-voltage regulator does not
regulate with mismatch seed 1 (development runs), one select move lost
an edge at ss, 125 C, and a rise during a select move lies up to 8% of the period off both phases' grids. The
jitter row's noise budget, the flow, doubled wire loads and the four faults are not built yet. CI took 104.6
minutes, the ff closed-loop run starting 8.7 minutes in, 87% of the 7200 s that a landing allows (ci_time); on
four cores CI ended SIGNOFF FAIL before (ci_four_cores).

## Required tools

`signoff` is a tool this project needs: it is the project's sign-off, and only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means every failure is on the pending list
(signoff/pending). ngspice 45 with OSDI and d_cosim, Icarus Verilog, Verilator, the ASAP7 kit under
$PDK_ROOT and Python 3 with its venv module are needed as well; `make setup` installs numpy, pytest and
(for the plot) matplotlib into build/venv.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make setup lock` | installs the Python packages into a virtual environment under build/venv, then runs the main job: the lock bench at tt (`signoff sim signoff/pyrstep.toml loop --corner tt`) |
| `make setup test` | installs the Python packages into build/venv, then passes the tests (`python3 -m pytest python/tests`) |

The Makefile puts build/venv/bin first on the path of every recipe, so the benches that signoff starts run
that environment's python3; a system Python marked externally managed is used only to make it.

`.ci/run` runs the tests beside `signoff run` on every configuration in signoff/, and prints its
elapsed time and the CPU seconds of all it ran. CI needs 8 cores: its three closed-loop runs and their
block runs are budgeted for them (doc/datasheet.rst, Simulation time). Longer jobs are make targets: `make signoff` (the whole sign-off), `make lock CORNER=ss`
(the lock bench at one corner), `make lock-corners` (the lock bench at tt, ss and ff), `make plot`
(doc/lock_transient.png from the three corners' lock runs), `make params` (the logic bench's
parameter sets, from the model bench's fits), `make dco-sweep` (the oscillator bench over all 64 bands at
every corner, -40 and 125 C: doc/dco_tuning.png and its table) and `make buffer-seeds` (the buffer bench
over 20 mismatch seeds at tt), `make interpolator-full` (the interpolator bench with seeds 1 and 2 at 2.0 and
4.0 GHz at every corner, -40 and 125 C, and doc/interpolator_inl.png), `make interpolator-seeds` (20 seeds
at tt and 4.0 GHz) and `make interpolator-plot RUNS=folder` (the INL plot from a run's folders). Every ngspice run leaves a profile beside its deck, and
`python3 -m pyrstep.profile DIR` tabulates a run folder (PYTHONPATH=python).

## Layout

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: dco, phase_mux, interpolator, start_reg, divider, tdc, arbiter, outbuf, and the top level pyrstep |
| benches/ | ngspice decks of the blocks, the lock bench and the logic bench scripts |
| rtl/ | the logic: pyrstep_logic (IP logic top) around the loop core pyrstep_loop, and the d_cosim wrapper |
| model/ | real-number models of the analog blocks, the model tops and the Verilator logic bench |
| python/pyrstep/ | measurements, block runs, the closed-loop lock run and the model driver; tests in python/tests/ |
| signoff/ | pyrstep.limits.toml (a copy of the locked limits), pyrstep.toml, pending |
| doc/ | datasheet, design review table, change note, block pages, model, design failure notes, plots |
| tests/ | test inputs the project writes (cases/, with the logic bench's parameter sets) and the Icarus testbenches (rtl/) |
