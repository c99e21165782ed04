* ota1: differential and common-mode loop gain by Tian's double injection, hold / transfer / reset
*
* The ota1 cell (ota1_amp + ota1_cmfb, exactly as ota1 joins them) is measured in each switch state
* with its own capacitor network and load. Both loops are broken at the two outputs, between the
* amplifier's output (y) and everything it drives (x): the feedback capacitors, the loads and the CMFB's
* sense capacitors. Differential: +-1/2 injected on the two sides; common mode: +1 on both. Voltage and
* current injection each give a one-sided gain; T = (Tv Ti - 1)/(Tv + Ti + 2) (R. Tian et al., "Striving
* for small-signal stability", IEEE Circuits and Devices, 2001). PM = 180 + phase(T) where |T| = 1.
* Reset holds the virtual grounds at vgcm and shorts the outputs, so it has no differential loop: it is
* printed (the peak of |T|) but only the common-mode margin counts there; the CMFB is taken in both of
* its positions during reset (the phases run). pm_deg is the worse of hold and transfer, cmfb_pm_deg the
* worst of all states.
* DC point (capacitor-only nodes): each AC copy holds its virtual grounds through 10 Mohm at vgcm, the level
* that the whole modulator's transient holds them at (the mod bench prints vg_shift_mv, their common mode
* against vgcm); a short transient of the clocked cell in an ideal fixture network prints its own levels
* beside them (vg_*_tr), as a check of the fixture, not of the circuit. The CMFB node cmc is closed through
* 10 Mohm by the switched-capacitor CMFB's own DC law (cmc = mean(out) - vcm + vbp), so the outputs sit at vcm
* as in the transient; both levels are printed beside the transient's. 10 Mohm, not 1 Gohm: at 85 C about
* 0.3 nA leaks onto cmc (the CMFB's off switches to vbp, the PMOS halves' gates) and 0.2 nA off the input
* pair's gates, which through 1 Gohm moved cmc 0.31 V and the virtual grounds 0.18 V (in the circuit Cs
* refreshes cmc every cycle, about 150 kohm); at the loops' crossovers 10 Mohm is under 1% of the capacitors'
* admittance. Fixtures are ideal (switches S, the law B,
* the network capacitors C) and are the bench's only; the cell and its bias cell are transistors.

* --- OPTIONS -------------------------------------------------------------------------------------------
.options rshunt=1e12
* 1 Tohm from every node to ground: gives the transient copy's CMFB node cmc (capacitors and gates only)
* an operating point; far below every admittance that the figures read

* --- PARAMETERS ----------------------------------------------------------------------------------------
.param cf=2.4p
.param cs=0.9p
.param cl1=250f
.param cw=15f
.param clh=265f
.param clx=15f
.param tcyc=15.0916n

* --- FORCE ---------------------------------------------------------------------------------------------
VDD vdd_s 0 {vdd}
RDD vdd_s vdd 1
* supply through 1 ohm
VCMS vcm_s 0 {vcm}
RCM vcm_s vcm 10
* system common mode through 10 ohm
* phase rails of the transient copy (ideal, standing in for clkbuf): 100 ps edges, P1 0 to 7.0 ns, P2 7.5 to 14.5 ns
VPH1 ph1 0 PULSE({vdd} 0 6.95n 100p 100p 7.9916n {tcyc})
VPH1B ph1b 0 PULSE(0 {vdd} 6.95n 100p 100p 7.9916n {tcyc})
* (phase 1 starts high, so that every switched plate has a defined level at the operating point)
VPH2 ph2 0 PULSE(0 {vdd} 7.5n 100p 100p 6.9n {tcyc})
VPH2B ph2b 0 PULSE({vdd} 0 7.5n 100p 100p 6.9n {tcyc})
VRST rst 0 PULSE({vdd} 0 {4*tcyc} 100p 100p {100*tcyc} {200*tcyc})
* reset high for the first 4 cycles
* static rails for the AC copies' CMFB switches (held in a phase's position)
VHI hi 0 {vdd}
VLO lo 0 0
.model swi sw vt={vdd/2} vh=0 ron=100 roff=1e12
* bench-only ideal switch of the transient copy's network
IB_t vdd ib_t 10u
RB_t vdd ib_t 10meg
IB_ol vdd ib_ol 10u
RB_ol vdd ib_ol 10meg
IB_h vdd ib_h 10u
RB_h vdd ib_h 10meg
IB_x vdd ib_x 10u
RB_x vdd ib_x 10meg
IB_r1 vdd ib_r1 10u
RB_r1 vdd ib_r1 10meg
IB_r2 vdd ib_r2 10u
RB_r2 vdd ib_r2 10meg
* IBIAS 10 uA with 10 Mohm across it, one bias cell per copy so that no copy couples into another

* --- DUT ---------------------------------------------------------------------------------------------
* the ota1 level (it joins the leaf cells ota1_amp, ota1_cmfb and ota1_rst; the leaves come from the sign-off)
.include ../spice/ota1.spice
* the bias cell (a configuration that lists it, as qmod.toml does, supplies its own and drops this copy)
.include ../spice/bias.spice
xb_t vdd 0 ib_t vbn_t vbp_t vbcn_t vbcp_t vgcm_t vgb_t bias
xb_ol vdd 0 ib_ol vbn_ol vbp_ol vbcn_ol vbcp_ol vgcm_ol vgb_ol bias
xb_h vdd 0 ib_h vbn_h vbp_h vbcn_h vbcp_h vgcm_h vgb_h bias
xb_x vdd 0 ib_x vbn_x vbp_x vbcn_x vbcp_x vgcm_x vgb_x bias
xb_r1 vdd 0 ib_r1 vbn_r1 vbp_r1 vbcn_r1 vbcp_r1 vgcm_r1 vgb_r1 bias
xb_r2 vdd 0 ib_r2 vbn_r2 vbp_r2 vbcn_r2 vbcp_r2 vgcm_r2 vgb_r2 bias

* transient copy: the clocked ota1 in its integrator, zero input; network ideal switches
VIDD vdd vdd_t 0
* ammeter: the cell's supply current
xt vdd_t 0 vgn_t vgp_t op_t on_t vcm vbn_t vbp_t vbcn_t vbcp_t ph1 ph1b ph2 ph2b 0 vdd_t ota1
CFP_t vgp_t op_t {cf}
CFN_t vgn_t on_t {cf}
CSP_t sp_t vcm {cs}
CSN_t sn_t vcm {cs}
SSP1_t sp_t vgcm_t ph1 0 swi
SSN1_t sn_t vgcm_t ph1 0 swi
SSP2_t sp_t vgp_t ph2 0 swi
SSN2_t sn_t vgn_t ph2 0 swi
* input network: 0.9 pF of array a side (3 Cu), right plates to vgcm in phase 1 and to the virtual ground in phase 2
CLP_t lp_t vgcm_t {cl1}
CLN_t ln_t vgcm_t {cl1}
SLP1_t lp_t op_t ph1 0 swi
SLN1_t ln_t on_t ph1 0 swi
SLP2_t lp_t vcm ph2 0 swi
SLN2_t ln_t vcm ph2 0 swi
* load: stage-2 sampling c1 = 250 fF a side on the outputs in phase 1, reset to vcm in phase 2
CWP_t op_t 0 {cw}
CWN_t on_t 0 {cw}
SRP_t vgp_t vgcm_t rst 0 swi
SRN_t vgn_t vgcm_t rst 0 swi
SRO_t op_t on_t rst 0 swi
* reset: virtual grounds to vgcm, outputs shorted

* open-loop copy for A0: inputs at vgcm +- 1/2 AC, CMFB in its phase-1 position, outputs loaded as in transfer
VIP_ol ip_ol vgcm_ol dc 0 ac 0.5
VIN_ol in_ol vgcm_ol dc 0 ac -0.5
xa_ol vdd 0 ip_ol in_ol op_ol on_ol cmc_ol vbn_ol vbp_ol vbcn_ol vbcp_ol ota1_amp
xc_ol vdd 0 op_ol on_ol cmc_ol vcm vbp_ol hi lo lo hi ota1_cmfb
CWP_ol op_ol 0 {cw}
CWN_ol on_ol 0 {cw}
BCM_ol cdc_ol 0 V = 0.5*(v(op_ol)+v(on_ol)) - v(vcm) + v(vbp_ol)
RCM_ol cdc_ol cmc_ol 10Meg

* state h: hold (phase 1): CF only on the virtual grounds; outputs loaded by stage 2 sampling (c1 250 fF) and 15 fF of wire; CMFB Cs across output-cmc
xa_h vdd 0 vgn_h vgp_h yp_h yn_h cmc_h vbn_h vbp_h vbcn_h vbcp_h ota1_amp
VVP_h xp_h yp_h dc 0 ac 0
VVN_h xn_h yn_h dc 0 ac 0
IIP_h 0 yp_h dc 0 ac 0
IIN_h 0 yn_h dc 0 ac 0
xc_h vdd 0 xp_h xn_h cmc_h vcm vbp_h hi lo lo hi ota1_cmfb
BCM_h cdc_h 0 V = 0.5*(v(xp_h)+v(xn_h)) - v(vcm) + v(vbp_h)
RCM_h cdc_h cmc_h 10Meg
CFP_h vgp_h xp_h {cf}
CFN_h vgn_h xn_h {cf}
CLP_h xp_h 0 {clh}
CLN_h xn_h 0 {clh}
VLV_h lv_h vgcm_h 0
RLP_h vgp_h lv_h 10Meg
RLN_h vgn_h lv_h 10Meg

* state x: transfer (phase 2): CF plus 0.9 pF of array a side (3 Cu) on each virtual ground; outputs loaded by 15 fF of wire and the CMFB; CMFB Cs at vcm/vbp
xa_x vdd 0 vgn_x vgp_x yp_x yn_x cmc_x vbn_x vbp_x vbcn_x vbcp_x ota1_amp
VVP_x xp_x yp_x dc 0 ac 0
VVN_x xn_x yn_x dc 0 ac 0
IIP_x 0 yp_x dc 0 ac 0
IIN_x 0 yn_x dc 0 ac 0
xc_x vdd 0 xp_x xn_x cmc_x vcm vbp_x lo hi hi lo ota1_cmfb
BCM_x cdc_x 0 V = 0.5*(v(xp_x)+v(xn_x)) - v(vcm) + v(vbp_x)
RCM_x cdc_x cmc_x 10Meg
CFP_x vgp_x xp_x {cf}
CFN_x vgn_x xn_x {cf}
CSP_x vgp_x 0 {cs}
CSN_x vgn_x 0 {cs}
CLP_x xp_x 0 {clx}
CLN_x xn_x 0 {clx}
VLV_x lv_x vgcm_x 0
RLP_x vgp_x lv_x 10Meg
RLN_x vgn_x lv_x 10Meg

* state r1: reset in phase 1: virtual grounds to vgcm (on NMOS), outputs shorted (on TG), hold loads, Cs across output-cmc
xa_r1 vdd 0 vgn_r1 vgp_r1 yp_r1 yn_r1 cmc_r1 vbn_r1 vbp_r1 vbcn_r1 vbcp_r1 ota1_amp
VVP_r1 xp_r1 yp_r1 dc 0 ac 0
VVN_r1 xn_r1 yn_r1 dc 0 ac 0
IIP_r1 0 yp_r1 dc 0 ac 0
IIN_r1 0 yn_r1 dc 0 ac 0
xc_r1 vdd 0 xp_r1 xn_r1 cmc_r1 vcm vbp_r1 hi lo lo hi ota1_cmfb
BCM_r1 cdc_r1 0 V = 0.5*(v(xp_r1)+v(xn_r1)) - v(vcm) + v(vbp_r1)
RCM_r1 cdc_r1 cmc_r1 10Meg
CFP_r1 vgp_r1 xp_r1 {cf}
CFN_r1 vgn_r1 xn_r1 {cf}
CLP_r1 xp_r1 0 {clh}
CLN_r1 xn_r1 0 {clh}
XMRP_r1 vgp_r1 vdd vgcm_r1 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0 ad=0
XMRN_r1 vgn_r1 vdd vgcm_r1 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0 ad=0
XMSN_r1 xp_r1 vdd xn_r1 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0
XMSP_r1 xp_r1 0 xn_r1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0 ad=0

* state r2: reset in phase 2: as r1 with the input network on the virtual grounds, transfer loads, Cs at vcm/vbp
xa_r2 vdd 0 vgn_r2 vgp_r2 yp_r2 yn_r2 cmc_r2 vbn_r2 vbp_r2 vbcn_r2 vbcp_r2 ota1_amp
VVP_r2 xp_r2 yp_r2 dc 0 ac 0
VVN_r2 xn_r2 yn_r2 dc 0 ac 0
IIP_r2 0 yp_r2 dc 0 ac 0
IIN_r2 0 yn_r2 dc 0 ac 0
xc_r2 vdd 0 xp_r2 xn_r2 cmc_r2 vcm vbp_r2 lo hi hi lo ota1_cmfb
BCM_r2 cdc_r2 0 V = 0.5*(v(xp_r2)+v(xn_r2)) - v(vcm) + v(vbp_r2)
RCM_r2 cdc_r2 cmc_r2 10Meg
CFP_r2 vgp_r2 xp_r2 {cf}
CFN_r2 vgn_r2 xn_r2 {cf}
CSP_r2 vgp_r2 0 {cs}
CSN_r2 vgn_r2 0 {cs}
CLP_r2 xp_r2 0 {clx}
CLN_r2 xn_r2 0 {clx}
XMRP_r2 vgp_r2 vdd vgcm_r2 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0 ad=0
XMRN_r2 vgn_r2 vdd vgcm_r2 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0 ad=0
XMSN_r2 xp_r2 vdd xn_r2 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0
XMSP_r2 xp_r2 0 xn_r2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0 ad=0

* --- PROBE -------------------------------------------------------------------------------------------
.save v(vgp_t) v(vgn_t) v(op_t) v(on_t) v(xt.cmc) i(vidd)
.save v(xp_h) v(xn_h) v(yp_h) v(yn_h) i(vvp_h) i(vvn_h) v(vgp_h) v(vgn_h) v(cmc_h) v(xp_x) v(xn_x) v(yp_x) v(yn_x) i(vvp_x) i(vvn_x) v(vgp_x) v(vgn_x) v(cmc_x) v(xp_r1) v(xn_r1) v(yp_r1) v(yn_r1) i(vvp_r1) i(vvn_r1) v(vgp_r1) v(vgn_r1) v(cmc_r1) v(xp_r2) v(xn_r2) v(yp_r2) v(yn_r2) i(vvp_r2) i(vvn_r2) v(vgp_r2) v(vgn_r2) v(cmc_r2) v(op_ol) v(on_ol)

.control
* 1. transient of the clocked cell: 4 reset cycles, 4 running; levels at the end of phase 1 and phase 2 of cycle 8
tran 20p 120.7328n
let vgcm_t = (v(vgp_t)+v(vgn_t))/2
let outcm_t = (v(op_t)+v(on_t))/2
let cmc_t = v(xt.cmc)
meas tran vg_hold_tr find vgcm_t at=112.5412n
meas tran vg_transfer_tr find vgcm_t at=120.0412n
meas tran cmc_hold_tr find cmc_t at=112.5412n
meas tran cmc_transfer_tr find cmc_t at=120.0412n
meas tran outcm_hold_tr find outcm_t at=112.5412n
meas tran outcm_transfer_tr find outcm_t at=120.0412n
meas tran idd_avg avg i(vidd) from=105.6412n to=120.7328n
let idd_ua = idd_avg*1e6
print idd_ua
* 2. the AC copies' virtual grounds sit at their bias cell's vgcm, the level that the whole modulator's
*    transient holds them at (mod bench: vg_shift_mv); this copy's fixture transient is printed beside it
op
let vg_hold_dc = (v(vgp_h)+v(vgn_h))/2
let cmc_hold_dc = v(cmc_h)
let outcm_hold_dc = (v(xp_h)+v(xn_h))/2
print tran1.vg_hold_tr vg_hold_dc tran1.cmc_hold_tr cmc_hold_dc tran1.outcm_hold_tr outcm_hold_dc
let vg_transfer_dc = (v(vgp_x)+v(vgn_x))/2
let cmc_transfer_dc = v(cmc_x)
let outcm_transfer_dc = (v(xp_x)+v(xn_x))/2
print tran1.vg_transfer_tr vg_transfer_dc tran1.cmc_transfer_tr cmc_transfer_dc tran1.outcm_transfer_tr outcm_transfer_dc
let cmc_reset_dc = v(cmc_r1)
print cmc_reset_dc
* 3. four AC runs: differential voltage, differential current, common-mode voltage, common-mode current
alter vvp_h acmag = 0.5
alter vvn_h acmag = -0.5
alter iip_h acmag = 0
alter iin_h acmag = 0
alter vvp_x acmag = 0.5
alter vvn_x acmag = -0.5
alter iip_x acmag = 0
alter iin_x acmag = 0
alter vvp_r1 acmag = 0.5
alter vvn_r1 acmag = -0.5
alter iip_r1 acmag = 0
alter iin_r1 acmag = 0
alter vvp_r2 acmag = 0.5
alter vvn_r2 acmag = -0.5
alter iip_r2 acmag = 0
alter iin_r2 acmag = 0
ac dec 20 1k 20G
alter vvp_h acmag = 0
alter vvn_h acmag = 0
alter iip_h acmag = 0.5
alter iin_h acmag = -0.5
alter vvp_x acmag = 0
alter vvn_x acmag = 0
alter iip_x acmag = 0.5
alter iin_x acmag = -0.5
alter vvp_r1 acmag = 0
alter vvn_r1 acmag = 0
alter iip_r1 acmag = 0.5
alter iin_r1 acmag = -0.5
alter vvp_r2 acmag = 0
alter vvn_r2 acmag = 0
alter iip_r2 acmag = 0.5
alter iin_r2 acmag = -0.5
ac dec 20 1k 20G
alter vvp_h acmag = 0.5
alter vvn_h acmag = 0.5
alter iip_h acmag = 0
alter iin_h acmag = 0
alter vvp_x acmag = 0.5
alter vvn_x acmag = 0.5
alter iip_x acmag = 0
alter iin_x acmag = 0
alter vvp_r1 acmag = 0.5
alter vvn_r1 acmag = 0.5
alter iip_r1 acmag = 0
alter iin_r1 acmag = 0
alter vvp_r2 acmag = 0.5
alter vvn_r2 acmag = 0.5
alter iip_r2 acmag = 0
alter iin_r2 acmag = 0
ac dec 20 1k 20G
alter vvp_h acmag = 0
alter vvn_h acmag = 0
alter iip_h acmag = 0.5
alter iin_h acmag = 0.5
alter vvp_x acmag = 0
alter vvn_x acmag = 0
alter iip_x acmag = 0.5
alter iin_x acmag = 0.5
alter vvp_r1 acmag = 0
alter vvn_r1 acmag = 0
alter iip_r1 acmag = 0.5
alter iin_r1 acmag = 0.5
alter vvp_r2 acmag = 0
alter vvn_r2 acmag = 0
alter iip_r2 acmag = 0.5
alter iin_r2 acmag = 0.5
ac dec 20 1k 20G
* the one-sided gains and T in each state (ac1..ac4 as above; results in ac4)
let tv_dm_h = -(ac1.v(yp_h) - ac1.v(yn_h))/(ac1.v(xp_h) - ac1.v(xn_h))
let if_dm_h = -(ac2.i(vvp_h) - ac2.i(vvn_h))
let ti_dm_h = (1 - if_dm_h)/if_dm_h
let t_dm_h = (tv_dm_h*ti_dm_h - 1)/(tv_dm_h + ti_dm_h + 2)
let tdb_dm_h = db(t_dm_h)
let tph_dm_h = 180/pi*cph(t_dm_h)
let tv_cm_h = -(ac3.v(yp_h) + ac3.v(yn_h))/(ac3.v(xp_h) + ac3.v(xn_h))
let if_cm_h = -(ac4.i(vvp_h) + ac4.i(vvn_h))
let ti_cm_h = (1 - if_cm_h)/if_cm_h
let t_cm_h = (tv_cm_h*ti_cm_h - 1)/(tv_cm_h + ti_cm_h + 2)
let tdb_cm_h = db(t_cm_h)
let tph_cm_h = 180/pi*cph(t_cm_h)
let tv_dm_x = -(ac1.v(yp_x) - ac1.v(yn_x))/(ac1.v(xp_x) - ac1.v(xn_x))
let if_dm_x = -(ac2.i(vvp_x) - ac2.i(vvn_x))
let ti_dm_x = (1 - if_dm_x)/if_dm_x
let t_dm_x = (tv_dm_x*ti_dm_x - 1)/(tv_dm_x + ti_dm_x + 2)
let tdb_dm_x = db(t_dm_x)
let tph_dm_x = 180/pi*cph(t_dm_x)
let tv_cm_x = -(ac3.v(yp_x) + ac3.v(yn_x))/(ac3.v(xp_x) + ac3.v(xn_x))
let if_cm_x = -(ac4.i(vvp_x) + ac4.i(vvn_x))
let ti_cm_x = (1 - if_cm_x)/if_cm_x
let t_cm_x = (tv_cm_x*ti_cm_x - 1)/(tv_cm_x + ti_cm_x + 2)
let tdb_cm_x = db(t_cm_x)
let tph_cm_x = 180/pi*cph(t_cm_x)
let tv_dm_r1 = -(ac1.v(yp_r1) - ac1.v(yn_r1))/(ac1.v(xp_r1) - ac1.v(xn_r1))
let if_dm_r1 = -(ac2.i(vvp_r1) - ac2.i(vvn_r1))
let ti_dm_r1 = (1 - if_dm_r1)/if_dm_r1
let t_dm_r1 = (tv_dm_r1*ti_dm_r1 - 1)/(tv_dm_r1 + ti_dm_r1 + 2)
let tdb_dm_r1 = db(t_dm_r1)
let tph_dm_r1 = 180/pi*cph(t_dm_r1)
let tv_cm_r1 = -(ac3.v(yp_r1) + ac3.v(yn_r1))/(ac3.v(xp_r1) + ac3.v(xn_r1))
let if_cm_r1 = -(ac4.i(vvp_r1) + ac4.i(vvn_r1))
let ti_cm_r1 = (1 - if_cm_r1)/if_cm_r1
let t_cm_r1 = (tv_cm_r1*ti_cm_r1 - 1)/(tv_cm_r1 + ti_cm_r1 + 2)
let tdb_cm_r1 = db(t_cm_r1)
let tph_cm_r1 = 180/pi*cph(t_cm_r1)
let tv_dm_r2 = -(ac1.v(yp_r2) - ac1.v(yn_r2))/(ac1.v(xp_r2) - ac1.v(xn_r2))
let if_dm_r2 = -(ac2.i(vvp_r2) - ac2.i(vvn_r2))
let ti_dm_r2 = (1 - if_dm_r2)/if_dm_r2
let t_dm_r2 = (tv_dm_r2*ti_dm_r2 - 1)/(tv_dm_r2 + ti_dm_r2 + 2)
let tdb_dm_r2 = db(t_dm_r2)
let tph_dm_r2 = 180/pi*cph(t_dm_r2)
let tv_cm_r2 = -(ac3.v(yp_r2) + ac3.v(yn_r2))/(ac3.v(xp_r2) + ac3.v(xn_r2))
let if_cm_r2 = -(ac4.i(vvp_r2) + ac4.i(vvn_r2))
let ti_cm_r2 = (1 - if_cm_r2)/if_cm_r2
let t_cm_r2 = (tv_cm_r2*ti_cm_r2 - 1)/(tv_cm_r2 + ti_cm_r2 + 2)
let tdb_cm_r2 = db(t_cm_r2)
let tph_cm_r2 = 180/pi*cph(t_cm_r2)
meas ac fc_dm_h when tdb_dm_h=0 fall=1
meas ac ph_dm_h find tph_dm_h at=fc_dm_h
let pm_hold_deg = 180 + ph_dm_h
let fc_hold_mhz = fc_dm_h/1e6
print pm_hold_deg fc_hold_mhz
meas ac fc_dm_x when tdb_dm_x=0 fall=1
meas ac ph_dm_x find tph_dm_x at=fc_dm_x
let pm_transfer_deg = 180 + ph_dm_x
let fc_transfer_mhz = fc_dm_x/1e6
print pm_transfer_deg fc_transfer_mhz
meas ac tmax_dm_r1 max tdb_dm_r1
meas ac tmax_dm_r2 max tdb_dm_r2
let dm_reset_tmax_db = max(tmax_dm_r1, tmax_dm_r2)
echo reset: no differential loop (virtual grounds held, outputs shorted); the peak of the differential |T|:
print dm_reset_tmax_db
meas ac fc_cm_h when tdb_cm_h=0 fall=1
meas ac ph_cm_h find tph_cm_h at=fc_cm_h
meas ac t0_cm_h find tdb_cm_h at=10k
let cmfb_pm_hold_deg = 180 + ph_cm_h
let cmfb_fc_hold_mhz = fc_cm_h/1e6
let cmfb_t0_hold_db = t0_cm_h
print cmfb_pm_hold_deg cmfb_fc_hold_mhz cmfb_t0_hold_db
meas ac fc_cm_x when tdb_cm_x=0 fall=1
meas ac ph_cm_x find tph_cm_x at=fc_cm_x
meas ac t0_cm_x find tdb_cm_x at=10k
let cmfb_pm_transfer_deg = 180 + ph_cm_x
let cmfb_fc_transfer_mhz = fc_cm_x/1e6
let cmfb_t0_transfer_db = t0_cm_x
print cmfb_pm_transfer_deg cmfb_fc_transfer_mhz cmfb_t0_transfer_db
meas ac fc_cm_r1 when tdb_cm_r1=0 fall=1
meas ac ph_cm_r1 find tph_cm_r1 at=fc_cm_r1
meas ac t0_cm_r1 find tdb_cm_r1 at=10k
let cmfb_pm_reset_ph1_deg = 180 + ph_cm_r1
let cmfb_fc_reset_ph1_mhz = fc_cm_r1/1e6
let cmfb_t0_reset_ph1_db = t0_cm_r1
print cmfb_pm_reset_ph1_deg cmfb_fc_reset_ph1_mhz cmfb_t0_reset_ph1_db
meas ac fc_cm_r2 when tdb_cm_r2=0 fall=1
meas ac ph_cm_r2 find tph_cm_r2 at=fc_cm_r2
meas ac t0_cm_r2 find tdb_cm_r2 at=10k
let cmfb_pm_reset_ph2_deg = 180 + ph_cm_r2
let cmfb_fc_reset_ph2_mhz = fc_cm_r2/1e6
let cmfb_t0_reset_ph2_db = t0_cm_r2
print cmfb_pm_reset_ph2_deg cmfb_fc_reset_ph2_mhz cmfb_t0_reset_ph2_db
let cmfb_pm_reset_deg = min(cmfb_pm_reset_ph1_deg, cmfb_pm_reset_ph2_deg)
let cmfb_pm_deg = min(min(cmfb_pm_hold_deg, cmfb_pm_transfer_deg), cmfb_pm_reset_deg)
let pm_deg = min(pm_hold_deg, pm_transfer_deg)
let ugf_mhz = fc_transfer_mhz
echo ugf_mhz: differential loop crossover in transfer (beta x fu, the settling figure)
let a0v = db(ac1.v(op_ol) - ac1.v(on_ol))
meas ac a0_db_m find a0v at=10k
let a0_db = a0_db_m
print pm_deg cmfb_pm_deg cmfb_pm_reset_deg ugf_mhz a0_db
.endc

.end
