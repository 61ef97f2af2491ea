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

Weight error of each bit, not yet within budget
   The divider bench shows up to 1.02 mV (subtract) and 0.89 mV (add) at tt against the
   0.15 mV budget, and the whole conversion shows each add about 0.4 mV too large at OUT. A
   charge count per switching edge at tt found that C2's two S-plate switches nearly cancel
   (about 6 fC each, one onto VG and one off it). The error comes from the charge that the
   C2.T switch leaves on t2, because its dummy turns on before the switch opens (about
   -0.87 mV), from an uneven split of the share switch's charge, and at ss_hot from a share
   and a dump that do not settle within their phases. A revision with a late C2.T dummy, an
   always-on copy of C2's S-plate switch on C1.S and wider S-plate and share switches reached
   0.057 mV and 0.070 mV at tt but up to 0.44 mV at ss_hot in three attempts. It is not in
   this landing, since it came after the last whole run. The bench itself also needs a fix.
   It compares C2 with a nominal Cu that leaves out the MIM capacitor's temperature
   coefficient, which reads as 0.2 mV to 0.37 mV of weight error at 125 C and -40 C.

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
   that ngspice sets when XSPICE devices are present. The configuration had raised it to 7 for
   speed, which is undone (see below). The strobe also now drives the foot of the comparator's
   NAND3, so that no inner node of the stack floats while az_n holds the gate.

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
   xtrtol to 7, the usual value, and the strobe failures above followed. It is back at 1.

Standard-cell load connected with the wrong port order
   sg13g2_buf_1 has the ports X A VDD VSS. The first benches connected it as A X, which
   loaded the comparator's decision with an output. The comparator, startup and settle
   benches were corrected.

OTA gain sweep read unpowered
   The settle bench's DC sweep of the OTA's gain against output level shared the benches'
   ramped supplies, which read 0 V in a DC analysis. The sweep now has its own steady
   supplies, and its servo passes a slow RC, so the servo stays quiet in the transients.
