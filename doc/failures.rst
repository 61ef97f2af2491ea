Design failures
===============

Each entry gives what failed and where, the cause, the fix and the run that showed the fix.
All runs are schematic simulations with `signoff sim` unless an entry says otherwise.

Clock generator
---------------

Strobe delay too short, then too late at ss_hot
   The first strobe came too soon after phi1e for the preamplifiers to recover from an add
   step. A longer gate-delay chain then put it 44 ns after CLK at ss_hot, which leaves the
   latch too little of phi1. The delay is now a poly resistor charging gate oxide into a
   detector with positive feedback. The resistor falls where the oxide thins, so the RC spreads
   less over corners than a gate delay, and the strobe came 29.6 ns after CLK at ss_hot.

Strobe delay followed AVDD
   The resistor ramp charged toward AVDD and tripped at a level below it, so the delay moved
   with the supply: 14.66 ns after phi1e at ff_cold and 3.0 V against the preamplifiers'
   15 ns, and 30.38 ns after CLK at ss_hot and 3.6 V. The ramp is now a gate-oxide capacitor
   precharged to AVDD and discharged by 10 uA from nbias, and a PMOS detector trips one
   threshold below AVDD, so the delay is C (Vtp + Vov) / I and does not follow the supply. The
   clkgen bench gave 20.1, 19.9, 20.1, 22.2 and 17.9 ns after phi1e at tt, ss_hot, ff_cold,
   ss_cold and ff_hot with an earlier 150 fF capacitor, and 20.4 ns at ff_cold, 3.0 V and
   19.7 ns at ss_hot, 3.6 V. With 160 fF the margins against 15 ns after phi1e and 38 ns after
   CLK are at least 3.2 ns over every corner and the ten mismatch samples (own rows
   strobe_early_margin and strobe_late_margin).

Supply current above its share of the power budget
   The clock generator first drew 47 uA at tt. The strobe detector now pulls its ramp to AVDD
   once it trips, so it draws no current for the rest of the phase, and the block drew 37 uA.

Bias
----

VCM pulled by the power-down switch
   The switch at the foot of the VCM divider carried the divider's current and moved VCM off
   0.75 VREF. It is now 20/0.6 um.

nbias copies spread over corners
   A plain mirror from IBIAS gave copies whose current moved with their drain voltage. A
   cascode string from AVDD now sets each copy's drain to the input diode's Vds.

Start-up bench crawled through power-down
   With PD high and every bias off, the start-up bench spent most of its run before PD fell
   (about 14,900 time points and 1,072 s for its first microsecond at tt), and at ff_cold its
   measure found no crossing. Nodes of the comparator's storage, the OTA's tail and its cascode
   gates floated in power-down. Each now has a switch that holds it in power-down, the bench
   starts from the powered-down operating point, and KLU runs with a relative pivot threshold
   of 0.1, which brought about 40 Newton iterations a time point back to about 3 with the same
   figures.

Start-up limited by VCM
   With the floating nodes held, the start-up was set by VCM, which carries about 10 pF with the
   OTA's input decoupling behind a divider of about 37.5 kohm (a time constant near 0.4 us), and
   took 2.2 us to 2.6 us over the corners. For about half a microsecond after PD falls a second
   divider of the same shape, five times lower, now drives VCM as well. Its tap switch opens two
   gate delays before its foot, so that the tap's rise to VREF does not reach VCM. The start-up
   bench gave 0.77 us to 0.94 us over the five corners. After the OTA, divider and accumulator
   revisions it gives 1.57 us to 1.79 us, with VCM again the last to settle, which
   leaves more than 2 us against the 4 us row.

Comparator
----------

Preamplifier gain
   The first cut reached a gain of about 45 against the plan's 40. Cascodes of the input
   pairs' size were added to both preamplifier stages.

Noise bench read a latch left in reset
   The first .noise after a transient read the operating point of a reset latch. The bench
   now saves every node and computes its own operating point before .noise.

Divider and accumulator
-----------------------

Offset of about 1.2 LSB from the input switch
   The first conversion at 3.5 LSB gave code 2. Its waveforms showed that Cs.T left VIN one
   delay after the VG release, about 50 ns before the comparator stored its threshold. VG is
   a virtual ground once released, so the input switch's channel charge crossed Cs into Cf.
   The stored threshold took it in and the residue did not, which moved every transition by
   about 9.6 mV. Cs.T now tracks VIN until cmpaz falls, and the input switch opens one delay
   after that. The charge that Cs then delivers is Cs times VIN at the store, whatever the
   input switch injects.

Weight error of each bit
   The divider bench first showed up to 1.02 mV (subtract) and 0.89 mV (add) at tt and 1.49 mV
   at ss_hot against the 0.15 mV budget. A charge count per switching edge at tt found that
   C2's two S-plate switches nearly cancel (about 6 fC each, one onto VG and one off it). The
   error came from the charge that the C2.T switch left on t2, because its dummy turned on
   before the switch opened (about -0.87 mV), from an uneven split of the share switch's
   charge, and at ss_hot from a share and a dump that did not settle within their phases. The
   bench itself also compared C2 with a nominal Cu that left out the MIM capacitor's
   temperature coefficient, which read as 0.2 mV to 0.37 mV of weight error at 125 C and
   -40 C. A first revision (late C2.T dummy, an always-on copy of C2's S-plate switch on C1.S,
   wider S-plate and share switches) reached 0.057 mV and 0.070 mV at tt but up to 0.44 mV at
   ss_hot in three attempts. The share switch is now an NMOS alone, because a PMOS beside it
   holds channel charge only above its threshold and its dummies then released about 0.6 mV
   more on bit 1 than the switch took. The C2.S switches turn off slowly, so that their charge
   drains to VG or VSS, and a small gate capacitor on each T plate offsets the junctions' loss
   of capacitance at high voltage. The bench reads C1 and C2 from the instances. The worst bit
   is now 0.129 mV (subtract, ff_cold) and 0.117 mV (add, ss_cold), within the budget at all
   five corners (divider bench on an earlier revision, before the drawn core, whose commit is not in this history).

Common weight offset after the interlocks
   With the interlocks, the wide gates and the drawn core's wire loads, every bit's weight came out
   about 1 mV high in a subtract and 1 mV low in an add. The worst bits were 1.14 mV and 1.06 mV at
   tt, 0.85 mV and 0.93 mV at ss_hot, 0.77 mV and 0.87 mV at ss_cold, 1.42 mV and 1.37 mV at ff_hot
   and 1.38 mV and 1.30 mV at ff_cold (divider bench on 3ea63d5). We counted the charge per edge in
   a copy of that run's tt deck with probes in series with C2.S's switches. Each C2.S switch opens
   while C2.T floats and leaves part of its channel charge on C2.S. What the VSS switch leaves
   there reaches VG when the VG switch closes, and what the VG switch leaves goes to VSS when the
   VSS switch closes, so the two cancel only if both gates fall alike. The VSS switch's gate also
   carries the sense inverter and 30 fF of wire against the VG switch's 15 fF. It fell from 3.0 V
   to 0.3 V in 2.1 ns against 1.05 ns and left -27 mV on C2.S against -40 mV, which is about 1 fC
   through VG on every bit. The VG switch's dummy cannot take this up, because its charge goes
   back to VG within each bit.

   The VG switch's gate now carries a sense inverter of its own, whose output holds the VSS
   switch open until the VG switch's gate has fallen, so each C2.S switch closes only after the
   other is off. Its slow-off inverter first had an L of 2.7 um against 2 um for its 15 fF less
   wire. The 0.093 mV (subtract) and 0.037 mV (add) at tt, 0.063 mV and 0.089 mV at
   ss_hot, 0.106 mV and 0.091 mV at ss_cold, 0.083 mV and 0.082 mV at ff_hot and 0.062 mV and
   0.091 mV at ff_cold (divider bench on 38ca95b). What is left is mostly the share's own
   nonlinearity on the first bits, which puts bit 1 of a subtract 0.08 mV above bit 2 at tt and
   bits 2 and 3 about 0.08 mV low in both directions at ss_hot. This change does not move it.

   In the drawn core the new sense inverter stands beside the VG switch's slow-off, and the
   extraction put 30 fF on that gate, as on the VSS switch's. With the longer slow-off kept, the
   worst bits rose to 0.43 mV (ff_hot), and with one slow-off for both gates they were 0.130 mV
   (subtract) and 0.107 mV (add) at ss_cold, the worst of tt, ss_cold and ff_hot (divider bench
   on a working copy of 77a7dad with the new extraction's wire loads). Both gates now share one
   slow-off inverter and the same estimated wire.

   Over the mismatch run at tt the add stays within 0.069 mV, but bit 1 of the subtract reaches
   0.178 mV in sample 5 and 0.144 mV in sample 10, so that row is still missed (divider bench on
   38ca95b, 10 samples). In sample 5 every subtract weight lies 0.055 mV to 0.09 mV above its
   nominal value, while the adds move by about 0.01 mV. Only a subtract holds C2.S on VG while the
   share switch opens, so the likely source is the mismatch between the share switch and its dummy
   on t2, but we have not isolated it. Samples 5 and 10 also have the run's largest capacitor ratio
   errors (0.053 % and 0.047 %). The bench takes the ideal ratio from C1 and C2 alone, while the
   plates' parasitics make the real share's ratio error smaller, so a large capacitor mismatch
   reads as a weight error, mostly on bit 1.

Weight error over mismatch and at ss_bcs_cold
   On 18add26 the divider bench gave 0.183 mV on bit 1 of a subtract in the tenth mismatch sample
   at tt, and 0.164 mV, again bit 1 of a subtract but low, at the ss_bcs_cold crossing (build/divm
   runs mc0 and x0 of `signoff sim`). In that sample bits 6 to 8 of the subtract lay 0.061 mV to
   0.064 mV above their nominal weights, so most of the excess was a constant charge on every bit
   rather than an effect of the share.

   We isolated it in copies of the sample's deck, in which `alter` set the threshold shift,
   mobility factor, W and L of chosen devices in the subtracting divider back to their drawn
   values. Every other draw stays as it was, since the draws are made when the deck is read.

   - The share switch and its two dummies at their drawn values lowered bit 1 by 0.024 mV and
     bit 4 by 0.005 mV, and left bits 6 to 8 unchanged.
   - The C2.T switch and its dummy lowered bit 1 by 0.016 mV and bit 8 not at all.
   - The two C2.S switches and the VG dummy lowered every weight by 0.044 mV to 0.046 mV.
   - The two slow-off inverters and the two sense inverters lowered every weight by 0.020 mV.

   The cause is the balance of the charge that the two C2.S switches leave on C2.S, described in
   the entry above. In that sample the VG switch's threshold lies 7.9 mV above the VSS switch's
   and its mobility 0.9 % below, and the mismatch of the slow-off and sense inverters changes
   how the two gates fall. The share switch against its dummies gives only about a fifth of
   bit 1's excess. At a given W/L a shorter channel holds less charge and leaves less of it
   behind, so less of the mismatch shows. The C2.S switches, the VG dummy and the on copies on
   C1.S are therefore 2.25/0.45 um in place of 3/0.6 um, and the slow-off NMOS is 1.2/4 um in
   place of 0.6/2 um. The C2.S switches at 2.25/0.45 um alone brought bit 8 of that sample from
   0.064 mV to 0.048 mV, and all the changes below to 0.043 mV.

   The crossing had another cause. With the gate capacitors on the plates taken out, bit 1 landed
   0.116 mV low at tt and 0.398 mV low at ss_bcs_cold, while bit 2's own error, less the half of
   bit 1's error that C1 carries over, was about 0.1 mV low at both. So only the share from 2 V to
   1 V depends on the corner. At 3.0 V, slow and cold, the on NMOS dummies on t1 with their
   gates at AVDD lose their channel as t1 nears VREF, and t2 never goes that high. The share
   switch, the C2.T switch, their dummies and the copies on t1 therefore keep their W/L at the
   shortest L of 0.45 um, which brought the spread of bit 1 between tt and ss_bcs_cold from
   0.24 mV to 0.10 mV, with bit 1 then 0.23 mV high at tt. The gate capacitors are now
   0.3/0.45 um and the VREF switch's PMOS dummies 0.2 um wide, against 0.35/0.6 um and
   0.35 um. These steps ran as copies of the tt and ss_bcs_cold decks with the device lines
   edited.

   The smaller PMOS dummies leave more of the PMOS switch's charge on C1 at the end of
   acquisition. vzero reads 2.000669 V against 2.000277 V at tt, a reference gain of 0.02 %.
   The bench takes its ideal weights from vzero, so this does not enter the weight rows.

   On 401ef13 the divider bench gives the following (build/divm runs of `signoff sim`).

   - Over 10 mismatch samples at tt the worst subtract weight is 0.105 mV (bit 1, sample 10) and
     the worst add weight 0.057 mV (sample 1), against 0.183 mV and 0.071 mV before (run mc1).
   - Without mismatch the worst subtract weights are 0.037 mV at tt, 0.070 mV at ss_hot, 0.069 mV
     at ss_cold, 0.118 mV at ff_hot and 0.034 mV at ff_cold, and the worst add weights 0.031 mV,
     0.072 mV, 0.067 mV, 0.061 mV and 0.022 mV (run c5). Before, they were at most 0.130 mV and
     0.107 mV, both at ss_cold.
   - At ss_bcs_cold the worst subtract weight is 0.086 mV and the worst add weight 0.084 mV, both
     on bit 2 (run x1).
   - At the other crossings the worst subtract and add weights are 0.077 mV and 0.060 mV at
     ff_hot_3v0, 0.116 mV and 0.049 mV at ff_wcs_hot (run x2), 0.088 mV and 0.087 mV at
     ss_bcs_hot and 0.035 mV and 0.017 mV at ff_wcs_cold (run x3). doc/crossings.rst still shows
     the crossings run on 6fa0bb9 until `make crossings` runs again.

   Bit 1 of a subtract at ff_hot moved from 0.029 mV to -0.118 mV and is now the worst nominal
   figure, with ff_wcs_hot close behind at -0.116 mV. We have not isolated which of the changes
   moved it most.

   `make layout` and the drc and lvs groups of signoff/guillo_core.toml pass with the new sizes.
   The wire loads in the divider's schematic are still the old extraction's.

OTA sinks smaller than its tail
   The folding sinks carried 135 uA each against a 160 uA tail. In a large step the whole tail
   went to one side, that side's cascode cut off and its fold node charged by about 0.7 V in
   10 ns, so OUT could then move only one way at 135 uA and had to recover the fold node
   afterwards. At ss_hot and VIN = 1.97 V the first step's error was 8.1 LSB at 20 ns and
   0.14 LSB at 50 ns, and VG fell to -0.40 V. Each sink is now 200 uA (1.25 times the tail),
   with the cascodes and the top mirror scaled to the 120 uA branch current and 2 pF on each
   cascode gate against OUT's swing coupling through their overlap.

First step too slow at ss_hot and too fast at ff_cold
   The first step's T-plate drivers were slow inverters that gave about 5 ns edges at ff_cold to
   keep VG above -0.2 V. A gate-delay edge of 5 ns at ff_cold stretched several times at ss_hot,
   where the settling window counts from the phase's start, and still let VG fall to -0.40 V
   (ss_hot) and -0.62 V (ss_cold). Cs.T now falls to VSS through a current limit of about
   150 uA mirrored from nbias, so its slope is nearly the same at every corner and the OTA keeps
   VG near ground, and the share switch has plain inverters. The step bench then gave 0.081 LSB
   at ss_hot at 50 ns and a lowest VG of -0.194 V (ff_hot) over both input extremes and all
   five corners (settle bench on that earlier revision). VG at ff_hot is 6 mV inside the -0.2 V row.

Step bench spent its time in a power-up
   The step bench powered the circuit up over 4.8 us before the first step, which cost most of
   its run. It now starts from an operating point in acquisition with the clocks stopped. The
   bistable level shifters and latches get their states by nodeset, and every node has
   1e12 ohm to ground, because at ss_cold the held capacitor nodes left the operating point
   singular. The OTA gain table's servo closes through an inductor at DC only, so the operating
   points converge without the transient fallback.

Drawn core
----------

First step short of its subtraction on the extracted core
   The core's own step bench (core_step) gave 0.170 LSB at ss_hot on the extracted core against
   the 0.1 LSB of settle_extracted, and 0.043 LSB on the schematic. The first step landed about
   34 mV high at OUT, so the subtraction of VREF/2 was about 7 % short. The share switch closed
   while C2.S was still on VSS and its VG switch not yet on, so part of C2's charge came from VSS.
   The drawn wiring loads each control net with 15 fF to 95 fF, against the 1 fF that the
   schematic assumed, and the hand-over from the VSS switch to the VG switch had relied on a
   non-overlap of a few nanoseconds. A run of the divider bench with the drawn loads put into
   the old schematic gave weight errors of 131 mV.

   The hand-overs are now interlocked. The VG switch closes only after a low-threshold inverter
   sees the VSS switch's gate below about 0.9 V, a subtract's share waits until the VG switch
   is commanded on, and C2.T's switch waits until one of the C2.S switches is. The divider's
   gates are three times wider, and its schematic carries the drawn core's wire loads.

Sampling switch held on into the transfer
   With the interlocks in, core_step still gave 0.18 LSB at ss_hot. Taking out the
   extraction's capacitance group by group showed that the accumulator's control nets caused
   it. The delay between the comparator's store and the end of input tracking was two
   long-channel inverters timed by their load, about 3 ns on the schematic and 12 ns with the
   drawn wiring. Cs.T then still tracked VIN through 10 kohm while the transfer pulled it
   down, and the step started about 10 ns late. The delay is now two inverters with 1 um
   channels (1.5 ns after the comparator's sample switch opens at ff_cold), and the transfer
   waits for the sampling switch to be commanded off.

Bias nets kicked through the channel
   core_step then gave 0.32 LSB at ss_hot, with a tail that decayed over some 30 ns. The saved
   nodes showed nbias dipping 120 mV as the sampling switch's gates moved, and the OTA's sink
   gate stepping 27 mV and recovering through its 10 uA diode. In the drawn core these bias
   nets ran beside gate nets in the channel (105 fF between the sink gate and the transfer's
   limit gate, 20 fF between nbias and acq). nbias, VCM, the OTA's sink and cascode gates and
   the limit gate now have shielded tracks, like VG, INN and OUT. With VCM left unshielded in a
   first try, VCM took the kicks instead and the error was 2.2 LSB.

   The remaining 0.13 LSB came from the drawn wiring on VG, INN, OUT and the OTA's inner nodes.
   The OTA now carries 1.25 times its first current (200 uA tail, 250 uA sinks), and its
   schematic carries the drawn core's inner-net loads. core_step gives 0.078 LSB at ss_hot on
   the extracted core, and the whole-circuit step bench 0.068 LSB with a lowest VG of
   -0.189 V (`signoff sim` on 00f8f80). The OTA's phase margin on its schematic with those
   loads is at least 68.9 deg over the corners.

VREF left as a picosecond node
   With the drawn core in the whole circuit, the step bench at ff_cold and conv5 at tt stopped
   on a timestep too small with ngspice naming VREF. Behind the pin's 50 ohm, VREF held only a
   few femtofarads, so every gate edge coupled into it through the wiring moved it. 2 pF of
   cap_cmim on VREF next to the core holds it, and the step bench at ff_cold runs through
   (`signoff sim` on 24863d2).

Codes high with the extracted core in the whole circuit
   With the extracted core in every whole-circuit bench (`signoff run signoff/guillo.toml` on
   6fa0bb9, stopped once conv5 had run at four corners), conv5 read 4, 66, 131, 195 and 255 for
   codes 3, 64, 128, 191 and 252 at tt, and up to 5 codes high at ss_hot and ff_hot. The
   near-full-scale bench (convtop at ff_cold and ff_hot on 6fa0bb9) read 241 and 242 for code
   236 and 255 for code 251.

   We ran single conversions (benches/conv.sp at 0.5 V and 1.0 V, tt and ss_hot) on the core's
   schematic and on the extraction with OUT, VG, t1, t2 and Cs.T saved, and compared the charge
   of every step and the final residue. Each error came from a coupling that the schematic does
   not carry:

   - Cs.T's lead from the capacitor array ran down between two VG lanes, those of its own S plate
     and of Coz, so 14.6 fF of wire lay in parallel with Cs against 7.8 fF beside C2. The input
     read 0.7 % large. Cs now leads out nearest its plate, as C1 and C2 do (8.8 fF against
     8.0 fF).
   - The risers of the share switch's gates and of the C2.T switch's gates ran beside the risers
     of t1 and t2 for 15 um to 20 um, and unequally for a switch and its dummies. Each share left
     t1 1 mV to 2 mV high and each reset of C2.T left t2 2 mV high, where the schematic leaves
     0.2 mV. The riser of every charge node now keeps a free column on each side with a
     grounded riser in it, each Metal2 bar of a device stops at its own column, and the share
     and C2.T switches are drawn as two fingers around their plate, so that a plate sees the
     same gate edges at the switch as at its dummy. These couplings fell from 0.5 fF to 1.8 fF
     to below 0.25 fF.
   - Once the first two were mended, ss_hot read 3 codes low. Cs.T's channel track had come to
     lie beside the track of the VREF switch's gate (18 fF), which switches 5 ns before the
     comparator stores its threshold, and Cs.T had not tracked VIN back by then: it stood 23 mV
     below VIN at the store. Cs.T is now a shielded net as well.
   - With those mended the adds read 2 mV high at OUT each. C2.S's riser had come to run beside
     the riser of the C2.T dummy's gate (6.8 fF), which rises while C2.S still hands its charge
     to VG. C2.S is now a shielded net too.

   The free columns cost settling where they lengthen the wires of OUT and inn:
   core_step at ss_hot gave 0.075 LSB on the earlier layout with the divider's present sizes,
   0.099 LSB with free columns around the riser of every shielded net, and gives 0.078 LSB with
   free columns and grounded risers only around the charge nodes t1, t2, VG, Cs.T and C2.S
   (signoff sim of signoff/guillo_core.toml, the last on the layout of 01ee2f4).

   What is still open, from signoff sim of conv5 and of the settle bench on the whole circuit with
   the extraction of 01ee2f4 in place of the core's schematic (outside CI): conv5 reads
   3, 64 or 65, 129 or 130, 193 and 254 at all five corners, against 3, 64, 128, 191 and 252,
   so up to 2 codes high and rising with the code. The settle bench gives 0.141 LSB at ff_cold,
   0.113 LSB at tt and 0.092 LSB at ss_hot (the other two corners were not run), with VG down to
   -0.237 V at ss_hot. Its error at 50 ns is a slow wander of OUT of about 0.5 mV that lasts
   some 400 ns and is the same at both input extremes, so it does not come from the step itself,
   and moving the couplings of the bias nets to ground did not remove it. The cause is not
   isolated. The whole circuit in signoff/guillo.toml therefore still simulates the core's
   schematic, and signoff/pending keeps the extracted core as open.

VG below its row on the core's schematic
   The whole run on a663820 put VG's first-step minimum at -0.285 V at ss_hot on the core's
   schematic, below the -0.2 V row at four corners, while the same step bench on the extracted
   core gave -0.189 V at ss_hot (signoff sim on 00f8f80). The accumulator's schematic still
   carries 1 fF on each control net against the 15 fF to 65 fF drawn, so its release and
   transfer run faster than drawn, and the transfer of Cs overlaps the first subtract
   differently. The difference is not isolated yet, and vg_first_step stands in the pending
   list.

Step bench singular at ss_cold
   With the drawn core in the step bench, its operating point at ss_cold went singular at the
   transfer's current-limit device, and every ac point of the OTA gain sweep after the second
   failed, so residue_swing had no value. 1e12 ohm of shunt on every node was too weak, and
   1e10 ohm converges (swing bench at ss_cold, 322 mV, signoff sim on the change that e4152b5
   committed). A node held at
   1 V on 1 pF loses 10 uV in 100 ns through it.

Sequencer and retiming
----------------------

acq raced its retiming latch
   acq was launched on CLK's rising edge while its AVDD latch is transparent in phi2, so the
   change reached the latch just as phi2 closed it. acq is now launched on the falling edge
   and passes as phi2 opens.

Simulation
----------

Timestep too small at the strobe
   The whole conversion stopped on a timestep too small, at random, about 20 ns after a CLK
   rise, as the strobe detector tripped. Runs with a 5 ns step limit failed within 5 to 90
   trips. Each change to the circuit moved the failure to another trip, and only three
   changes ran a whole conversion: an ideal resistor in place of the detector's poly resistor,
   the strobe cut off from its loads, and the truncation-error tolerance left at 1, the value
   that ngspice sets when XSPICE devices are present. The strobe also now drives the foot of
   the comparator's NAND3, so that no inner node of the stack floats while az_n holds the
   gate. The detector's regenerative snap on a node behind 275 kOhm of poly was replaced by
   the current-starved ramp above, which has no positive feedback.

Timestep too small, still at random
   With the current-starved ramp and xtrtol 7, conv5 on an earlier revision ran through at tt and ss_cold
   but stopped at ff_cold (8.03 us) and ff_hot (16.8 us), with "cause unrecorded" in both logs.
   The runs are deterministic, so each failure repeats exactly and could be studied from a copy
   of the deck with every node saved. Two kinds were found.

   - The first stops exactly on a CLK rising edge. At ff_hot it went away when the sequencer's
     d_cosim delay rose from 0.4 ns to 1 ns or 2 ns, at xtrtol 7 and at xtrtol 3. d_cosim cuts
     the analog step back when the co-simulator's output lies further in the past than its
     delay, and the analog point after the clock bridge's event can lie 0.5 ns later, at the
     end of CLK's edge. The delay is now 1 ns. At ff_cold the same kind still stopped runs at
     xtrtol 3 (23.5 us) and trtol 1 (19.3 us) with the 1 ns delay, and at xtrtol 3 with a
     2 ns delay (19.9 us), so the delay is not the whole cause.
   - The second stops 26.4 ns after a CLK rise, as the strobe detector's trip node crosses its
     inverter's threshold, although every earlier trip of the same run took the same path
     without trouble. At ff_cold an ideal resistor in place of the detector's bias resistor,
     10 fF more on the trip node and rshunt each moved the failure to another trip, and
     itl4 = 50 left it where it was, with the same iteration count. xtrtol 3 and trtol 1
     passed every trip.

   The configuration keeps xtrtol 7 with the 1 ns delay. In two whole runs on earlier revisions,
   conv5 at ff_cold stopped at 11.43 us and the offset bench's tenth sample at tt at
   8.03 us, both of the second kind, so it is not confined to ff_cold. Both were listed in
   signoff/pending. The cause is in the next entry.

Timestep too small, Newton iterates running away in stack nodes
   We studied the stops in copies of the decks that `signoff sim` wrote on 5accfcc, run with
   plain ngspice (conv5 at ff_cold, and the offset bench's tenth sample at tt).

   - With `set ngdebug`, ngspice reports NaN node voltages at the failing point. Its
     convergence test rejects a NaN without naming a node, hence "cause unrecorded". The
     sparse solver stops the same way (8.73 us), so KLU is not the cause.
   - A Verilog-A probe with no contributions printed node voltages at every Newton iteration.
     On twelve nodes it left the run as it was, and conv5 still stopped at 11.4264 us. At the
     last accepted point trip is at 1.38 V, and the next attempt is a 0.65 ns step across the
     whole chain from trip to the comparator's latch. In that attempt ready rose from 0 V to
     3 V within two iterations, the comparator's nodes ran off to hundreds of kilovolts, and
     after 35 iterations every node was NaN.
   - The step was then cut by 8 eleven times, down to 1e-19 s, but each retry starts from the
     last iterate and was NaN from its first iteration. Twelve attempts of 101 iterations are
     the 1,212 iterations on the last point. The PSP and r3_cmc models have no voltage
     limiting, so nothing pulls an iterate back once it has left the supplies.
   - A probe on 40 nodes moved the stop to the trip at 8.2264 us and showed where the iterate
     leaves first. The inner node of XNANDS jumped from 2.8 V to -37 V as ready rose, then the
     inner nodes of the comparator's NAND3 reached 97 V and 290 V. Both sat one threshold below
     AVDD, held only by the subthreshold current of the NMOS above them, because the late input
     (ready, strobe) drove the foot. The Newton update there is the stack's current over a few
     femtofarads divided by the step.

   Every earlier trial changed which trip met a long step and so only moved the stop. The
   fixes are in the circuit.

   - ready and the strobe now drive the top NMOS of their NAND gates, so phi1e, az_n and en
     hold the inner nodes at VSS when they switch.
   - With that alone, conv5 at ff_cold stopped at a trip at 7.73 us. The probe showed
     strobe_drive overshooting to -5.6 V in the long step and then the latch's tail node, which
     floats at 2.2 V in reset, running away. XINVT now carries 28 fF of gate oxide, so trip_b
     falls over about a nanosecond and the time-step control shortens the step before the rest
     of the chain switches. The strobe comes 0.3 ns to 0.5 ns later after phi1e, and the
     margins are at least 4.0 ns early and 6.9 ns late (clkgen bench at the five corners,
     against 3.6 ns and 7.3 ns before). The phases and their non-overlap move by less than
     5 ps.
   - Then conv5 at ff_cold passed every trip and stopped on the CLK edge at 16.4 us, the first
     kind. A copy of PSP compiled to print any iterate beyond 6 V had shown the same run-away
     there, through the CLK level shifter and the inner node of the clock generator's NOR
     pull-ups (79 V), which sits one threshold above VSS behind the disable PMOS. The clock now
     drives the PMOS next to the output and disable the one at AVDD.

   Runs on 5accfcc with these changes, outside CI. The tenth offset sample is a copy of the
   offset deck that `signoff sim` wrote at tt, with the kit's mismatch libraries and seed 10.

   - conv5 at ff_cold runs through with codes 3, 64, 128, 191 and 252, 40 clocks and 2.08 mW,
     in 1,124 s of CPU. Before, it stopped at 11.43 us after 396 s.
   - conv5 at tt gives the same codes, 40 clocks and 1.85 mW in 1,044 s.
   - The offset bench's tenth sample at tt runs through with ft_lsb = -0.32 LSB in 282 s.
     Before, it stopped at 8.03 us.
   - The comparator bench at tt, ss_hot and ff_cold gives the same offset and gain. With the
     strobe at the top of the NAND3 the latch resolves 3 % to 4 % sooner (0.88 ns against
     0.91 ns at tt), the kickback is lower (24 uV against 30 uV at tt), and the strobe sees
     0.2 fF more.

   The stops are fewer, not gone. In the whole run on 252681d, on the revised core, conv5 at
   ss_cold stopped at 11.62 us and the offset bench's second sample at tt at 2.5 us, a CLK edge
   in the wake-up, both with "cause unrecorded". The CLK level shifter, a kit cell, shows
   iterates of tens of volts on CLK edges that usually recover, and the comparator latch's tail
   still floats in reset. Both rows are listed in signoff/pending.

Timestep too small on an idle CLK edge and across a late trip
   The whole run on 252681d still stopped twice with "cause unrecorded", on the offset bench's
   second sample at tt (seed 2) at 2.5 us and on conv5 at ss_cold at 11.62 us. We studied both
   in copies of the decks that `signoff sim` wrote, with a Verilog-A probe on every circuit node
   that prints each Newton iterate outside -1.2 V to 4.5 V. The probe adds nothing to the
   matrix, and both stops stayed where they were.

   - At 2.5 us the circuit had been idle since the falling edge, and the last step was 3.3 ns.
     With the sequencer's XSPICE devices in the circuit ngspice does not shorten the first step
     after a breakpoint, so the attempt from 2.5 us spanned the whole 1 ns rise of CLK. On its
     tenth iteration the inner nodes of the CLK LevelUp reached -1.3 kV and 0.8 kV and clk_a
     -4 kV. Through clk_a the iterate reached the clock generator's NOR pull-ups, whose inner
     nodes are held only by leakage while the block is off, and from there the rest of the
     block. On the 22nd iteration every node was NaN, and the twelve retries, each an eighth of
     the step before, all started from that iterate. The rising edge at 2.4 us took the same
     path and recovered.
   - Even the accepted points show the LevelUp's weak spot. On every rising edge lvld sits for
     about 0.3 ns between an NMOS that i_n has turned off and a PMOS that lvld_n has not yet
     turned on, and the gate overlap pulls it to -0.43 V. The cell is the kit's and stays as it
     is. With clk_a cut from the clock generator its iterates stayed within 120 V and both edges
     recovered, so we mended the node on our side.
   - At 11.62 us the last accepted point lay 23.5 ns after CLK rose, with trip at 4 mV after a
     3.55 ns step. The ramp falls linearly, so it carries no truncation error, and the sink pins
     trip at VSS until the PMOS outruns it, so nothing told the time-step control that the trip
     was near. It tried 6.2 ns, over which the ramp falls by 0.33 V, and in that one step trip,
     trip_b, ready, the strobe and the comparator's clock all switched. ready reached 13 V,
     strobe_n -42 V and the latch's tail, which floats at 1.9 V in reset, -22 V, and then the
     latch and the second preamplifier ran to tens of volts. After 100 iterations the step was
     cut to 0.78 ns, and the retry from that iterate was NaN after 70 more.

   The fixes are in the clock generator.

   - Each NOR pull-up has a 0.3 um NMOS from its inner node to VSS, gated by the input that
     turns the block off. The node now sits at VSS while the block is off, and the NMOS is off
     while it runs. On the 2.5 us edge the LevelUp's iterates still reach kilovolts, but the
     clock generator's nodes stay between -17 V and 6 V and the edge recovers. In a probe run
     with the clamp and the first trial below, nine idle edges of the wake-up took that path,
     and all recovered.
   - trip carries 28 fF of gate oxide as well as trip_b. At ss_cold trip now rises from 0.3 V
     to 2.7 V in 5.7 ns to 6.3 ns over 48 or more steps, against 3.4 ns to 3.8 ns before. From
     5 us to 11.7 us of conv5 at ss_cold the probe found iterates outside the range at two
     trips before, 1.7 kV in the latch at 8.4 us, which recovered, and the stop. With the
     oxide it found none at any trip. In both runs the CLK edge at 7.5 us threw an inner node
     of the divider's gate stacks to about 60 V, and it recovered.
   - The strobe comes 2.1 ns to 2.9 ns later after phi1e. In the clkgen bench the early margin
     is at least 6.89 ns (ff_hot) and the late margin at least 4.46 ns (ss_hot), and over the ten
     samples at tt 7.94 ns and 6.62 ns, against 4.00 ns, 6.90 ns, 5.58 ns and 9.08 ns before.
     The smaller of the two margins rises from 4.00 ns to 4.46 ns. The non-overlap and the
     phase widths move by less than 1 ps.

   Two trials did not hold. The oxide moved from trip_b to trip kept the margins better
   balanced (6.31 ns and 5.18 ns) and ran conv5 at ss_cold through, but trip_b then switched
   fast again and the probe saw iterates of up to 218 V at most trips. A keeper of about 0.5 uA
   on the latch's tail, biased from nbias, moved the stop at ss_cold to 8.42 us.

   Runs with both changes (`signoff sim` on 7cea314):

   - The offset bench at tt runs through its second sample with code 0 and ft_lsb = +0.20 LSB
     in 317 s of analysis, and the first gives +0.05 LSB in 316 s (+0.15 LSB in the whole run
     on 252681d). Before, the second stopped at 2.5 us after 45 s.
   - conv5 at ss_cold gives codes 3, 64, 128, 191 and 252, 40 clocks and 2.00 mW in 1,327 s
     of analysis. Before, it stopped at 11.62 us after 405 s.
   - conv5 at tt gives the same codes, 40 clocks and 2.26 mW in 1,298 s with 106,468 accepted
     points, against 1,236 s and 102,272 points in the whole run on 252681d.

   The LevelUp on CLK still throws its iterates to kilovolts on an idle CLK edge, and only its
   surroundings now keep that from spreading. In the whole runs on d4c1760 and a663820 every
   conv5 corner and every offset sample ran through.

Settle and swing benches swept an unpowered circuit
   The OTA gain sweep is a DC analysis of the whole deck, in which the ramped supplies read
   0 V. The converter's switches were then all off, the capacitor nodes floated, and the sweep
   failed at ss_cold and read noise at ss_hot. The ramped sources now carry DC values.

Settle bench released the core too early
   The bench first drove its controls over thirteen clock periods and never lowered caz, so
   the comparator's storage stayed closed through the first step. It now follows the
   sequencer's 48-clock wake-up and drops caz at the end of the release cycle.

KLU
   The sparse solver took about three times longer than KLU on the whole circuit. The
   configuration selects KLU. The noise bench sets the sparse solver itself.

XSPICE sets trtol to 1
   With the sequencer's bridges in the circuit ngspice drops the truncation-error tolerance
   to 1, and the whole conversion took several times longer. The configuration first set
   xtrtol to 7, the usual value, and the strobe failures above followed, so it went back to 1.
   With the new strobe ramp xtrtol is 7 again, 1.6 times faster on one conversion with the
   same code (settings study in the simulation notes).

Clocks running while nothing converted
   The analog clock generator ran through the 48-clock wake-up and each conversion's
   acquisition, where it only cost power and time points. The sequencer's run output now
   enables it in cycles 20 to 39, and the retiming latches are held transparent while it is
   off, so the controls still reach the core.

conv5 counted 40.0001 clocks
   The conversion count came from the times of the first and last DONE edges divided by the
   clock period, and the DONE edges differ by picoseconds. The count is now rounded to whole
   periods.

Noise bench lost a result line
   At ss_cold the noise bench stopped with "printed no op_idle_compin". ngspice's note on gmin
   stepping, written unbuffered to stderr, had landed in the middle of that result line in the
   shared log. The bench now reads its results from stdout alone and searches both streams for
   errors.

Standard-cell load connected with the wrong port order
   sg13g2_buf_1 has the ports X A VDD VSS. The first benches connected it as A X, which
   loaded the comparator's decision with an output. The comparator, startup and settle
   benches were corrected.

OTA gain sweep read unpowered
   The settle bench's DC sweep of the OTA's gain against output level shared the benches'
   ramped supplies, which read 0 V in a DC analysis. The sweep now has its own steady
   supplies, and its servo passes a slow RC, so the servo stays quiet in the transients.
