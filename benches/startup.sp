* guillo start-up of bias, OTA and comparator from PD falling
.include $ROOT/spice/guillo_bias.sp
.include $ROOT/spice/guillo_core.sp
.include $ROOT/spice/guillo_comp.sp
.include $ROOT/spice/guillo_gates.sp

* SUPPLIES AND SOURCES
* Each block has its own ammeter on AVDD. The clocks stand still with the core in auto-zero,
* so every supply current is a bias current.
vavdd avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})
vbiasamp avdd avddbias 0
vcoreamp avdd avddcore 0
vcompamp avdd avddcomp 0
vrefsrc vrefs 0 pwl(0 0 50n 2.0)
rref vrefs vref 50
vinsrc vins 0 1.0
rin vins vin 10k
ibiassrc 0 ibias 10u
rbias ibias 0 10meg

* POWER-DOWN PIN, falling at 1 us
vpd pds 0 pwl(0 {dvdd} 1u {dvdd} 1.001u 0)
rpd pds pdr 2k
xlpd dvdd avdd 0 pdr pd sg13g2_LevelUp
xen pd en avdd 0 guillo_inv

* STATIC CONTROLS, acquisition
vacq acq 0 pwl(0 0 50n {vdd})
vlow low 0 0

xbias ibias vref pd nbias pbias vcm avddbias 0 guillo_bias
xcore vin vref vcm out nbias pbias en low low low low acq low low low low cmpaz avddcore 0 guillo_core
xcomp out cmpaz low en nbias decision avddcomp dvdd 0 guillo_comp
xload loadout decision dvdd 0 sg13g2_buf_1

.tran 2n 8u uic

.control
save i(vbiasamp) i(vcoreamp) i(vcompamp) v(out)
run
let ibias_now = i(vbiasamp)
let icore_now = i(vcoreamp)
let icomp_now = i(vcompamp)
let outv = v(out)
meas tran ibiasend avg ibias_now from=7u to=8u
meas tran icoreend avg icore_now from=7u to=8u
meas tran icompend avg icomp_now from=7u to=8u
meas tran outend avg outv from=7u to=8u
let ebias = abs(ibias_now - ibiasend) - 0.01*ibiasend
let ecore = abs(icore_now - icoreend) - 0.01*icoreend
let ecomp = abs(icomp_now - icompend) - 0.01*icompend
let eout = abs(outv - outend) - 1e-3
meas tran tbias when ebias=0 cross=last
meas tran tcore when ecore=0 cross=last
meas tran tcomp when ecomp=0 cross=last
meas tran tout when eout=0 cross=last
let tready = tbias
if tcore gt tready
  let tready = tcore
end
if tcomp gt tready
  let tready = tcomp
end
if tout gt tready
  let tready = tout
end
let tready_us = (tready - 1e-6)*1e6
echo "t_ready_us = $&tready_us"
let ibias_ua = 1e6*ibiasend
let icore_ua = 1e6*icoreend
let icomp_ua = 1e6*icompend
echo "ibias_ua = $&ibias_ua"
echo "icore_ua = $&icore_ua"
echo "icomp_ua = $&icomp_ua"
.endc
.end
