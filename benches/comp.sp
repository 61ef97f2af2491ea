guillo_comp testbench
.include $ROOT/spice/guillo_comp.sp
* KLU gives wrong .noise results, so this bench keeps the sparse solver.
.options sparse

.param vaz=1.5 overdrive=0.39m step=0.25
.param ramp_on=1 steps_on=0 droop_on=0 swing=0.55 shift=0
.param off_time=1 az_low_dc=0 tie_resistance=1e18

* SUPPLIES AND BIAS
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VDRIVE avdd_drive 0 {vdd}
IBIAS avdd_drive nbias 10u
XMBIAS nbias nbias 0 0 sg13_hv_nmos w=4u l=1u

* CONTROLS
* Each control passes an AVDD inverter, so the pins see gate edges. CLK rises every 100 ns,
* az falls 2 ns before a rising edge and the strobe runs from 15 ns after it to 2 ns after its fall.
VAZSRC az_drive 0 DC {az_low_dc*vdd} PWL(0 0 998n 0 998.5n {vdd})
XINVAZ az_drive az avdd_drive 0 guillo_inv
VSTSRC strobe_drive 0 DC {vdd} PULSE({vdd} 0 15n 0.5n 0.5n 36.5n 100n)
XINVST strobe_drive strobe_out avdd_drive 0 guillo_inv
VSTMETER strobe_out strobe 0
VENSRC en_drive 0 DC 0 PWL(0 0 {off_time} 0 {off_time+0.5n} {vdd})
XINVEN en_drive en avdd_drive 0 guillo_inv

* ACCUMULATOR OUTPUT
* The sources in series add up the input of each run, and the RC gives every level change the
* accumulator's first-order settling of 5.5 ns.
VBASE level 0 DC {vaz}
VRAMP ramp level PWL(0 0 300n 0 300.5n {ramp_on*10m} 600n {ramp_on*10m} 600.5n 0
+ 1000n 0 1000.25n {ramp_on*0.5} 1150n {ramp_on*0.5} 1150.25n {-ramp_on*1.2m}
+ 1450n {-ramp_on*1.2m} 9450n {ramp_on*1.2m})
VSTEPS steps ramp PWL(0 0 1000n 0 1000.25n {steps_on*(shift-step)}
+ 1150n {steps_on*(shift-step)} 1150.25n {steps_on*(shift+overdrive)}
+ 1250n {steps_on*(shift+overdrive)} 1250.25n {steps_on*(shift+step)}
+ 1350n {steps_on*(shift+step)} 1350.25n {steps_on*(shift-overdrive)}
+ 1450n {steps_on*(shift-overdrive)} 1450.25n {steps_on*(shift-step)}
+ 1550n {steps_on*(shift-step)} 1550.25n {steps_on*(shift-overdrive)}
+ 1650n {steps_on*(shift-overdrive)} 1650.25n {steps_on*(shift+step)}
+ 1750n {steps_on*(shift+step)} 1750.25n {steps_on*(shift+overdrive)}
+ 1850n {steps_on*(shift+overdrive)} 1850.25n {steps_on*(shift-overdrive)}
+ 1950n {steps_on*(shift-overdrive)} 1950.25n {steps_on*(shift+overdrive)})
VDROOP excursion steps PWL(0 0 1150n 0 1150.25n {droop_on*swing} 2650n {droop_on*swing} 2650.25n 0
+ 2850n 0 2850.25n {droop_on*1m})
RSHAPE excursion shaped 5.5k noisy=0
CSHAPE shaped 0 1p
ESOURCE source 0 shaped 0 1
RSOURCE source probe 1k noisy=0
CLOAD probe 0 1.4p
VPROBE probe inp DC 0 AC 1

* DEVICE UNDER TEST
XDUT inp az strobe en nbias decision avdd dvdd 0 guillo_comp
XLOAD decision_load decision dvdd 0 sg13g2_buf_1
CDECISION decision 0 5f

* NOISE OPERATING POINT
* With az low the storage nodes float and the operating point has no DC solution, so these
* tie them to vcm for the noise runs only (1e11 ohm, corner below 10 Hz) and are open otherwise.
RTIE1P xdut.gate1p xdut.vcm {tie_resistance} noisy=0
RTIE1N xdut.gate1n xdut.vcm {tie_resistance} noisy=0
RTIE2P xdut.gate2p xdut.vcm {tie_resistance} noisy=0
RTIE2N xdut.gate2n xdut.vcm {tie_resistance} noisy=0
RTIE3P xdut.gate3p xdut.vcm {tie_resistance} noisy=0
RTIE3N xdut.gate3n xdut.vcm {tie_resistance} noisy=0

.save v(inp) v(decision) v(strobe) v(level) v(avdd) v(dvdd) v(xdut.gate3p) v(xdut.gate3n)
.save i(vavdd) i(vdvdd) i(vprobe) i(vstmeter)

.control

* RAMP ACROSS THE THRESHOLD
* The input jumps 0.5 V 2 ns after az falls, as at the first step of a conversion, and then
* ramps by 30 uV a strobe from 1.2 mV below the stored level to 1.2 mV above it.
tran 1n 9500n
let vaz_level = v(level)[0]
let half_avdd = v(avdd)[0]/2
let half_dvdd = v(dvdd)[0]/2
set half_avdd = "$&half_avdd"
set half_dvdd = "$&half_dvdd"

meas tran ramp_decision when v(decision)=$half_dvdd rise=1 from=1450n
let ramp_probe = ramp_decision - 3e-9
meas tran ramp_level find v(inp) at=$&ramp_probe
let threshold_shift = ramp_level - 15e-6 - vaz_level
set threshold_shift = "$&threshold_shift"
let offset_mv = 1e3*threshold_shift
print offset_mv

meas tran cin_charge integ i(vprobe) from=290n to=590n
meas tran cin_before find v(inp) at=290n
meas tran cin_after find v(inp) at=590n
let cin_ff = 1e15*cin_charge/(cin_after - cin_before)
print cin_ff

meas tran strobe_charge integ i(vstmeter) from=1305n to=1345n
let strobe_cin_ff = 1e15*strobe_charge/v(avdd)[0]
print strobe_cin_ff

* the input holds still from 1150 ns to 1450 ns
meas tran kick_base find v(inp) at=1314n
let kick = abs(v(inp) - kick_base)
meas tran kick_rise when v(strobe)=$half_avdd rise=1 from=1310n
meas tran kick_fall when v(strobe)=$half_avdd fall=1 from=1310n
let rise_late = kick_rise + 5e-9
let fall_late = kick_fall + 5e-9
meas tran kick_peak max kick from=1314n to=1414n
meas tran kick_late_rise max kick from=$&rise_late to=$&kick_fall
meas tran kick_late_fall max kick from=$&fall_late to=1414n
let kick_uv = 1e6*kick_peak
let kick_late_uv = 1e6*((kick_late_rise gt kick_late_fall)*kick_late_rise + (kick_late_rise le kick_late_fall)*kick_late_fall)
print kick_uv kick_late_uv

meas tran avdd_mean avg i(vavdd) from=2000n to=4000n
meas tran dvdd_mean avg i(vdvdd) from=2000n to=4000n
let iavdd_ua = -1e6*avdd_mean
let idvdd_ua = -1e6*dvdd_mean
print iavdd_ua idvdd_ua

* STEP RECOVERY
* 0.25 V steps in both directions end 0.39 mV above or below the threshold just found, and
* two small moves follow. Decisions are read 1 ns before CLK falls.
alterparam shift = $threshold_shift
alterparam ramp_on = 0
alterparam steps_on = 1
reset
tran 1n 2100n
meas tran rise_after_up find v(decision) at=1249n
meas tran fall_after_down find v(decision) at=1449n
meas tran low_after_up find v(decision) at=1649n
meas tran high_after_down find v(decision) at=1849n
let recovery_errors = (rise_after_up lt $half_dvdd) + (fall_after_down gt $half_dvdd) + (low_after_up gt $half_dvdd) + (high_after_down lt $half_dvdd)
print recovery_errors

meas tran resolve_up trig v(strobe) val=$half_avdd rise=1 td=1200n targ v(decision) val=$half_dvdd rise=1 td=1200n
meas tran resolve_down trig v(strobe) val=$half_avdd rise=1 td=1400n targ v(decision) val=$half_dvdd fall=1 td=1400n
meas tran resolve_small_down trig v(strobe) val=$half_avdd rise=1 td=1900n targ v(decision) val=$half_dvdd fall=1 td=1900n
meas tran resolve_small_up trig v(strobe) val=$half_avdd rise=1 td=2000n targ v(decision) val=$half_dvdd rise=1 td=2000n
let slower_step = (resolve_up gt resolve_down)*resolve_up + (resolve_up le resolve_down)*resolve_down
let slower_small = (resolve_small_up gt resolve_small_down)*resolve_small_up + (resolve_small_up le resolve_small_down)*resolve_small_down
let t_resolve_ns = 1e9*((slower_step gt slower_small)*slower_step + (slower_step le slower_small)*slower_small)
print t_resolve_ns

* THRESHOLD DROOP
* The input sits at one end of its range for 1.5 us and returns to the az level, and the change
* of the latch input over 1.7 us is referred to the input by the gain of a 1 mV step.
alterparam steps_on = 0
alterparam droop_on = 1
alterparam swing = 0.55
reset
tran 1n 2950n
let stored = v(xdut.gate3p) - v(xdut.gate3n)
meas tran high_start find stored at=1114n
meas tran high_end find stored at=2814n
meas tran high_step find stored at=2914n
let gain = (high_step - high_end)/1e-3
let droop_high = 1e3*(high_end - high_start)/gain
set droop_high = "$&droop_high"
print gain

alterparam swing = -0.5
reset
tran 1n 2950n
let stored = v(xdut.gate3p) - v(xdut.gate3n)
meas tran low_start find stored at=1114n
meas tran low_end find stored at=2814n
meas tran low_step find stored at=2914n
let droop_low = 1e3*(low_end - low_start)*1e-3/(low_step - low_end)
let droop_mv = (abs(droop_low) gt abs($droop_high))*droop_low + (abs(droop_low) le abs($droop_high))*$droop_high
print droop_mv

* POWER-DOWN
alterparam droop_on = 0
alterparam off_time = 500n
reset
tran 1n 1500n
meas tran avdd_off avg i(vavdd) from=1000n to=1500n
meas tran dvdd_off avg i(vdvdd) from=1000n to=1500n
meas tran decision_off find v(decision) at=1500n
let ipd_na = -1e9*(avdd_off + dvdd_off)
print ipd_na

* NOISE
* noise_uv is the output noise of the preamplifier chain at the latch input, integrated from
* 100 kHz (slower noise is removed by the offset storage) to 10 GHz and divided by the gain at
* 1 MHz. ktc_uv adds the noise frozen on each storage pair when az falls, taken with az high
* over 1 kHz to 10 GHz, each referred to inp by its gain with az low. Both are estimates from
* .noise, which sees no clocking, and ktc_uv counts every pair although the later pairs store
* most of what the earlier ones froze.
alterparam off_time = 1
alterparam az_low_dc = 1
alterparam tie_resistance = 1e11
reset
save all
op
ac lin 1 1meg 1meg
let gain1 = mag(v(xdut.gate1p) - v(xdut.gate1n))/mag(v(inp))
let gain2 = mag(v(xdut.gate2p) - v(xdut.gate2n))/mag(v(inp))
let gain3 = mag(v(xdut.gate3p) - v(xdut.gate3n))/mag(v(inp))
set gain1 = "$&gain1"
set gain2 = "$&gain2"
set gain3 = "$&gain3"
noise v(xdut.gate3p, xdut.gate3n) vprobe dec 20 100k 10G
let noise_uv = 1e6*onoise_total/$gain3
print noise_uv

alterparam az_low_dc = 0
alterparam tie_resistance = 1e18
reset
save all
op
noise v(xdut.gate1p, xdut.gate1n) vprobe dec 20 1k 10G
let frozen1 = onoise_total/$gain1
set frozen1 = "$&frozen1"
noise v(xdut.gate2p, xdut.gate2n) vprobe dec 20 1k 10G
let frozen2 = onoise_total/$gain2
set frozen2 = "$&frozen2"
noise v(xdut.gate3p, xdut.gate3n) vprobe dec 20 1k 10G
let frozen3 = onoise_total/$gain3
let ktc_uv = 1e6*sqrt($frozen1^2 + $frozen2^2 + frozen3^2)
print ktc_uv
quit
.endc

.end
