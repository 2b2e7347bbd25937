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
fitted model, or the logic in simulation. The closed loop on transistors uses the specification's
two-run method at every corner (doc/datasheet.rst): a settling run with behavioural oscillator and
dividers around the TDC and arbiter on transistors, and a transistor run of every analog block started
in lock with a phase step of 5.5 TDC steps.

RESULTS_TABLE

Every other row of the specification is on the pending list (signoff/pending) with its reason: the
oscillator, buffer and interpolator benches, the model bench with the bandwidth, peaking, lock-time and
jitter rows, the flow, mismatch seeds, doubled wire loads and the four faults are not built yet.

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

`.ci/run` runs the tests and then `signoff run` on every configuration in signoff/, and prints its
elapsed time. Longer jobs are make targets: `make signoff` (the whole sign-off), `make lock-corners`
(the lock bench at tt, ss and ff), `make plot` (doc/lock_transient.png from the three corners' lock
runs) and `make -C tests/cases -f Makefile.params` (the logic bench's parameter sets).

## Layout

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: dco, phase_mux, interpolator, start_reg, divider, tdc, arbiter, outbuf, and the top level pyrstep |
| benches/ | ngspice decks of the blocks, the lock bench and the logic bench scripts |
| rtl/ | the logic: pyrstep_logic (IP logic top) around the loop core pyrstep_loop, and the d_cosim wrapper |
| model/ | real-number models of the analog blocks, the model tops and the Verilator logic bench |
| python/pyrstep/ | measurements, block runs, the lock run and the model driver; tests in python/tests/ |
| signoff/ | pyrstep.limits.toml (a copy of the locked limits), pyrstep.toml, pending |
| doc/ | datasheet, design review table, change note, block pages, model, design failure notes, plots |
| tests/ | test inputs the project writes (cases/, with the logic bench's parameter sets) and the Icarus testbenches (rtl/) |
