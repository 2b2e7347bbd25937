Loop logic
==========

The logic is synthesisable SystemVerilog in rtl/, one module a file. Its top, ``pyrstep_logic``, holds the
start-up sequencer with the band, Kdco, slope-trim and loop-gain calibrations, the register block, the phase
ramp, lock detection and the reference watchdog around the loop core ``pyrstep_loop``. The core decodes the
TDC, runs the type-II loop filter in the ckr domain and turns the filter's fine word into the DCO's thermometer
code with a first-order sigma-delta in the ckd domain. The lock bench runs the core alone through
``pyrstep_cosim`` with its band, fine, trim, phase and divide-ratio presets driven as constants from the block
runs.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Domain
     - Function
   * - pyrstep_loop
     - both
     - Top of the logic. Reset synchronisers, the falling-edge capture of q and sign, and the blocks below.
   * - pyrstep_reset_sync
     - either
     - Two-flop reset synchroniser. Asserts at once and releases on the second clock edge.
   * - pyrstep_tdc_decode
     - none
     - Counts the ones in q and gives the signed error in half TDC steps.
   * - pyrstep_restart
     - ckr
     - Drives en, interp_rst_n and restart after reset and raises closed.
   * - pyrstep_filter
     - ckr
     - Blanking, the type-II filter with wide and narrow gains, the ping-pong hand-over buffers, and the flag of
       an integral within one code of either end of the bank.
   * - pyrstep_sigma_delta
     - ckd
     - Toggle synchroniser, word load and the first-order modulator with its thermometer output.
   * - pyrstep_settings
     - ckr
     - Registers band, trim and n, and decodes the phase code into sel and tap.
   * - pyrstep_phase_decode
     - none
     - Phase code to one-hot ring phase and start-voltage tap.
   * - pyrstep_cosim
     - both
     - d_cosim wrapper of pyrstep_loop with input and output ports of at most 32 bits.
   * - pyrstep_logic
     - both
     - Top of the IP logic. Input sampling, n_div refusal, count and watchdog crossings, sel and tap with the
       slope-trim positions, loss_of_lock, and the blocks below around pyrstep_loop.
   * - pyrstep_sequencer
     - ckr
     - Start-up steps 1 to 8: band search with its extra count, Kdco and fine preset, acquisition, slope trim,
       loop gain, gains. Sets the fail bit when the integral reaches either end of the bank.
   * - pyrstep_muldiv
     - ckr
     - a b / d with a 16 by 24-bit product and 20 quotient bits, two a cycle, saturating.
   * - pyrstep_regs
     - ckr
     - Register block: control, status, the four gains, band and trim read-back.
   * - pyrstep_ramp
     - ckr
     - Steps the applied phase code to phase_code, one step every 4 cycles after calibration and every 8 after
       that, with crossing strobe, kick and mask.
   * - pyrstep_lock_detect
     - ckr
     - Lock after 64 cycles within one step. Loss after 4 cycles at 4 steps or more outside the mask.
   * - pyrstep_gray_count
     - ckd
     - 13-bit count of ckd edges, Gray coded.
   * - pyrstep_watchdog
     - ckd
     - Flags 128 ckd edges with no ckr edge; the flag holds until the ckr domain acknowledges it.
   * - pyrstep_sync
     - either
     - Two-flop synchroniser of any width.

Ports of pyrstep_loop
---------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Description
   * - ckr
     - in
     - 1
     - Received reference from the TDC, 250 MHz.
   * - ckd
     - in
     - 1
     - DCO divided by 2 from the divider. It runs only while en is high.
   * - rst_n
     - in
     - 1
     - Asynchronous reset, low active. Each domain releases it through its own synchroniser.
   * - q
     - in
     - 16
     - TDC thermometer, stable from 1 ns after the rise of ckr. Captured on the falling edge of ckr.
   * - sign
     - in
     - 1
     - Arbiter decision, 1 when fb came first. Captured with q.
   * - crossing
     - in
     - 1
     - Sextant-crossing strobe, sampled on the rise of ckr. Tied low in the lock bench for now.
   * - band_preset
     - in
     - 6
     - Band code from the block runs.
   * - fine_preset
     - in
     - 13
     - Starting fine word, 5 integer and 8 fractional bits.
   * - trim_preset
     - in
     - 6
     - Interpolator slope trim from the block runs.
   * - phase_code
     - in
     - 5
     - Output phase in 11.25 degree steps for the core's own sel and tap; pyrstep_logic ties it to 0 and
       drives sel and tap itself.
   * - n_div
     - in
     - 5
     - Divide ratio. Values outside 8 to 16 are refused and the last valid one is kept.
   * - kp_narrow, ki_narrow, kp_wide, ki_wide
     - in
     - 20 each
     - Gain codes, fine LSB per TDC step times 2^17.
   * - skip_wide
     - in
     - 1
     - 1 closes the loop at the narrow gains at once.
   * - run
     - in
     - 1
     - Default 1. 0 holds restart high and the loop open; each rise repeats the restart sequence below, so the
       divider restarts on a ckr edge. The cosim wrapper ties it to 1.
   * - hold
     - in
     - 1
     - Default 0. 1 gives the filter a zero error, so the integral holds and the word is the integral plus offset.
   * - sign_error
     - in
     - 1
     - Default 0. 1 gives the filter the arbiter's sign alone, +1 when fb came first and -1 otherwise.
   * - offset
     - in
     - 14
     - Default 0. Signed fine-word offset in 1/256 LSB added to the word while the loop is closed.
   * - fine
     - out
     - 32
     - DCO fine bank, thermometer, ckd domain.
   * - band, trim
     - out
     - 6, 6
     - Registered presets.
   * - tap
     - out
     - 5
     - Start-voltage tap.
   * - sel
     - out
     - 6
     - One-hot ring phase k.
   * - n
     - out
     - 5
     - Divide ratio to the divider.
   * - restart
     - out
     - 1
     - Divider hold, high from reset, falls on a ckr rising edge.
   * - interp_rst_n
     - out
     - 1
     - Interpolator toggle reset, low active.
   * - en
     - out
     - 1
     - DCO and regulator enable.
   * - err
     - out
     - 6
     - Monitor. Decoded TDC error in half steps, two's complement.
   * - word
     - out
     - 13
     - Monitor. The filter's fine word, 5 integer and 8 fractional bits.
   * - closed
     - out
     - 1
     - Monitor. High once the filter takes the TDC error.
   * - wide
     - out
     - 1
     - Monitor. High while the wide gains are in use.
   * - bank_end
     - out
     - 1
     - High while the integral lies below 1 LSB or above 31 LSB. The word's offset input, which carries the
       phase move's kick, takes no part.
   * - arbiter
     - out
     - 1
     - Monitor. The captured arbiter sign, the loop's error while slope trim scores its positions by the TDC.
       pyrstep_logic and the cosim wrapper leave it open.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - INTERP_RELEASE
     - 2
     - ckr edge, counted from the synchronised reset release, on which interp_rst_n rises.
   * - RESTART_RELEASE
     - 3
     - ckr edge on which restart falls.
   * - CLOSE_CYCLES
     - 2
     - ckr cycles from the fall of restart to the first filter update that takes the TDC error.
   * - WIDE_CYCLES
     - 64
     - Number of filter updates at the wide gains.
   * - BLANK_CYCLES
     - 3
     - Number of filter updates that take a zero error after a crossing strobe.

The gains are input ports, driven by the register block in pyrstep_logic and by parameters of the cosim wrapper.
The four control inputs added for the sequencer (run, hold, sign_error, offset) have default values that keep the
core's behaviour of the lock bench, and the cosim wrapper ties them to those values.

TDC decoding
------------

The logic captures q and sign on the falling edge of ckr, 1 ns after q has settled. The error counts half TDC
steps so that the arbiter's half step is exact. With ones(q) the number of ones, err = 2 (ones(q) - 8), positive
when fb is early. When ones(q) is 8 the arbiter decides, and err is +1 when sign is 1 and -1 when it is 0. The
range is -16 to +16, which is the saturation at 8 steps either way.

Loop filter
-----------

Each rising edge of ckr updates the filter with the error captured on the falling edge before it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Update
   * - word
     - integral - Kp err, clamped to 0 to 32 - 2^-18, truncated to 8 fractional bits
   * - integral
     - integral - Ki err, clamped to the same range

The word falls for a positive error because a set fine bit raises the DCO frequency. While the loop is open the
integral and the word follow fine_preset. The clamp on the integral keeps it from winding up at either end of
the bank. The integral holds 18 fractional bits. The gain codes are the gains in fine LSB per TDC step times 2^17,
and their product with the half-step error is then in units of 2^-18 LSB.

The filter runs at the wide gains for the first 64 updates after the loop closes and at the narrow gains after
that. The proportional term steps once at the change by (Kp wide - Kp narrow) err, which is small in lock
because err is then near zero.

A crossing strobe seen on a ckr rising edge sets the error the filter takes to zero for the next three updates.
The err monitor still shows the decoded error.

Gains
-----

``pyrstep.cosim.gains(kdco_hz, step_s, n, g, ratio)`` computes Kp = G N step / (Kdco Tref^2) and Ki = ratio Kp
and rounds both to codes; ``pyrstep.cosim.loop_gains`` gives both gears for an N, with the narrow target G by N
from the latency table of the architecture (Logic) and the wide gear at G = 0.20, Ki/Kp = 1/32. They refuse a
code outside 20 bits and an integral gain more than 2% off its value. The lock bench passes them to the cosim
wrapper as parameters; in the IP the calibration computes them (Calibration arithmetic below).

Start-up timing
---------------

Edges are rising edges of ckr counted from the synchronised reset release, which comes on the second ckr edge
after rst_n rises.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - 1
     - en rises, so the ring, ckd and the start regulator start.
   * - 2
     - interp_rst_n rises.
   * - 3
     - restart falls, 8 ns after the regulator was enabled, so vstart has settled. The first fb edge
       follows N edges of the interpolator output later, near the next reference edge.
   * - 4
     - closed and wide rise. q read after this edge holds the first sample that sees fb.
   * - 5
     - First filter update with the TDC error.
   * - 5 to 68
     - Wide gains.

With run tied high, as in the lock bench, the table counts from the reset release. In pyrstep_logic run stays low
through band search and the Kdco counts, so en and interp_rst_n follow the table while restart stays high and the
loop open; the restart and closing edges (3 to 68) then count from the first ckr edge that sees run high.

Hand-over and sigma-delta
-------------------------

Every ckr rising edge writes the new word into one of two buffers and flips a toggle. The ckd domain
synchronises the toggle through two flops and loads the buffer the toggle points at when the synchronised
toggle changes. Each buffer holds still for two ckr cycles, so the load is safe while three ckd periods stay
under 8 ns, that is with the DCO above 1.5 GHz. The loaded word reaches the modulator on the third ckd edge
after the toggle, 2 to 3 ns at 4 GHz.

The modulator adds the word's 8 fractional bits to an 8-bit residue each ckd cycle. The count is the integer
part plus the carry, and fine has that many low bits set. The word never exceeds 32 - 1/256, so the count stays
within 0 to 32. During reset fine holds 16 ones.

Each ckd cycle at a count one code off the word moves fb by two ring periods' worth of one fine code, the
oscillator's quantum: 0.31 to 0.41 of a TDC step over every corner and temperature in the model bench (run
build/dev/lead/pairs and build/dev/lead/params, model). With the fraction far from an integer these steps
alternate within a reference cycle or two and the loop sees noise centred on its zero. With the fraction near
an integer they come seldom and each lands on the readings whole, but at under half a step it no longer moves a
held reading past one step.

Phase code
----------

.. list-table::
   :header-rows: 1

   * - Codes
     - Ring phase k
     - Taps
   * - 0 to 5
     - 0
     - 0, 3, 6, 9, 12, 15
   * - 6 to 10
     - 1
     - 2, 5, 8, 11, 14
   * - 11 to 15
     - 2
     - 1, 4, 7, 10, 13
   * - 16 to 31
     - k + 3
     - as codes 0 to 15

sel and tap follow phase_code one ckr cycle later. Reset gives phase 0 and tap 0.

IP logic: pyrstep_logic
-----------------------

``pyrstep_logic`` is the logic of the IP. It has the IP's logic ports of the architecture (IP ports) and the
analog-facing ports of the loop core. rd_data is added to them, since the register block needs a read path.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Description
   * - ckr, ckd
     - in
     - 1, 1
     - Received reference (250 MHz) and DCO divided by 2.
   * - rst_n
     - in
     - 1
     - Asynchronous reset, low active, released through a synchroniser in each domain.
   * - n_div
     - in
     - 5
     - Divide ratio 8 to 16, sampled on ckr and taken when two samples agree. Another value is refused, flagged
       in the status register and the last valid one kept. A new valid value restarts calibration.
   * - phase_code
     - in
     - 5
     - Output phase in 11.25 degree steps, sampled on ckr and taken when two samples agree.
   * - wr_en, wr_addr, wr_data
     - in
     - 1, 4, 8
     - Register write, synchronous to ckr.
   * - q, sign
     - in
     - 16, 1
     - TDC thermometer and arbiter decision.
   * - lock
     - out
     - 1
     - Lock. Falls at once when the watchdog flags a stopped reference.
   * - loss_of_lock
     - out
     - 1
     - Sticky until a write of 1 to status bit 0; also high while the watchdog flag is up.
   * - cal_status
     - out
     - 4
     - Bit 3 busy, bit 2 band done, bit 1 trim done, bit 0 fail. 0000 during reset.
   * - rd_data
     - out
     - 8
     - The register at wr_addr, from flops.
   * - fine, band, trim, tap, sel, n, restart, interp_rst_n, en
     - out
     - 32, 6, 6, 5, 6, 5, 1, 1, 1
     - To the DCO, interpolator, start regulator and divider, as for pyrstep_loop. sel and tap come from the
       applied phase code, or from the slope-trim positions during calibration.

Register map
~~~~~~~~~~~~

All 16 addresses are mapped. A write to a read-only address is ignored and sets status bit 2 (bad_write).
A 20-bit gain is written low byte first: bytes 0 and 1 go to a staging register shared by the four gains, and
the write of byte 2 commits all 20 bits at once, so the filter never sees a half-written gain. Calibration loads
the four gains when it computes them, unless manual_gains is set; a write in the same cycle wins.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0x0
     - control
     - read, write
     - 0 skip_wide (close at the narrow gains), 1 manual_gains (calibration leaves the gains alone), 2 recal
       (write 1 to restart calibration, reads 0), 7:3 read 0
     - 0x00
   * - 0x1
     - status
     - read, write 1 to clear
     - 0 loss_of_lock, 1 n_refused, 2 bad_write, 3 lock (read only), 7:4 cal_status (read only). Writing 1 to
       bit 0, 1 or 2 clears that flag; a flag whose cause persists sets again.
     - 0x00
   * - 0x2, 0x3, 0x4
     - kp_narrow
     - read, write
     - bits 7:0, 15:8, 19:16 (in 3:0)
     - 4539
   * - 0x5, 0x6, 0x7
     - ki_narrow
     - read, write
     - as kp_narrow
     - 95
   * - 0x8, 0x9, 0xa
     - kp_wide
     - read, write
     - as kp_narrow
     - 7263
   * - 0xb, 0xc, 0xd
     - ki_wide
     - read, write
     - as kp_narrow
     - 227
   * - 0xe
     - band
     - read only
     - 5:0 band code
     - 32
   * - 0xf
     - trim
     - read only
     - 5:0 slope trim code
     - 0

The reset gains are the narrow and wide sets at N = 16 and the typical corner; they serve only with
manual_gains set before calibration loads its own.

Start-up sequence
~~~~~~~~~~~~~~~~~

Cycles are ckr cycles from the reset release, counted at each step's entry by the Verilator bench around the
model (Verification), cold start at phase code 22, the longest ramp from code 6, with the reference starting
1.5 ns after the release (run build/dev/startup_table, RTL and model at the committed sets). At phase code 0
the ramp takes 25 cycles and start-up 40 cycles less. The budget is the architecture's lock-time budget.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Cycles, tt set, N = 8, 12, 16
     - Cycles, ss and ff sets, N = 8, 12, 16
     - Budget
   * - 1 start
     - Reset synchronisers, en, interp_rst_n; 32 cycles for the ring and regulator. Tap 0 on phase 1, trim 0
       (least slope capacitance), fine at 16.0, band 32, loop open.
     - 37, 37, 34
     - 37, 37, 34
     - 32
   * - 2 band search
     - Five decisions of 4 settling and 64 counting cycles, the last decision and the extra count of 4 and 128
     - 604
     - 604
     - 444
   * - 3 Kdco
     - Counts at fine 2.0 and 30.0, 4 plus 256 cycles each
     - 520
     - 520
     - 470, with the arithmetic
   * - 3 arithmetic
     - Fine preset, kick and four gains by N and Kdco, 13 cycles each
     - 78
     - 78
     - in Kdco
   * - 4 acquisition
     - Restart on a ckr edge, 64 wide cycles, then 32 successive cycles within one step at the narrow gains
     - 342, 255, 102
     - ss 160, 258, 102; ff 102, 102, 102
     - 150
   * - 5 slope trim
     - Six decisions and the last one at the neighbour, each of 16 centring and 48 scoring cycles
     - 448
     - 448
     - 512
   * - 6 loop gain
     - 32 centring cycles, 8 ramps with the filter held, return to zero
     - 220, 256, 213
     - ss 195, 227, 195; ff 266, 317, 262
     - 250, with the arithmetic
   * - 6 arithmetic
     - Four gains from the ramps
     - 52
     - 52
     - in loop gain
   * - 7 ramp
     - From code 6 to code 22, 16 steps of 4 cycles
     - 65
     - 65
     - 240, with lock
   * - 8 lock
     - 64 successive cycles within one step
     - 72, 71, 66
     - ss 67, 63, 63; ff 75, 69, 66
     - in the ramp
   * - total
     - reset release to lock
     - 2438, 2386, 2182 (9.75, 9.54 and 8.73 us)
     - ss 2226, 2352, 2161; ff 2247, 2292, 2231 (8.64 to 9.41 us)
     - 2098 (8.4 us); 10 us allowed


Band search
~~~~~~~~~~~

With the loop open and the fine word at 16.0, each decision sets the band bit under test, waits 4 cycles, and
counts ckd (DCO / 2) over a window of reference cycles against the count at N x 250 MHz. The first five
decisions count over 64 cycles against 32 N, the last over 128 cycles against 64 N. A count at or above the
target clears the bit (a set band bit raises the frequency). The six decisions give b, the highest band whose
mid-scale count lies below the target. A result of 0 or 63 means every decision went one way: the fail bit sets
and the loop stays open.

The last decision counted either b or b + 1. One more count over 128 cycles, of the other of the two, follows,
and the band whose count lies nearer 64 N is kept, and a tie keeps b. The longer window halves a count's share
of a band step, which the smaller fine unit (Oscillator quantum in the model's page) makes larger in codes. The fine code that meets the target then lies within half
a band step and one count of mid-scale. On b alone it could lie up to a band step and a count above 16, and the
preset clamped at the bank's top where band b + 1 needed a code near 15 (logic-bench cases with the target 0.95
of a band step above mid-scale, below).

.. list-table:: Codes from mid-scale at N = 8, where a count is coarsest, fine bank at 0.75 of its fit, with ckd at DCO / 4, the first fine unit and 64-cycle counts (not rerun since)
   :header-rows: 1

   * - Corner set
     - Band step, codes
     - One count, codes
     - Half a step and a count
   * - tt
     - 14.6
     - 4.4
     - 11.7
   * - ss
     - 13.6
     - 2.7
     - 9.5
   * - ff
     - 15.2
     - 7.5
     - 15.1

With that design the preset stayed within codes 4 to 28 at tt and ss. At ff with the weaker bank a count at its
worst phase could leave it up to 15.1 codes from mid-scale, so a start-up there could end with the fail bit where
the other band would have locked. At the ff set's own Kdco the bound was 11.4 codes. The model bench prints the
same bound at the fit for the present design as model.preset_codes; the bank at 0.75 of its fit has not been
worked again.

Kdco, fine preset and first gains
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The counts C2 and C30 of ckd over 256 cycles at fine 2.0 and 30.0 give, with Ct = 128 N the count at the target
and the period linear in the fine code,

    preset = 2 + 28 C30 (Ct - C2) / (Ct (C30 - C2)) LSB,

computed as 512 +/- C30 x 56 abs(Ct - C2) / (N (C30 - C2)) in the word's units of 1/256 LSB, clamped to the bank.
pyrstep_muldiv forms the 40-bit product and divides it by restoring division, two quotient bits a cycle,
truncating; the arithmetic resolves 1/256 LSB. The counts limit the result: one count in C2 or C30 moves the
preset by about 28 / (C30 - C2) LSB. C30 at or below C2 sets the fail bit.

Kdco Tref = (C30 - C2) / 3584, since a count is f x 256 Tref / 2. The kick worth T/32 is then 112 / (C30 - C2)
LSB, kick = 28672 / (C30 - C2) in 1/256 LSB. The first gains, scaled by N and this Kdco, take the TDC step as the
smallest of any corner and temperature, 3.7 ps (Tref / 1080), so the wide gear stays under 25 MHz before step 6
has measured the loop: Kp = G 2^17 x 448 N / (135 (C30 - C2)), with the divisor 135 x 96 for the narrow Ki and
135 x 32 for the wide Ki. They serve acquisition and slope trim; step 6 replaces them. (With the step taken as
5.0 ps, the wide gear at ff, N = 8, ran with G near 0.27.)

Acquisition
~~~~~~~~~~~

run rises with the preset on fine_preset. The core's restart falls on the third ckr edge after it and the
loop closes one edge later at the wide gains for 64 updates, then narrows. Acquisition ends after 32 successive
cycles with an error of one step or less after the wide gear; 1023 cycles without them set the fail bit.

Slope trim
~~~~~~~~~~

The code alternates every 4 cycles between tap 0 on phase 1 and tap 16 on phase 0 (k = 0). For each bank value
the alternation runs 16 cycles with the filter on the TDC error at the narrow gains, which centres the loop
between the two positions, then 48 cycles with the filter on the arbiter's sign at a quarter of the bandwidth
(Kp / 4, Ki / 16). sel and tap follow the sequencer one edge later, fb reflects them at the next reference edge,
and the regulator settles 8 ns after the change; the sequencer therefore reads the TDC error 3 and 4 edges after
each change, 12 readings at each position a decision, and sums the error at tap 16 minus the error at phase 1.
The two positions' readings have the same mean time, so a drift of the loop's centre through the 48 cycles
cancels, and a multi-bit reading still tells the positions apart when both lie on one side of the riser. A sum of
zero or more means tap 16 lands early, the slope is fast, and the bank bit is kept. A result of 0 or 63 sets the
fail bit and opens the loop.

The search keeps its last sign, so it can stop a whole bank step below the crossing. One more alternation runs
at the neighbour across the crossing of the last trial (the code below it when its sum was negative, else the
code above), and the sign of the two sums' total picks the code: a positive total keeps the upper code, any
other the lower. Where the two codes bracket the crossing this keeps the code whose sum lies nearer zero; where
noise puts both sums on one side it keeps the code on their side. A search that ended at 0 or 63 tries no
neighbour. Over the 90 distinct calibrations of the logic bench's model runs at the committed sets, the trim
lies 0.23 codes from the model's crossing on average against 0.48 for the search alone, and 10 of them lie more
than half a step off against 38; the worst, 1.59 codes at ss, N = 15, is set by the scores' noise there. The
logic bench case trim_above puts the crossing 0.9 of a step above a code at every corner's set and checks that
calibration ends on the code above; trim_edge sweeps 0.1 and 0.9 at every N and corner and lists its misses.

The specification's slope trim steps the bank until the arbiter's sign flips, and this one decides by the
TDC's summed error. With the arbiter's signs summed in its place (alternation sign applied, the same 12 readings) the
logic bench's n_div change at ss ended at trim 9 against 9.24, but the ss cold start at N = 11 ended at 15
against 17.22 and the ss reset in mid-calibration (N = 16) at 7 against 9.24, both past the bench's 2 codes. The
54 trims of a bench run lay 2.24 below to 1.64 above the ideal code, against 1.02 below to 0.34 above with the
TDC's sum. The sequencer has no arbiter input. The arbiter still gives the filter its error while the positions
are scored.

Loop gain
~~~~~~~~~

After 32 centring cycles at the trimmed slope the filter is held (zero error) and the fine word is offset by
-X until the error reaches -7 steps. Eight ramps follow, rising with +X and falling with -X, each turned at
+/-7 steps; each ramp is timed from the first reading past -6 (or +6) steps to the first past +6 (or -6), 12
steps. X is 3/4 LSB below N = 12 and 3/8 LSB from 12, scaled with the fine unit (two thirds of the first one), so a
ramp takes 10 to 20 cycles at every N. After the eighth
ramp +X runs until the error reaches zero, and the filter is released. With T the summed ramp time, the plant
gain is 96 / (T X) steps a cycle per LSB, so

    Kp = G 2^17 X T / 96 = G 2^17 T / 256 (X = 3/8) or G 2^17 T / 128 (X = 3/4),

with G by N from the latency table for the narrow gear and 0.20 for the wide; the divisor is multiplied by 96 for
the narrow Ki and by 32 for the wide Ki. Alternating the ramps cancels the held integral's residual frequency
to first order. 2047 cycles without the eight ramps set the fail bit.

.. list-table:: Narrow G from the loop-gain calibration, plant in the self-checking bench (run build/dev/lead/plant, RTL)
   :header-rows: 1

   * - N
     - Target G
     - G set (nominal plant)
   * - 8
     - 0.1264
     - 0.1255
   * - 12
     - 0.1313
     - 0.1316
   * - 16
     - 0.1363
     - 0.1387

The targets are the latency table's raised 9% for the zero at Ki/Kp = 1/96 (Model bench in the model's page). The
range over plant variations (TDC steps of 4.5, 5.6 and 6.5 ps, fine codes of 0.9, 1.14 and 1.4 ps, TDC noise of
0.6 and 2 ps peak and four noise seeds, +step=, +tfine=, +noise=, +seed= of the bench) was measured with the
zero at 1/48 (0.1124 to 0.1283 against targets of 0.1160 to 0.1250) and has not been run again.

Phase ramp and lock
~~~~~~~~~~~~~~~~~~~

pyrstep_ramp starts at code 6 (tap 2 on phase 1, next to the calibration position) and steps the applied code
towards phase_code, the shorter way round the 32 codes. Until it first reaches phase_code after calibration it
steps every 4 cycles, the slope trim's alternation period, which the regulator already settles within, so the
farthest code (22, 16 steps) takes 64 cycles. Lock is low until then. Every later move, made with lock high,
steps every 8 cycles. Each step lands with a
one-cycle fine-word kick of the step's sign, and a step that changes the ring phase raises the crossing strobe,
so the filter ignores the TDC for 3 updates. Loss detection is masked while the code moves and for 64 cycles
after its last step.

Lock rises after 64 successive cycles with an error of one step or less and no move in progress, and then holds
through phase moves. Outside the mask, 4 successive cycles at 4 steps or more drop lock and set loss_of_lock.

With the first fine unit and ckd at DCO / 4 a slow step of the modulator moved fb by a whole TDC step, and lock
detection excused a reading of 1.5 steps for 8 cycles after one. With the quantum under half a step nothing
needs it: with the excuse removed every cold start of the logic bench and of the model bench's fits at all six
corner and temperature pairs locked, in the same worst times (runs build/dev/lead/excuse, model and RTL), so it
was removed with the modulator's slow-step strobe.

Reference watchdog
~~~~~~~~~~~~~~~~~~

A ckr-domain flop toggles every ckr edge; the ckd domain synchronises it and counts ckd edges since its last
change. The count arms at the first change, and 128 ckd edges without one raise the flag lost, which drops lock
and raises loss_of_lock at once, with ckr stopped. When ckr returns, the ckr domain sees lost through a
synchroniser, sets the sticky loss_of_lock, acknowledges (lost clears on the acknowledge), and, if the loop was
locked, repeats acquisition from the calibrated presets and gains, then the ramp and lock. A loss during
calibration restarts calibration.

Clock-domain crossings
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Signal
     - From, to
     - Method
   * - ckd count
     - ckd, ckr
     - 13-bit Gray count, two-flop synchroniser, Gray to binary; one bit moves an edge, so a sample reads one
       of two neighbours. Window counts are differences of samples.
   * - fine word
     - ckr, ckd
     - Ping-pong buffers and a synchronised toggle (Hand-over and sigma-delta).
   * - ckr toggle
     - ckr, ckd
     - Two-flop synchroniser and an edge detector.
   * - lost, acknowledge
     - ckd, ckr and back
     - Two-flop synchronisers, four-phase handshake.
   * - rst_n
     - pin, both
     - Asynchronous assertion, release through two flops in each domain.

Fail
~~~~

The fail bit sets, with the loop open (restart high, fine at 16.0) and lock low, when band search or slope trim
ends at either end of its bank, when C30 is not above C2, when acquisition finds no 32 settled cycles within 1023,
when the loop-gain ramps do not finish within 2047 cycles, or when the integral reaches either end of the fine
bank (below 1 LSB or above 31) while the loop is closed, from acquisition on. The integral leaves out the
proportional term and the offset input, so the one-cycle kick of a phase move, T/32 or about 1.7 LSB at N = 8,
takes no part. The margin of one code leaves the proportional term (0.3 LSB at a saturated reading) and the
modulator's carry room below the bank's end. It clears with a new n_div, a recal write or reset.
Since the band and slope trim are held from calibration, a temperature or supply drift after lock that takes
the fine code past the bank's end sets the fail bit and opens the loop, with lock low and loss_of_lock left
low, until a recal write or reset (the tracking range is in the datasheet, Operation).

Synthesis
~~~~~~~~~

``yosys -p "read_slang rtl/*.sv --top pyrstep_logic; synth -top pyrstep_logic; select -assert-none t:$dlatch
t:$_DLATCH_*; stat"`` (Yosys 0.69 with the slang front end) reads the design (slang: 0 errors, 0 warnings) and infers
no latch: 8864 cells, of which 798 flip-flops, every one with an asynchronous reset. It took 6 CPU seconds.
Yosys's own read_verilog -sv does not parse the filter's '0 function return, so the slang front end is used.
The multiplier of pyrstep_muldiv and the operand products of the sequencer are most of the combinational cells.

Cosimulation in ngspice
-----------------------

``pyrstep.cosim.build(out_dir, parameters=None, name="pyrstep_logic")`` compiles rtl/pyrstep_cosim.sv and the logic with Icarus into
out_dir/pyrstep_cosim.vvp and returns the model file and its card::

    .model pyrstep_logic d_cosim simulation="ivlng" sim_args=["<out_dir>/pyrstep_cosim.vvp"] delay=1e-12

The command it runs is::

    iverilog -g2012 -Wall -Wno-timescale -I rtl -s pyrstep_cosim -o <out_dir>/pyrstep_cosim.vvp \
        rtl/pyrstep_cosim.sv rtl/pyrstep_reset_sync.sv rtl/pyrstep_tdc_decode.sv \
        rtl/pyrstep_phase_decode.sv rtl/pyrstep_settings.sv rtl/pyrstep_restart.sv \
        rtl/pyrstep_filter.sv rtl/pyrstep_sigma_delta.sv rtl/pyrstep_loop.sv

A parameters argument overrides the wrapper's parameters with ``-P``. The d_cosim delay must be set, because its
default of 1 ns delays every output.

The wrapper has two input ports of 32 and 24 bits and three output ports of 32, 32 and 20 bits, each declared
ascending. Node k of the instance's input list is input bit k of the map below, and likewise for the outputs.
``pyrstep.cosim.INPUTS`` and ``pyrstep.cosim.OUTPUTS`` hold the maps as (name, width) fields in node order, each
bus least significant bit first, and ``INPUT_BITS``, ``OUTPUT_BITS``, ``INPUT_POSITION`` and ``OUTPUT_POSITION``
give the single bits. ``pyrstep.cosim.instance`` writes the instance line from a map of bit names to nodes. In
the map the preset inputs band and trim are the ports band_preset and trim_preset of pyrstep_loop.

.. list-table:: Input bits
   :header-rows: 1

   * - Position
     - Bits
   * - 0
     - ckr
   * - 1
     - ckd
   * - 2
     - rst_n
   * - 3
     - crossing
   * - 4 to 19
     - q0 to q15
   * - 20
     - sign
   * - 21 to 26
     - band0 to band5 (preset)
   * - 27 to 31
     - phase_code0 to phase_code4
   * - 32 to 44
     - fine_preset0 to fine_preset12
   * - 45 to 50
     - trim0 to trim5 (preset)
   * - 51 to 55
     - n_div0 to n_div4

.. list-table:: Output bits
   :header-rows: 1

   * - Position
     - Bits
   * - 0 to 31
     - fine0 to fine31
   * - 32 to 37
     - band0 to band5
   * - 38 to 43
     - trim0 to trim5
   * - 44 to 48
     - tap0 to tap4
   * - 49 to 54
     - sel0 to sel5
   * - 55 to 59
     - n0 to n4
   * - 60
     - restart
   * - 61
     - interp_rst_n
   * - 62
     - en
   * - 63 to 68
     - err0 to err5
   * - 69 to 81
     - word0 to word12
   * - 82
     - closed
   * - 83
     - wide

Verification
------------

tests/rtl/pyrstep_loop_tb.sv is a self-checking Icarus bench of pyrstep_loop. A reference model of the filter runs
beside it, with its own count of edges, and every cycle the bench compares word, err, en, interp_rst_n, restart,
closed and wide against it. ``pyrstep.cosim.check_logic(folder)`` compiles and runs the bench and raises unless it
ends with PASS. python/tests/test_rtl.py runs it and also runs it with ``+garble``, which inverts the arbiter's
sign on its way in and must fail.

.. list-table::
   :header-rows: 1

   * - Check
     - Stimulus
     - Result
   * - Restart timing and asynchronous reset
     - every reset in the bench
     - pass
   * - Step response, bit-exact against the model, falling in every wide update
     - 10 ones, then 6 ones, ckd 1.07 GHz and 502 MHz
     - pass
   * - Blanking
     - one crossing strobe
     - pass
   * - Arbiter half step
     - 8 ones with sign 1, then 0
     - pass
   * - Hand-over, every ckd load takes the word sent with its toggle
     - 5425 loads
     - pass
   * - Sigma-delta mean over 4096 ckd cycles within 1/256 of the word
     - words 1, 3423, 4224 (at 502 MHz) and 8191
     - pass
   * - Clamp at 0 and at the top, no wind-up
     - 16 ones and 0 ones
     - pass
   * - Phase code table, n_div refusal
     - codes 0 to 31, ratios 12, 20, 7, 8
     - pass

The bench takes 5.2 CPU seconds including its compile.

IP logic benches
~~~~~~~~~~~~~~~~

tests/rtl/pyrstep_logic_tb.sv is a self-checking Icarus bench of pyrstep_logic around a behavioural plant in the
bench file: an oscillator whose period is 900 ps - 11 ps a band code - 1.14 ps a fine one, ckd at a quarter of
it, an interpolator whose delay is 30 ps + k T/6 + tap (T/96) times the slope error of the trim code (bank
capacitance 1 + 2.3 code / 63 against a need that rises with the period), the divider with its restart, and a
TDC quantiser of 5.6 ps steps with 0.6 ps of fixed-seed noise and the arbiter at its zero. Every check prints
ERROR on failure and the bench ends with PASS or FAIL. ``+garble`` reads the TDC with the wrong sign and must
fail; ``+first`` stops after the first cold start.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Result
   * - Cold start at N = 8, 12, 16 (codes 0, 9, 21)
     - lock within 2500 cycles; cal_status 0110; loss_of_lock low; the band's fine need inside 1 to 31 and the
       preset within 1 LSB of it; trim within 3 of the plant's ideal; narrow G within 9% of the target; sel
       for the code; kp_narrow read back as loaded; lock held 100 cycles
     - pass, lock at 2105, 2045, 2123 cycles
   * - n_div 20 and 7 at N = 12
     - n kept at 12, no restart, lock held, status bit 1 set and cleared by a write; back to 12 restarts nothing;
       16 restarts calibration
     - pass
   * - Registers
     - a write to band ignored and flagged; ki_narrow unchanged until its top byte, then read back
     - pass
   * - Calibration that can't succeed
     - oscillator 2000 ps at band 0: band search ends at 63, cal_status 0001, lock low, restart high
     - pass
   * - Slope out of reach
     - slope need three times the model's: trim ends at 63, cal_status 0101, lock low, restart high
     - pass
   * - Reset in mid-calibration
     - reset during the Kdco counts: every output at its reset value, then lock within 2500 cycles
     - pass, 2044 cycles
   * - Reference stopped
     - lock low and loss_of_lock high within 68 ckd edges of the last ckr edge (66 seen); both held while
       stopped; relock without recalibration after the reference returns (281 cycles) with loss_of_lock held;
       cleared by a write
     - pass
   * - 16-code move at N = 8
     - loss_of_lock low and lock high throughout; sel and tap at code 16; the DCO edge moves half a period
       within 2 ps (250.3 ps of 500)
     - pass
   * - +garble
     - no lock at N = 8, the trim ends at its bank's end
     - fails, as it must

tests/rtl/pyrstep_logic_reset_tb.sv runs pyrstep_logic with both clocks, asserts reset between clock edges from
the unknown start, and samples the 77 output bits 100 ps after the assertion, after 4 ckr edges in reset and
after 8 ckr edges from the release. It prints ``reset_unknowns`` (output bits ever X or Z): 0. ``+noreset`` never
asserts reset and gives 59.

The Verilator bench closes pyrstep_logic around the real-number model of the analog blocks (Real-number model,
Model of the IP) instead of a plant in the bench file: the ring's period law over all 64 bands, the phase mux
with its select window, the interpolator with its slope bank and reset window, the divider, the TDC and the
arbiter on its 8/9 riser. Its bench, model/pyrstep_logic_bench.sv, runs one case a run and prints a CHECK line
for every check and a DONE line with the counts. A model assertion that stops a run is one failure more. The
bench sits in model/ because ``pyrstep.model.cold_start`` runs the same binary and case, so the model bench's
cold starts carry these checks.

Every case runs at each corner's committed parameter set (tests/cases/logic_tt.params, logic_ss.params and
logic_ff.params, made by ``make -C tests/cases -f Makefile.params``; Real-number model, Parameter sets by
corner). A cold start checks, against the model's own laws, that lock comes within 2500 cycles (10 us) of the
reset release, cal_status reads 0110 and loss_of_lock stays low, the chosen band's true fine code lies inside
1 to 31 and the preset within 1 LSB of it, the trim within 2 codes of the ideal trim, the narrow G within 9% of
its target by N, sel matches the code, kp_narrow reads back as loaded, and lock holds for 100 cycles.

.. list-table::
   :header-rows: 1
   :widths: 24 64 12

   * - Case
     - Checks beyond the cold start's
     - tt, ss, ff
   * - cold start, N = 8 to 16 (codes 7 N mod 32, start phase 1.5 ns + 0.45 ns (N - 8))
     - as above, 10 checks each
     - pass
   * - phase moves at N = 8 and 16
     - code 0 to 16 over 428 cycles and 16 to 20 over 232 with loss_of_lock low and lock high; clk_out moves
       half a period, then T/8 earlier, within a TDC step plus a bank code's span
     - pass
   * - n_div changed while locked
     - 12 to 16: busy within 4 cycles with lock and loss_of_lock low, then n = 16 and a full cold start's
       checks from the change
     - pass
   * - n_div out of range
     - 20, then 7, at N = 12: n kept, no restart, lock held, status bit 1 set, then cleared by a write
     - pass
   * - reset in mid-calibration
     - reset 700 cycles in (Kdco, cal_status 1100): every output at its reset value 500 ps after the assertion,
       then a cold start's checks at N = 16
     - pass
   * - calibration that can't succeed
     - ring 10% too slow (band 63 at mid-scale runs at 3.6 GHz): cal_status 0001, lock low for 200 cycles,
       restart high, loop open, fine at 16 ones
     - pass
   * - slope out of reach
     - 16 taps span 1.5 sextants at code 0: cal_status 0101, lock low, loop open
     - pass
   * - reference stopped at N = 12
     - lock low and loss_of_lock high after 256 ring periods of ckd edges from the last ckr edge, and no more
       than 4 edges later (128 to 132 at the model's ckd of DCO/2); both held 400 ns; relock within 1500
       cycles with band done and trim done held and loss_of_lock held; cleared by a write
     - pass
   * - writes to the read-only and reserved bits at N = 10
     - every address is mapped. Writes to band (0xe) and trim (0xf) are ignored and set bad_write, which a
       write clears; 0xf8 to control (reserved bits only) reads back 0 and leaves lock, busy and gains alone
     - pass
   * - ring drifting out of the fine bank at N = 8
     - after lock the ring slows by 0.0008 TDC steps of period a cycle, which the narrow loop follows about two
       steps behind, until the code it needs passes 34: cal_status 0111, lock low for 200 cycles, restart
       high, loop open, fine at 16 ones, and no model assertion on the word. The fail bit set with the need at
       31.15 (tt), 31.12 (ss) and 31.21 (ff)
     - pass

.. list-table:: Cold starts on the model, run build/dev/logic14/final
   :header-rows: 1

   * - N
     - tt: lock (us), trim/ideal, G/target
     - ss: lock (us), trim/ideal, G/target
     - ff: lock (us), trim/ideal, G/target
   * - 8
     - 8.65, 23/24.0, 0.116/0.116
     - 8.52, 27/26.8, 0.118/0.116
     - 8.76, 30/30.3, 0.117/0.116
   * - 9
     - 8.13, 20/20.9, 0.119/0.117
     - 8.25, 23/22.9, 0.120/0.117
     - 8.12, 26/26.5, 0.119/0.117
   * - 10
     - 7.79, 18/18.4, 0.122/0.118
     - 7.70, 19/19.8, 0.119/0.118
     - 7.93, 23/23.5, 0.117/0.118
   * - 11
     - 8.04, 16/16.4, 0.117/0.119
     - 7.84, 17/17.2, 0.120/0.119
     - 8.09, 21/21.0, 0.121/0.119
   * - 12
     - 8.54, 14/14.7, 0.121/0.120
     - 8.31, 15/15.1, 0.123/0.120
     - 8.65, 18/18.9, 0.120/0.120
   * - 13
     - 8.23, 13/13.3, 0.121/0.122
     - 8.11, 13/13.3, 0.122/0.122
     - 8.44, 17/17.2, 0.121/0.122
   * - 14
     - 7.94, 11/12.0, 0.121/0.123
     - 7.86, 11/11.7, 0.124/0.123
     - 8.18, 16/15.7, 0.121/0.123
   * - 15
     - 8.05, 10/11.0, 0.122/0.124
     - 7.76, 10/10.4, 0.124/0.124
     - 8.06, 14/14.4, 0.123/0.124
   * - 16
     - 8.23, 9/10.0, 0.126/0.125
     - 7.94, 9/9.2, 0.125/0.125
     - 8.34, 13/13.2, 0.127/0.125

Lock came 7.70 to 8.76 us after the reset release. Every preset lay within 0.64 LSB of the model's true code,
and G within 3.0% of its target. The trim search keeps a bank bit while tap 16 lands early, so it ends at or
below the ideal code, at most 1.02 codes below it, or 0.34 above. For 16 codes clk_out moved 250.1 and 124.8 ps
(tt), 250.5 and 125.5 ps (ss) and 250.1 and 125.1 ps (ff) at N = 8 and 16, and for the next 4 codes 28.9 to
62.6 ps, against T/8 of 31.25 and 62.5 ps. The stopped reference was flagged after 67 ckd edges at every
corner, and the loop relocked 182 cycles after it returned.

Start-up with the oscillator moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Silicon, and the model bench's own fits between -40 and 125 C, differ from the set that the logic is checked
against, so ``robust_start`` cases run each corner's set with the ring's law moved. The period law is scaled by
0.99, 0.997, 1.003 and 1.01 (every band and fine code), and the fine step by 0.75 and 1.25 about mid-scale, each
a cold start at N = 8, 10, 12 and 16 (codes 7 N mod 32). Two more put the target at N = 8 0.95 of a band step
above band b's mid-scale, so band b + 1 at mid-scale runs a little fast, with the fine step at 1.0 and 0.75 of
the set's, and then move the code from 0 to 16 (up, with its kick). One case keeps the set with the period
0.8 ps longer at N = 10, the failing case of the review at ss. A case whose ring can't reach the target (the
band nearer 16 N at either end of the bank, or a code outside 1 to 31 in it) must end with the fail bit and lock
low. The others must lock within 10 us, hold lock 100 cycles with loss_of_lock and fail low (and lock through
the move), and load a narrow gear whose bandwidth, from the loaded Kp and Ki and the model's true gain at the
latency by N, lies within 6 to 12 MHz. Every moved ring here can reach its target.

The bench prints ``robust_ok`` (cases that ended as they should) and ``robust_run`` (27 at each corner, 81 in
all) and a comment line for each case. A robust case that misses is listed on a comment line and does not count
in failures.

.. list-table:: Moved rings, run build/dev/logic14/final, lock at N = 8, 10, 12 and 16 and narrow bandwidth
   :header-rows: 1

   * - Ring
     - tt
     - ss
     - ff
   * - period x 0.99
     - 8.59, 7.73, 8.40, 8.04 us, 8.06 to 8.59 MHz
     - 8.42, 7.71, 8.23, 7.95 us, 7.53 to 8.59 MHz
     - 8.46, 7.93, 8.71, 8.25 us, 8.11 to 8.38 MHz
   * - period x 0.997
     - 8.31, 8.02, 8.38, 8.06 us, 8.19 to 8.75 MHz
     - 8.56, 7.75, 8.31, 8.06 us, 7.78 to 8.39 MHz
     - 8.45, 7.86, 8.84, 8.30 us, 8.03 to 8.60 MHz
   * - period x 1.003
     - 8.61, 8.05, 8.37, 8.12 us, 8.06 to 8.67 MHz
     - 8.51, 7.63, 8.37, 8.06 us, 8.18 to 8.46 MHz
     - 8.81, 8.15, 8.60, 8.42 us, 7.81 to 8.26 MHz
   * - period x 1.01
     - 8.70, 8.06, 8.62, 8.07 us, 8.10 to 8.30 MHz
     - 8.15, 7.83, 8.21, 8.16 us, 7.95 to 8.49 MHz
     - 8.46, 7.85, 8.66, 8.34 us, 7.84 to 8.35 MHz
   * - fine step x 0.75
     - 8.69, 7.97, 8.60, 8.29 us, 7.88 to 8.29 MHz
     - 8.50, 7.80, 8.66, 8.20 us, 8.07 to 8.31 MHz
     - 8.97, 8.28, 9.06, 8.67 us, 8.13 to 8.32 MHz
   * - fine step x 1.25
     - 8.35, 7.97, 8.59, 8.19 us, 8.44 to 8.75 MHz
     - 8.69, 7.98, 8.59, 7.97 us, 7.99 to 8.35 MHz
     - 8.54, 7.87, 8.46, 8.10 us, 7.86 to 8.45 MHz
   * - period + 0.8 ps, N = 10
     - 7.72 us, 8.17 MHz
     - 7.76 us, 8.76 MHz
     - 8.00 us, 8.12 MHz
   * - target 0.95 of a band step up, N = 8, then 16 codes up
     - 8.37 us, 8.11 MHz, preset 14.8
     - 7.99 us, 7.96 MHz, preset 15.3
     - 8.21 us, 8.12 MHz, preset 15.5
   * - the same, fine step x 0.75
     - 8.30 us, 8.20 MHz, preset 14.7
     - 8.13 us, 8.30 MHz, preset 15.2
     - 8.46 us, 8.36 MHz, preset 15.3

All 81 ended as they should. The presets of the moved rings lay within codes 9.2 to 22.6. Before the band
search's extra count, the cases with the target near the top of band b took presets of 26.7 to 27.5 at the
set's fine step and 30.0 to 31.4 at 0.75 of it, where the move's kick then drove the word to the bank's end and
stopped the run on the model's assertion at every corner. ff at 0.75 of the fine step at N = 12 stopped on the
same assertion during start-up. Before the modulator's slow steps were excused, the period + 0.8 ps case at ss
never locked.

A wider sweep outside the bench moved the period by -2 to +2 ps in 0.1 ps steps at N = 8 to 16 at each corner's
set (369 cold starts a corner). Before the excuse, tt and ff locked every one and ss missed three: N = 10 at
+0.8 ps (true code 18.99) and N = 16 at +0.1 ps (20.99) never locked, and N = 13 at -0.1 ps (12.01) locked after
10.82 us. After it all 1107 locked, the slowest in 8.98 us.

Band-edge cold starts and the first gains
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Band search decides on counts of ckd, so the place of the target within a band step and the place where a count
rounds decide the band it keeps and the preset that follows. The band-edge cases shift each corner's set so
that the target at N = 8 lies 0.55, 0.70 and 0.95 of a band step above mid-scale of its band b, and run each
shift with the ring's start delayed in 16 equal steps over one ckd period at N = 8 (1 ns at DCO/2). The ring
starts a fixed time after a ckr edge, so a later reference would only move the whole run. A later ring moves
ckd against every count window instead, and each count rounds at 16 places. Each case is a ``robust_start`` at
code 0. It ends as it should when lock comes within 10 us of the reset release and holds 100 cycles with
loss_of_lock and fail low, and the fine preset that the logic computed (the word at the first rise of closed)
lies inside codes 4 to 28. There are 48 cases at each corner and 144 in all.

The first-gain case runs ff's set at N = 8 with the model's fault ``fault_fine30_count_short``. It drops one
ckd pulse 128 cycles into the open loop's count at fine code 30, so that count is one short, Kdco reads low and
the first gains read high. The bench samples kp_wide and ki_wide at the first rise of closed, the gains that
step 3 loaded, and prints them as kp_wide_first and ki_wide_first. The wide gear's G is Kp N dT / delta, with
dT the model's fine step of period and delta its TDC step, and its bandwidth comes from the linear loop at the
latency by N, as the robust cases judge the narrow gear. It must stay under 25 MHz. The same start without the
fault runs beside it, and the case also checks that exactly one pulse was dropped and that its first Kp lies
above the unfaulted one.

.. list-table:: Band-edge cold starts at N = 8 over 16 start delays, run build/dev/logiccases/run2, RTL on the model
   :header-rows: 1

   * - Target above band b's mid-scale
     - tt: preset, lock
     - ss: preset, lock
     - ff: preset, lock
   * - 0.55 of a band step
     - 10.50 to 22.31, 8.29 to 9.41 us
     - 10.79, 8.21 to 9.29 us
     - 10.63 to 22.32, 8.42 to 9.49 us
   * - 0.70 of a band step
     - 12.30 to 12.72, 8.31 to 9.38 us
     - 12.45 to 12.62, 8.24 to 9.26 us
     - 12.05 to 12.75, 8.44 to 9.54 us
   * - 0.95 of a band step
     - 15.22 to 15.64, 8.31 to 9.37 us
     - 15.25 to 15.51, 8.24 to 9.15 us
     - 15.19 to 15.57, 8.43 to 9.49 us

All 144 ended as they should. At 0.55 the two bands' counts lie nearly as far from the target, and the place of
the rounding decides between them: band b with a preset near 22.3 took 1 of 16 start delays at tt and 6 at ff,
band b + 1 near 10.6 the others. At 0.70 and 0.95 every delay kept band b + 1.

.. list-table:: First gains at ff, N = 8, run build/dev/logiccases/run2, RTL on the model
   :header-rows: 1

   * - Start
     - kp_wide_first, ki_wide_first
     - Wide G
     - Bandwidth, peaking
   * - count at fine 30 one short
     - 17844, 557
     - 0.195
     - 17.77 MHz, 1.59 dB
   * - unfaulted
     - 17398, 543
     - 0.190
     - 17.21 MHz, 1.57 dB

The short count raised the first gains by 2.6%, and the wide gear stayed under 25 MHz. The same case on the
RTL committed before the move to ckd at DCO/2, whose first gains take the TDC step as Tref / 800, with the
model's ckd at DCO/4 (run build/dev/logiccases/head4, outside the bench) read G 0.270 and 24.72 MHz with
3.46 dB of peaking, 0.28 MHz under the limit, and its 144 band-edge cases all ended as they should.

benches/logic.py [folder] [--reset-only] [--jobs=N] runs the reset test, the Verilator bench (every case at every
corner, then every robust case at every corner, N runs at once) and the Icarus plant bench, and prints
reset_unknowns, failures (failed checks of the Verilator bench's cases over every corner, the robust cases left
out), cal_fail_flagged (1 only when the ring that misses its target ends with cal_status 0001, lock low and the
loop open at every corner), model_cold_starts, model_cold_starts_locked, model_lock_time_max_us,
model_bench_cpu_seconds, robust_ok, robust_run, robust_cpu_seconds, band_edge_ok, band_edge_run,
band_edge_cpu_seconds, first_gear_bw_mhz_ff, first_gear_ok, first_gear_cpu_seconds, plant_bench_errors,
plant_bench_pass,
plant_lock_cycles_n8, plant_lock_cycles_n12, plant_lock_cycles_n16, plant_cal_fail_flagged and cpu_seconds as
name = value lines, with one comment line for each case and one each listing the robust, band-edge and
first-gain cases that missed. Those cases do not count in failures and do not change the exit code. It exits 1
when a bench can't be built (a missing source or parameter set, an iverilog or Verilator warning or error) or run
(a fatal error, a run without its DONE line, counts that disagree, a case missing), and when a case reports a
ckd ratio other than ``pyrstep.cosim.CKD_RATIO`` or a target G other than ``pyrstep.cosim.target_g``, since
the Verilator bench keeps its own copies. It has no corners of its own.
Run build/dev/logic14/final (two runs at once) printed reset_unknowns = 0, failures = 0, cal_fail_flagged = 1,
27 of 27 cold starts locked, the slowest in 8.76 us, robust_ok = 81 of robust_run = 81, plant_bench_errors = 0,
plant_bench_pass = 1, plant lock cycles 2105, 2045 and 2123, plant_cal_fail_flagged = 1, in 55.3 CPU seconds
(the robust cases 14.7) and 32 seconds on the clock. Run build/dev/logiccases/run2, on the RTL with ckd at
DCO/2 and the model's ckd at DCO/2, printed reset_unknowns = 0, failures = 1, cal_fail_flagged = 1, 27 of 27
cold starts locked, the slowest in 9.72 us, robust_ok = 81 of robust_run = 81, band_edge_ok = 144 of
band_edge_run = 144, first_gear_bw_mhz_ff = 17.77, first_gear_ok = 1, plant lock cycles 2270, 2211 and 2206,
in 208.1 CPU seconds (the band-edge cases 53.0, the first-gain case 0.7) and 126 seconds on the clock. The one
failure is the cold start at ss, N = 11, whose narrow G came to 0.1152 against its target of 0.1301, 11.5%
low. The stopped reference was flagged after 131 ckd edges at every corner.
python/tests/test_logic.py runs both Icarus benches, the reset test without reset, the garbled
plant bench, a missing source, the figure parser and the script, and on
the model three cases at tt, a cold start through ``cold_start``, the TDC read with the wrong sign
(``fault_tdc_inverted``, which must count failures), the failing calibration without its slow ring (which must
count one), missing, garbled and mislabelled parameter sets, a case that can't run, the committed sets against
the generator, and the corner laws against their block figures. For the robust cases it checks the moved laws
and the band-edge target against their definitions, the bandwidth check on the target G and on twice it, two
robust cases at tt, the slow ring judged as unreachable (passes) and as reachable (must count a failure), and
the drift to the bank's end. For the band-edge and first-gain cases it checks the band-edge law at each share
and that it tells a wrong share, the 16 start delays against one ckd period, the preset limits, the agreement
with pyrstep.cosim, the first-gain bandwidth at G = 0.20 (18.38 MHz at N = 8) and at G = 0.286, which the first
gains gave at ff on a 5.0 ps step
(over 25 MHz), two band-edge cases at tt, and the first-gain case at ff with its dropped pulse.
python/tests/test_rtl.py runs tests/rtl/pyrstep_lock_detect_tb.sv: lock after 65
cycles of readings within a step, the same with three readings of one step of either sign, and a fresh count of
64 after three readings of 1.5 steps of either sign. It also runs tests/rtl/pyrstep_ramp_tb.sv: from code 6 to
22, 16 rising steps 4 cycles apart with rising kicks, then a move to 26 in steps 8 cycles apart; from code 6 down
to 1 and then to 30 through 0, falling steps and kicks, 4 and then 8 cycles apart.
python/tests/test_sequencer_trim.py checks that band search keeps band 15, whose count meets 16 N, where the
six decisions alone give 14.

benches/cosim_smoke.sp runs the cosim model in ngspice 45 with analog clocks through adc_bridge (2 ps delay),
outputs through dac_bridge (5 ps edges) and constant inputs from d_pullup and d_pulldown. q holds 10 ones until
119 ns and 6 ones after. ``pyrstep.cosim.run_smoke(folder)`` builds the model into the folder and runs the deck
there. It takes about 2 CPU seconds. The figures below are from that deck, which has no devices and no corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cosim.closed_at
     - 34.02 ns, the fourth ckr edge after the synchronised release
   * - cosim.falling_cycles
     - 20 of 20 updates at 10 ones. The word steps from 4096 to 3976 on closing, then falls by 10 each cycle to 3786.
   * - cosim.rising_cycles
     - 20 of 20 updates at 6 ones, from 4006 to 4195
   * - cosim.tap, cosim.sel
     - 5 and 2 (k = 1) for phase code 7
   * - cosim.fine_mean, cosim.word_mean
     - 16.175 and 16.191 from 160 to 200 ns, the modulator trailing the rising word by its hand-over latency

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - d_cosim outputs did not appear in a 300 ps run.
     - d_cosim delays every output by its delay parameter, 1 ns by default.
     - The card sets delay=1e-12.
   * - A 40-bit port read back garbled in ngspice.
     - ivlng packs each port into one 32-bit VPI word.
     - The wrapper has five ports of at most 32 bits in place of one vector each way.
   * - A 32-bit port came in reversed.
     - ivlng hands a port over most significant bit first.
     - The ports are declared [0:31], so node k is bit k.
   * - The bench saw n take a refused ratio.
     - The bench changed n_div on the clock edge, a race with the validity check.
     - Bench inputs change 1 ns after the edge.
   * - Reading the stale ping-pong buffer passed the first bench.
     - The check accepted either of the last two words.
     - Each load is checked against the word sent with the toggle it sees.
   * - Slope trim settled at 32 or 33 at N = 12 and 16, against 25 and 12.
     - The loop was centred on tap 0 of phase 1 alone; its hunt left fb about 1.5 ps late there, so both
       positions read the same sign and the sums cancelled.
     - The alternation runs through the re-centring, so the TDC loop centres between the two positions before
       the signs are summed.
   * - Slope trim ended at 7 against 9.24 after n_div moved from 12 to 16 (ss set).
     - A sum of arbiter signs reads only while the loop's centre stays within about 2 ps of the threshold. The
       quarter-gain loop could not hold it against the integral's residual error from the re-centring: at trim 8
       fb drifted 8 ps late through the 48 cycles, both positions read late in 39 of them, and the sum came to
       -1 against a 2.9 ps difference. The last sign was left out, so tap 16 had 11 readings and phase 1 had 12.
     - The sum reads the TDC error, tap 16 minus phase 1, 12 readings each; a zero sum keeps the bit.
   * - Lock took 2100 to 2250 cycles.
     - The arithmetic took one quotient bit a cycle, and the 1/4 LSB loop-gain ramps at N = 8 took 30 cycles.
     - Two quotient bits a cycle, and ramps at 1/2 LSB below N = 12: 1950 to 2000 cycles.
   * - The core's new inputs broke the loop bench's hierarchical references in a wrapper module.
     - The loop bench reads signals inside pyrstep_loop by name.
     - The inputs are ports of pyrstep_loop itself with default values, tied in the cosim wrapper.
   * - At ss, N = 10, with the ring's period 0.8 ps longer than the set, calibration ended (band and trim done,
       no fail) and lock never rose in 4000 cycles. N = 16 at +0.1 ps did the same, and N = 13 at -0.1 ps locked after
       10.82 us.
     - Not calibration: band, preset (19.05 against 18.99), trim and G (0.117 against 0.118) were right, and the
       loop held within 1.5 TDC steps. The true code lay within 0.01 of an integer. A ckd cycle at a count one
       code off moves fb by 7.8 ps at ss, 1.25 TDC steps, and with the fraction that near an integer these
       steps came one at a time. The loop followed the drift between them to the riser, so each step put a
       reading at 1.5 steps. 119 such readings in 2170 cycles left no run of 64 for lock detection.
     - The modulator marks each slow step (a count off the nearest code with the fraction within 1/16 of an
       integer), and for 8 cycles after its strobe lock detection neither counts nor restarts on a reading of
       1.5 steps, judging readings two cycles old to line them up. Loss detection is unchanged. Removed
       once ckd ran at DCO / 2 with the smaller fine unit, which keeps the step under half a TDC step.
   * - At N = 8 with the target near the top of band b and the fine bank at 0.75 of its fit, the preset came to
       30 to 31.4 and the word reached the bank's end on the move's kick. The model stopped on its assertion
       with no fail bit.
     - Band search kept the highest band below the target, so the code needed could lie a band step and a
       count above mid-scale, and nothing watched the bank's end after calibration.
     - One more count of the band across 16 N, keeping the nearer (Band search), and the fail bit when the
       integral path leaves 1 to 31 LSB while the loop is closed (Fail).
