* guillo_ota open-loop gain, swing, GBW, gm, slew, settling, supply current, offset and noise
.include $ROOT/spice/guillo_gates.sp
.include $ROOT/spice/guillo_ota.sp
.options sparse

* SUPPLIES
vavdd avdd 0 {vdd}
vsupplyol avdd_ol 0 {vdd}
vsupplypd avdd_pd 0 {vdd}
vcm cm 0 1.5
ven en 0 {vdd}
voff enoff 0 0

* BIAS
* Every OTA has its own pair of unit diodes, so that no test disturbs another through the bias lines.
ibiasnol avdd nbias_ol 10u
XMBIASNOL nbias_ol nbias_ol 0 0 sg13_hv_nmos w=4u l=1u
ibiaspol pbias_ol 0 10u
XMBIASPOL pbias_ol pbias_ol avdd avdd sg13_hv_pmos w=13u l=1u
ibiasngm avdd nbias_gm 10u
XMBIASNGM nbias_gm nbias_gm 0 0 sg13_hv_nmos w=4u l=1u
ibiaspgm pbias_gm 0 10u
XMBIASPGM pbias_gm pbias_gm avdd avdd sg13_hv_pmos w=13u l=1u
ibiasnslew avdd nbias_slew 10u
XMBIASNSLEW nbias_slew nbias_slew 0 0 sg13_hv_nmos w=4u l=1u
ibiaspslew pbias_slew 0 10u
XMBIASPSLEW pbias_slew pbias_slew avdd avdd sg13_hv_pmos w=13u l=1u
ibiasnup avdd nbias_up 10u
XMBIASNUP nbias_up nbias_up 0 0 sg13_hv_nmos w=4u l=1u
ibiaspup pbias_up 0 10u
XMBIASPUP pbias_up pbias_up avdd avdd sg13_hv_pmos w=13u l=1u
ibiasndown avdd nbias_down 10u
XMBIASNDOWN nbias_down nbias_down 0 0 sg13_hv_nmos w=4u l=1u
ibiaspdown pbias_down 0 10u
XMBIASPDOWN pbias_down pbias_down avdd avdd sg13_hv_pmos w=13u l=1u
ibiasnnoise avdd nbias_noise 10u
XMBIASNNOISE nbias_noise nbias_noise 0 0 sg13_hv_nmos w=4u l=1u
ibiaspnoise pbias_noise 0 10u
XMBIASPNOISE pbias_noise pbias_noise avdd avdd sg13_hv_pmos w=13u l=1u
ibiasnpd avdd nbias_pd 10u
XMBIASNPD nbias_pd nbias_pd 0 0 sg13_hv_nmos w=4u l=1u
ibiasppd pbias_pd 0 10u
XMBIASPPD pbias_pd pbias_pd avdd avdd sg13_hv_pmos w=13u l=1u

* OPEN LOOP THROUGH A SERVO
* The inductor closes the loop at DC only and the capacitor holds inn at the AC source above 1 Hz.
rcmol cm inp_ol 37.5k
XCCMOL inp_ol 0 cap_cmim w=25.82u l=25.82u
XOL inp_ol inn_ol out_ol nbias_ol pbias_ol en avdd_ol 0 guillo_ota
XCLOADOL out_ol 0 cap_cmim w=30.55u l=30.55u
eservool sense_ol 0 out_ol 0 1
vshift sense_ol shifted_ol dc 0
lservool shifted_ol inn_ol 1t
cservool inn_ol drive_ol 1
vacol drive_ol cm dc 0 ac 1

* TRANSCONDUCTANCE INTO A HELD OUTPUT
rcmgm cm inp_gm 37.5k
XCCMGM inp_gm 0 cap_cmim w=25.82u l=25.82u
vingm inn_gm cm dc 0 ac 1
XGM inp_gm inn_gm out_gm nbias_gm pbias_gm en avdd 0 guillo_ota
vholdgm out_gm 0 1.5

* SLEW AS A FOLLOWER
vstepslew stepslew 0 pulse(1.25 1.75 20n 1n 1n 100n 200n)
rstepslew stepslew inp_slew 100
XSLEW inp_slew out_slew out_slew nbias_slew pbias_slew en avdd 0 guillo_ota
XCLOADSLEW out_slew 0 cap_cmim w=30.55u l=30.55u

* FIRST STEP IN THE SUBTRACT SHARE CONFIGURATION
* The network starts released, with Cs.T held at VIN and C1.T at VREF until 15 ns. From 20 ns the
* Cs.T and share switches turn on with 5 ns gate edges, so Cs.T falls to VSS while C1 and C2
* share. VIN = 2.0 V moves out up by 0.5 V and VIN = 0 moves it down by 0.5 V. The 1 Gohm
* resistors give VG and inn their operating point at the auto-zero level (poles below 100 Hz).
vgateon gateon 0 pwl(0 0 20n 0 25n {vdd})
vgateonb gateonb 0 pwl(0 {vdd} 20n {vdd} 25n 0)
vgatehold gatehold 0 pwl(0 {vdd} 15n {vdd} 16n 0)
vgateholdb gateholdb 0 pwl(0 0 15n 0 16n {vdd})
vref vrefsource 0 2.0
vinup vinsource_up 0 2.0
vindown vinsource_down 0 0
.subckt bench_share inp inn out vg vinsource vrefsource gateon gateonb gatehold gateholdb nbias pbias en avdd vss
XOTA inp inn out nbias pbias en avdd vss guillo_ota
XCF1 out vg cap_cmim w=25.82u l=25.82u
XCF2 out vg cap_cmim w=25.82u l=25.82u
XCOZ1 inn vg cap_cmim w=25.82u l=25.82u
XCOZ2 inn vg cap_cmim w=25.82u l=25.82u
XCS cst vg cap_cmim w=25.82u l=25.82u
XC2 c2t c2s cap_cmim w=25.82u l=25.82u
XC1 c1t vss cap_cmim w=25.82u l=25.82u
XCCOMP out vss cap_cmim w=14.14u l=14.14u
XCWIRE out vss cparasitic c=5f
rdcinn inn out 1g
rdcvg vg vss 1g
rdcc2t c2t vss 1g
rdcc2s c2s vss 1g
rin vinsource vin 10k
rref vrefsource vref 50
XSVG vg vss vss vss sg13_hv_nmos w=4u l=0.6u
XSAZN out vss inn vss sg13_hv_nmos w=4u l=0.6u
XSAZP out avdd inn avdd sg13_hv_pmos w=8u l=0.5u
XSCSVSS cst gateon vss vss sg13_hv_nmos w=2u l=0.6u
XSCSVINN cst gatehold vin vss sg13_hv_nmos w=2u l=0.6u
XSCSVINP cst gateholdb vin avdd sg13_hv_pmos w=4u l=0.5u
XSC2SVG c2s avdd vg vss sg13_hv_nmos w=2u l=0.6u
XSC2SVSS c2s vss vss vss sg13_hv_nmos w=2u l=0.6u
XSC2TVSS c2t vss vss vss sg13_hv_nmos w=2u l=0.6u
XSSHAREN c1t gateon c2t vss sg13_hv_nmos w=2u l=0.6u
XSSHAREP c1t gateonb c2t avdd sg13_hv_pmos w=4u l=0.5u
XSC1VREFN c1t gatehold vref vss sg13_hv_nmos w=2u l=0.6u
XSC1VREFP c1t gateholdb vref avdd sg13_hv_pmos w=4u l=0.5u
.ends bench_share
rcmup cm inp_up 37.5k
XCCMUP inp_up 0 cap_cmim w=25.82u l=25.82u
XUP inp_up inn_up out_up vg_up vinsource_up vrefsource gateon gateonb gatehold gateholdb nbias_up pbias_up en avdd 0 bench_share
rcmdown cm inp_down 37.5k
XCCMDOWN inp_down 0 cap_cmim w=25.82u l=25.82u
XDOWN inp_down inn_down out_down vg_down vinsource_down vrefsource gateon gateonb gatehold gateholdb nbias_down pbias_down en avdd 0 bench_share

* NOISE
* The inputs are driven without the divider, so that only the OTA and its bias devices count.
vinpnoise inp_noise 0 1.5
XNOISE inp_noise inn_noise out_noise nbias_noise pbias_noise en avdd 0 guillo_ota
XCLOADNOISE out_noise 0 cap_cmim w=30.55u l=30.55u
eservonoise sense_noise 0 out_noise 0 1
lservonoise sense_noise inn_noise 1t
cservonoise inn_noise drive_noise 1
vacnoise drive_noise cm dc 0 ac 1

* POWER-DOWN
XPD cm cm out_pd nbias_pd pbias_pd enoff avdd_pd 0 guillo_ota
XCLOADPD out_pd 0 cap_cmim w=14.14u l=14.14u

.control
set num_threads=1

* GAIN AGAINST OUTPUT LEVEL
* The servo holds out at 1.5 V plus vshift. The small-signal gain is taken from the DC sweep
* as d(out)/d(inn - inp), which agrees with an AC run at each level within 0.1 dB.
dc vshift -1.4 1.9 0.01
let inputdiff = v(inn_ol) - v(inp_ol)
let gain = db(abs(deriv(v(out_ol))/deriv(inputdiff)))
meas dc gaincenter find gain at=0
let threshold = gaincenter - 6
meas dc gainmin min gain from=-0.6 to=0.6
meas dc shiftlow when gain=$&threshold cross=last from=-1.4 to=0
meas dc shifthigh when gain=$&threshold cross=1 from=0 to=1.9
meas dc outlow find v(out_ol) at=shiftlow
meas dc outhigh find v(out_ol) at=shifthigh
echo gain_db = $&gaincenter
echo gain_min_db = $&gainmin
echo out_low_v = $&outlow
echo out_high_v = $&outhigh

* OPERATING POINT AT OUT = 1.5 V
alter vshift dc = 0
op
let iavdd = -i(vsupplyol)*1e6
let offset = (v(out_ol) - v(inp_ol))*1e3
let ipd = -i(vsupplypd)*1e9
let outpd = v(out_pd)
echo iavdd_ua = $&iavdd
echo offset_mv = $&offset
echo ipd_na = $&ipd
echo out_pd_v = $&outpd

* GBW INTO 1.4 PF AND GM
ac dec 20 1k 1g
let openloop = mag(v(out_ol))/mag(v(inn_ol) - v(inp_ol))
meas ac gbw when openloop=1 fall=1
let gbwmhz = gbw/1e6
let gm = mag(i(vholdgm))*1e3
meas ac gmlow find gm at=100k
echo gbw_mhz = $&gbwmhz
echo gm_ms = $&gmlow

* NOISE, AN ESTIMATE FROM .NOISE OF THE OPEN LOOP
noise v(out_noise) vacnoise dec 20 1 1g
let noiseuv = inoise_total*1e6
echo noise_uv = $&noiseuv

* SLEW AND SETTLING
save v(out_slew) v(out_up) v(out_down)
tran 0.05n 300n 0 0.1n
meas tran riselow when v(out_slew)=1.4 rise=1
meas tran risehigh when v(out_slew)=1.6 rise=1
meas tran fallhigh when v(out_slew)=1.6 fall=1
meas tran falllow when v(out_slew)=1.4 fall=1
let slewrise = 0.2/(risehigh - riselow)/1e6
let slewfall = 0.2/(falllow - fallhigh)/1e6
let slew = slewrise
if slewfall < slew
  let slew = slewfall
end
echo slew_rise_vus = $&slewrise
echo slew_fall_vus = $&slewfall
echo slew_vus = $&slew
meas tran finalup avg v(out_up) from=250n to=300n
meas tran finaldown avg v(out_down) from=250n to=300n
meas tran atup find v(out_up) at=60n
meas tran atdown find v(out_down) at=60n
let errup = abs(atup - finalup)*1e3
let errdown = abs(atdown - finaldown)*1e3
let stepup = finalup - v(out_up)[0]
let stepdown = finaldown - v(out_down)[0]
let settle = errup
if errdown > settle
  let settle = errdown
end
echo step_up_v = $&stepup
echo step_down_v = $&stepdown
echo settle_up_mv = $&errup
echo settle_down_mv = $&errdown
echo settle_err_mv = $&settle
.endc
.end
