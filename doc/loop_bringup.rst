Loop bring-up
=============

The loop was first closed with behavioural stand-ins for the oscillator, the phase mux, the interpolator,
the start regulator and the divider (benches only, in the settling deck of the two-run
method, since withdrawn), with the TDC and the arbiter on transistors and the logic in d_cosim. The
remaining blocks then went onto transistors together in the transistor run. The table lists every
closed-loop run at 4.0 GHz, in order, at tt unless the row names another corner. A swap of one block at a time between those two steps was not
run, because each closed-loop run with the oscillator on transistors costs about 30 CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 12 30

   * - Blocks on transistors
     - Outcome
     - Settling
     - CPU
     - Failure, cause and fix
   * - TDC (16 kit flip-flops) and arbiter
     - aborted
     - none
     - 68 s for 3.7 ns
     - 'timestep too small' where a step grew past about 2 ps beside an edge, at 24 CPU seconds a
       reference cycle. The TDC moved to its own TSPC flip-flops and the deck holds the step near
       every reference edge.
   * - TDC (own flip-flops) and arbiter
     - aborted at 62.8 ns
     - none
     - about 190 s
     - The stand-in oscillator ran at the reset fine word until the logic took its preset, so fb
       drifted 195 ps late before the loop closed. The TDC's q outputs drove only the bridges, so a
       stored q floated and the matrix went singular. The stand-in now runs at the preset frequency
       until restart falls, and every logic input carries 1 fF, the logic's input load.
   * - TDC (own flip-flops) and arbiter, 72 cycles, 40 ps preset start error
     - locked
     - 80 ns after close
     - 940 s
     - none; start error 27 ps late (TDC-referred), within one step over the 32-cycle hold, 9.4 ppm.
       The start error was under the 30 ps asked for, so the preset error was raised to 60 ps.
   * - every analog block (transistor run, 10 reference cycles after restart)
     - count right, first correction right, no pull-in
     - not a settling run
     - 2075 s
     - 16 ring periods in each of 9 fb periods. The first reading (+7 steps, fb early) moved the fine
       word down by 0.76 LSB. The ring ran 1.3% fast against its preset, and with fb one ring period wide
       an early error past about 150 ps read as late, so the loop ran away. Fixed by the presets from the
       IP's own deck, fb held for half the count and the start in lock (rows below).
   * - TDC (own flip-flops) and arbiter, 72 cycles, 60 ps preset start error
     - not locked
     - none within the run
     - about 1200 s
     - start error 47 ps late. The filter was at the wide gain for the whole run and hunted by up to two
       TDC steps, so it never held within one step for 32 cycles. The run was lengthened to 130 cycles so
       the hold falls at the narrow gain.
   * - TDC (own flip-flops) and arbiter, 130 cycles (the lock run in CI)
     - locked
     - 200 ns after close
     - 1971 s
     - start error 47 ps late (TDC-referred); within one step over the 32-cycle hold at the narrow gain; -20.8 ppm; spur -47.3 dBc
   * - every analog block (the lock run in CI)
     - count right, first correction right, no pull-in
     - not a settling run
     - 2204 s
     - 16 ring periods in each of 9 fb periods; the first reading (+7 steps) moved the fine word down by 0.76 LSB; the ring ran 1.33% fast and the loop ran away as before (fixed in the rows below)
   * - every analog block, started in lock (transistor run with the IP-deck presets and a 5.5-step phase
       step; kit flip-flops still in the phase mux and interpolator; earlier TDC decode; a development run)
     - locked: count, sign, range, shrinking error and delay all right
     - not a settling run
     - 2082 s, pre-run 749 s, counts 346 s
     - IP-deck counts at band 54: 3.745 and 4.272 GHz at fine 2 and 30, preset 16.472, residual
       -0.018 LSB at fine 16. Pre-run: first fb 37.7 ps early, reference step -9.3 ps. The error fell from
       5.50 to 0.45 steps over ten cycles, 16 ring periods in each of 10 fb periods, ring-to-fb delay 2.5 ps
       from the block runs, spur -49.2 dBc, 2.76 mW. The fitted model ran the same step within 9.1% of it.
       Run folder build/dev/lead/lock_tt (a development run, not CI).
   * - the IP's own deck at ff, open loop (count at fine 2)
     - aborted
     - not a settling run
     - under 60 s
     - 'timestep too small' at 3 ps and at 2 ps, on a node inside the extracted kit inverter that buffers
       the oscillator's en (and on ref at 3 ps); 1 ps runs. A stronger own driver behind that inverter, a
       1 kohm source on the held inputs, gear integration, a larger Newton limit and rshunt did not help.
       The decks stepped at 2 ps with one retry at 1 ps; the cause, two unloaded dummy stages, was
       found later (last row).
   * - every analog block, started in lock, with the blocks' own flip-flops, the held fb, the mid-riser
       decode and the TDC's keepers (the lock bench in CI, commit 929e1b6)
     - locked at tt
     - settling run 144 ns after close, worst hold reading 0.5 step
     - 7307 s for the whole bench
     - tt: every check right, error +5.50 to -3.07 steps, spur -46.0 dBc, 2.77 mW, residual -0.006 LSB; the
       model misses the step by 77% (fb drifts about 3 ps a cycle later than the model expects). ss: the
       settling run locked and the transistor run finished, but its record repeated a time stamp (six
       digits), so it was not read; residual +0.101 LSB. ff: stopped in the TDC's characterisation deck.
   * - every analog block, started in lock, with the IP-deck counts taken from 12 to 16 ns after
       power-up instead of 2 to 5 ns (a development run of the lock bench at tt,
       build/signoff/lock_tt.sim.loop, on the TDC and arbiter decks with breakpoints every 2 ps)
     - locked at tt
     - settling run 148 ns after close, worst hold reading 0.5 step
     - 9526 s for the whole bench, the three block cases included
     - Preset 17.785 (17.644 with the early counts), residual -0.014 LSB at code 18. Error +5.50 to
       +0.54 steps over ten cycles with no overshoot, word moved -0.145 LSB, ring-to-fb delay +2.9 ps
       from the block runs, spur -45.3 dBc, 2.77 mW. The model ran the same step within 9.1% (it had
       missed by 77% with the early counts, which started the ring 0.17 LSB slow).
   * - the ff corner, lock bench with the TDC's and arbiter's decks at 2 ps breakpoints (development
       run, build/signoff/lock_ff.sim.loop; stopped by hand in its 1 ps pre-run)
     - stopped in the pre-run
     - settling run not finished
     - block runs, counts and 1 ps pre-run about 75 CPU minutes when stopped
     - Block runs and cases all ran: TDC step 3.86 ps, zero -3.99 ps; arbiter -3.06 and -3.09 ps after a
       0 and a 1; range and reset cases pass. IP-deck counts at band 42 ran at 2 ps with reltol 1e-4:
       3.7979 and 4.0986 GHz at fine 2 and 30, preset 21.281, Kdco 11.04 MHz per LSB. The pre-run at
       2 ps aborted at 21.42 ns, as fb reached the TDC; the run was repeated at 1 ps, which would have
       put the whole bench near 130 minutes, over CI's limit, so it was stopped and the 1 ps repeat was
       taken out of the bench.
   * - the lock bench in CI on a90e730 (transistor and pre-run at reltol 1e-4, settling run at 2 ps
       breakpoints)
     - stopped by the 100-minute time-out at tt and ss
     - settling runs unfinished
     - over 100 minutes of wall time a corner
     - tt and ss ran their counts (presets 17.787 and 18.982) and pre-runs (first fb -83.2 and +42.7 ps);
       their transistor runs had reached about 46 ns of 62 at the time-out, about 30% slower at reltol
       1e-4 while development runs shared the cores. ff: the pre-run aborted at 21.42 ns at 2 ps. The
       decks went back to the default reltol and 4 ps settling breakpoints, the tt development run's
       settings, and the bench's time-out to 115 minutes.
   * - the ff corner, lock bench on d061df3, with the output buffer's and the TDC's dummy last stages
       loaded like the stages they copy (development run, `signoff sim signoff/pyrstep.toml loop --corner
       ff`, build/signoff/pyrstep.sim.loop)
     - locked at ff
     - settling run 136 ns after close, worst hold reading 0.5 step, -7.9 ppm
     - 9053 s for the whole bench (block runs 1942, counts 1462, pre-run 677, settling 2478, transistor
       2473), 71 minutes of wall time
     - Counts, pre-run and transistor run all ran at 2 ps. Band 42, preset 21.275, Kdco 11.04 MHz per
       LSB, residual -0.009 LSB. Pre-run: first fb -46.0 ps, reference step -136.9 ps. 16 ring periods in
       each of 10 fb periods, error from the edges +5.50 to +0.81 steps, readings +4.5 to +0.5 steps,
       ring-to-fb delay +1.7 ps from the block runs, spur -53.6 dBc, 4.54 mW. The model ran the same step
       within 16.4%. The abort was found on a test deck: the buffer's unloaded dummy stage rose to
       0.77 V within a step (fixed with 120 fF), and then the TDC's last dummy stage at 21.4 ns (1 fF).
   * - every analog block in one closed-loop run from the in-situ presets, the logic in d_cosim at the
       narrow gain, 34 ps from the TDC's zero at the close (the lock bench in CI on 079b663, 4, 5 and
       2.5 ps at tt, ss and ff)
     - locked at tt, ss and ff
     - 184, 188 and 224 ns after the close; worst hold reading 0.5 step; -46.8, +55.5 and +5.8 ppm
     - closed-loop run 2425, 1957 and 3885 CPU s; bench 3451, 2904 and 4985
     - The error overshoots by about a step at tt and ff and comes back over Kp / Ki = 48 cycles; at ss
       the readings stand at +1.5 steps for about 40 cycles. Spur -69.4, -56.9 and -46.2 dBc, power 3.02,
       2.10 and 4.56 mW, ring-to-fb delay +3.9, +6.7 and +2.0 ps. The model, at the run's own gain codes,
       follows within 18.8% and 14.3% at tt and ff and misses ss by 67.2% (Design failures). The
       development run of the same runs before the last mends read tt (hold) and ff (range) as unlocked;
       both checks are mended (Design failures).
