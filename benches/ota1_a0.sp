ota1 open-loop DC gain: the amplifier and its CMFB alone, as drawn (the figure of signoff/ota1.toml)
* Figure: a0_db, the differential gain at 10 kHz of one ota1_amp with its ota1_cmfb held in its phase-1
* position, outputs loaded by 15 fF of wire a side: the open-loop copy of benches/ota1.sp on its own, so that
* the drawn cells' own configuration can simulate Magic's extraction of them (about 1,200 transistors, every
* finger its own) in a minute; the ota1 bench (phase margins in every state) runs on the same cells in qmod.toml.
* DC point: the inputs sit at the bias cell's vgcm; the CMFB node cmc is closed through 10 Mohm by the
* switched-capacitor CMFB's own DC law (cmc = mean(out) - vcm + vbp), as in the ota1 bench (1 Gohm lost to
* the leakage onto cmc at 85 C). The law (B),
* its resistor and the wire capacitors are the bench's only; the cell and its bias cell are transistors.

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

* --- DUT -----------------------------------------------------------------------------------------------
* the bias cell (a configuration that lists it supplies its own and drops this copy)
.include ../spice/bias.spice
* the ota1 leaves (a configuration that lists them supplies the drawn ones and drops these)
.include ../spice/ota1.spice
xb vdd 0 ib vbn vbp vbcn vbcp vgcm vgb bias
VIP ip vgcm dc 0 ac 0.5
VIN in vgcm dc 0 ac -0.5
xa vdd 0 ip in op on cmc vbn vbp vbcn vbcp ota1_amp
xc vdd 0 op on cmc vcm vbp hi lo lo hi ota1_cmfb
CWP op 0 15f
CWN on 0 15f
BCM cdc 0 V = 0.5*(v(op)+v(on)) - v(vcm) + v(vbp)
RCM2 cdc cmc 10Meg

* --- CONTROL -------------------------------------------------------------------------------------------
.control
op
let outcm_v = (v(op) + v(on)) / 2
echo "outcm_v = $&outcm_v"
ac dec 10 1k 100k
let a0v = db(v(op) - v(on))
meas ac a0_db find a0v at=10k
echo "a0_db = $&a0_db"
.endc
.end
