# Pyrstep

Pyrstep is a clock generator IP for the PHY of a wide stacked-memory interface. It is an integer-N
all-digital PLL that multiplies a 250 MHz reference by N = 8 to 16 into a 2.0 to 4.0 GHz clock, with a
constant-slope phase interpolator in its feedback path that places the memory clock against the
reference in 32 steps per output cycle. The analog blocks are transistor-level SPICE on the ASAP7
predictive models at 0.7 V, run in ngspice 45. The loop logic is synthesisable SystemVerilog, run
inside ngspice through d_cosim and Icarus. Python with numpy makes the measurements (scipy, named by the specification, is not needed by any of them yet).

```
              +-----------------------------------------------------------+
  ref --+---->| tdc (16 TSPC flops) --q[15:0]--+                          |
        |     | arbiter (SAFF) ------sign-----+--> logic (ckr): filter,   |
        |     +--------^----------------------|    restart, phase code    |
        |              | fb                   |    logic (ckd): sigma-delta
        |          divider /N <--- interpolator <--- phase_mux <--- p0..p5 |
        |          and /4 --ckd-->   ^    ^ vstart        ^ sel    |       |
        |              ^ n, restart  trim  start_reg <-- tap        dco <--+ band, fine
        +-- ckr clocks the logic                                   |
                                                                   +--> outbuf --> clk_out
```

## Results

Every figure below names its run and says where it comes from: the schematic (no layout is drawn),
or, in the settling run, behavioural stand-ins for the oscillator and dividers around the TDC and
arbiter on transistors. The lock run at tt uses the two-run method of the specification because the
whole loop on transistors takes longer than 30 minutes a corner (doc/datasheet.rst).

| Figure | Value | Limit | Run | From |
|---|---|---|---|---|
| lock at tt, 4.0 GHz (lock_typical) | loop.locked = 1 | 1 | lock run at tt: settling run and transistor run | schematic, two-run method |
| settling after the loop closes | 200 ns | (10 us lock time, model row) | settling run | stand-in oscillator and dividers, TDC and arbiter on transistors |
| start error, TDC-referred | 47 ps (fb late) | at least 30 ps | settling run | as above |
| worst TDC reading over the 32-cycle hold | 1.0 steps | within 1 | settling run | as above |
| mean frequency over the hold | -20.8 ppm from 4.0 GHz | within 100 ppm | settling run | stand-in oscillator |
| reference spur at 4.0 GHz (ref_spur) | -47.3 dBc | at most -35 | settling run, over the hold | stand-in oscillator's phase, not transistors |
| fb period in ring periods | 16 in each of 9 periods | 16 | transistor run, 10 cycles after restart | schematic, every analog block |
| first correction | TDC +7.0 steps, fine word -0.76 LSB | opposite sign | transistor run | schematic |
| ring frequency in the transistor run | +13270 ppm from 4.0 GHz | | transistor run | schematic |
| supply power of every analog block (power) | 2.77 mW | at most 30 | transistor run, last 8 reference cycles | schematic |
| clk_out phase at code 0 after ref | 107.7 ps (155.0 degrees) | | transistor run | schematic |
| CPU of the lock run at tt | blocks 688 s, settling 1971 s, transistor 2204 s | | lock run at tt | |
| CI elapsed on 8 cores | 2538 s | aim 1800 s | .ci/run on a clean clone | |

The lock run's figures come from that .ci/run, whose signoff run ended SIGNOFF FAIL only because the
bench printed each figure with the prefix "loop.", so signoff read none of them. The bench now prints
them under their own names. That was checked by replaying the same figure lines through signoff,
which then read lock_typical and power as met and ended SIGNOFF OPEN. The whole .ci/run has not been
repeated since.

Every other row of the specification is on the pending list (signoff/pending) with its reason: the
oscillator, buffer, interpolator, model, logic and flow benches, the lock run at ss and ff, and the
faults are not built yet. Block figures at tt are in doc/datasheet.rst.

## Required tools

`signoff` is a tool this project needs: it is the project's sign-off, and only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means every failure is on the pending list
(signoff/pending). ngspice 45 with OSDI and d_cosim, Icarus Verilog, the ASAP7 kit under
$PDK_ROOT and Python 3 with numpy, pytest and (for the plot) matplotlib are needed as well.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make setup lock` | installs the Python packages, then runs the main job: the lock run at tt (`signoff sim signoff/pyrstep.toml loop --corner tt`) |
| `make setup test` | installs the Python packages, then passes the tests (`python3 -m pytest python/tests`) |

`.ci/run` runs the tests and then `signoff run` on every configuration in signoff/. Longer jobs
are make targets: `make signoff` (the whole sign-off), `make lock-corners` (the lock run at ss and ff,
which CI leaves out for its length), `make gains` (the filter gains from the last tt lock run) and
`make plot` (doc/lock_transient.png from the last tt lock run).

## Layout

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: dco, phase_mux, interpolator, start_reg, divider, tdc, arbiter, outbuf, and the top level pyrstep |
| benches/ | ngspice decks of the blocks and the lock bench script |
| rtl/ | the loop logic and its d_cosim wrapper |
| python/pyrstep/ | measurements, block runs, the lock run, the gain generator; tests in python/tests/ |
| signoff/ | pyrstep.limits.toml (a copy of the locked limits), pyrstep.toml, pending |
| doc/ | datasheet, design review table, change note, block pages, design failure notes, plots |
| tests/ | test inputs the project writes (cases/) and the Icarus testbench (rtl/) |
