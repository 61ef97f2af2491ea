.include guillo_gates.sp

* Junction areas are left at zero, so the kit computes them from w and ng.

* LIGHT NOR
* The pull-ups only set where a phase ends against CLK, never the non-overlap, so the
* PMOS are half the shared gate's width to keep the load on the clock path low.
.subckt guillo_clkgen_nor2 a b out avdd vss
XMNA out a vss vss sg13_hv_nmos w=0.6u l=0.6u $ ends a phase, as in the shared inverter
XMNB out b vss vss sg13_hv_nmos w=0.6u l=0.6u
XMPA mid a avdd avdd sg13_hv_pmos w=1.5u l=0.5u $ stacked pair of half the shared width
XMPB out b mid avdd sg13_hv_pmos w=1.5u l=0.5u
* While the block is off, the pull-up's inner node would float between two off PMOS, or hang
* one threshold above VSS behind the PMOS at the output. The clamp holds it at VSS, so that a CLK
* edge in the wake-up finds no node here that only leakage holds.
XMCLAMP mid a vss vss sg13_hv_nmos w=0.3u l=0.6u $ smallest device, off while the block runs
XCW_mid mid vss cparasitic c=1f
.ends guillo_clkgen_nor2

* SLOW INVERTER
.subckt guillo_clkgen_slow in out avdd vss
XMN out in vss vss sg13_hv_nmos w=0.3u l=2u $ long L slows the feedback edge, which adds non-overlap for little charge
XMP out in avdd avdd sg13_hv_pmos w=0.75u l=2u
.ends guillo_clkgen_slow

* PHASE DRIVER
.subckt guillo_clkgen_driver in out avdd vss
XMN out in vss vss sg13_hv_nmos w=1.2u l=0.6u $ 1 ns edges (10 to 90 %) into 12 gate inputs and 25 fF at tt
XMP out in avdd avdd sg13_hv_pmos w=3u l=0.5u $ 2.5 times the NMOS width for equal edges
.ends guillo_clkgen_driver

.subckt guillo_clkgen clk en nbias phi1 phi1e phi2 phi2e strobe avdd vss

* CLOCK AND ENABLE
* A low en holds clock_low and clock_high at zero, so both phases and the strobe stay low
* and a running clk moves no node inside the block.
XINVEN en disable avdd vss guillo_inv
* The clock drives the PMOS next to the output and disable the one at AVDD. The inner node of
* the pull-up then stays at AVDD while the block runs, instead of being left one threshold above
* VSS when CLK moves.
XNORLOW disable clk clock_low avdd vss guillo_clkgen_nor2
XNORHIGH disable clock_low clock_high avdd vss guillo_clkgen_nor2

* PHASE 1
* Each delay is a poly resistor into gate oxide. The oxide of the capacitor is thinner at
* the fast corner while the resistor is lower, so the RC spreads less over corners than
* a gate delay. The other phase starts only after late1 has fallen, which sets the
* non-overlap.
XNAND1 clock_high back2 start1 avdd vss guillo_nand2
XINV1 start1 early1 avdd vss guillo_inv
XR1A early1 lag1a vss rppd w=0.5u l=75u $ 38 kohm, with XMC1A phi1e falls 1.0 ns ahead of phi1 at ff_cold
XMC1A vss lag1a vss vss sg13_hv_nmos w=1.5u l=2u $ 14 fF of gate oxide
XINV1A lag1a drive1 avdd vss guillo_inv
XDRV1 drive1 phi1 avdd vss guillo_clkgen_driver
XR1B drive1 lag1b vss rppd w=0.5u l=65u $ 33 kohm, phi1e rises 0.8 ns after phi1 at ff_cold
XMC1B vss lag1b vss vss sg13_hv_nmos w=1.5u l=2u $ 14 fF of gate oxide
XINV1B lag1b late1 avdd vss guillo_inv
XNAND1E early1 late1 drive1e avdd vss guillo_nand2
XDRV1E drive1e phi1e avdd vss guillo_clkgen_driver
XINV1F late1 back1 avdd vss guillo_clkgen_slow

* PHASE 2
XNAND2 clock_low back1 start2 avdd vss guillo_nand2
XINV2 start2 early2 avdd vss guillo_inv
XR2A early2 lag2a vss rppd w=0.5u l=75u $ as in phase 1
XMC2A vss lag2a vss vss sg13_hv_nmos w=1.5u l=2u
XINV2A lag2a drive2 avdd vss guillo_inv
XDRV2 drive2 phi2 avdd vss guillo_clkgen_driver
XR2B drive2 lag2b vss rppd w=0.5u l=65u $ as in phase 1
XMC2B vss lag2b vss vss sg13_hv_nmos w=1.5u l=2u
XINV2B lag2b late2 avdd vss guillo_inv
XNAND2E early2 late2 drive2e avdd vss guillo_nand2
XDRV2E drive2e phi2e avdd vss guillo_clkgen_driver
XINV2F late2 back2 avdd vss guillo_clkgen_slow

* STROBE DELAY
* phi1e starts a current from nbias into a gate-oxide capacitor precharged to AVDD, and the strobe
* fires when the ramp has fallen one PMOS threshold below AVDD, so the delay is C (Vtp + Vov) / I
* and does not follow the supply. Thinner oxide at the fast corner adds capacitance while the
* threshold falls, so the two partly cancel. nbias reaches the sink through an RC, so that the
* sink's switching edges do not kick the comparator's and OTA's bias.
XRBIAS nbias sink_gate vss rppd w=0.5u l=99u $ 50 kohm, with XMCBIAS 10 ns
XMCBIAS vss sink_gate vss vss sg13_hv_nmos w=5u l=4u $ about 90 fF of gate oxide
XMPRE ramp phi1e avdd avdd sg13_hv_pmos w=1u l=0.5u $ recharges the ramp well within phase 2
XMSINK ramp sink_gate sink vss sg13_hv_nmos w=8u l=2u $ W/L of an nbias unit, 10 uA, long for matching
XMSW sink phi1e vss vss sg13_hv_nmos w=2u l=0.6u $ switch below the sink, so the ramp sees no gate kick
XMRC vss ramp vss vss sg13_hv_nmos w=8.4u l=4u $ 160 fF of gate oxide, in inversion over the whole ramp
XMDP trip ramp avdd avdd sg13_hv_pmos w=2u l=0.5u $ trips near 5 uA, one threshold below AVDD
XMDN trip sink_gate vss vss sg13_hv_nmos w=4u l=2u $ half an nbias unit, 5 uA of load
XINVT trip trip_b avdd vss guillo_inv
XMCT vss trip_b vss vss sg13_hv_nmos w=3u l=2u $ 28 fF of gate oxide, trip_b falls over about 1 ns
* The ramp is linear and trip stays pinned at VSS until the PMOS outruns the sink, so the time-step
* control sees nothing coming. It has stepped 6 ns across the trip, with the whole chain down to
* the comparator's latch switching in that one step. Gate oxide on trip makes the trip itself
* take several steps.
XMCTRIP vss trip vss vss sg13_hv_nmos w=3u l=2u $ 28 fF of gate oxide
XINVS trip_b ready avdd vss guillo_inv
* ready drives the top NMOS of the gate and phi1e the foot, so the inner node sits at VSS
* through phase 1. At the foot, ready met an inner node held only by a subthreshold NMOS, and
* a long time step across the trip threw Newton's iterate there to tens of volts.
XNANDS ready phi1e strobe_drive avdd vss guillo_nand2
XDRVS strobe_drive strobe avdd vss guillo_clkgen_driver $ phase driver, into 55 fF

* WIRE LOADS
XCW_disable disable vss cparasitic c=1f
XCW_clock_low clock_low vss cparasitic c=1f
XCW_clock_high clock_high vss cparasitic c=1f
XCW_start1 start1 vss cparasitic c=1f
XCW_early1 early1 vss cparasitic c=1f
XCW_lag1a lag1a vss cparasitic c=1f
XCW_lag1b lag1b vss cparasitic c=1f
XCW_late1 late1 vss cparasitic c=1f
XCW_drive1 drive1 vss cparasitic c=1f
XCW_drive1e drive1e vss cparasitic c=1f
XCW_back1 back1 vss cparasitic c=1f
XCW_start2 start2 vss cparasitic c=1f
XCW_early2 early2 vss cparasitic c=1f
XCW_lag2a lag2a vss cparasitic c=1f
XCW_lag2b lag2b vss cparasitic c=1f
XCW_late2 late2 vss cparasitic c=1f
XCW_drive2 drive2 vss cparasitic c=1f
XCW_drive2e drive2e vss cparasitic c=1f
XCW_back2 back2 vss cparasitic c=1f
XCW_sink_gate sink_gate vss cparasitic c=1f
XCW_sink sink vss cparasitic c=1f
XCW_ramp ramp vss cparasitic c=1f
XCW_trip trip vss cparasitic c=1f
XCW_trip_b trip_b vss cparasitic c=1f
XCW_strobe_drive strobe_drive vss cparasitic c=1f
XCW_ready ready vss cparasitic c=1f
XCW_clk clk vss cparasitic c=5f
XCW_en en vss cparasitic c=5f
XCW_phi1 phi1 vss cparasitic c=5f
XCW_phi1e phi1e vss cparasitic c=5f
XCW_phi2 phi2 vss cparasitic c=5f
XCW_phi2e phi2e vss cparasitic c=5f
XCW_strobe strobe vss cparasitic c=5f
XCW_nbias nbias vss cparasitic c=5f

.ends guillo_clkgen
