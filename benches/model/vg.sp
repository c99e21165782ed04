model bench, nominal point: stray capacitance at the virtual grounds and the integrators' noise in phase 2
* Both stages held in the transfer state of LO state 0 (phase 2: A -> I straight, B -> Q straight; stage 2
* integrating c1 and its DAC), every switch in that position: P1, P1D and reset low, P2 and P2D high, A's code
* bits at 1 (unit k's p side on VREFP), B's and the DACs' at 0.
* Copy F (the virtual grounds forced): each virtual-ground pair driven by vgcm +- 1/2 (AC), the outputs held at
* vcm by sources (AC ground). The current of a source is j w C_side: the whole capacitance from that virtual
* ground to AC ground in differential drive (CF, the array or c1 and DAC steered there, wiring from the
* extraction, switch junctions, the OTA's input pair at its operating point). Figures cvg1p, cvg1n (vgip, vgin;
* the other integrator's vgqp, vgqn are driven too), cvg2p, cvg2n (stage 2 of I), in F, at 1 MHz.
* tools/model_bench.py takes cp = C_side - CF - Cin with CF and Cin from the same corner's capacitances.
* Copy N (free): the same circuit with the OTAs closing their loops; 10 Mohm (noiseless) across each feedback capacitor gives
* the virtual grounds a DC point (at 1 MHz it is 150 times CF1's impedance). Figures onoise1_v, onoise2_v: the total noise of
* the differential voltage across CF1 of I and across CF2 of I (the charge that the end of phase 2 leaves on
* them) from .noise, 1 MHz to 100 GHz: the switches' thermal noise and the OTAs' in their closed loops; below
* 1 MHz (flicker, in band) left out.
* An estimate: ngspice has no periodic noise analysis and its devices are silent in transient.
* DC points of the capacitor-only nodes (the bench's, never the IP's): each CMFB node closed through 10 Mohm by
* the switched-capacitor CMFB's DC law (cmc = mean(out) - vcm + vbp), as benches/ota1_swing.sp; stage 2's
* shorted c1 left plates (common mode only) through the configuration's 1 Tohm from every node.

* --- OPTIONS ---------------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* --- FORCE -----------------------------------------------------------------------------------------
VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
VREFP vrefp_s 0 dc {vcm + vref / 2} ac 0
RVREFP vrefp_s vrefp 10
VREFN vrefn_s 0 {vcm - vref / 2}
RVREFN vrefn_s vrefn 10
VCM vcm_s 0 {vcm}
RVCM vcm_s vcm 10
VINP inp 0 {vcm}
VINN inn 0 {vcm}
IIB 0 ibias 10u
RIB ibias 0 10meg
VHI hi 0 {vdd}
VLO lo 0 0

* --- DUT: one copy of both stages, held in phase 2 -----------------------------------------------------------------------------------
.subckt vgstage vdd vrefp vrefn vcm inp inn ibias hi lo vgcm vgip vgin oip oin vgqp vgqn oqp oqn
+ vg2ip vg2in w2ip w2in vg2qp vg2qn w2qp w2qn
xbias vdd 0 ibias vbn vbp vbcn vbcp vgcm vgb bias
xdec vdd 0 vrefp vrefn vcm vgcm vgb decap
* s1net: ph1 ph1b ph1d ph1db rst rstb; a_ip a_in a_qp a_qn b_ip b_in b_qp b_qn; A's selects (bit 1: hi on, hib
* low, lo off, lob high); B's (bit 0: hi off, hib high, lo on, lob low)
xs1 vdd 0 inp inn vrefp vrefn vgcm vgb vgip vgin oip oin vgqp vgqn oqp oqn
+ lo hi lo hi lo hi
+ hi lo lo lo lo lo hi lo
+ hi hi hi lo lo lo lo lo lo hi hi hi
+ lo lo lo hi hi hi hi hi hi lo lo lo s1net
xa1i vdd 0 vgin vgip oip oin cmc1i vbn vbp vbcn vbcp ota1_amp
xc1i vdd 0 oip oin cmc1i vcm vbp lo hi hi lo ota1_cmfb
xr1i vdd 0 oip oin cmc1i vcm vbp lo hi ota1_rst
bcm1i cdc1i 0 V = 0.5 * (v(oip) + v(oin)) - v(vcm) + v(vbp)
rcm1i cdc1i cmc1i 10Meg
xa1q vdd 0 vgqn vgqp oqp oqn cmc1q vbn vbp vbcn vbcp ota1_amp
xc1q vdd 0 oqp oqn cmc1q vcm vbp lo hi hi lo ota1_cmfb
xr1q vdd 0 oqp oqn cmc1q vcm vbp lo hi ota1_rst
bcm1q cdc1q 0 V = 0.5 * (v(oqp) + v(oqn)) - v(vcm) + v(vbp)
rcm1q cdc1q cmc1q 10Meg
* s2net of I and Q: ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb; DAC bits 0 (dh off, dhb high, dl on, dlb low)
xs2i vdd 0 oip oin vg2ip vg2in w2ip w2in vrefp vrefn vgcm vgb lo hi lo hi hi lo hi lo lo hi
+ lo lo lo hi hi hi hi hi hi lo lo lo s2net
xs2q vdd 0 oqp oqn vg2qp vg2qn w2qp w2qn vrefp vrefn vgcm vgb lo hi lo hi hi lo hi lo lo hi
+ lo lo lo hi hi hi hi hi hi lo lo lo s2net
xa2i vdd 0 vg2in vg2ip w2ip w2in cmc2i vbn vbp vbcn vbcp ota2_amp
xc2i vdd 0 w2ip w2in cmc2i vcm vbp lo hi hi lo ota2_cmfb
xr2i vdd 0 w2ip w2in cmc2i vcm vbp lo hi ota2_rst
bcm2i cdc2i 0 V = 0.5 * (v(w2ip) + v(w2in)) - v(vcm) + v(vbp)
rcm2i cdc2i cmc2i 10Meg
xa2q vdd 0 vg2qn vg2qp w2qp w2qn cmc2q vbn vbp vbcn vbcp ota2_amp
xc2q vdd 0 w2qp w2qn cmc2q vcm vbp lo hi hi lo ota2_cmfb
xr2q vdd 0 w2qp w2qn cmc2q vcm vbp lo hi ota2_rst
bcm2q cdc2q 0 V = 0.5 * (v(w2qp) + v(w2qn)) - v(vcm) + v(vbp)
rcm2q cdc2q cmc2q 10Meg
cw_oip oip 0 15f
cw_oin oin 0 15f
cw_oqp oqp 0 15f
cw_oqn oqn 0 15f
cw_w2ip w2ip 0 10f
cw_w2in w2in 0 10f
cw_w2qp w2qp 0 10f
cw_w2qn w2qn 0 10f
.ends vgstage

* copy F: the virtual grounds forced at vgcm +- 1/2 (AC), the outputs at vcm
xf vdd vrefp vrefn vcm inp inn ibias hi lo vgcm_f vgip_f vgin_f oip_f oin_f vgqp_f vgqn_f oqp_f oqn_f
+ vg2ip_f vg2in_f w2ip_f w2in_f vg2qp_f vg2qn_f w2qp_f w2qn_f vgstage
VF1IP vgip_f vgcm_f dc 0 ac 0.5
VF1IN vgin_f vgcm_f dc 0 ac -0.5
VF1QP vgqp_f vgcm_f dc 0 ac 0.5
VF1QN vgqn_f vgcm_f dc 0 ac -0.5
VF2IP vg2ip_f vgcm_f dc 0 ac 0.5
VF2IN vg2in_f vgcm_f dc 0 ac -0.5
VF2QP vg2qp_f vgcm_f dc 0 ac 0.5
VF2QN vg2qn_f vgcm_f dc 0 ac -0.5
VO1IP oip_f vcm dc 0
VO1IN oin_f vcm dc 0
VO1QP oqp_f vcm dc 0
VO1QN oqn_f vcm dc 0
VO2IP w2ip_f vcm dc 0
VO2IN w2in_f vcm dc 0
VO2QP w2qp_f vcm dc 0
VO2QN w2qn_f vcm dc 0
* copy N: the loops closed, 10 Mohm across each feedback capacitor
xn vdd vrefp vrefn vcm inp inn ibias hi lo vgcm_n vgip_n vgin_n oip_n oin_n vgqp_n vgqn_n oqp_n oqn_n
+ vg2ip_n vg2in_n w2ip_n w2in_n vg2qp_n vg2qn_n w2qp_n w2qn_n vgstage
RN1IP vgip_n oip_n 10Meg noisy=0
RN1IN vgin_n oin_n 10Meg noisy=0
RN1QP vgqp_n oqp_n 10Meg noisy=0
RN1QN vgqn_n oqn_n 10Meg noisy=0
RN2IP vg2ip_n w2ip_n 10Meg noisy=0
RN2IN vg2in_n w2in_n 10Meg noisy=0
RN2QP vg2qp_n w2qp_n 10Meg noisy=0
RN2QN vg2qn_n w2qn_n 10Meg noisy=0
* the voltage across each feedback capacitor (the bench's probes: a transconductance into a noiseless 1 ohm)
GCF1P 0 cf1p oip_n vgip_n 1
RCF1P cf1p 0 1 noisy=0
GCF1N 0 cf1n oin_n vgin_n 1
RCF1N cf1n 0 1 noisy=0
GCF2P 0 cf2p w2ip_n vg2ip_n 1
RCF2P cf2p 0 1 noisy=0
GCF2N 0 cf2n w2in_n vg2in_n 1
RCF2N cf2n 0 1 noisy=0

* --- CONTROL ---------------------------------------------------------------------------------------
.control
op
let w1dc_mv = 1e3 * (v(oip_n) - v(oin_n))
let w2dc_mv = 1e3 * (v(w2ip_n) - v(w2in_n))
print w1dc_mv
print w2dc_mv
ac lin 1 1meg 1meg
let cvg1p = -imag(i(vf1ip)) / (2 * pi * 1e6 * 0.5)
let cvg1n = imag(i(vf1in)) / (2 * pi * 1e6 * 0.5)
let cvg2p = -imag(i(vf2ip)) / (2 * pi * 1e6 * 0.5)
let cvg2n = imag(i(vf2in)) / (2 * pi * 1e6 * 0.5)
print cvg1p
print cvg1n
print cvg2p
print cvg2n
* the same copy's unit capacitances (generated by tools/model_bench.py)
@CAPS@
noise v(cf1p, cf1n) vrefp dec 10 1e6 1e11
setplot noise2
let onoise1_v = onoise_total
print onoise1_v
noise v(cf2p, cf2n) vrefp dec 10 1e6 1e11
setplot noise4
let onoise2_v = onoise_total
print onoise2_v
.endc
.end
