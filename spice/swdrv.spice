* swdrv: switch drivers: gates the steering and reference selects with phase 2, break before make
*
* Ports (as the instance xdrv in qmod.spice): VDD VSS; ph2 ph2b ph2d ph2db, the phase-2 rails;
* s0 s1 s2 s3, qseq's one-hot LO state (state 0: A to I straight and B to Q straight; 1: A to Q crossed,
* B to I straight; 2: A to I crossed, B to Q crossed; 3: A to Q straight, B to I crossed); ca0..ca2 and
* cb0..cb2, qseq's thermometer code bits for arrays A and B; ti0..ti2, tq0..tq2, the comparators'
* bits for the stage-2 DACs of I and Q (no mixing). Outputs:
*   a_ip a_in a_qp a_qn b_ip b_in b_qp b_qn = ph2 AND the state that steers that way (NMOS steering
*   switches at ~0.3 V);
*   per DAC unit k of a bit b: hi = ph2d AND b, hib = NOT hi, lo = ph2d AND NOT b, lob = NOT lo,
*   for array A (a_*k from cak), array B (b_*k from cbk), the I stage-2 DAC (dihk dihbk dilk dilbk
*   from tik) and the Q stage-2 DAC (dqhk dqhbk dqlk dqlbk from tqk).
* Gates: hib = NAND(ph2d, b), hi = INV(hib), lo = NOR(ph2db, b), lob = INV(lo); a select is
* INV(NAND(ph2, st)). The bits are still before ph2d rises (they settle by ~6 ns, ph2 rises at
* 7.5 ns), so hi and lo are never on together, and nothing is on outside phase 2.
* The p-side reference switches (PMOS on hib, NMOS on lo) are one gate from the rails, the n-side
* ones (PMOS on lob, NMOS on hi) two: both pairs of a unit switch together.
* Budget (slow): edges ~0.15 to 0.2 ns into ~40 to 60 fF (stage 1: hib's load is one 32 um reference PMOS,
* 27 fF off and 45 fF on in the kit's small-signal model at ss -40 C, 31 fF averaged over the swing by its gate
* charge, with this cell's inverter input, ~9 to 11 fF, and ~3 fF of s1net's extracted wire) and ~15 fF
* (stage 2); the same gates serve both (one size: the stage-2 loads get faster edges). Rail loads: ph2d and
* ph2db 12 gate inputs each (~60 to 90 fF), ph2 8 (~40 fF). 192 devices.

* --- gates ---
* NAND2: series NMOS 2 um each; drives hib (~40 to 60 fF, above) and the inverter after it
.subckt sd_nand2 VDD VSS a b y
XMN1 y a n1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN2 n1 b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP1 y a VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP2 y b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends sd_nand2
* NOR2: series PMOS 4 um each for a pull-up like the inverter's at slow
.subckt sd_nor2 VDD VSS a b y
XMN1 y a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN2 y b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 n1 a VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMP2 y b n1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends sd_nor2
* inverter: 2/4 um, ~0.15 ns into 40 fF at slow
.subckt sd_inv VDD VSS a y
XMN y a VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP y a VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends sd_inv
* one DAC unit's four gate signals from its bit
.subckt sd_unit VDD VSS ph2d ph2db bit hi hib lo lob
XG1 VDD VSS ph2d bit hib sd_nand2
XG2 VDD VSS hib hi sd_inv
XG3 VDD VSS ph2db bit lo sd_nor2
XG4 VDD VSS lo lob sd_inv
.ends sd_unit
* one steering select
.subckt sd_sel VDD VSS ph2 st sel
XG1 VDD VSS ph2 st selb sd_nand2
XG2 VDD VSS selb sel sd_inv
.ends sd_sel

.subckt swdrv VDD VSS ph2 ph2b ph2d ph2db
+ s0 s1 s2 s3 ca0 ca1 ca2 cb0 cb1 cb2
+ ti0 ti1 ti2 tq0 tq1 tq2
+ a_ip a_in a_qp a_qn b_ip b_in b_qp b_qn
+ a_hi0 a_hi1 a_hi2 a_hib0 a_hib1 a_hib2 a_lo0 a_lo1 a_lo2 a_lob0 a_lob1 a_lob2
+ b_hi0 b_hi1 b_hi2 b_hib0 b_hib1 b_hib2 b_lo0 b_lo1 b_lo2 b_lob0 b_lob1 b_lob2
+ dih0 dih1 dih2 dihb0 dihb1 dihb2 dil0 dil1 dil2 dilb0 dilb1 dilb2
+ dqh0 dqh1 dqh2 dqhb0 dqhb1 dqhb2 dql0 dql1 dql2 dqlb0 dqlb1 dqlb2
* steering selects: ph2 AND the state (ph2b is not needed: the steering switches are single NMOS)
XSaip VDD VSS ph2 s0 a_ip sd_sel
XSain VDD VSS ph2 s2 a_in sd_sel
XSaqp VDD VSS ph2 s3 a_qp sd_sel
XSaqn VDD VSS ph2 s1 a_qn sd_sel
XSbip VDD VSS ph2 s1 b_ip sd_sel
XSbin VDD VSS ph2 s3 b_in sd_sel
XSbqp VDD VSS ph2 s0 b_qp sd_sel
XSbqn VDD VSS ph2 s2 b_qn sd_sel
* array A reference gates, unit k from cak
XA0 VDD VSS ph2d ph2db ca0 a_hi0 a_hib0 a_lo0 a_lob0 sd_unit
XA1 VDD VSS ph2d ph2db ca1 a_hi1 a_hib1 a_lo1 a_lob1 sd_unit
XA2 VDD VSS ph2d ph2db ca2 a_hi2 a_hib2 a_lo2 a_lob2 sd_unit
* array B reference gates, unit k from cbk
XB0 VDD VSS ph2d ph2db cb0 b_hi0 b_hib0 b_lo0 b_lob0 sd_unit
XB1 VDD VSS ph2d ph2db cb1 b_hi1 b_hib1 b_lo1 b_lob1 sd_unit
XB2 VDD VSS ph2d ph2db cb2 b_hi2 b_hib2 b_lo2 b_lob2 sd_unit
* I stage-2 DAC gates, unit k from tik
XI0 VDD VSS ph2d ph2db ti0 dih0 dihb0 dil0 dilb0 sd_unit
XI1 VDD VSS ph2d ph2db ti1 dih1 dihb1 dil1 dilb1 sd_unit
XI2 VDD VSS ph2d ph2db ti2 dih2 dihb2 dil2 dilb2 sd_unit
* Q stage-2 DAC gates, unit k from tqk
XQ0 VDD VSS ph2d ph2db tq0 dqh0 dqhb0 dql0 dqlb0 sd_unit
XQ1 VDD VSS ph2d ph2db tq1 dqh1 dqhb1 dql1 dqlb1 sd_unit
XQ2 VDD VSS ph2d ph2db tq2 dqh2 dqhb2 dql2 dqlb2 sd_unit
.ends swdrv
