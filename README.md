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
        |          and /4 --ckd-->   ^    ^ vstart        ^ sel    |       |
        |              ^ n, restart  trim  start_reg <-- tap        dco <--+ band, fine
        +-- ckr clocks the logic        logic (ckd): sigma-delta,  |
                                        counter, watchdog          +--> outbuf --> clk_out
```

## Results

Every figure names its run and says where it comes from: the schematic (no layout is drawn), the
fitted model, or the logic in simulation. The lock on transistors is the specification's own method,
one closed-loop run of the whole IP on transistors at each corner from the in-situ presets, with the
logic in d_cosim (doc/datasheet.rst, Lock run).

Every figure below comes from `.ci/run` on a clean clone of commit b262139 with an empty HOME: 346
tests passed, and signoff ended SIGNOFF OPEN (13 of 26 rows met, every failure on the pending list)
after 4496 s on 8 cores.

| Figure | tt | ss | ff | Limit | Run | From |
|---|---|---|---|---|---|---|
| lock on transistors (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | lock bench, closed-loop run | schematic |
| reference spur at 4.0 GHz (ref_spur) | -48.1 dBc | -43.3 dBc | -48.4 dBc | at most -35 | lock bench, clk_out at the spine's end, last 8 cycles | schematic |
| power of every analog block (power) | 3.02 mW | 2.10 mW | 4.56 mW | at most 30 (tt) | lock bench, last 8 cycles | schematic |
| model against the run over its settling (model_agreement) | 14.8% | 35.4% | 10.6% | at most 20 | lock bench | model and schematic |
| preset residual at the nearest whole fine code | -0.015 LSB | +0.085 LSB | -0.008 LSB | under 0.1 | lock bench, IP-deck counts from 2 to 6 ns | schematic |
| start error from the run's edges | +34.0 ps | +34.0 ps | +34.0 ps | at least 30 ps | lock bench | schematic |
| settled within one step after the close, held 16 cycles: worst reading, frequency | 224 ns, -0.5 step, -5 ppm | 60 ns, +0.5 step, -20 ppm | 240 ns, -0.5 step, +23 ppm | within 1 step, 100 ppm | lock bench | schematic |
| ring-to-fb delay against the block runs | +3.4 ps | +6.7 ps | +1.7 ps | within 10 ps | lock bench | schematic |
| narrow-gear bandwidth after calibration, N = 8 to 16, at -40 and 125 C (bandwidth_low, bandwidth_high, bandwidth_limit) | 7.77 to 8.37, 7.87 to 8.62 MHz | 7.79 to 8.85, 7.89 to 8.64 MHz | 7.91 to 8.24, 7.82 to 8.22 MHz | 6 to 12, under 25 | model bench | model |
| peaking, both gears (peaking) | 1.61, 1.60 dB | 1.56, 1.66 dB | 1.53, 1.61 dB | under 2 | model bench | model |
| wide-gear bandwidth (first 64 updates) | 18.81, 19.69 MHz | 18.93, 19.06 MHz | 18.12, 18.76 MHz | under 25 | model bench | model |
| lock time from reset, worst N (lock_time) | 8.42, 8.38 us | 8.24, 8.27 us | 8.49, 8.59 us | at most 10 | model bench | model |
| every N locks (every_n_locks) | 1, 1 | 1, 1 | 1, 1 | 1 | model bench | model |
| logic bench: failed checks, failing calibration flagged (logic_bench, logic_cal_fail) | 0, 1 | | | 0, 1 | logic bench, Verilator around the model at each corner's committed set | model and RTL |
| outputs unknown after reset (logic_reset) | 0 | | | 0 | logic bench, Icarus | RTL |
| start-up with the oscillator moved from its fit (logic.robust_ok, not a row) | 81 of 81 | | | | logic bench, all three corners' sets | model and RTL |

Met and off the pending list: lock_typical, lock_corners, ref_spur, power, bandwidth_low,
bandwidth_high, bandwidth_limit, peaking, lock_time, every_n_locks, logic_bench, logic_cal_fail and
logic_reset. model_agreement is missed at ss (35.4% against 20) and stands on the pending list: the
lock decks now resolve the TDC as its block runs do and the counts see the time step the loop sees
(Design failures), but at ss the ring still runs about 0.05 ps a period fast of its counted law, and the
sigma-delta's 7.8 ps code steps then fall on other cycles in the model (doc/model.rst, Agreement with the
closed-loop run). The model bench's figures moved with the logic's new band search (peaking 1.66 dB at
ss, 125 C, against 1.61).

CI took 4496 s (74 minutes) on 8 cores with nothing else running, against the specification's aim of 30
minutes. The lock bench sets it: 2089 to 5066 CPU seconds a corner against the architecture's 35 CPU
minutes, its closed-loop run at ff alone 3927 at a 2.5 ps step (pending, lock_budget and ci_time).

Every other row of the specification is on the pending list (signoff/pending) with its reason: the
oscillator, buffer and interpolator benches, the jitter row's noise budget, the flow, mismatch seeds,
doubled wire loads and the four faults are not built yet.

## Required tools

`signoff` is a tool this project needs: it is the project's sign-off, and only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means every failure is on the pending list
(signoff/pending). ngspice 45 with OSDI and d_cosim, Icarus Verilog, Verilator, the ASAP7 kit under
$PDK_ROOT and Python 3 with numpy, pytest and (for the plot) matplotlib are needed as well.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make setup lock` | installs the Python packages, then runs the main job: the lock bench at tt (`signoff sim signoff/pyrstep.toml loop --corner tt`) |
| `make setup test` | installs the Python packages, then passes the tests (`python3 -m pytest python/tests`) |

`.ci/run` runs the tests beside `signoff run` on every configuration in signoff/, and prints its
elapsed time. Longer jobs are make targets: `make signoff` (the whole sign-off), `make lock CORNER=ss`
(the lock bench at one corner), `make lock-corners` (the lock bench at tt, ss and ff), `make plot`
(doc/lock_transient.png from the three corners' lock runs) and `make params` (the logic bench's
parameter sets, from the model bench's fits). Every ngspice run leaves a profile beside its deck, and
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
