* guillo one conversion from power-up at the input vinv
.include $ROOT/spice/guillo.sp

* SUPPLIES AND SOURCES
vavdd avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})
vrefsrc vrefs 0 pwl(0 0 50n 2.0)
rref vrefs vref 50
ibiassrc 0 ibias 10u
rbias ibias 0 10meg

* INPUT
.param vinv=1.0
vinsrc vins 0 {vinv}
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

.tran 1n 9.2u uic

.control
save v(vins) v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dvdd)
run
meas tran logic find v(dvdd) at=1u
let half = logic/2
let code = (v(dout7) gt half)*128 + (v(dout6) gt half)*64 + (v(dout5) gt half)*32
+ + (v(dout4) gt half)*16 + (v(dout3) gt half)*8 + (v(dout2) gt half)*4 + (v(dout1) gt half)*2
+ + (v(dout0) gt half)
meas tran tdone when v(done)=$&half rise=1
let tread = tdone + 50e-9
meas tran got find code at=$&tread
meas tran vinv find v(vins) at=1u
let ideal = floor(vinv/(2.0/256))
echo "vin_v = $&vinv"
echo "code = $&got"
echo "ideal_code = $&ideal"
.endc
.end
