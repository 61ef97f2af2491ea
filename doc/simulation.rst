Simulation
==========

The CI budget is a simulation budget. CI runs about 280 us of whole-circuit transient (conv5 at
five corners, ten offset samples, start-up, the step bench) and must finish within 30 minutes
on 8 cores, which allows about 50 s of CPU a simulated microsecond. About 80 % of the time is
device load, since the kit's MOS and poly resistors are compiled models, so only fewer time
points and fewer Newton iterations a point buy speed.

Where the time went
-------------------

- ngspice lowers the truncation-error tolerance to 1 whenever XSPICE devices (the sequencer's
  d_cosim and bridges) are in the circuit. `set xtrtol=7` restores the usual value. It first
  stopped the transient on a timestep too small as the old strobe detector tripped, a
  regenerative snap on a node behind 275 kOhm of poly. The strobe is now timed by a current
  from nbias into gate oxide with a plain PMOS detector (see Design failures). The later stops
  at xtrtol 7 came from Newton iterates running away in the inner nodes of gate stacks, which
  the circuit now holds (Design failures), and xtrtol 7 stays.
- With the XSPICE devices present, ngspice does not shorten the first step after a breakpoint.
  After an idle stretch the attempt at a CLK edge spans the whole 1 ns edge, and a Newton
  iterate that leaves the supplies there ends as NaN, from which every retry starts. The nodes
  that carried such a run-away are now held in the circuit (Design failures).
- The analog clock generator ran through the 48-clock wake-up and through each conversion's
  acquisition, where nothing in the core moves. The sequencer's `run` output now enables the
  clocks only in cycles 20 to 39, and the retiming latches stay transparent meanwhile, so a
  whole-circuit run spends few time points in the first 4.8 us.

Settings study
--------------

One setting at a time was changed against a tight reference, with `python3 -m guillo.study`
(each variant is a copy of the bench with the setting put before `run` and `rusage all` after
it, run by `signoff sim` at tt on one core, with up to eight runs sharing the machine). The
divider bench's reference is reltol 1e-6 with a 0.1 ns step, and its figure is the largest
change of any bit's weight (add or subtract) against that reference. The conversion is
benches/conv.sp at VIN = 1.95 V (9.2 us, wake-up and one conversion, code 249), and its
reference is the earlier setting (trtol 1, reltol 1e-4, gear).

.. list-table:: Divider bench (2.55 us, no XSPICE devices), tt
   :header-rows: 1

   * - Setting
     - .tran step
     - CPU s
     - Accepted points
     - Largest weight change (mV)
   * - reltol 1e-6, gear (reference)
     - 0.1 ns
     - 518
     - 93,455
     - 0
   * - reltol 1e-5, gear
     - 0.1 ns
     - 276
     - 54,747
     - 0.004
   * - reltol 1e-4, gear (earlier bench)
     - 0.1 ns
     - 175
     - 35,575
     - 0.020
   * - reltol 1e-4, trap
     - 0.1 ns
     - 143
     - 31,163
     - 0.019
   * - reltol 1e-4, gear
     - 1 ns
     - 122
     - 17,395
     - 0.023
   * - reltol 1e-3, gear
     - 1 ns
     - 52
     - 7,693
     - 0.134
   * - reltol 1e-5, gear
     - 0.5 ns
     - 232
     - 39,055
     - 0.003
   * - reltol 1e-5, gear
     - 1 ns
     - 228
     - 37,528
     - 0.003
   * - reltol 3e-5, gear
     - 1 ns
     - 178
     - 26,211
     - 0.012
   * - reltol 1e-5, trap (kept)
     - 1 ns
     - 189
     - 27,525
     - 0.002

.. list-table:: One conversion, whole circuit (9.2 us), tt
   :header-rows: 1

   * - Setting
     - CPU s
     - Accepted points
     - Rejected points
     - Code
   * - trtol 1, reltol 1e-4, gear (earlier setting)
     - 561
     - 52,598
     - 18,248
     - 249
   * - xtrtol 7, reltol 1e-4, gear (kept)
     - 353
     - 30,553
     - 9,785
     - 249
   * - xtrtol 7, reltol 1e-4, trap
     - 319
     - 24,164
     - 6,704
     - 249
   * - xtrtol 7, reltol 1e-3, gear
     - 185
     - 16,898
     - 3,423
     - 249
   * - xtrtol 7, reltol 1e-3, trap
     - 159
     - 13,682
     - 1,761
     - 249

The codes are equal in every setting. The divider's weights hold within 0.01 mV only at reltol
1e-5 or below. We keep:

- xtrtol 7 in every deck (`init` of the configuration's spice section), 1.6 times faster on the
  conversion with the same code.
- reltol 1e-4 with gear for the whole circuit. At this setting the divider bench's weights move
  by 0.02 mV against the reference, twice the 0.01 mV aimed at but 0.003 LSB at the input, and
  reltol 1e-5 would cost the whole circuit about 1.6 times more. trap gained 10 % on the
  conversion, too little against the ringing that trap leaves on the switched nodes.
- reltol 3e-5, gear and a 1 ns step in the divider bench. reltol 1e-5 with trap held the
  weights within 0.002 mV of the reference for 189 s in the study, but the bench that the
  divider revision brought in runs at 3e-5 (0.012 mV against the reference in the study).
  The revised bench is 1.95 us long, and its worst weight error is 0.129 mV, so the setting
  leaves the 0.15 mV budget decided. The revised bench was not rerun at the reference
  setting.

Runs: build/study/run_divider_* and build/study/run_convtop_* of `python3 -m guillo.study` on
an earlier revision, before the drawn core and not in this history, plus the settings under test, 2026-12-25.

Whole-circuit runs
------------------

conv5 simulates 25.2 us (the wake-up and five conversions). In the whole run on 73c97d6 it took
1,137 s of analysis at tt, 1,062 s at ss_hot, 1,079 s at ff_hot and 1,217 s at ff_cold, about
45 s a simulated microsecond, on the core's schematic, and the whole `make test` took 28 minutes
on 8 cores. With the extracted core in its place (`signoff run` on 6fa0bb9, eleven runs sharing
eight cores) conv5 took 2,260 s to 2,460 s, and its tt run had 97,999 accepted and 41,166
rejected time points, 82 % of the time in device load. The offset bench simulates 9.2 us and took 360 s to 404 s a sample
at tt, about 41 s a microsecond. The sequencer's d_cosim delay is 1 ns, because at 0.4 ns
d_cosim's cut-back of the analog step stopped runs on CLK edges (Design failures).

The core's own step bench (core_step) simulates two 1 us transients of the extracted core with
the bias block and the comparator. In the whole run on 73c97d6 the core's
rows took 47 s, and DRC, LVS and extraction 12 s.
