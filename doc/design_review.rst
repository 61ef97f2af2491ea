Design review
=============

The plan was reviewed before any block was designed, by reviewers who saw only the specification
and the plan. They worked concrete cases through it and reported only faults they could show. A
second reading of the plan added cases S1 to S3 after the first blocks existed. Every fix below is
in the schematics or the benches. The status column gives the state at this landing. It names
the run that covers each case, or says plainly that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - R1
     - high
     - A control launched on CLK's falling edge reached its switch drivers before the early
       phase fell at ss_hot, so the share switches opened in random order and the comparator
       saw a short spurious strobe. One femtocoulomb of unbalanced charge per add gives a DNL
       of 1 LSB with missing codes.
     - Every control crosses into AVDD through a LevelUp and then an AVDD latch that is
       transparent only during the opposite phase (guillo_analog).
     - clkgen bench, control margin at all five corners, met; conv5 at tt. The model's DNL is
       not built yet.
   * - R2
     - high
     - Opening the S plates before the share switch froze its channel charge unevenly, about
       1.2 mV on every bit weight and 4.5 LSB of first-transition shift from the charge left
       on C1.T.
     - C1.S stays on VSS. The share switch opens first on the early phase, C2's S-plate
       switches on the late phase. Half-size dummies on both sides of the share switch,
       Cu = 1 pF, and a budget of 0.15 mV per bit weight.
     - divider bench, per-bit weight error for add and subtract. Still above the budget (see
       S1), listed in signoff/pending. Offset row: see the offset bench.
   * - R3
     - high
     - The auto-zero switch left VG at an offset v_e that decision k sees (3 + k) times, which
       moved the first transition by 0.63 LSB at ff_cold with Coz = 1 pF.
     - Coz = 2 pF, a half-size dummy on the OTA's inverting input, and the comparator stores
       its threshold after VG is released (caz in cycle 22, after acq).
     - offset row; pm row in auto-zero, met at all corners. The model's printed v_e is not
       built yet. Cs.T now also tracks VIN until the comparator has stored, since the input
       switch's charge crossed the released VG into the threshold (see Design failures).
   * - R4
     - medium
     - The noise budget put no gain on the noise that Coz freezes, which reaches bit 8 eleven
       times over.
     - Coz = 2 pF and the noise bench applies each term's own gain.
     - noise row, see signoff/pending for its state.
   * - R5
     - medium
     - One preamplifier stage of gain 8 left about 1.4 mV sigma of latch offset at OUT.
     - Two preamplifier stages with output offset storage, overall gain at least 40.
     - comp bench (gain, offset storage) at all corners, met; offset row over 10 samples.
   * - R6
     - medium
     - About 95 s a conversion would put a landing's simulations near 40 minutes on 8 cores.
     - Save only needed nodes, no forced TMAX, the offset bench at most three conversions,
       circuit faults on short benches.
     - The measured time per conversion is in the README. It is above the 60 s target,
       listed in signoff/pending.
   * - R7
     - low
     - Seven 18 um units do not fit 60 um by 60 um with the needed pitch.
     - Cu = 1 pF, an array of about 140 um by 140 um, a core of about 220 um by 180 um.
     - Layout not built yet.
   * - R8
     - medium
     - At 3.6 V every switch, driver and clock gate sees 3.6 V across its oxide, above the
       process rating at minimum length.
     - L at least 0.6 um (NMOS) and 0.5 um (PMOS) wherever the full AVDD can sit across a
       gate. conv5 prints the largest |Vgs| and |Vgd|.
     - conv5 figures at tt. The fast corners run in CI; the datasheet is not built yet.
   * - R9
     - medium
     - Two flops sampling a slow mid-scale decision can read it two ways, 255 in place of 127.
     - One flop holds the decision, and both the DOUT bit and the next add or subtract come
       from it (guillo_seq).
     - conv5 at 128.5 LSB. The sequencer's self-checking bench with a late decision is not
       built yet.
   * - R10
     - medium
     - With START high, auto-zero released 2.35 us after PD fell, before the 4 us start-up
       limit, so OUT_az could still be moving.
     - The sequencer waits 48 clocks after PD falls or RSTN rises, DONE low meanwhile.
     - conv5 starts at PD falling; startup row, met at tt.
   * - R11
     - medium
     - The combined first step with 0.5 ns edges pulled VG to -0.36 V, turning on the off
       switches on VG near full scale at ff_hot.
     - Edges of at least 5 ns on the first step's T-plate drivers.
     - settle bench prints VG's minimum. It is -0.40 V at ss_hot and -0.62 V at ss_cold, below
       the -0.2 V aimed at, so the case is still open and listed in signoff/pending.
   * - S1
     - high
     - The divider pair read at its T plates hides the charge of C2's S-plate switches, which
       lands on VG with a different share in an add and a subtract. Each weight can shrink by
       about 0.8 mV against the 0.15 mV budget while a model fed from the T plates still
       passes DNL.
     - The divider bench measures the charge each bit delivers through VG into an
       integrator, separately for add and subtract, and the model is to take both.
     - divider bench at tt shows up to 1.0 mV (subtract) and 0.9 mV (add). Still open and
       listed in signoff/pending as an own row of signoff/guillo.toml.
   * - S2
     - medium
     - The phase-margin bench left out the OTA's fastest loop, after the VG release in
       cycle 22, with VG free, Cs.T open and C2.S on VSS, where the feedback factor is near
       0.9 and the load small.
     - The pm bench adds the released state and the add's share state to auto-zero, share
       and dump, and prints the worst.
     - pm bench, worst state is the released one: 64.0 degrees at tt, 61.6 at ff_cold,
       met at all five corners.
   * - S3
     - medium
     - A strobe on phi1e comes as the add step ends, when two preamplifier stages still lag
       the 0.25 V step by about 0.5 LSB.
     - The strobe comes from a delay in guillo_clkgen, about 20 ns after CLK rises, and the
       comparator must recover from a 0.25 V step to 0.1 LSB by then.
     - comp bench step recovery (recovery_errors) at all five corners, met; clkgen bench
       strobe delay.
