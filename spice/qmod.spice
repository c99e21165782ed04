* qmod: second-order, 2-bit, mixer-embedded complex delta-sigma modulator (top level)
*
* Samples a real differential IF (INP, INN) at fs = 66.262 MHz, mixes it by fs/4 inside the loop and
* returns I and Q codes (DI1 DI0, DQ1 DQ0, offset binary: 11 = +vref, 10 = +vref/3, 01 = -vref/3,
* 00 = -vref) once a cycle. One level above the leaf cells; every leaf is a file of its own in spice/,
* and qseq is generated from rtl/qseq.sv (build/spice/qseq.spice).
*
* Ports: VDD VSS; INP INN, the IF through the source impedance; VREFP VREFN, the DAC references
* (vcm +- vref/2); VCM, the system common mode (VDD/2); IBIAS, 10 uA into the bias diode;
* P1 P1D P2 P2D PL, the non-overlapping phases; RSTN, active-low reset of the integrators and the
* sequencer; DI1 DI0 DQ1 DQ0, the codes of the last decision (they change in phase 1 after PL's rise, latest
* at the slow corner, and are still until the next PL; sample them at P1's rise).
*
* Signal names: oip/oin, oqp/oqn are the stage-1 outputs w1 of I and Q; w2ip/w2in, w2qp/w2qn the
* stage-2 outputs; vgXp is the virtual ground whose feedback capacitor goes to the p output, so it
* is the OTA's inverting input (inn) and the "straight" steering puts an array's p side on it.
* Wire loads are estimates until the core is drawn: each long wire carries a capacitor below, named
* cw_*, of about 0.1 fF/um for the length that the floor plan gives it.

.subckt qmod VDD VSS INP INN VREFP VREFN VCM IBIAS P1 P1D P2 P2D PL RSTN DI1 DI0 DQ1 DQ0

* --- clocks, reset and bias -------------------------------------------------------------------
xclk VDD VSS P1 P1D P2 P2D PL RSTN ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phl phlb rst rstb clkbuf
xbias VDD VSS IBIAS vbn vbp vbcn vbcp vgcm vgb bias
xdec VDD VSS VREFP VREFN VCM vgcm vgb decap

* --- stage 1: arrays A and B, mixers, CF1 (I and Q) and two OTAs --------------------------------
xs1 VDD VSS INP INN VREFP VREFN vgcm vgb vgip vgin oip oin vgqp vgqn oqp oqn
+ ph1 ph1b ph1d ph1db rst rstb
+ a_ip a_in a_qp a_qn b_ip b_in b_qp b_qn
+ a_hi0 a_hi1 a_hi2 a_hib0 a_hib1 a_hib2 a_lo0 a_lo1 a_lo2 a_lob0 a_lob1 a_lob2
+ b_hi0 b_hi1 b_hi2 b_hib0 b_hib1 b_hib2 b_lo0 b_lo1 b_lo2 b_lob0 b_lob1 b_lob2 s1net
xo1i VDD VSS vgin vgip oip oin VCM vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota1
xo1q VDD VSS vgqn vgqp oqp oqn VCM vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota1

* --- stage 2, one network and OTA a channel --------------------------------------------------------
xs2i VDD VSS oip oin vg2ip vg2in w2ip w2in VREFP VREFN vgcm vgb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb
+ dih0 dih1 dih2 dihb0 dihb1 dihb2 dil0 dil1 dil2 dilb0 dilb1 dilb2 s2net
xs2q VDD VSS oqp oqn vg2qp vg2qn w2qp w2qn VREFP VREFN vgcm vgb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb
+ dqh0 dqh1 dqh2 dqhb0 dqhb1 dqhb2 dql0 dql1 dql2 dqlb0 dqlb1 dqlb2 s2net
xo2i VDD VSS vg2in vg2ip w2ip w2in VCM vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota2
xo2q VDD VSS vg2qn vg2qp w2qp w2qn VCM vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota2

* --- quantizers: a ladder and three comparators a channel -------------------------------------
* Comparator k fires tk = 1 when w2 (differential) is above its threshold: t0 at -vth, t1 at 0, t2 at +vth,
* where the threshold is tapp - tapn of its taps.
xlad_i VSS VREFP VREFN thi_i tmid_i tlo_i ladder
xlad_q VSS VREFP VREFN thi_q tmid_q tlo_q ladder
xci0 VDD VSS w2ip w2in tlo_i thi_i vgcm ph1 ph1b ph2 ph2b phl phlb ti0 ti0b comp
xci1 VDD VSS w2ip w2in tmid_i tmid_i vgcm ph1 ph1b ph2 ph2b phl phlb ti1 ti1b comp
xci2 VDD VSS w2ip w2in thi_i tlo_i vgcm ph1 ph1b ph2 ph2b phl phlb ti2 ti2b comp
xcq0 VDD VSS w2qp w2qn tlo_q thi_q vgcm ph1 ph1b ph2 ph2b phl phlb tq0 tq0b comp
xcq1 VDD VSS w2qp w2qn tmid_q tmid_q vgcm ph1 ph1b ph2 ph2b phl phlb tq1 tq1b comp
xcq2 VDD VSS w2qp w2qn thi_q tlo_q vgcm ph1 ph1b ph2 ph2b phl phlb tq2 tq2b comp

* --- the quarter-rate sequencer and the switch drivers ---------------------------------------
xseq VDD VSS ph1 RSTN ti0 ti1 ti2 tq0 tq1 tq2
+ s0 s1 s2 s3 ca0 ca1 ca2 cb0 cb1 cb2 DI1 DI0 DQ1 DQ0 qseq
xdrv VDD VSS ph2 ph2b ph2d ph2db
+ s0 s1 s2 s3 ca0 ca1 ca2 cb0 cb1 cb2
+ ti0 ti1 ti2 tq0 tq1 tq2
+ a_ip a_in a_qp a_qn b_ip b_in b_qp b_qn
+ a_hi0 a_hi1 a_hi2 a_hib0 a_hib1 a_hib2 a_lo0 a_lo1 a_lo2 a_lob0 a_lob1 a_lob2
+ b_hi0 b_hi1 b_hi2 b_hib0 b_hib1 b_hib2 b_lo0 b_lo1 b_lo2 b_lob0 b_lob1 b_lob2
+ dih0 dih1 dih2 dihb0 dihb1 dihb2 dil0 dil1 dil2 dilb0 dilb1 dilb2
+ dqh0 dqh1 dqh2 dqhb0 dqhb1 dqhb2 dql0 dql1 dql2 dqlb0 dqlb1 dqlb2 swdrv

* --- estimated wire loads (until drawn) ---------------------------------------------------------
* Stage-1 outputs run about 150 um to stage 2 and back to the CMFB; stage-2 outputs about 100 um
* to six comparator front ends; the comparator outputs about 200 um to qseq and swdrv.
cw_oip oip VSS 15f
cw_oin oin VSS 15f
cw_oqp oqp VSS 15f
cw_oqn oqn VSS 15f
cw_w2ip w2ip VSS 10f
cw_w2in w2in VSS 10f
cw_w2qp w2qp VSS 10f
cw_w2qn w2qn VSS 10f
cw_ti0 ti0 VSS 20f
cw_ti1 ti1 VSS 20f
cw_ti2 ti2 VSS 20f
cw_tq0 tq0 VSS 20f
cw_tq1 tq1 VSS 20f
cw_tq2 tq2 VSS 20f
.ends qmod
