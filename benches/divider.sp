* guillo divider: weight of each bit into the virtual ground, subtract and add
.include $ROOT/spice/guillo_divider.sp
.include $ROOT/spice/guillo_clkgen.sp

* SUPPLIES AND REFERENCE
vavdd avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})
vrefsrc vrefs 0 pwl(0 0 50n 2.0)
rref vrefs vref 50

* CLOCKS
* CLK rises at every 100 ns. Step k shares in cycle 10 + 2 (k - 1).
vclk clkpin 0 pulse(0 {dvdd} 100n 1n 1n 49n 100n)
rclk clkpin clkr 100
xlclk dvdd avdd 0 clkr clk sg13g2_LevelUp
xclk clk avdd phi1 phi1e phi2 phi2e strobe avdd 0 guillo_clkgen
cstrobe strobe 0 50f

* CONTROLS
* Each changes in the middle of the phase in which its latch is transparent.
vacq acqt 0 pwl(0 {vdd} 960n {vdd} 960.5n 0)
vshare share 0 pulse(0 {vdd} 960n 0.5n 0.5n 99.5n 200n)
vsubs subs 0 pwl(0 0 50n {vdd})
vsuba suba 0 pwl(0 0 50n {vdd} 1160n {vdd} 1160.5n 0)
vdadd dadda 0 pulse(0 {vdd} 1210n 0.5n 0.5n 99.5n 200n)
vnoadd daddn 0 0

* DIVIDERS INTO IDEAL INTEGRATORS
* The integrators stand for the virtual ground; their output steps are the charge of each bit.
xsub vref vgs t1s t2s phi1 phi1e phi2 phi2e share subs daddn acqt avdd 0 guillo_divider
eints intsub 0 0 vgs 1e6
cints vgs intsub 2p
xadd vref vga t1a t2a phi1 phi1e phi2 phi2e share suba dadda acqt avdd 0 guillo_divider
einta intadd 0 0 vga 1e6
cinta vga intadd 2p

* C2 AT THIS CORNER, IN PF
vcu cunit 0 {(cap_carea*25.82*25.82 + 40e-18*4*25.82)*1e12}
rcu cunit 0 1meg

.tran 0.1n 2.55u uic

.control
save v(cunit) v(intsub) v(intadd) v(t1s) v(t2s) v(t1a) v(t2a)
run
meas tran cu find v(cunit) at=10n
let k = 1
let worstsub = 0
let worstadd = 0
let worstratio = 0
while k le 8
  let c = 10 + 2*(k - 1)
  let ta = c*100e-9 - 3e-9
  let tv = c*100e-9 + 45e-9
  let tb = (c + 1)*100e-9 + 40e-9
  meas tran qsa find v(intsub) at=$&ta
  meas tran qsb find v(intsub) at=$&tb
  meas tran vks find v(t2s) at=$&tv
  meas tran vps find v(t1s) at=$&ta
  if k eq 1
    let vone = vks
  end
  let ideal = vone/2^(k - 1)
  meas tran qaa find v(intadd) at=$&ta
  meas tran qab find v(intadd) at=$&tb
  let esub = 1e3*((qsa - qsb)*2/cu - ideal)
  let eadd = 1e3*((qab - qaa)*2/cu - ideal)
  if k eq 1
    let eadd = 0
  end
  let ratio = 100*(1 - 2*vks/vps)
  echo "weight_err_sub_mv_$&k = $&esub"
  echo "weight_err_add_mv_$&k = $&eadd"
  echo "ratio_err_pct_$&k = $&ratio"
  if abs(esub) gt worstsub
    let worstsub = abs(esub)
  end
  if abs(eadd) gt worstadd
    let worstadd = abs(eadd)
  end
  if abs(ratio) gt worstratio
    let worstratio = abs(ratio)
  end
  let k = k + 1
end
echo "weight_err_sub_max_mv = $&worstsub"
echo "weight_err_add_max_mv = $&worstadd"
echo "ratio_err_max_pct = $&worstratio"
.endc
.end
