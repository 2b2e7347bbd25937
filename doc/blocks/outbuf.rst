Output buffer (outbuf)
======================

Circuit
-------

The output buffer turns the ring pair p0 and p3 into clk_out, which drives the clock spine. Two inverter chains
of four stages each carry in and inb. They taper by about three a stage, from 4 fins at the ring to 96 (NMOS) and
110 (PMOS) fins at the spine. Cross-coupled inverter pairs at the first three stages pull the two paths into
antiphase, so the edges at clk_out follow the crossings of the pair and not the duty cycle of one ring phase. The
fourth stage of the complement path is a dummy that loads comp3 as the spine driver loads true3; it drives 120 fF
(scaled by cfac), the spine's load, so its output moves as clk_out does and comp3 sees true3's Miller load. The
final PMOS is
wider than the NMOS to balance the rise and fall at the receiver. clk_out is in phase with in.

The spine is not part of the subcircuit. The bench places it as 50 fF, 40 ohm and 50 fF (scaled by cfac and rfac)
with a 20 fF receiver at the far end.

Ports
-----

======== ===== ==========================================
Port     Dir   Description
======== ===== ==========================================
in       in    ring phase p0
inb      in    ring phase p3
clk_out  out   clock into the spine, in phase with in
vdd      in    supply
vss      in    ground
======== ===== ==========================================

Devices
-------

All devices are lvt at 20 nm length. The subcircuit holds 28 transistors.

============== ============ ============ ==========================================
Stage          NMOS fins    PMOS fins    Reason
============== ============ ============ ==========================================
1, both paths  4            4            about 1 fF on the ring phase
2, both paths  12           12           fanout 3
3, both paths  36           40           fanout 3
4, true        96           110          120 fF spine, PMOS trimmed for duty cycle
4, complement  96           110          dummy load for comp3, into 120 fF
keepers 1      2            2            half of stage 1
keepers 2      4            4            a third of stage 2
keepers 3      12           12           a third of stage 3
============== ============ ============ ==========================================

Bench
-----

benches/outbuf_tb.sp runs the dco at one band and fine code with outbuf on p0 and p3, the spine and receiver, and
the estimated other phase loads (2 fF of phase_mux input on every phase and 1 fF of divider on p0). The
buffer has a supply of its own so its power is measured apart from the ring. The supplies ramp up from an
all-zero operating point before en rises, and the transient runs 15.5 ring periods at 200 steps a period.
``pyrstep.blocks.outbuf.duty(folder, header, netlist, band, fine_ones)`` first measures the ring frequency with
``dco.frequency`` to size the transient. It returns duty_pct, the duty cycle at the receiver (mean high time over
the last 8 periods at vdd/2), power_w, the buffer's supply power over the same periods, and frequency_hz.

Results
-------

Figures are from the schematic, deck outbuf_tb.sp, at the dco's 4.0 GHz preset of each corner, with the dummy's
120 fF load. Before that load the duty cycles were the same to 0.01% and the power 0.23 mW lower (0.37, 0.34 and
0.40 mW).

======= ========== ========== ========= ============ ==========
Corner  Band       Fine ones  f (GHz)   Duty (%)     Power (mW)
======= ========== ========== ========= ============ ==========
tt      54         19         3.995     49.92        0.60
ss      61         20         3.986     49.45        0.57
ff      42         23         4.006     50.12        0.64
======= ========== ========== ========= ============ ==========

One call takes 49 to 72 CPU seconds, of which 7 to 27 are the frequency run. No mismatch seeds have been run.

Design failures
---------------

With gmin and source stepping the operating point of the oscillator and buffer together failed at ff. The bench
now ramps the supplies from an all-zero operating point, as the dco bench does.

A parameterised inverter subcircuit instanced with ``params:`` and an inline ``$`` comment failed in ngspice
with "unknown subckt". The buffer is now written with explicit devices, which also gives each device its own
comment.

At ff, -40 C, the whole IP's deck aborted with 'timestep too small' at a 2 ps step while the dummy stage drove only
its wire load: comp4 switched within a fraction of a step and overshot the supply. With the spine's load on the
dummy the deck runs at 2 ps (the runs are in Design failures).
