* guillo first transition from three conversions near 1 LSB
.include $ROOT/spice/guillo.sp

* SUPPLIES AND SOURCES
vavdd avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})
vrefsrc vrefs 0 pwl(0 0 50n 2.0)
rref vrefs vref 50
ibiassrc 0 ibias 10u
rbias ibias 0 10meg

* INPUT
* The first conversion takes the ideal transition, 1 LSB. The control section moves the source
* in the acquisitions of the second and third conversions, while the simulation is paused.
vinsrc vins 0 dc {2.0/256}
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

.tran 1n 17.1u uic

.control
save v(done) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(avdd) v(dvdd)
+ v(xdut.xana.out) v(xdut.xana.strobe) v(xdut.xana.xcomp.sample)

let lsb = 2.0/256
* The checking inputs lie this far below and above the estimate, in LSB.
let spread = 0.25
let inputs = vector(3)
let inputs[0] = 1
let estimates = vector(3)
let codes = vector(3)
let residues = vector(3)

* The first conversion starts on the 49th rising edge after PD falls (5 us) and each one takes
* 4 us. Every pause falls 0.5 us into the next acquisition, after DOUT has been updated.
stop when time > 9.5u
run
let supply = -1e9
let logic = -1e9
meas tran supply find v(avdd) at=1u
meas tran logic find v(dvdd) at=1u
if (supply lt 0) or (logic lt 0)
  echo "offset: supply levels not measured"
  quit 1
end
let switching = supply/2
let half = logic/2

let n = 1
while n le 3
  set index = "$&n"
  let start = 5e-6 + 4e-6*(n - 1)

  * CONTINUE TO THE NEXT PAUSE
  if n gt 1
    delete all
    if n lt 3
      let halt = start + 4.5e-6
      stop when time > $&halt
    end
    let level = inputs[n - 1]*lsb
    alter vinsrc dc = $&level
    resume
  end

  * EVENTS OF THIS CONVERSION
  * A failed measure keeps its old value in this session, so each one starts from an impossible
  * value and is checked.
  let tstore = -1e9
  let tstrobe = -1e9
  let tdone = -1e9
  let outaz = -1e9
  let outref = -1e9
  let outbit8 = -1e9
  let got = -1e9
  let bit8 = -1e9
  let taz = start + 2.24e-6
  let opens = start + 2.2e-6
  let closes = start + 2.4e-6
  meas tran tstore when v(xdut.xana.xcomp.sample)=$&switching fall=1 from=$&opens to=$&closes
  let opens = start + 3.8e-6
  let closes = start + 3.9e-6
  meas tran tstrobe when v(xdut.xana.strobe)=$&switching rise=1 from=$&opens to=$&closes
  let opens = start + 3.95e-6
  let closes = start + 4.1e-6
  meas tran tdone when v(done)=$&half rise=1 from=$&opens to=$&closes

  * LEVELS AT OUT
  * OUT is read before the auto-zero switch opens, when the comparator's storage switches open
  * (the level that it compares against), and at the bit-8 strobe.
  meas tran outaz find v(xdut.xana.out) at=$&taz
  meas tran outref find v(xdut.xana.out) at=$&tstore
  meas tran outbit8 find v(xdut.xana.out) at=$&tstrobe

  * CODE
  let code = (v(dout7) gt half)*128 + (v(dout6) gt half)*64 + (v(dout5) gt half)*32
  + + (v(dout4) gt half)*16 + (v(dout3) gt half)*8 + (v(dout2) gt half)*4 + (v(dout1) gt half)*2
  + + (v(dout0) gt half)
  let tread = tdone + 50e-9
  meas tran got find code at=$&tread
  meas tran bit8 find v(dout0) at=$&tread

  let failed = (tstore lt 0) + (tstrobe lt 0) + (tdone lt 0) + (outaz lt -1) + (outref lt -1)
  + + (outbit8 lt -1) + (got lt 0) + (bit8 lt -1)
  if failed gt 0
    echo "offset: a measure of conversion $&n failed"
    quit 1
  end

  * ESTIMATE
  * Bit 8 decides on the residue VIN - (D7 + 1) LSB, where D7 is the code of bits 1 to 7, and
  * the residue appears at OUT halved. The transition that it places is taken as the first one
  * shifted by D7 LSB.
  let upper = got - (bit8 gt half)
  let applied = inputs[n - 1]
  let residue = outbit8 - outref
  let estimate = applied - 2*residue/lsb - upper - 1
  let pedestal = 1e3*(outref - outaz)
  let residue_mv = 1e3*residue
  let codes[n - 1] = got
  let residues[n - 1] = residue
  let estimates[n - 1] = estimate
  echo "vin_{$index}_lsb = $&applied"
  echo "code_{$index} = $&got"
  echo "pedestal_{$index}_mv = $&pedestal"
  echo "residue_{$index}_mv = $&residue_mv"
  echo "ft_estimate_{$index}_lsb = $&estimate"

  * CHECKING INPUTS
  if n eq 1
    echo "ft_estimate_lsb = $&estimate"
    let inputs[1] = 1 + estimate - spread
    let inputs[2] = 1 + estimate + spread
  end

  let n = n + 1
end

* RESULT
* The codes of the second and third conversions must bracket the transition. Within that
* bracket the mean of their estimates stands, since each is linear in its own residue.
let below_code = codes[1]
let above_code = codes[2]
if (below_code ne 0) or (above_code ne 1)
  echo "offset: codes $&below_code and $&above_code do not bracket the transition"
  quit 1
end
let gain = (residues[2] - residues[1])/((inputs[2] - inputs[1])*lsb)
echo "residue_gain = $&gain"
let below = inputs[1] - 1
let above = inputs[2] - 1
let ft = (estimates[1] + estimates[2])/2
if (ft lt below) or (ft gt above)
  echo "offset: estimate $&ft lies outside the bracket of the codes and is clipped to it"
end
if ft lt below
  let ft = below
end
if ft gt above
  let ft = above
end
echo "ft_lsb = $&ft"
.endc
.end
