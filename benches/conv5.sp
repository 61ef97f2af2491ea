* guillo five conversions from power-up, code centres across the range
.include $ROOT/spice/guillo.sp

* SUPPLIES AND SOURCES
vavdd avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})
vrefsrc vrefs 0 pwl(0 0 50n 2.0)
rref vrefs vref 50
ibiassrc 0 ibias 10u
rbias ibias 0 10meg

* INPUT
* Codes 3, 64, 128, 191 and 252 at their centres, (k + 0.5) LSB. Each value is applied 1.5 us
* before the conversion that takes it starts; the first starts on the 49th rising edge after PD falls.
vinsrc vins 0 pwl(0 {3.5*2/256} 7.5u {3.5*2/256} 7.51u {64.5*2/256} 11.5u {64.5*2/256}
+ 11.51u {128.5*2/256} 15.5u {128.5*2/256} 15.51u {191.5*2/256} 19.5u {191.5*2/256}
+ 19.51u {252.5*2/256})
rin vins vin 10k

* DIGITAL PINS
vclk clk 0 pulse(0 {dvdd} 100n 1n 1n 49n 100n)
vrstn rstn 0 pwl(0 0 60n 0 61n {dvdd})
vpd pd 0 pwl(0 {dvdd} 120n {dvdd} 121n 0)
vstart start 0 pwl(0 0 60n 0 61n {dvdd})

xdut vin vref ibias clk start rstn pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
+ avdd dvdd 0 guillo
cdone done 0 20f
cd7 dout7 0 20f
cd6 dout6 0 20f
cd5 dout5 0 20f
cd4 dout4 0 20f
cd3 dout3 0 20f
cd2 dout2 0 20f
cd1 dout1 0 20f
cd0 dout0 0 20f

.tran 1n 25.2u uic

.control
save v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(avdd) v(dvdd)
+ i(vavdd) i(vdvdd) i(vrefsrc) v(ibias) v(xdut.xana.xcore.vg) v(xdut.xana.xcore.xdiv.c2s)
+ v(xdut.xana.xcore.xacc.cst)
run
meas tran supply find v(avdd) at=1u
meas tran logic find v(dvdd) at=1u
let half = logic/2
let code = (v(dout7) gt half)*128 + (v(dout6) gt half)*64 + (v(dout5) gt half)*32
+ + (v(dout4) gt half)*16 + (v(dout3) gt half)*8 + (v(dout2) gt half)*4 + (v(dout1) gt half)*2
+ + (v(dout0) gt half)
let expected = vector(5)
let expected[0] = 3
let expected[1] = 64
let expected[2] = 128
let expected[3] = 191
let expected[4] = 252
let worst = 0
let n = 1
while n le 5
  meas tran tdone when v(done)=$&half rise=$&n
  let tread = tdone + 50e-9
  meas tran got find code at=$&tread
  let err = abs(got - expected[n - 1])
  echo "code_$&n = $&got"
  if err gt worst
    let worst = err
  end
  if n eq 1
    let tfirst = tdone
  end
  let n = n + 1
end
echo "err_max_lsb = $&worst"

* CLOCKS A CONVERSION
let clocks = (tdone - tfirst)/(4*100e-9)
echo "conv_clocks = $&clocks"

* POWER over the last four conversions, every supply and reference pin
let power = -(v(avdd)*i(vavdd) + v(dvdd)*i(vdvdd) + 2.0*i(vrefsrc)) + 10e-6*v(ibias)
meas tran energy integ power from=$&tfirst to=$&tdone
let power_mw = 1e3*energy/(tdone - tfirst)
echo "power_mw = $&power_mw"

* GATE STRESS on the switches of the nodes that swing beyond the rails
let vg = v(xdut.xana.xcore.vg)
let c2s = v(xdut.xana.xcore.xdiv.c2s)
let cst = v(xdut.xana.xcore.xacc.cst)
meas tran vgmin min vg from=5u to=$&tdone
meas tran c2smin min c2s from=5u to=$&tdone
meas tran cstmin min cst from=5u to=$&tdone
let low = vgmin
if c2smin lt low
  let low = c2smin
end
if cstmin lt low
  let low = cstmin
end
let stress = supply - low
echo "vgs_max_v = $&stress"
echo "vgd_max_v = $&stress"
.endc
.end
