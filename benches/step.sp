* guillo first step: settling and swing of the largest residue at both extreme inputs
.include $ROOT/spice/guillo_analog.sp
.param vinv=1.97

* SUPPLIES AND SOURCES
vavdd avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})
vrefsrc vrefs 0 pwl(0 0 50n 2.0)
rref vrefs vref 50
vinsrc vins 0 {vinv}
rin vins vin 10k
ibiassrc 0 ibias 10u
rbias ibias 0 10meg

* CLOCK
* Forty-eight periods from power-up, as the sequencer waits, then CLK stays high, so the first
* step's phi1 lasts long enough to read its final value. Cycle 47 releases the core and cycle 48
* is the first step.
vclkrun clkrun 0 pulse(0 {dvdd} 0 1n 1n 49n 100n 48)
vclkhold clk clkrun pwl(0 0 4800n 0 4801n {dvdd})

* SEQUENCER OUTPUTS
* The controls change 0.5 ns after the edge that launches them and pass 2 kohm, the drive of a
* standard cell, as the sequencer's would.
vacq acqs 0 pwl(0 {dvdd} 4750.5n {dvdd} 4751n 0)
vcaz cazs 0 pwl(0 0 4700.5n 0 4701n {dvdd} 4800.5n {dvdd} 4801n 0)
vshare shares 0 pwl(0 0 4750.5n 0 4751n {dvdd})
vsub subs 0 pwl(0 0 4750.5n 0 4751n {dvdd})
vdadd dadds 0 0
vpd pd 0 0
racq acqs acq 2k
rcaz cazs caz 2k
rshare shares share 2k
rsub subs sub 2k
rdadd dadds dadd 2k

xdut vin vref ibias clk pd acq caz share sub dadd decision avdd dvdd 0 guillo_analog
xload loadout decision dvdd 0 sg13g2_buf_1
cdec decision 0 5f

* OTA GAIN AGAINST OUTPUT LEVEL
* A servo holds the output of a second OTA at vset, so the slope of vset against the input
* difference is the open-loop gain into the accumulator's load.
* It has its own steady supplies, since the ramps above read as 0 V in a DC sweep, and its
* servo passes a slow RC, so that in the transients it only holds that OTA off to one side.
vavddg avddg 0 {vdd}
vrefg vrefg 0 2.0
xota vcmg servo otaout nbiasg pbiasg avddg avddg 0 guillo_ota
xbiasg ibiasg vrefg 0 nbiasg pbiasg vcmg avddg 0 guillo_bias
ibiasg 0 ibiasg 10u
vsweep sweep 0 0
bset vset 0 v = 0.3 + v(sweep)*({vdd} - 0.6)
eservo servofast vcmg otaout vset 1000
rservo servofast servo 1meg
cservo servo 0 1n
cotaout otaout 0 1.4p

.tran 1n 5.3u uic

.control
save v(xdut.out) v(xdut.xcore.vg) v(xdut.phi1) v(avdd) v(otaout) v(servo) v(vcmg) v(vset)
dc vsweep 0 1 0.004
let gain_db = db(abs(deriv(v(otaout))/deriv(v(servo) - v(vcmg))))
* Each transient opens a new plot, so the worst cases are kept in shell variables.
set worst = 0
set vgworst = 10
foreach vinv 1.97 0.03
  alterparam vinv = $vinv
  reset
  tran 1n 5.3u uic
  meas tran supply find v(avdd) at=1u
  let half = supply/2
  meas tran tphi when v(xdut.phi1)=$&half rise=1 td=4.79u
  let tsettle = tphi + 50e-9
  let tfinal = tphi + 450e-9
  meas tran outend find v(xdut.out) at=$&tsettle
  meas tran outfinal find v(xdut.out) at=$&tfinal
  meas tran outaz find v(xdut.out) at=4.79u
  meas tran outmax max v(xdut.out) from=4.79u to=5.3u
  meas tran outmin min v(xdut.out) from=4.79u to=5.3u
  meas tran vgmin min v(xdut.xcore.vg) from=4.79u to=5.3u
  let err = abs(outend - outfinal)/(2.0/512)
  let step = outfinal - outaz
  echo "err_lsb_$vinv = $&err"
  echo "step_v_$vinv = $&step"
  if err gt $worst
    set worst = "$&err"
  end
  if vgmin lt $vgworst
    set vgworst = "$&vgmin"
  end
end
echo "err_lsb = $worst"
echo "vg_min_v = $vgworst"

* SWING MARGIN against the gain at OUT_az, over both runs
setplot dc1
let level = tran1.outaz
meas dc gaz find gain_db when v(otaout)=$&level
let edge = gaz - 6
meas dc lowedge find v(vset) when gain_db=$&edge cross=1
meas dc highedge find v(vset) when gain_db=$&edge cross=last
let margin = 1e3*(highedge - tran1.outmax)
if 1e3*(highedge - tran2.outmax) lt margin
  let margin = 1e3*(highedge - tran2.outmax)
end
if 1e3*(tran1.outmin - lowedge) lt margin
  let margin = 1e3*(tran1.outmin - lowedge)
end
if 1e3*(tran2.outmin - lowedge) lt margin
  let margin = 1e3*(tran2.outmin - lowedge)
end
echo "gain_az_db = $&gaz"
echo "edge_low_v = $&lowedge"
echo "edge_high_v = $&highedge"
echo "margin_mv = $&margin"
.endc
.end
