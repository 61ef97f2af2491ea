Design review
=============

The plan was reviewed before any block was designed, by reviewers who saw only the specification
and the plan. They worked concrete cases through it and reported only faults they could show. A
second reading of the plan added cases S1 to S3 after the first blocks existed, and a review of
the first landing's runs added cases V1 to V12. Every fix below is in the schematics or the
benches. The status column gives the state at this landing. It names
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
     - divider bench, per-bit weight error for add and subtract, met at all five corners (see
       S1 and V4). Offset row, met over its 10 samples.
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
     - The measured time per conversion is in the README and in the simulation notes (V1).
   * - R7
     - low
     - Seven 18 um units do not fit 60 um by 60 um with the needed pitch.
     - Cu = 1 pF, an array of about 140 um by 140 um, a core of about 220 um by 180 um.
     - The core is drawn (layout note): 946 um by 212 um, about five times the plan's area,
       DRC and LVS clean. The array is 5 by 5 units with a dummy ring.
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
     - The slow edges were replaced by a current-limited discharge of Cs.T (V2, V3). The
       settle bench's own row vg_first_step holds VG above -0.2 V at all five corners.
   * - S1
     - high
     - The divider pair read at its T plates hides the charge of C2's S-plate switches, which
       lands on VG with a different share in an add and a subtract. Each weight can shrink by
       about 0.8 mV against the 0.15 mV budget while a model fed from the T plates still
       passes DNL.
     - The divider bench measures the charge each bit delivers through VG into an
       integrator, separately for add and subtract, and the model is to take both.
     - divider bench, own rows weight_error_subtract and weight_error_add, met at all five
       corners (see V4).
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
   * - V1
     - high
     - The first 2 us of a conversion bench took 238 s with trtol at 1 (XSPICE sets it), and
       the whole run needed about 150 s of CPU a simulated microsecond against about 50.
     - xtrtol 7, a 10 ns .tran step, the analog clocks stopped outside cycles 20 to 39, a
       strobe ramp from nbias in place of the regenerative detector, and a settings study. The
       random stops on a timestep too small were Newton iterates running away in gate-stack
       nodes held only by subthreshold current. The late inputs of the strobe and clock gates
       now drive the top NMOS, and the interlocking gates of the core do the same.
     - Simulation notes and README. conv5 took 1,179 s to 1,419 s of analysis in the whole run
       on d4c1760, about 50 s a simulated microsecond and 225 s a conversion against 60 s,
       listed in signoff/pending. The last two stops (conv5 at ss_cold, the offset bench's
       second sample on a CLK edge) are mended in the clock generator (design failures), and
       every run of that whole run went through.
   * - V2
     - high
     - Codes one to five short near full scale at the fast corners, VG at -0.40 V (ss_hot) and
       -0.62 V (ss_cold) in the first step.
     - OTA sinks 1.25 times the tail (V7) and Cs.T discharged through a 150 uA limit. VG's
       first-step minimum is the own row vg_first_step at all five corners and both input
       extremes. convtop converts three inputs near full scale (`make top`).
     - conv5 gives 0 LSB at all five corners on the core's schematic in the whole run on
       d4c1760; on the extracted core it reads up to 2 LSB high against 1 (signoff sim on the
       layout of 01ee2f4, outside CI), listed in signoff/pending as extracted_core.
       vg_first_step is -0.285 V at ss_hot on the core's schematic and below the row at four
       corners, listed in signoff/pending. convtop ran only at ff_cold and ff_hot with the
       extracted core (6fa0bb9), where it read 4 to 6 codes high, and not on the schematic.
   * - V3
     - high
     - Settling 0.378 LSB at ss_hot against 0.1, because the slow first-step edges stretched
       at ss_hot and the OTA slewed.
     - The current-limited Cs.T discharge, whose slope hardly moves with the corner, and V7.
       For the drawn core, interlocked hand-overs, shielded bias nets and 1.25 times the OTA's
       current (design failures).
     - settle bench, 0.010 LSB at ss_hot on the schematic (whole run on d4c1760). core_step,
       0.078 LSB at ss_hot on the extracted core (same run). On the extracted core at ss_hot,
       VCM dipped 1.9 mV 4 ns into the 1.97 V step and stood 0.19 mV low 50 ns after the phase
       opened and 0.18 mV low after 2 us (core_step deck on 00f8f80, run to 3 us outside CI),
       0.025 LSB at the input, so the dip does not move the residue at the strobe.
   * - V4
     - high
     - Weight errors 1.49 mV (subtract, ss_hot) and 1.27 mV (add, ff_hot) against 0.15 mV.
     - NMOS share switch alone, late C2.T dummy, a copy of C2's S-plate switch on C1.S, slowly
       opening S-plate switches with equal slow-offs, gate capacitors against the junctions'
       bend, and a bench reference that reads C1 and C2 with their temperature coefficient.
     - divider bench, met at all five corners (worst 0.118 mV, ff_hot, whole run on d4c1760)
       and over 10 mismatch samples at tt (0.074 mV subtract, 0.090 mV add, same run), with the
       plate and C2.S switches at the shortest L (design failures note).
   * - V5
     - medium
     - The start-up bench crawled through power-down and found no crossing at ff_cold.
     - Every node held in power-down, the bench started from the powered-down operating
       point, and a fast-start divider on VCM for half a microsecond after PD falls.
     - startup bench at all five corners, 1.83 us to 1.93 us, met (whole run on d4c1760).
   * - V6
     - medium
     - The strobe window's margin was tuned to 0.4 ns to 0.6 ns and not checked over mismatch.
     - The strobe ramp from nbias widened the window, the clkgen bench's margins are own rows
       at every corner and over 10 samples, and the bench's phase loads carry the drawn core's
       wiring.
     - clkgen bench. Early margin at least 6.89 ns (ff_hot) and late at least 4.46 ns
       (ss_hot) over the corners, 7.94 ns and 6.62 ns over 10 samples at tt, met (whole run
       on d4c1760), after gate oxide on the strobe detector's trip node made the strobe about
       2 ns later. A planted half-size ramp capacitor is caught by strobe_early_margin.
   * - V7
     - high
     - The folding sinks (135 uA) were smaller than the tail (160 uA), so a cascode cut off in
       a full step.
     - Sinks 1.25 times the tail, now 250 uA against 200 uA, with the cascodes and the top
       mirror scaled to the branch current.
     - pm 68.9 deg to 71.9 deg with the drawn core's loads, settle 0.010 LSB at ss_hot, swing
       margin 311 mV at ss_cold, power 2.26 mW at tt, all met (whole run on d4c1760).
   * - V8
     - medium
     - The strobe delay followed AVDD, 14.66 ns after phi1e at ff_cold and 3.0 V.
     - A current from nbias into gate oxide precharged to AVDD, tripping one threshold below
       AVDD, so the delay is C (Vtp + Vov) / I.
     - clkgen bench at the corners, met. The crossings note (make crossings on 6fa0bb9,
       outside CI) has the clkgen bench at the other supply, met.
   * - V9
     - medium
     - The C2.S-to-VG switch's gate sees up to 3.78 V when VG dips.
     - conv5 prints the largest gate-to-drain and gate-to-source voltage of the seven switches
       on VG, C2.S and Cs.T.
     - conv5 at all five corners, 3.51 V at tt and 3.83 V at ff_hot and ff_cold (whole run on
       d4c1760). Not yet compared with the kit's oxide rating, listed in signoff/pending as
       gate_stress.
   * - V10
     - low
     - Three whole-circuit decks repeated one harness, and `make conv` took too long.
     - benches/harness.sp is included by every whole-circuit deck.
     - `make conv` takes about 6 minutes, longer than the few minutes aimed at, because of V1.
   * - V11
     - medium
     - First transition at a systematic -0.9 LSB.
     - The divider revision of V4, the first-step repairs and the release order of the
       accumulator moved it. Which change moved it is not isolated.
     - offset bench at tt over 10 samples, -0.10 LSB to -0.32 LSB over eight (whole run on
       d4c1760). In samples 3 and 8 bit 8 decides against a residue of 0.35 mV and 0.43 mV, which
       the bench's own check refuses, since it leaves out the comparator's shift after its
       storage opens; the row is listed in signoff/pending. Without mismatch the transition is at -0.45 LSB on the core's LVS
       netlist (signoff sim on 6fa0bb9), so the systematic part is not yet within 0.25 LSB.
   * - V12
     - medium
     - The review's CI took 1 h 49 min and ended SIGNOFF FAIL when conv5 hit its time limit at
       two corners. The swing bench's operating points converged only through the transient
       fallback.
     - The speed work of V1. The step bench starts from an operating point with nodesets, a
       servo closed through an inductor and 1e10 ohm of shunt on every node.
     - The whole run on 1aeb94f took 37 minutes on 8 cores and ended SIGNOFF FAIL on
       first_transition, which is now listed. The runs on c7fcb08 and d4c1760, with the same
       figures, took 34 minutes each, exited 0 and ended SIGNOFF OPEN for guillo and SIGNOFF PASS for guillo_core. Both
       are above the 30 minutes aimed at, which signoff/pending records.
