* S plates close on the outer phases (phi1, phi2) and T plates on the inner ones (phi1e, phi2e), so a
* T plate always closes after its S plate and opens before it. The share switch opens first while both
* S plates are held, and its channel charge splits evenly between t1 and t2.
* The share switch is an NMOS alone. A PMOS holds channel charge only above its threshold, so with one
* beside it the dummies would release more charge as the share closes than the switch takes, about
* 0.6 mV on bit 1.
* Both C2.S switches open while C2.T floats, so they turn off slowly and their channel charge drains to
* VG or VSS. The VG switch carries one full-size dummy on VG.
* Each C2.S switch closes only once the other's gate has fallen below about 0.9 V, and a subtract's
* share only once the VG switch is commanded on, so C2 takes its charge through VG however slow the
* drawn wiring makes the S-plate drivers. C2.T closes only once one of the C2.S switches is commanded
* on, so C2.S cannot be pushed below VSS, where the off VG switch would conduct.
* Each C2.S switch leaves a little of its channel charge on C2.S as it opens. The VSS switch's part
* reaches VG when the VG switch closes, and the VG switch's part leaves through VSS, so the two cancel
* only if both gates fall alike. Each gate therefore carries a sense inverter, the same slow-off and
* the same wire. With the VG switch's gate falling twice as fast, every bit's weight was off by about
* 1 mV. A threshold or mobility mismatch between the two switches or their slow-off inverters moves
* every weight by the same amount, so the switches have the shortest L and the slow-off NMOS a large
* area.
* In the interlocking gates the input that rises last drives the top NMOS, so the stack's inner nodes
* sit at VSS when it switches and no Newton iterate can run away there.
* t1 and t2 see the same devices in the same states during a share, so their parasitics match. C1.S
* reaches VSS through an on copy of the C2.S switch.
* Junction areas follow the kit's default formula (as = 0).

.include guillo_gates.sp

* Inverter with a low threshold that tells when a C2.S switch's gate is off
.subckt guillo_divider_sense in out avdd vss
XMN out in vss vss sg13_hv_nmos w=4u l=0.6u $ with the weaker PMOS, trips at 0.87 V to 1.0 V over the corners
XMP out in avdd avdd sg13_hv_pmos w=1u l=1u
.ends guillo_divider_sense

* Inverter with a slow fall for the C2.S switches
.subckt guillo_divider_slowoff in out avdd vss
XMN out in vss vss sg13_hv_nmos w=1.2u l=4u $ about 2 ns fall into the switch's gate, the sense inverter and 30 fF of wire at tt, large for matching
XMP out in avdd avdd sg13_hv_pmos w=2u l=0.5u $ fast rise
.ends guillo_divider_slowoff

.subckt guillo_divider vref vg t1 t2 phi1 phi1e phi2 phi2e share sub dadd acqt avdd vss

* CAPACITORS
XC1 t1 c1s cap_cmim w=25.82u l=25.82u $ Cu = 1 pF, 0.04 % sigma by the kit's mismatch model
XC2 t2 c2s cap_cmim w=25.82u l=25.82u
XCP1 t1 vss cparasitic c=45f $ T plate and wire, from the drawn core
XCP2 t2 vss cparasitic c=45f
XCPS1 c1s vss cparasitic c=30f $ S plate over the substrate and wire, from the drawn core
XCPS2 c2s vss cparasitic c=30f

* CONTROL DECODE
XNSS share sub sharesub_b avdd vss guillo_nand2_wide
XISS sharesub_b sharesub avdd vss guillo_inv_wide
XIDA dadd dadd_b avdd vss guillo_inv_wide
XIAQ acqt acqt_b avdd vss guillo_inv_wide

* SHARE: t1 to t2 on phi1e
XNOK s2vg_b sharesub share_ok avdd vss guillo_nand2_wide $ holds a subtract's share until the VG switch is commanded on
XNSH share_ok phi1e share share_x avdd vss guillo_nand3_wide
XDSN share_x share_n avdd vss guillo_inv_wide
XISP share_x share_y avdd vss guillo_inv_wide
XDSP share_y share_p avdd vss guillo_inv_wide
XMSHN t1 share_n t2 vss sg13_hv_nmos w=1.125u l=0.45u $ the W/L of 1.5/0.6, which settles the share to 40 uV at ss_hot, at the shortest L
XMSHN1 t1 share_p t1 vss sg13_hv_nmos w=0.56u l=0.45u $ half-size dummies, both sides
XMSHN2 t2 share_p t2 vss sg13_hv_nmos w=0.56u l=0.45u

* C1 TO VREF in acquisition
XIRF acqt ref_p avdd vss guillo_inv_wide
XIRN ref_p ref_n avdd vss guillo_inv_wide
XMRFN vref ref_n t1 vss sg13_hv_nmos w=0.5u l=0.6u $ charges 1 pF to VREF in 2 us with room to spare
XMRFP vref ref_p t1 avdd sg13_hv_pmos w=1u l=0.5u
XMRFN1 t1 ref_p t1 vss sg13_hv_nmos w=0.25u l=0.6u $ dummies on the plate side
XMRFP1 t1 ref_n t1 avdd sg13_hv_pmos w=0.2u l=0.5u $ under half size, see the linearity note below

* C2.T TO VSS in acquisition and on phi2e
* The dummy turns on only after the switch is off, so that it takes its channel from t2.
XNTG acqt_b phi2e_b t2g_x avdd vss guillo_nand2_wide
XIP2E phi2e phi2e_b avdd vss guillo_inv_wide
XNS2 s2vg_b s2gnd_b s2_on avdd vss guillo_nand2_wide $ high while either C2.S switch is commanded on
XIT2 s2_on t2g_x t2g_b avdd vss guillo_nand2_wide $ C2.T closes only after C2.S, so C2.S never floats below VSS
XIT3 t2g_b t2g avdd vss guillo_inv_wide
XIT4 t2g t2g_late avdd vss guillo_inv_wide
XMT2 t2 t2g vss vss sg13_hv_nmos w=1.125u l=0.45u $ the W/L of 1.5/0.6, which with the C2.S switch empties C2 from 1.1 V to 10 uV within phi2e at ss_hot
XMT2D t2 t2g_late t2 vss sg13_hv_nmos w=0.48u l=0.45u $ under half size, since t2 takes only about 40 % of the switch's charge through the C2.S switch

* MATCHING LOADS
* t1 carries an off copy of the C2.T switch and t2 an off copy of the VREF switch, each with its
* dummies on, which are the states of the real ones during a share. C1.S carries the two C2.S
* switches, one on and one off.
XMT1 t1 vss vss vss sg13_hv_nmos w=1.125u l=0.45u
XMT1D t1 avdd t1 vss sg13_hv_nmos w=0.48u l=0.45u
XMR2N vref vss t2 vss sg13_hv_nmos w=0.5u l=0.6u
XMR2P vref avdd t2 avdd sg13_hv_pmos w=1u l=0.5u
XMR2N1 t2 avdd t2 vss sg13_hv_nmos w=0.25u l=0.6u
XMR2P1 t2 vss t2 avdd sg13_hv_pmos w=0.2u l=0.5u
XMS1 c1s avdd vss vss sg13_hv_nmos w=2.25u l=0.45u
XMS1X c1s vss vss vss sg13_hv_nmos w=2.25u l=0.45u

* LINEARITY
* The junctions and the on dummies on t1 and t2 hold less charge per volt at high voltage, so each share
* lands low. A gate capacitor on each plate turns on near 0.7 V and bends the other way. The VREF
* switch's PMOS dummies bend the same way above their threshold, so they are trimmed with it.
* At 3.0 V, slow and cold, the on NMOS dummies on t1 lose their channel as t1 nears VREF, which t2
* never reaches, so bit 1 landed low there. The plate switches and their dummies therefore have the
* shortest L at their former W/L.
XMCAP1 vss t1 vss vss sg13_hv_nmos w=0.3u l=0.45u
XMCAP2 vss t2 vss vss sg13_hv_nmos w=0.3u l=0.45u

* C2.S TO VG: subtract in the share (phi1), add in the dump (phi2)
XNVA sharesub phi1 vga_x avdd vss guillo_nand2_wide
XNVB dadd phi2 vgb_x avdd vss guillo_nand2_wide
XNVG vga_x vgb_x s2vg avdd vss guillo_nand2_wide
XIVG gnd_off s2vg s2vg_b avdd vss guillo_nand2_wide $ waits for the VSS switch to be off
XIVG2 s2vg_b s2vg_d avdd vss guillo_divider_slowoff
XSGV s2vg_d vg_off avdd vss guillo_divider_sense
XMSVG vg s2vg_d c2s vss sg13_hv_nmos w=2.25u l=0.45u $ both sides near 0 V, an NMOS is enough; in series with the share and the dump
XMSVG1 vg s2vg_b vg vss sg13_hv_nmos w=2.25u l=0.45u $ full size, as the slow turn-off sends the charge to VG

* C2.S TO VSS otherwise, break before make through the non-overlap
XNGA sharesub_b phi1 gsa_x avdd vss guillo_nand2_wide
XNGB dadd_b phi2 gsb_x avdd vss guillo_nand2_wide
XNGS gsa_x gsb_x acqt_b s2gnd avdd vss guillo_nand3_wide
XIGS vg_off s2gnd s2gnd_b avdd vss guillo_nand2_wide $ waits for the VG switch to be off
XIGS2 s2gnd_b s2gnd_d avdd vss guillo_divider_slowoff
XSGS s2gnd_d gnd_off avdd vss guillo_divider_sense
XMSGN c2s s2gnd_d vss vss sg13_hv_nmos w=2.25u l=0.45u $ as the VG switch, so that C2.S sees the same in add and subtract

* WIRES
* From the drawn core's extraction, rounded to 5 fF, so that the divider bench sees the drawn timing.
XCW1 share_x vss cparasitic c=60f
XCW2 share_n vss cparasitic c=60f
XCW3 share_y vss cparasitic c=40f
XCW4 share_p vss cparasitic c=65f
XCW5 ref_n vss cparasitic c=85f
XCW6 ref_p vss cparasitic c=90f
XCW7 t2g vss cparasitic c=60f
XCW8 t2g_b vss cparasitic c=55f
XCW9 s2vg_d vss cparasitic c=30f
XCW10 s2vg_b vss cparasitic c=105f
XCW11 s2gnd_d vss cparasitic c=30f
XCW12 s2gnd_b vss cparasitic c=80f
XCW13 sharesub vss cparasitic c=55f
XCW14 sharesub_b vss cparasitic c=65f
XCW15 t2g_x vss cparasitic c=30f
XCW16 vga_x vss cparasitic c=70f
XCW17 vgb_x vss cparasitic c=70f
XCW18 s2vg vss cparasitic c=30f
XCW19 gsa_x vss cparasitic c=70f
XCW20 gsb_x vss cparasitic c=50f
XCW21 s2gnd vss cparasitic c=35f
XCW22 dadd_b vss cparasitic c=45f
XCW23 acqt_b vss cparasitic c=50f
XCW24 phi2e_b vss cparasitic c=20f
XCW25 t2g_late vss cparasitic c=50f
XCW26 gnd_off vss cparasitic c=20f
XCW27 share_ok vss cparasitic c=25f
XCW28 s2_on vss cparasitic c=30f
XCW29 vg_off vss cparasitic c=25f
.ends guillo_divider
