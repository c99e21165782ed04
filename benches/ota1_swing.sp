ota1 gain against output swing: incremental differential DC gain over the differential output, -0.45 to +0.45 V
* Figures: a0_<point>_db, the incremental differential gain d(outp - outn)/d(inp - inn) at 10 kHz (the
* frequency of the ota1 and ota1_a0 benches' a0_db) with the differential output held at <point>: m450 is
* -0.45 V, p380 is +0.38 V, 0 is the common-mode point; the named points are 0, +-0.1, +-0.2, +-0.25, +-0.3,
* +-0.35, +-0.38, +-0.4 and +-0.45 V, for the model's A0 against the output. a0_peak_db: the least A0 over a
* 10 mV grid of |outp - outn| <= 0.38 V, the measured peak swing of stage 1's outputs: the mod bench prints
* w1i_pk_v and w1q_pk_v (the peak differential w1 over its 256-cycle record at -6 dBFS), and design review G3
* (section "Review of the drawn core and the corners' closure") gives CI's as 0.35 to 0.38 V over the corners
* (CI's logs are not kept in the repository); the design notes' slow run of an earlier circuit (trtol 3.5, "The
* whole modulator") printed 0.33 / 0.35 V (I / Q). outcm_pk_mv: the worst common-mode error of the outputs
* against vcm over the same grid; hold_err_mv: the worst difference between the held and the asked-for
* differential output over it (the servo holds every point of the grid, so the gain is read where the name
* says). The whole grid is written to ota1_swing.txt in the run's folder (level, gain, common-mode error).
*
* The cell: one ota1_amp with its ota1_cmfb held in its phase-1 position and its own bias cell, as the ota1 and
* ota1_a0 benches build it, outputs loaded by 15 fF of wire a side. Only the leaves' ports are used, so the
* bench holds whatever sizes the amplifier and its boosters have. DC point: the inputs' common mode sits at the
* bias cell's vgcm; the CMFB node cmc is closed through 10 Mohm by the switched-capacitor CMFB's own DC law
* (cmc = mean(out) - vcm + vbp), as in the ota1 bench, so the outputs' common mode stays where that bench
* holds it (within 0.3 mV of its level at zero swing over the grid) while the differential output swings.
*
* The DC loop: an ideal servo (BSV, gain 100, limited to +-0.3 V) drives the differential input so that
* outp - outn equals the asked-for level vt; its output reaches the inputs through a 1 Mohm and 1 F low-pass
* (a pole at 0.16 uHz), so at 10 kHz the loop is open and the small-signal run reads the amplifier's own gain
* about the held point: A0 = (outp - outn) / (inp - inn), both read at the amplifier's ports. The servo, the
* law, the low-pass and the wire capacitors are the bench's only; the cell and its bias cell are transistors.

* --- OPTIONS -------------------------------------------------------------------------------------------
.options rshunt=1e12
* 1 Tohm from every node to ground, as in the ota1 bench

* --- FORCE ---------------------------------------------------------------------------------------------
VDD vdd_s 0 {vdd}
RDD vdd_s vdd 1
VCMS vcm_s 0 {vcm}
RCM vcm_s vcm 10
* the CMFB's switches held in their phase-1 position (Cs across output and cmc)
VHI hi 0 {vdd}
VLO lo 0 0
* IBIAS 10 uA with 10 Mohm across it
IB vdd ib 10u
RB vdd ib 10meg
* the asked-for differential output (the control block steps it)
VT vt 0 dc 0

* --- DUT -----------------------------------------------------------------------------------------------
* the bias cell (a configuration that lists it supplies its own and drops this copy)
.include ../spice/bias.spice
* the ota1 leaves (a configuration that lists them supplies the drawn ones and drops these)
.include ../spice/ota1.spice
xb vdd 0 ib vbn vbp vbcn vbcp vgcm vgb bias
xa vdd 0 ip in op on cmc vbn vbp vbcn vbcp ota1_amp
xc vdd 0 op on cmc vcm vbp hi lo lo hi ota1_cmfb
CWP op 0 15f
CWN on 0 15f
BCM cdc 0 V = 0.5*(v(op)+v(on)) - v(vcm) + v(vbp)
RCM2 cdc cmc 10Meg

* --- THE DC LOOP ----------------------------------------------------------------------------------------
BSV sv 0 V = 0.3*tanh(100*(v(vt) - v(op) + v(on))/0.3)
RSV sv sf 1Meg
CSV sf 0 1
* the servo's level split about vgcm, and the small-signal drive (+-1/2) in series with it
EIP ipx vgcm sf 0 0.5
EIN inx vgcm sf 0 -0.5
VACP ip ipx dc 0 ac 0.5
VACN in inx dc 0 ac -0.5

* --- CONTROL -------------------------------------------------------------------------------------------
.control
set keep = $curplot
* the grid: -0.45 to +0.45 V in 10 mV steps (91 points); the peak swing 0.38 V (header)
let npt = 91
let vgrid = -0.45 + 0.01 * vector(91)
let vpk = 0.38
let a0g = vector(91)
let vodg = vector(91)
let cmg = vector(91)
let n = 0
while n < npt
  let vset = {$keep}.vgrid[n]
  alter vt dc = $&vset
  op
  let vod_n = v(op) - v(on)
  let cm_n = 1e3 * ((v(op) + v(on)) / 2 - v(vcm))
  set opplot = $curplot
  ac lin 1 10k 10k
  let a0_n = db((v(op) - v(on)) / (v(ip) - v(in)))
  set acplot = $curplot
  setplot $keep
  let a0g[n] = {$acplot}.a0_n
  let vodg[n] = {$opplot}.vod_n
  let cmg[n] = {$opplot}.cm_n
  let n = n + 1
end
* the named points (grid index = (v + 0.45) / 0.01)
let a0_m450_db = a0g[0]
let a0_m400_db = a0g[5]
let a0_m380_db = a0g[7]
let a0_m350_db = a0g[10]
let a0_m300_db = a0g[15]
let a0_m250_db = a0g[20]
let a0_m200_db = a0g[25]
let a0_m100_db = a0g[35]
let a0_0_db = a0g[45]
let a0_p100_db = a0g[55]
let a0_p200_db = a0g[65]
let a0_p250_db = a0g[70]
let a0_p300_db = a0g[75]
let a0_p350_db = a0g[80]
let a0_p380_db = a0g[83]
let a0_p400_db = a0g[85]
let a0_p450_db = a0g[90]
echo "a0_m450_db = $&a0_m450_db"
echo "a0_m400_db = $&a0_m400_db"
echo "a0_m380_db = $&a0_m380_db"
echo "a0_m350_db = $&a0_m350_db"
echo "a0_m300_db = $&a0_m300_db"
echo "a0_m250_db = $&a0_m250_db"
echo "a0_m200_db = $&a0_m200_db"
echo "a0_m100_db = $&a0_m100_db"
echo "a0_0_db = $&a0_0_db"
echo "a0_p100_db = $&a0_p100_db"
echo "a0_p200_db = $&a0_p200_db"
echo "a0_p250_db = $&a0_p250_db"
echo "a0_p300_db = $&a0_p300_db"
echo "a0_p350_db = $&a0_p350_db"
echo "a0_p380_db = $&a0_p380_db"
echo "a0_p400_db = $&a0_p400_db"
echo "a0_p450_db = $&a0_p450_db"
* the least gain, the worst common-mode error and the worst hold error over |vout| <= the peak swing
let inpk = abs(vgrid) le (vpk + 1e-6)
let a0_peak_db = vecmin(a0g * inpk + 1000 * (1 - inpk))
let outcm_pk_mv = vecmax(abs(cmg) * inpk)
let hold_err_mv = 1e3 * vecmax(abs(vodg - vgrid) * inpk)
echo "a0_peak_db = $&a0_peak_db"
echo "outcm_pk_mv = $&outcm_pk_mv"
echo "hold_err_mv = $&hold_err_mv"
* the levels held at the ends of the sweep (a level the outputs cannot reach reads short here)
let vod_m450_v = vodg[0]
let vod_p450_v = vodg[90]
echo "vod_m450_v = $&vod_m450_v"
echo "vod_p450_v = $&vod_p450_v"
* the grid for the datasheet's curve: held level, then gain (dB) and common-mode error (mV) against it
setscale vodg
wrdata ota1_swing.txt a0g cmg
.endc
.end
