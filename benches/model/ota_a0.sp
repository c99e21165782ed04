model bench, nominal point: OTA1's and OTA2's incremental DC gain against their differential output
* Figures: a1_k, a2_k (V/V): d(outp - outn) / d(inp - inn) at 10 kHz (the ota1 and ota1_swing benches'
* frequency) with the differential output held at v1_k, v2_k (V, as held), k = 0 .. 18 over -0.45 to +0.45 V in
* 50 mV steps (ota1_swing.sp's range; w1 peaks at 0.35 to 0.38 V and w2 at 0.23 V at -6 dBFS): the model's
* ota1_a0 and ota2_a0 tables. hold1_mv, hold2_mv: the worst difference between the held and the asked-for
* level (a level an OTA cannot reach reads short there; the table takes the held level).
* The method is benches/ota1_swing.sp's, for both OTAs: each amplifier leaf with its CMFB leaf held in its
* phase-1 position and its own bias cell; the CMFB node closed through 10 Mohm by the switched-capacitor
* CMFB's DC law (cmc = mean(out) - vcm + vbp); an ideal servo (gain 100, +-0.3 V) holds the differential output
* at the asked-for level through a 1 Mohm and 1 F low-pass, open at 10 kHz. Outputs loaded by their wire
* (15 fF stage 1, 10 fF stage 2). The servo, the law, the low-pass and the wire are the bench's; the cells are
* transistors (OTA1 from its extraction where the configuration lists it).

* --- OPTIONS ---------------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* --- FORCE -----------------------------------------------------------------------------------------
VDD vdd_s 0 {vdd}
RDD vdd_s vdd 1
VCMS vcm_s 0 {vcm}
RCM vcm_s vcm 10
VHI hi 0 {vdd}
VLO lo 0 0
IB1 vdd ib1 10u
RB1 vdd ib1 10meg
IB2 vdd ib2 10u
RB2 vdd ib2 10meg
VT vt 0 dc 0

* --- DUT -------------------------------------------------------------------------------------------
xb1 vdd 0 ib1 vbn1 vbp1 vbcn1 vbcp1 vgcm1 vgb1 bias
xa1 vdd 0 ip1 in1 op1 on1 cmc1 vbn1 vbp1 vbcn1 vbcp1 ota1_amp
xc1 vdd 0 op1 on1 cmc1 vcm vbp1 hi lo lo hi ota1_cmfb
CW1P op1 0 15f
CW1N on1 0 15f
BCM1 cdc1 0 V = 0.5 * (v(op1) + v(on1)) - v(vcm) + v(vbp1)
RCM1 cdc1 cmc1 10Meg
xb2 vdd 0 ib2 vbn2 vbp2 vbcn2 vbcp2 vgcm2 vgb2 bias
xa2 vdd 0 ip2 in2 op2 on2 cmc2 vbn2 vbp2 vbcn2 vbcp2 ota2_amp
xc2 vdd 0 op2 on2 cmc2 vcm vbp2 hi lo lo hi ota2_cmfb
CW2P op2 0 10f
CW2N on2 0 10f
BCM2 cdc2 0 V = 0.5 * (v(op2) + v(on2)) - v(vcm) + v(vbp2)
RCM2 cdc2 cmc2 10Meg

* --- THE DC LOOPS ----------------------------------------------------------------------------------
BSV1 sv1 0 V = 0.3 * tanh(100 * (v(vt) - v(op1) + v(on1)) / 0.3)
RSV1 sv1 sf1 1Meg
CSV1 sf1 0 1
EIP1 ipx1 vgcm1 sf1 0 0.5
EIN1 inx1 vgcm1 sf1 0 -0.5
VACP1 ip1 ipx1 dc 0 ac 0.5
VACN1 in1 inx1 dc 0 ac -0.5
BSV2 sv2 0 V = 0.3 * tanh(100 * (v(vt) - v(op2) + v(on2)) / 0.3)
RSV2 sv2 sf2 1Meg
CSV2 sf2 0 1
EIP2 ipx2 vgcm2 sf2 0 0.5
EIN2 inx2 vgcm2 sf2 0 -0.5
VACP2 ip2 ipx2 dc 0 ac 0.5
VACN2 in2 inx2 dc 0 ac -0.5

* --- CONTROL ---------------------------------------------------------------------------------------
.control
set keep = $curplot
let npt = 9
let vgrid = vector(9)
@GRID@
let a1g = vector(9)
let a2g = vector(9)
let v1g = vector(9)
let v2g = vector(9)
let n = 0
while n < npt
  let vset = {$keep}.vgrid[n]
  alter vt dc = $&vset
  op
  let v1_n = v(op1) - v(on1)
  let v2_n = v(op2) - v(on2)
  set opplot = $curplot
  ac lin 1 10k 10k
  let a1_n = mag((v(op1) - v(on1)) / (v(ip1) - v(in1)))
  let a2_n = mag((v(op2) - v(on2)) / (v(ip2) - v(in2)))
  set acplot = $curplot
  setplot $keep
  let a1g[n] = {$acplot}.a1_n
  let a2g[n] = {$acplot}.a2_n
  let v1g[n] = {$opplot}.v1_n
  let v2g[n] = {$opplot}.v2_n
  let n = n + 1
end
let hold1_mv = 1e3 * vecmax(abs(v1g - vgrid))
let hold2_mv = 1e3 * vecmax(abs(v2g - vgrid))
print hold1_mv
print hold2_mv
@PRINTS@
.endc
.end
