switch: on-resistance of each switch type of s1net and s2net against level (design review R2), and the
* voltages across the IF bootstrap's devices

* What it measures: a small test current is forced into one switch's capacitor-side node while the
* switch is on, and the drop across the switch, over the current, is its on-resistance. Everything
* runs as a transient of three cycles with the real phases, so the bootstrapped IF switch is measured
* with its gate boosted as in operation, and no node needs an operating point.
*   cycle 0: warm-up (the bootstraps charge); IF at vcm +- 0.2 V, w1 at vcm +- 0.15 V
*   cycle 1: phase 1 at 6.5 ns: IF switches at vcm +- 0.2 V, A right plate at vgcm, B right plate at
*            vgb, stage-2 sampling TGs at vcm +- 0.15 V; phase 2 at 14.0 ns: reference PMOS at VREFP,
*            reference NMOS at VREFN, steering NMOS at vgcm
*   cycle 2: phase 1: IF switches at vcm +- 0.4 V, stage-2 sampling TG at vcm
* Bootstrap stress (project row boot_stress): over cycles 1 and 2 (IF up to vcm +- 0.4 V, 0 dBFS, the
* highest level the IF reaches), the largest gate-source, gate-drain and drain-source voltage of every
* device of both bootstraps and of the six IF switches, and the largest gate-bulk voltage while a device
* has no channel (|Vgs| and |Vgd| both under 0.3 V); boot_vmax_v is the worst of the four.
* The IF switch's drop is taken against a unit of the same side that carries no test current, so
* the tracking residue of the 500 ohm source cancels.
* Fixtures (the bench's, ideal): the phase rails and selects come straight from sources (clkbuf's and
* swdrv's place), the virtual grounds and the integrator outputs are held by sources at vgcm and vcm
* (the OTAs' place), the test currents are ideal.

* --- OPTIONS ---------------------------------------------------------------------------------
.options method=gear reltol=1e-4

* --- PARAMETERS ------------------------------------------------------------------------------
.param T=15.0916n tr=100p
.param vgcm=0.3 vgb={vgcm-vref/2}
.param itest=20u isteer=50u itg=5u

* --- FORCE -----------------------------------------------------------------------------------
* supply and references through their bench impedances
VDD vdd_s 0 {vdd}
RDD vdd_s VDD 1
VRP vrp_s 0 {vcm+vref/2}
RRP vrp_s VREFP 10
VRN vrn_s 0 {vcm-vref/2}
RRN vrn_s VREFN 10
VGC vgcm 0 {vgcm}
VGB vgb 0 {vgb}
* IF: vcm +- 0.2 V in cycles 0 and 1, vcm +- 0.4 V in cycle 2 (step in phase 2 of cycle 1), 500 ohm a side
VIP ifp_s 0 PWL(0 {vcm+0.2} {T+10n} {vcm+0.2} {T+10.1n} {vcm+0.4})
VIN ifn_s 0 PWL(0 {vcm-0.2} {T+10n} {vcm-0.2} {T+10.1n} {vcm-0.4})
RIP ifp_s INP 500
RIN ifn_s INN 500
* stage-1 outputs into s2net: vcm +- 0.15 V, then vcm on both sides in cycle 2 (100 ohm, an OTA's output)
VWP w1p_s 0 PWL(0 {vcm+0.15} {T+10n} {vcm+0.15} {T+10.1n} {vcm})
VWN w1n_s 0 PWL(0 {vcm-0.15} {T+10n} {vcm-0.15} {T+10.1n} {vcm})
RWP w1p_s w1p 100
RWN w1n_s w1n 100
* virtual grounds and integrator outputs held (fixture in place of the OTAs)
VVGIP vgip 0 {vgcm}
VVGIN vgin 0 {vgcm}
VVGQP vgqp 0 {vgcm}
VVGQN vgqn 0 {vgcm}
VOIP oip 0 {vcm}
VOIN oin 0 {vcm}
VOQP oqp 0 {vcm}
VOQN oqn 0 {vcm}
VVG2P vg2p 0 {vgcm}
VVG2N vg2n 0 {vgcm}
VO2P o2p 0 {vcm}
VO2N o2n 0 {vcm}
* phase rails, 100 ps edges: P1 0 to 7.0 ns, P1D to 7.2 ns, P2 7.5 to 14.5 ns, P2D to 14.7 ns; the run starts in
* phase 1 (P1 and P1D high from t = 0), where every switched node is on a DC path (design review G5)
VPH1 ph1 0 PULSE({vdd} 0 7.0n {tr} {tr} {T-7.0n-tr} {T})
VPH1B ph1b 0 PULSE(0 {vdd} 7.0n {tr} {tr} {T-7.0n-tr} {T})
VPH1D ph1d 0 PULSE({vdd} 0 7.2n {tr} {tr} {T-7.2n-tr} {T})
VPH1DB ph1db 0 PULSE(0 {vdd} 7.2n {tr} {tr} {T-7.2n-tr} {T})
VPH2 ph2 0 PULSE(0 {vdd} 7.5n {tr} {tr} {7.0n-tr} {T})
VPH2B ph2b 0 PULSE({vdd} 0 7.5n {tr} {tr} {7.0n-tr} {T})
VPH2D ph2d 0 PULSE(0 {vdd} 7.5n {tr} {tr} {7.2n-tr} {T})
VPH2DB ph2db 0 PULSE({vdd} 0 7.5n {tr} {tr} {7.2n-tr} {T})
VRST rst 0 0
VRSTB rstb 0 {vdd}
* selects: A steered straight into I; unit 0 of A carries bit 1 (p side PMOS to VREFP, n side NMOS
* to VREFN); every other reference switch and steering select off
VAIP a_ip 0 PULSE(0 {vdd} 7.5n {tr} {tr} {7.0n-tr} {T})
VHI0 a_hi0 0 PULSE(0 {vdd} 7.5n {tr} {tr} {7.2n-tr} {T})
VHIB0 a_hib0 0 PULSE({vdd} 0 7.5n {tr} {tr} {7.2n-tr} {T})
VOFFL off_l 0 0
VOFFH off_h 0 {vdd}
* test currents into the switches' capacitor-side nodes, each only while its switch is on
IAP1 0 xs1.lap0 PULSE(0 {itest} 0.5n {tr} {tr} 6.2n {T})
IAP2 0 xs1.lap0 PULSE(0 {itest} 8.0n {tr} {tr} 6.2n {T})
IAN1 0 xs1.lan0 PULSE(0 {itest} 0.5n {tr} {tr} 6.2n {T})
IAN2 0 xs1.lan0 PULSE(0 {itest} 8.0n {tr} {tr} 6.2n {T})
IRA1 0 xs1.ra_p PULSE(0 {isteer} 0.5n {tr} {tr} 6.2n {T})
IRA2 0 xs1.ra_p PULSE(0 {isteer} 8.0n {tr} {tr} 6.2n {T})
IRB1 0 xs1.rb_p PULSE(0 {isteer} 0.5n {tr} {tr} 6.2n {T})
ITP 0 xs2.c1lp PULSE(0 {itg} 0.5n {tr} {tr} 6.2n {T})
ITN 0 xs2.c1ln PULSE(0 {itg} 0.5n {tr} {tr} 6.2n {T})

* --- DUT -------------------------------------------------------------------------------------
xs1 VDD 0 INP INN VREFP VREFN vgcm vgb vgip vgin oip oin vgqp vgqn oqp oqn
+ ph1 ph1b ph1d ph1db rst rstb
+ a_ip off_l off_l off_l off_l off_l off_l off_l
+ a_hi0 off_l off_l a_hib0 off_h off_h off_l off_l off_l off_h off_h off_h
+ off_l off_l off_l off_h off_h off_h off_l off_l off_l off_h off_h off_h s1net
xs2 VDD 0 w1p w1n vg2p vg2n o2p o2n VREFP VREFN vgcm vgb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb
+ off_l off_l off_l off_h off_h off_h off_l off_l off_l off_h off_h off_h s2net

* --- PROBE -----------------------------------------------------------------------------------
.save v(INP) v(INN) v(VREFP) v(VREFN) v(vgcm) v(vgb) v(vgip) v(w1p) v(w1n)
+ v(xs1.lap0) v(xs1.lap1) v(xs1.lan0) v(xs1.lan1) v(xs1.ra_p) v(xs1.rb_p) v(xs2.c1lp) v(xs2.c1ln)
+ v(VDD) v(ph1d) v(ph1db) v(xs1.lap2) v(xs1.lan2) v(xs1.gp) v(xs1.ctp) v(xs1.cbp) v(xs1.xp) v(xs1.mp)
+ v(xs1.gn) v(xs1.ctn) v(xs1.cbn) v(xs1.xn) v(xs1.mn)

* --- control ---------------------------------------------------------------------------------
.control
tran 20p 45.3n
* --- bootstrap stress over cycles 1 and 2 (each device: d, g, s, b as in spice/s1net.spice) ---
let win = time ge 15.0916n
let bgs = 0
let bgd = 0
let bds = 0
let bgb = 0
* XMBP1: d cb, g ph1db, s VSS, b VSS
let bgs = max(bgs, vecmax(abs(v(ph1db)) * win))
let bgd = max(bgd, vecmax(abs(v(ph1db) - v(xs1.cbp)) * win))
let bds = max(bds, vecmax(abs(v(xs1.cbp)) * win))
let bgb = max(bgb, vecmax(abs(v(ph1db)) * win * (abs(v(ph1db)) lt 0.3) * (abs(v(ph1db) - v(xs1.cbp)) lt 0.3)))
* XMBP2: d VDD, g g, s ct, b ct
let bgs = max(bgs, vecmax(abs(v(xs1.gp) - v(xs1.ctp)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gp) - v(VDD)) * win))
let bds = max(bds, vecmax(abs(v(VDD) - v(xs1.ctp)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gp) - v(xs1.ctp)) * win * (abs(v(xs1.gp) - v(xs1.ctp)) lt 0.3) * (abs(v(xs1.gp) - v(VDD)) lt 0.3)))
* XMBP3: d ct, g x, s g, b ct
let bgs = max(bgs, vecmax(abs(v(xs1.xp) - v(xs1.gp)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.xp) - v(xs1.ctp)) * win))
let bds = max(bds, vecmax(abs(v(xs1.ctp) - v(xs1.gp)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.xp) - v(xs1.ctp)) * win * (abs(v(xs1.xp) - v(xs1.gp)) lt 0.3) * (abs(v(xs1.xp) - v(xs1.ctp)) lt 0.3)))
* XMBP4: d cb, g g, s IN, b VSS
let bgs = max(bgs, vecmax(abs(v(xs1.gp) - v(INP)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gp) - v(xs1.cbp)) * win))
let bds = max(bds, vecmax(abs(v(xs1.cbp) - v(INP)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gp)) * win * (abs(v(xs1.gp) - v(INP)) lt 0.3) * (abs(v(xs1.gp) - v(xs1.cbp)) lt 0.3)))
* XMBP5: d x, g ph1d, s cb, b VSS
let bgs = max(bgs, vecmax(abs(v(ph1d) - v(xs1.cbp)) * win))
let bgd = max(bgd, vecmax(abs(v(ph1d) - v(xs1.xp)) * win))
let bds = max(bds, vecmax(abs(v(xs1.xp) - v(xs1.cbp)) * win))
let bgb = max(bgb, vecmax(abs(v(ph1d)) * win * (abs(v(ph1d) - v(xs1.cbp)) lt 0.3) * (abs(v(ph1d) - v(xs1.xp)) lt 0.3)))
* XMBP6: d x, g g, s cb, b VSS
let bgs = max(bgs, vecmax(abs(v(xs1.gp) - v(xs1.cbp)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gp) - v(xs1.xp)) * win))
let bds = max(bds, vecmax(abs(v(xs1.xp) - v(xs1.cbp)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gp)) * win * (abs(v(xs1.gp) - v(xs1.cbp)) lt 0.3) * (abs(v(xs1.gp) - v(xs1.xp)) lt 0.3)))
* XMBP7: d ct, g g, s x, b ct
let bgs = max(bgs, vecmax(abs(v(xs1.gp) - v(xs1.xp)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gp) - v(xs1.ctp)) * win))
let bds = max(bds, vecmax(abs(v(xs1.ctp) - v(xs1.xp)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gp) - v(xs1.ctp)) * win * (abs(v(xs1.gp) - v(xs1.xp)) lt 0.3) * (abs(v(xs1.gp) - v(xs1.ctp)) lt 0.3)))
* XMBP8: d g, g VDD, s m, b VSS
let bgs = max(bgs, vecmax(abs(v(VDD) - v(xs1.mp)) * win))
let bgd = max(bgd, vecmax(abs(v(VDD) - v(xs1.gp)) * win))
let bds = max(bds, vecmax(abs(v(xs1.gp) - v(xs1.mp)) * win))
let bgb = max(bgb, vecmax(abs(v(VDD)) * win * (abs(v(VDD) - v(xs1.mp)) lt 0.3) * (abs(v(VDD) - v(xs1.gp)) lt 0.3)))
* XMBP9: d m, g ph1db, s VSS, b VSS
let bgs = max(bgs, vecmax(abs(v(ph1db)) * win))
let bgd = max(bgd, vecmax(abs(v(ph1db) - v(xs1.mp)) * win))
let bds = max(bds, vecmax(abs(v(xs1.mp)) * win))
let bgb = max(bgb, vecmax(abs(v(ph1db)) * win * (abs(v(ph1db)) lt 0.3) * (abs(v(ph1db) - v(xs1.mp)) lt 0.3)))
* XMSP0: d IN, g g, s la0, b VSS
let bgs = max(bgs, vecmax(abs(v(xs1.gp) - v(xs1.lap0)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gp) - v(INP)) * win))
let bds = max(bds, vecmax(abs(v(INP) - v(xs1.lap0)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gp)) * win * (abs(v(xs1.gp) - v(xs1.lap0)) lt 0.3) * (abs(v(xs1.gp) - v(INP)) lt 0.3)))
* XMSP1: d IN, g g, s la1, b VSS
let bgs = max(bgs, vecmax(abs(v(xs1.gp) - v(xs1.lap1)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gp) - v(INP)) * win))
let bds = max(bds, vecmax(abs(v(INP) - v(xs1.lap1)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gp)) * win * (abs(v(xs1.gp) - v(xs1.lap1)) lt 0.3) * (abs(v(xs1.gp) - v(INP)) lt 0.3)))
* XMSP2: d IN, g g, s la2, b VSS
let bgs = max(bgs, vecmax(abs(v(xs1.gp) - v(xs1.lap2)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gp) - v(INP)) * win))
let bds = max(bds, vecmax(abs(v(INP) - v(xs1.lap2)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gp)) * win * (abs(v(xs1.gp) - v(xs1.lap2)) lt 0.3) * (abs(v(xs1.gp) - v(INP)) lt 0.3)))
* XMBN1: d cb, g ph1db, s VSS, b VSS
let bgs = max(bgs, vecmax(abs(v(ph1db)) * win))
let bgd = max(bgd, vecmax(abs(v(ph1db) - v(xs1.cbn)) * win))
let bds = max(bds, vecmax(abs(v(xs1.cbn)) * win))
let bgb = max(bgb, vecmax(abs(v(ph1db)) * win * (abs(v(ph1db)) lt 0.3) * (abs(v(ph1db) - v(xs1.cbn)) lt 0.3)))
* XMBN2: d VDD, g g, s ct, b ct
let bgs = max(bgs, vecmax(abs(v(xs1.gn) - v(xs1.ctn)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gn) - v(VDD)) * win))
let bds = max(bds, vecmax(abs(v(VDD) - v(xs1.ctn)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gn) - v(xs1.ctn)) * win * (abs(v(xs1.gn) - v(xs1.ctn)) lt 0.3) * (abs(v(xs1.gn) - v(VDD)) lt 0.3)))
* XMBN3: d ct, g x, s g, b ct
let bgs = max(bgs, vecmax(abs(v(xs1.xn) - v(xs1.gn)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.xn) - v(xs1.ctn)) * win))
let bds = max(bds, vecmax(abs(v(xs1.ctn) - v(xs1.gn)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.xn) - v(xs1.ctn)) * win * (abs(v(xs1.xn) - v(xs1.gn)) lt 0.3) * (abs(v(xs1.xn) - v(xs1.ctn)) lt 0.3)))
* XMBN4: d cb, g g, s IN, b VSS
let bgs = max(bgs, vecmax(abs(v(xs1.gn) - v(INN)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gn) - v(xs1.cbn)) * win))
let bds = max(bds, vecmax(abs(v(xs1.cbn) - v(INN)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gn)) * win * (abs(v(xs1.gn) - v(INN)) lt 0.3) * (abs(v(xs1.gn) - v(xs1.cbn)) lt 0.3)))
* XMBN5: d x, g ph1d, s cb, b VSS
let bgs = max(bgs, vecmax(abs(v(ph1d) - v(xs1.cbn)) * win))
let bgd = max(bgd, vecmax(abs(v(ph1d) - v(xs1.xn)) * win))
let bds = max(bds, vecmax(abs(v(xs1.xn) - v(xs1.cbn)) * win))
let bgb = max(bgb, vecmax(abs(v(ph1d)) * win * (abs(v(ph1d) - v(xs1.cbn)) lt 0.3) * (abs(v(ph1d) - v(xs1.xn)) lt 0.3)))
* XMBN6: d x, g g, s cb, b VSS
let bgs = max(bgs, vecmax(abs(v(xs1.gn) - v(xs1.cbn)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gn) - v(xs1.xn)) * win))
let bds = max(bds, vecmax(abs(v(xs1.xn) - v(xs1.cbn)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gn)) * win * (abs(v(xs1.gn) - v(xs1.cbn)) lt 0.3) * (abs(v(xs1.gn) - v(xs1.xn)) lt 0.3)))
* XMBN7: d ct, g g, s x, b ct
let bgs = max(bgs, vecmax(abs(v(xs1.gn) - v(xs1.xn)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gn) - v(xs1.ctn)) * win))
let bds = max(bds, vecmax(abs(v(xs1.ctn) - v(xs1.xn)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gn) - v(xs1.ctn)) * win * (abs(v(xs1.gn) - v(xs1.xn)) lt 0.3) * (abs(v(xs1.gn) - v(xs1.ctn)) lt 0.3)))
* XMBN8: d g, g VDD, s m, b VSS
let bgs = max(bgs, vecmax(abs(v(VDD) - v(xs1.mn)) * win))
let bgd = max(bgd, vecmax(abs(v(VDD) - v(xs1.gn)) * win))
let bds = max(bds, vecmax(abs(v(xs1.gn) - v(xs1.mn)) * win))
let bgb = max(bgb, vecmax(abs(v(VDD)) * win * (abs(v(VDD) - v(xs1.mn)) lt 0.3) * (abs(v(VDD) - v(xs1.gn)) lt 0.3)))
* XMBN9: d m, g ph1db, s VSS, b VSS
let bgs = max(bgs, vecmax(abs(v(ph1db)) * win))
let bgd = max(bgd, vecmax(abs(v(ph1db) - v(xs1.mn)) * win))
let bds = max(bds, vecmax(abs(v(xs1.mn)) * win))
let bgb = max(bgb, vecmax(abs(v(ph1db)) * win * (abs(v(ph1db)) lt 0.3) * (abs(v(ph1db) - v(xs1.mn)) lt 0.3)))
* XMSN0: d IN, g g, s la0, b VSS
let bgs = max(bgs, vecmax(abs(v(xs1.gn) - v(xs1.lan0)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gn) - v(INN)) * win))
let bds = max(bds, vecmax(abs(v(INN) - v(xs1.lan0)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gn)) * win * (abs(v(xs1.gn) - v(xs1.lan0)) lt 0.3) * (abs(v(xs1.gn) - v(INN)) lt 0.3)))
* XMSN1: d IN, g g, s la1, b VSS
let bgs = max(bgs, vecmax(abs(v(xs1.gn) - v(xs1.lan1)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gn) - v(INN)) * win))
let bds = max(bds, vecmax(abs(v(INN) - v(xs1.lan1)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gn)) * win * (abs(v(xs1.gn) - v(xs1.lan1)) lt 0.3) * (abs(v(xs1.gn) - v(INN)) lt 0.3)))
* XMSN2: d IN, g g, s la2, b VSS
let bgs = max(bgs, vecmax(abs(v(xs1.gn) - v(xs1.lan2)) * win))
let bgd = max(bgd, vecmax(abs(v(xs1.gn) - v(INN)) * win))
let bds = max(bds, vecmax(abs(v(INN) - v(xs1.lan2)) * win))
let bgb = max(bgb, vecmax(abs(v(xs1.gn)) * win * (abs(v(xs1.gn) - v(xs1.lan2)) lt 0.3) * (abs(v(xs1.gn) - v(INN)) lt 0.3)))
* XMBPA, XMBNA: d cb, g ph1d, s IN, b VSS
let bgs = max(bgs, vecmax(abs(v(ph1d) - v(INP)) * win))
let bgd = max(bgd, vecmax(abs(v(ph1d) - v(xs1.cbp)) * win))
let bds = max(bds, vecmax(abs(v(xs1.cbp) - v(INP)) * win))
let bgb = max(bgb, vecmax(abs(v(ph1d)) * win * (abs(v(ph1d) - v(INP)) lt 0.3) * (abs(v(ph1d) - v(xs1.cbp)) lt 0.3)))
let bgs = max(bgs, vecmax(abs(v(ph1d) - v(INN)) * win))
let bgd = max(bgd, vecmax(abs(v(ph1d) - v(xs1.cbn)) * win))
let bds = max(bds, vecmax(abs(v(xs1.cbn) - v(INN)) * win))
let bgb = max(bgb, vecmax(abs(v(ph1d)) * win * (abs(v(ph1d) - v(INN)) lt 0.3) * (abs(v(ph1d) - v(xs1.cbn)) lt 0.3)))
let boot_vgs_v = bgs
let boot_vgd_v = bgd
let boot_vds_v = bds
let boot_vgb_off_v = bgb
let boot_vmax_v = max(max(bgs, bgd), max(bds, bgb))
echo "boot_vgs_v = $&boot_vgs_v"
echo "boot_vgd_v = $&boot_vgd_v"
echo "boot_vds_v = $&boot_vds_v"
echo "boot_vgb_off_v = $&boot_vgb_off_v"
echo "boot_vmax_v = $&boot_vmax_v"
* resample on the 20 ps grid, so that the sampling instants are indices (no printed intermediates)
linearize v(INP) v(VREFP) v(VREFN) v(vgcm) v(vgb) v(vgip) v(w1p) v(w1n) v(xs1.lap0) v(xs1.lap1) v(xs1.lan0) v(xs1.lan1) v(xs1.ra_p) v(xs1.rb_p) v(xs2.c1lp) v(xs2.c1ln)
* cycle 1, phase 1, 6.5 ns in (t = 21.58 ns): IF at vcm +- 0.2 V, right plates, stage-2 TGs at vcm +- 0.15 V
let k1 = 1079
* cycle 1, phase 2, 14.0 ns in (t = 29.08 ns): references and steering
let k2 = 1454
* cycle 2, phase 1, 6.5 ns in (t = 36.68 ns): IF at vcm +- 0.4 V, stage-2 TG at vcm
let k3 = 1834
let dp2 = v(xs1.lap0)[k1]
let rp2 = v(xs1.lap1)[k1]
let dn2 = v(xs1.lan0)[k1]
let rn2 = v(xs1.lan1)[k1]
let vra1 = v(xs1.ra_p)[k1]
let vgc1 = v(vgcm)[k1]
let vrb1 = v(xs1.rb_p)[k1]
let vgb1 = v(vgb)[k1]
let vtp1 = v(xs2.c1lp)[k1]
let wp1 = v(w1p)[k1]
let vtn1 = v(xs2.c1ln)[k1]
let wn1 = v(w1n)[k1]
let vrefp0 = v(xs1.lap0)[k2]
let vrp2 = v(VREFP)[k2]
let vrefn0 = v(xs1.lan0)[k2]
let vrn2 = v(VREFN)[k2]
let vra2 = v(xs1.ra_p)[k2]
let vgi2 = v(vgip)[k2]
let dp4 = v(xs1.lap0)[k3]
let rp4 = v(xs1.lap1)[k3]
let dn4 = v(xs1.lan0)[k3]
let rn4 = v(xs1.lan1)[k3]
let vtp0 = v(xs2.c1lp)[k3]
let wp0 = v(w1p)[k3]
let ron_if_p2 = (dp2 - rp2) / 20u
let ron_if_n2 = (dn2 - rn2) / 20u
let ron_if_p4 = (dp4 - rp4) / 20u
let ron_if_n4 = (dn4 - rn4) / 20u
let ron_rgnd = (vra1 - vgc1) / 50u
let ron_vgb = (vrb1 - vgb1) / 50u
let ron_refp = (vrefp0 - vrp2) / 20u
let ron_refn = (vrefn0 - vrn2) / 20u
let ron_steer = (vra2 - vgi2) / 50u
let ron_tg_p15 = (vtp1 - wp1) / 5u
let ron_tg_n15 = (vtn1 - wn1) / 5u
let ron_tg_vcm = (vtp0 - wp0) / 5u
* the reference-plus-steering pole of one unit, three units on one steering switch, Cu at wcs (330 fF)
let rref = ron_refp
if ron_refn > ron_refp
  let rref = ron_refn
end
let tau_ref_ns = (rref + 3 * ron_steer) * 330f * 1e9
print ron_if_p2 ron_if_n2 ron_if_p4 ron_if_n4
print ron_rgnd ron_vgb ron_refp ron_refn ron_steer
print ron_tg_p15 ron_tg_n15 ron_tg_vcm
print tau_ref_ns
.endc
.end
