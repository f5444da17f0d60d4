* Ludvane replica drive
.subckt ludvane_replica_drive zq mid cmp_inp trial_p0 trial_p1 trial_p2 trial_p3 trial_p4 trial_p5 trial_nb0 trial_nb1 trial_nb2 trial_nb3 trial_nb4 trial_nb5
+ cal_en_p cal_en_nb sel_mid applied_p0 applied_p1 applied_p2 applied_p3 applied_p4 applied_p5 applied_nb0 applied_nb1 applied_nb2 applied_nb3 applied_nb4
+ applied_nb5 rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5
+ rn6 cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ vdd vss

* replica pull-up gates
* The pre-driver's last stages with the same sizes, device for device, and cal_en_p in place of the
* data, so the replica legs see the gate levels that the slices see. The 8 and 16-unit legs take the
* pre-driver's whole gated chain, and the 32-unit leg its NAND2 on cal_en_p, without the branch.
XNAP0 rp0 cal_en_p vdd vdd sg13_lv_pmos w=6.10u l=0.13u ng=8  ; as the pre-driver's XNAP0
XNAN0 rp0 cal_en_p vss vss sg13_lv_nmos w=3.15u l=0.13u ng=4  ; as the pre-driver's XNAN0
XNAP1 rp1 cal_en_p vdd vdd sg13_lv_pmos w=1.10u l=0.13u ng=2  ; as the pre-driver's XNAP1
XNAQ1 rp1 trial_p0 vdd vdd sg13_lv_pmos w=0.20u l=0.13u  ; as the pre-driver's XNAQ1
XNAN1 rp1 cal_en_p nas1 vss sg13_lv_nmos w=0.65u l=0.13u ng=2  ; as the pre-driver's XNAN1
XNAM1 nas1 trial_p0 vss vss sg13_lv_nmos w=2.40u l=0.13u ng=4  ; as the pre-driver's XNAM1
XNAP2 rp2 cal_en_p vdd vdd sg13_lv_pmos w=1.10u l=0.13u ng=2  ; as the pre-driver's XNAP2
XNAQ2 rp2 trial_p1 vdd vdd sg13_lv_pmos w=0.20u l=0.13u  ; as the pre-driver's XNAQ2
XNAN2 rp2 cal_en_p nas2 vss sg13_lv_nmos w=0.65u l=0.13u ng=2  ; as the pre-driver's XNAN2
XNAM2 nas2 trial_p1 vss vss sg13_lv_nmos w=2.40u l=0.13u ng=4  ; as the pre-driver's XNAM2
XNAP3 rp3 cal_en_p vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=2  ; as the pre-driver's XNAP3
XNAQ3 rp3 trial_p2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; as the pre-driver's XNAQ3
XNAN3 rp3 cal_en_p nas3 vss sg13_lv_nmos w=0.95u l=0.13u ng=2  ; as the pre-driver's XNAN3
XNAM3 nas3 trial_p2 vss vss sg13_lv_nmos w=3.25u l=0.13u ng=4  ; as the pre-driver's XNAM3
XP8A p8a cal_en_p vdd vdd sg13_lv_pmos w=0.85u l=0.13u ng=2  ; as the pre-driver's XP8A
XP8Q p8a trial_p3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; as the pre-driver's XP8Q
XP8N p8a cal_en_p p8s vss sg13_lv_nmos w=0.60u l=0.13u  ; as the pre-driver's XP8N
XP8M p8s trial_p3 vss vss sg13_lv_nmos w=2.40u l=0.13u ng=2  ; as the pre-driver's XP8M
XP8BP p8b p8a vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=2  ; as the pre-driver's XP8BP
XP8BN p8b p8a vss vss sg13_lv_nmos w=0.66u l=0.13u  ; as the pre-driver's XP8BN
XNAP4 rp4 p8b vdd vdd sg13_lv_pmos w=2.35u l=0.13u ng=3  ; as the pre-driver's XNAP4
XNAN4 rp4 p8b vss vss sg13_lv_nmos w=1.30u l=0.13u ng=2  ; as the pre-driver's XNAN4
XP16A p16a cal_en_p vdd vdd sg13_lv_pmos w=1.30u l=0.13u ng=2  ; as the pre-driver's XP16A
XP16Q p16a trial_p4 vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; as the pre-driver's XP16Q
XP16N p16a cal_en_p p16s vss sg13_lv_nmos w=0.90u l=0.13u ng=2  ; as the pre-driver's XP16N
XP16M p16s trial_p4 vss vss sg13_lv_nmos w=3.60u l=0.13u ng=3  ; as the pre-driver's XP16M
XP16BP p16b p16a vdd vdd sg13_lv_pmos w=2.10u l=0.13u ng=3  ; as the pre-driver's XP16BP
XP16BN p16b p16a vss vss sg13_lv_nmos w=1.15u l=0.13u ng=2  ; as the pre-driver's XP16BN
XNAP5 rp5 p16b vdd vdd sg13_lv_pmos w=4.30u l=0.13u ng=5  ; as the pre-driver's XNAP5
XNAN5 rp5 p16b vss vss sg13_lv_nmos w=2.40u l=0.13u ng=3  ; as the pre-driver's XNAN5
XNAP6 rp6 cal_en_p vdd vdd sg13_lv_pmos w=8.70u l=0.13u ng=10  ; as the pre-driver's XNAP6
XNAQ6 rp6 trial_p5 vdd vdd sg13_lv_pmos w=1.70u l=0.13u ng=2  ; as the pre-driver's XNAQ6
XNAN6 rp6 cal_en_p nas6 vss sg13_lv_nmos w=5.35u l=0.13u ng=6  ; as the pre-driver's XNAN6
XNAM6 nas6 trial_p5 vss vss sg13_lv_nmos w=19.55u l=0.13u ng=21  ; as the pre-driver's XNAM6

* replica pull-down gates
XNOP0 rn0 cal_en_nb vdd vdd sg13_lv_pmos w=5.20u l=0.13u ng=8  ; as the pre-driver's XNOP0
XNON0 rn0 cal_en_nb vss vss sg13_lv_nmos w=3.30u l=0.13u ng=4  ; as the pre-driver's XNON0
XNOP1 rn1 cal_en_nb nos1 vdd sg13_lv_pmos w=2.60u l=0.13u ng=6  ; as the pre-driver's XNOP1
XNOQ1 nos1 trial_nb0 vdd vdd sg13_lv_pmos w=10.60u l=0.13u ng=14  ; as the pre-driver's XNOQ1
XNON1 rn1 cal_en_nb vss vss sg13_lv_nmos w=1.40u l=0.13u ng=2  ; as the pre-driver's XNON1
XNOM1 rn1 trial_nb0 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; as the pre-driver's XNOM1
XNOP2 rn2 cal_en_nb nos2 vdd sg13_lv_pmos w=1.20u l=0.13u ng=3  ; as the pre-driver's XNOP2
XNOQ2 nos2 trial_nb1 vdd vdd sg13_lv_pmos w=4.70u l=0.13u ng=7  ; as the pre-driver's XNOQ2
XNON2 rn2 cal_en_nb vss vss sg13_lv_nmos w=0.50u l=0.13u  ; as the pre-driver's XNON2
XNOM2 rn2 trial_nb1 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; as the pre-driver's XNOM2
XNOP3 rn3 cal_en_nb nos3 vdd sg13_lv_pmos w=1.55u l=0.13u ng=3  ; as the pre-driver's XNOP3
XNOQ3 nos3 trial_nb2 vdd vdd sg13_lv_pmos w=6.40u l=0.13u ng=7  ; as the pre-driver's XNOQ3
XNON3 rn3 cal_en_nb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2  ; as the pre-driver's XNON3
XNOM3 rn3 trial_nb2 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; as the pre-driver's XNOM3
XN8A n8a cal_en_nb n8s vdd sg13_lv_pmos w=1.00u l=0.13u ng=2  ; as the pre-driver's XN8A
XN8Q n8s trial_nb3 vdd vdd sg13_lv_pmos w=4.00u l=0.13u ng=4  ; as the pre-driver's XN8Q
XN8N n8a cal_en_nb vss vss sg13_lv_nmos w=0.50u l=0.13u  ; as the pre-driver's XN8N
XN8M n8a trial_nb3 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; as the pre-driver's XN8M
XN8BP n8b n8a vdd vdd sg13_lv_pmos w=1.15u l=0.13u ng=2  ; as the pre-driver's XN8BP
XN8BN n8b n8a vss vss sg13_lv_nmos w=0.64u l=0.13u  ; as the pre-driver's XN8BN
XNOP4 rn4 n8b vdd vdd sg13_lv_pmos w=2.20u l=0.13u ng=3  ; as the pre-driver's XNOP4
XNON4 rn4 n8b vss vss sg13_lv_nmos w=1.30u l=0.13u ng=2  ; as the pre-driver's XNON4
XN16A n16a cal_en_nb n16s vdd sg13_lv_pmos w=1.80u l=0.13u ng=3  ; as the pre-driver's XN16A
XN16Q n16s trial_nb4 vdd vdd sg13_lv_pmos w=7.20u l=0.13u ng=5  ; as the pre-driver's XN16Q
XN16N n16a cal_en_nb vss vss sg13_lv_nmos w=0.80u l=0.13u  ; as the pre-driver's XN16N
XN16M n16a trial_nb4 vss vss sg13_lv_nmos w=0.30u l=0.13u  ; as the pre-driver's XN16M
XN16BP n16b n16a vdd vdd sg13_lv_pmos w=2.10u l=0.13u ng=3  ; as the pre-driver's XN16BP
XN16BN n16b n16a vss vss sg13_lv_nmos w=1.15u l=0.13u ng=2  ; as the pre-driver's XN16BN
XNOP5 rn5 n16b vdd vdd sg13_lv_pmos w=4.20u l=0.13u ng=5  ; as the pre-driver's XNOP5
XNON5 rn5 n16b vss vss sg13_lv_nmos w=2.50u l=0.13u ng=3  ; as the pre-driver's XNON5
XNOP6 rn6 cal_en_nb nos6 vdd sg13_lv_pmos w=9.65u l=0.13u ng=10  ; as the pre-driver's XNOP6
XNOQ6 nos6 trial_nb5 vdd vdd sg13_lv_pmos w=37.65u l=0.13u ng=40  ; as the pre-driver's XNOQ6
XNON6 rn6 cal_en_nb vss vss sg13_lv_nmos w=4.95u l=0.13u ng=9  ; as the pre-driver's XNON6
XNOM6 rn6 trial_nb5 vss vss sg13_lv_nmos w=1.00u l=0.13u ng=2  ; as the pre-driver's XNOM6

* zq/mid selector
* Two identical long-channel transmission gates, so the comparator's offset and kickback shift both
* searches alike. Long channels keep the NMOS out of weak inversion at VDD/2 and slow_cold.
XSBP selb sel_mid vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; static, minimum
XSBN selb sel_mid vss vss sg13_lv_nmos w=0.15u l=0.13u
XZN zq selb cmp_inp vss sg13_lv_nmos w=4.00u l=0.5u  ; as the vref output switch
XZP zq sel_mid cmp_inp vdd sg13_lv_pmos w=8.00u l=0.5u
XMN mid sel_mid cmp_inp vss sg13_lv_nmos w=4.00u l=0.5u
XMP mid selb cmp_inp vdd sg13_lv_pmos w=8.00u l=0.5u

* tie mid and cmp_inp to vss while idle
* cal_en_p stays high through both searches. The ties repeat those on the tap and on vref in
* ludvane_vref, and zq carries an equal device held off, so both comparator inputs see the same leakage
* and capacitance.
XIDP idle cal_en_p vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; static, minimum
XIDN idle cal_en_p vss vss sg13_lv_nmos w=0.15u l=0.13u
XTM mid idle vss vss sg13_lv_nmos w=0.50u l=0.5u  ; holds a node that only leaks, 0.5 um to leak little when off
XTI cmp_inp idle vss vss sg13_lv_nmos w=0.50u l=0.5u
XTZ zq vss vss vss sg13_lv_nmos w=0.50u l=0.5u

* applied-code line drivers
* Each line feeds the same leg input of 24 pre-drivers across both sides, plus about 60 fF of wire.
* Both stages ran at fan-out 4 of each bit's own load when sized. The loads in the comments were counted
* before the pre-driver's code NMOS (NAND2) grew about 2.1 times and its code PMOS (NOR2) about 3.4
* times for the drawn core's wiring. The drivers were not resized, so the pull-down lines now spread
* 55 ps at slow_cold (apply_skew record). Bits 3 and 4 of each half now feed only the code devices at
* the front of the pre-driver's 8 and 16-unit chains, about half of the loads counted here on the
* pull-up lines and 80 to 93% on the pull-down lines, so the pull-up's two lines switch earlier than the
* others. The apply_skew record predates that. The first stages' inputs differ 4 times from
* bit 0 to bit 5, so the logic's boundary cell was 26 ps slower on bit 5 at slow_cold, and a change
* from 31 to 32 passed the pull-up through code 0; the dummies below level those inputs.
XAp0P cp0_i applied_p0 vdd vdd sg13_lv_pmos w=3.00u l=0.13u ng=2  ; load about 72 um of gate
XAp0N cp0_i applied_p0 vss vss sg13_lv_nmos w=1.50u l=0.13u
XBp0P cp0 cp0_i vdd vdd sg13_lv_pmos w=12.05u l=0.13u ng=7
XBp0N cp0 cp0_i vss vss sg13_lv_nmos w=6.05u l=0.13u ng=4
XAp1P cp1_i applied_p1 vdd vdd sg13_lv_pmos w=3.00u l=0.13u ng=2  ; load about 72 um of gate
XAp1N cp1_i applied_p1 vss vss sg13_lv_nmos w=1.50u l=0.13u
XBp1P cp1 cp1_i vdd vdd sg13_lv_pmos w=12.05u l=0.13u ng=7
XBp1N cp1 cp1_i vss vss sg13_lv_nmos w=6.05u l=0.13u ng=4
XAp2P cp2_i applied_p2 vdd vdd sg13_lv_pmos w=3.50u l=0.13u ng=2  ; load about 84 um of gate
XAp2N cp2_i applied_p2 vss vss sg13_lv_nmos w=1.75u l=0.13u
XBp2P cp2 cp2_i vdd vdd sg13_lv_pmos w=14.05u l=0.13u ng=8
XBp2N cp2 cp2_i vss vss sg13_lv_nmos w=7.05u l=0.13u ng=4
XAp3P cp3_i applied_p3 vdd vdd sg13_lv_pmos w=4.80u l=0.13u ng=3  ; load about 116 um of gate
XAp3N cp3_i applied_p3 vss vss sg13_lv_nmos w=2.40u l=0.13u ng=2
XBp3P cp3 cp3_i vdd vdd sg13_lv_pmos w=19.25u l=0.13u ng=10
XBp3N cp3 cp3_i vss vss sg13_lv_nmos w=9.65u l=0.13u ng=5
XAp4P cp4_i applied_p4 vdd vdd sg13_lv_pmos w=7.45u l=0.13u ng=4  ; load about 179 um of gate
XAp4N cp4_i applied_p4 vss vss sg13_lv_nmos w=3.75u l=0.13u ng=2
XBp4P cp4 cp4_i vdd vdd sg13_lv_pmos w=29.85u l=0.13u ng=15
XBp4N cp4 cp4_i vss vss sg13_lv_nmos w=14.95u l=0.13u ng=8
XAp5P cp5_i applied_p5 vdd vdd sg13_lv_pmos w=12.65u l=0.13u ng=7  ; load about 304 um of gate
XAp5N cp5_i applied_p5 vss vss sg13_lv_nmos w=6.35u l=0.13u ng=4
XBp5P cp5 cp5_i vdd vdd sg13_lv_pmos w=50.65u l=0.13u ng=26
XBp5N cp5 cp5_i vss vss sg13_lv_nmos w=25.35u l=0.13u ng=13
XAn0P cnb0_i applied_nb0 vdd vdd sg13_lv_pmos w=3.20u l=0.13u ng=2  ; load about 77 um of gate
XAn0N cnb0_i applied_nb0 vss vss sg13_lv_nmos w=1.60u l=0.13u
XBn0P cnb0 cnb0_i vdd vdd sg13_lv_pmos w=12.85u l=0.13u ng=7
XBn0N cnb0 cnb0_i vss vss sg13_lv_nmos w=6.45u l=0.13u ng=4
XAn1P cnb1_i applied_nb1 vdd vdd sg13_lv_pmos w=3.20u l=0.13u ng=2  ; load about 77 um of gate
XAn1N cnb1_i applied_nb1 vss vss sg13_lv_nmos w=1.60u l=0.13u
XBn1P cnb1 cnb1_i vdd vdd sg13_lv_pmos w=12.85u l=0.13u ng=7
XBn1N cnb1 cnb1_i vss vss sg13_lv_nmos w=6.45u l=0.13u ng=4
XAn2P cnb2_i applied_nb2 vdd vdd sg13_lv_pmos w=3.70u l=0.13u ng=2  ; load about 89 um of gate
XAn2N cnb2_i applied_nb2 vss vss sg13_lv_nmos w=1.85u l=0.13u
XBn2P cnb2 cnb2_i vdd vdd sg13_lv_pmos w=14.85u l=0.13u ng=8
XBn2N cnb2 cnb2_i vss vss sg13_lv_nmos w=7.45u l=0.13u ng=4
XAn3P cnb3_i applied_nb3 vdd vdd sg13_lv_pmos w=5.15u l=0.13u ng=3  ; load about 124 um of gate
XAn3N cnb3_i applied_nb3 vss vss sg13_lv_nmos w=2.60u l=0.13u ng=2
XBn3P cnb3 cnb3_i vdd vdd sg13_lv_pmos w=20.65u l=0.13u ng=11
XBn3N cnb3 cnb3_i vss vss sg13_lv_nmos w=10.35u l=0.13u ng=6
XAn4P cnb4_i applied_nb4 vdd vdd sg13_lv_pmos w=8.05u l=0.13u ng=5  ; load about 194 um of gate
XAn4N cnb4_i applied_nb4 vss vss sg13_lv_nmos w=4.05u l=0.13u ng=3
XBn4P cnb4 cnb4_i vdd vdd sg13_lv_pmos w=32.25u l=0.13u ng=17
XBn4N cnb4 cnb4_i vss vss sg13_lv_nmos w=16.15u l=0.13u ng=9
XAn5P cnb5_i applied_nb5 vdd vdd sg13_lv_pmos w=13.85u l=0.13u ng=7  ; load about 333 um of gate
XAn5N cnb5_i applied_nb5 vss vss sg13_lv_nmos w=6.95u l=0.13u ng=4
XBn5P cnb5 cnb5_i vdd vdd sg13_lv_pmos w=55.45u l=0.13u ng=28
XBn5N cnb5 cnb5_i vss vss sg13_lv_nmos w=27.75u l=0.13u ng=14
* boundary-load dummies
* Gate-only devices bring every bit's first-stage input to bit 5's, 19.0 um of gate on the pull-up
* lines and 20.8 um on the pull-down lines, so the boundary cells of one half see one load (apply_skew
* bench: 7 to 16 ps between the pull-up lines at slow_cold, against 23 to 26 ps without them).
XDn0P vdd applied_nb0 vdd vdd sg13_lv_pmos w=10.67u l=0.13u ng=5  ; 4.80 um of first stage, brought to 20.8 um
XDn0N vss applied_nb0 vss vss sg13_lv_nmos w=5.33u l=0.13u ng=3
XDn1P vdd applied_nb1 vdd vdd sg13_lv_pmos w=10.67u l=0.13u ng=5  ; 4.80 um of first stage, brought to 20.8 um
XDn1N vss applied_nb1 vss vss sg13_lv_nmos w=5.33u l=0.13u ng=3
XDn2P vdd applied_nb2 vdd vdd sg13_lv_pmos w=10.17u l=0.13u ng=5  ; 5.55 um of first stage, brought to 20.8 um
XDn2N vss applied_nb2 vss vss sg13_lv_nmos w=5.08u l=0.13u ng=3
XDn3P vdd applied_nb3 vdd vdd sg13_lv_pmos w=8.70u l=0.13u ng=4  ; 7.75 um of first stage, brought to 20.8 um
XDn3N vss applied_nb3 vss vss sg13_lv_nmos w=4.35u l=0.13u ng=2
XDn4P vdd applied_nb4 vdd vdd sg13_lv_pmos w=5.80u l=0.13u ng=3  ; 12.10 um of first stage, brought to 20.8 um
XDn4N vss applied_nb4 vss vss sg13_lv_nmos w=2.90u l=0.13u ng=1
XDp0P vdd applied_p0 vdd vdd sg13_lv_pmos w=9.67u l=0.13u ng=5  ; 4.50 um of first stage, brought to 19.0 um
XDp0N vss applied_p0 vss vss sg13_lv_nmos w=4.83u l=0.13u ng=2
XDp1P vdd applied_p1 vdd vdd sg13_lv_pmos w=9.67u l=0.13u ng=5  ; 4.50 um of first stage, brought to 19.0 um
XDp1N vss applied_p1 vss vss sg13_lv_nmos w=4.83u l=0.13u ng=2
XDp2P vdd applied_p2 vdd vdd sg13_lv_pmos w=9.17u l=0.13u ng=5  ; 5.25 um of first stage, brought to 19.0 um
XDp2N vss applied_p2 vss vss sg13_lv_nmos w=4.58u l=0.13u ng=2
XDp3P vdd applied_p3 vdd vdd sg13_lv_pmos w=7.87u l=0.13u ng=4  ; 7.20 um of first stage, brought to 19.0 um
XDp3N vss applied_p3 vss vss sg13_lv_nmos w=3.93u l=0.13u ng=2
XDp4P vdd applied_p4 vdd vdd sg13_lv_pmos w=5.20u l=0.13u ng=3  ; 11.20 um of first stage, brought to 19.0 um
XDp4N vss applied_p4 vss vss sg13_lv_nmos w=2.60u l=0.13u ng=1

* branch enable
* High when either half enables its 32-unit leg in the applied code (cp5 high or cnb5 low) or in the
* trial code. One NAND2 reads the line driver's inner stage, which holds the complement of cp5, and cnb5;
* the other reads the trial lines, bit 5 of the pull-up half through a small inverter. Their NOR2 and
* one inverter make the enable. The trial code holds the search's result for at least one clock period
* before Apply launches it, so a branch that the new code needs is already running at the Apply edge.
* With the applied code alone the branch started 190 ps after cp5 at typical, and the new pull-up legs
* saw a pull-up for 312 ps with the data low (branch-apply bench, see the design failures note). It is
* static between Apply edges and searches, and the buffer drives 24 pre-drivers' branch NAND2 (about
* 90 um of gate) and 60 fF of wire.
XEN2P ben_nand cp5_i vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XEN4P ben_nand cnb5 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XEN2N ben_nand cp5_i ben2 vss sg13_lv_nmos w=0.60u l=0.13u
XEN4N ben2 cnb5 vss vss sg13_lv_nmos w=0.60u l=0.13u
XTI5P tp5_b trial_p5 vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; minimum, a light load on the trial line
XTI5N tp5_b trial_p5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XET2P ben_trial tp5_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; as the applied code's NAND2
XET4P ben_trial trial_nb5 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XET2N ben_trial tp5_b bet2 vss sg13_lv_nmos w=0.60u l=0.13u
XET4N bet2 trial_nb5 vss vss sg13_lv_nmos w=0.60u l=0.13u
XEB1P ben_or ben_nand vdd vdd sg13_lv_pmos w=2.00u l=0.13u ng=2  ; NOR2, two PMOS in series as the
XEB1Q ben_i ben_trial ben_or vdd sg13_lv_pmos w=2.00u l=0.13u ng=2  ; former 1 um inverter's PMOS
XEB1N ben_i ben_nand vss vss sg13_lv_nmos w=0.50u l=0.13u  ; as the former inverter's NMOS
XEB1M ben_i ben_trial vss vss sg13_lv_nmos w=0.50u l=0.13u
XEB2P branch_en ben_i vdd vdd sg13_lv_pmos w=8.00u l=0.13u ng=8
XEB2N branch_en ben_i vss vss sg13_lv_nmos w=4.00u l=0.13u ng=4
Cwen branch_en vss 60f

* estimated wire load of the code lines
Cwp0 cp0 vss 60f
Cwp1 cp1 vss 60f
Cwp2 cp2 vss 60f
Cwp3 cp3 vss 60f
Cwp4 cp4 vss 60f
Cwp5 cp5 vss 60f
Cwn0 cnb0 vss 60f
Cwn1 cnb1 vss 60f
Cwn2 cnb2 vss 60f
Cwn3 cnb3 vss 60f
Cwn4 cnb4 vss 60f
Cwn5 cnb5 vss 60f
.ends ludvane_replica_drive
