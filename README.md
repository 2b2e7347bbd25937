# Pyrstep

Pyrstep is a clock generator IP for the PHY of a wide stacked-memory interface. It is an integer-N
all-digital PLL that multiplies a 250 MHz reference by N = 8 to 16 into a 2.0 to 4.0 GHz clock, with a
constant-slope phase interpolator in its feedback path that places the memory clock against the
reference in 32 steps per output cycle. The analog blocks are transistor-level SPICE on the ASAP7
predictive models at 0.7 V, run in ngspice 45. The loop logic is synthesisable SystemVerilog, run
inside ngspice through d_cosim and Icarus. Python with numpy and scipy makes the measurements.

```
              +-----------------------------------------------------------+
  ref --+---->| tdc (16 kit flops) --q[15:0]--+                           |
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

Every figure below comes from the schematic (no layout is drawn) and names its run. The lock run
at tt uses the two-run method of the specification because the whole loop on transistors takes
longer than 30 minutes a corner; see doc/datasheet.rst.

RESULTS_TABLE

## Required tools

`signoff` is a tool this project needs: it is the project's sign-off, and only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means every failure is on the pending list
(signoff/pending). ngspice 45 with OSDI and d_cosim, Icarus Verilog, the ASAP7 kit under
$PDK_ROOT and Python 3 with numpy, scipy and pytest are needed as well.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make setup lock` | installs the Python packages, then runs the main job: the lock run at tt (`signoff sim signoff/pyrstep.toml loop --corner tt`) |
| `make setup test` | installs the Python packages, then passes the tests (`python3 -m pytest python/tests`) |

`.ci/run` runs the tests and then `signoff run` on every configuration in signoff/. Longer jobs
are make targets: `make signoff` (the whole sign-off), `make lock-full` (the lock run with the
settling done on transistors as well, outside CI), `make gains` (the filter gains from the tt block
runs) and `make plot` (the lock transient plot).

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
