Ludvane taper branch at an apply edge that starts it
.options num_threads=1 method=gear reltol=1e-4
* The logic launches all twelve applied bits from one register on one edge at 2 ns, from code 20 to
* code 40 in both halves: bits 2 and 4 clear, and bits 3 and 5 set. The 32-unit legs of bit 5 hang on
* the taper branch, and the 8-unit legs of bit 3 on a chain of their own that the code line gates. The
* trial code already holds 40, the search's result, as the logic's trial register does for at least one
* clock period before Apply; it turns to 20 at 3 ns, as a later search would, and the applied code
* follows at 4 ns. The data are held low, so the pull-down legs are on. While the branch stands still its
* output db holds the pull-up state, so a branch that started late would let the pull-up half's new
* 32-unit leg see a pull-up, and keep the pull-down half's new 32-unit leg off, for a while after the
* edge. The bench reads that at the 32 and 8-unit leg gates of one pre-driver, against the 16-unit leg,
* whose chain turns off at the same edge. Each bit reaches the analog through the kit cell that
* ludvane_top uses, and its line runs to the code input of all 24 pre-drivers, as in the apply-skew bench.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vfall fall 0 pwl(0 {vdd} 2n {vdd} 2.03n 0 4n 0 4.03n {vdd})
Vrise rise 0 pwl(0 0 2n 0 2.03n {vdd} 4n {vdd} 4.03n 0)
Vtfall tfall 0 pwl(0 {vdd} 3n {vdd} 3.03n 0)
Vtrise trise 0 pwl(0 0 3n 0 3.03n {vdd})
* logic boundary, as in ludvane_top: bits 0 and 1 stay clear
Xbap0 ap0 vss vdd vss sg13g2_buf_4
Xbap1 ap1 vss vdd vss sg13g2_buf_4
Xbap2 ap2 fall vdd vss sg13g2_buf_4
Xbap3 ap3 rise vdd vss sg13g2_buf_4
Xbap4 ap4 fall vdd vss sg13g2_buf_4
Xbap5 ap5 rise vdd vss sg13g2_buf_4
Xban0 anb0 vss vdd vss sg13g2_inv_4
Xban1 anb1 vss vdd vss sg13g2_inv_4
Xban2 anb2 fall vdd vss sg13g2_inv_4
Xban3 anb3 rise vdd vss sg13g2_inv_4
Xban4 anb4 fall vdd vss sg13g2_inv_4
Xban5 anb5 rise vdd vss sg13g2_inv_4
* trial code 40 until 3 ns, then 20
Xbtp0 tp0 vss vdd vss sg13g2_buf_1
Xbtp1 tp1 vss vdd vss sg13g2_buf_1
Xbtp2 tp2 trise vdd vss sg13g2_buf_1
Xbtp3 tp3 tfall vdd vss sg13g2_buf_1
Xbtp4 tp4 trise vdd vss sg13g2_buf_1
Xbtp5 tp5 tfall vdd vss sg13g2_buf_1
Xbtn0 tnb0 vss vdd vss sg13g2_inv_1
Xbtn1 tnb1 vss vdd vss sg13g2_inv_1
Xbtn2 tnb2 trise vdd vss sg13g2_inv_1
Xbtn3 tnb3 tfall vdd vss sg13g2_inv_1
Xbtn4 tnb4 trise vdd vss sg13g2_inv_1
Xbtn5 tnb5 tfall vdd vss sg13g2_inv_1
* applied-code line drivers, replica held off by its enables
Xrd zq mid inp tp0 tp1 tp2 tp3 tp4 tp5 tnb0 tnb1 tnb2 tnb3 tnb4 tnb5 vss vdd vss
+ ap0 ap1 ap2 ap3 ap4 ap5 anb0 anb1 anb2 anb3 anb4 anb5
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5 rn6
+ cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en vdd vss ludvane_replica_drive
Rzq zq vss 600
Rmid mid vss 1meg

* the 24 pre-drivers, data held low: the data lines arrive inverted, so they sit at vdd
Xpd0 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp0_0 gp0_1 gp0_2 gp0_3 gp0_4 gp0_5 gp0_6 gn0_0 gn0_1 gn0_2 gn0_3 gn0_4 gn0_5 gn0_6 vdd vss ludvane_predriver
Xpd1 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp1_0 gp1_1 gp1_2 gp1_3 gp1_4 gp1_5 gp1_6 gn1_0 gn1_1 gn1_2 gn1_3 gn1_4 gn1_5 gn1_6 vdd vss ludvane_predriver
Xpd2 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp2_0 gp2_1 gp2_2 gp2_3 gp2_4 gp2_5 gp2_6 gn2_0 gn2_1 gn2_2 gn2_3 gn2_4 gn2_5 gn2_6 vdd vss ludvane_predriver
Xpd3 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp3_0 gp3_1 gp3_2 gp3_3 gp3_4 gp3_5 gp3_6 gn3_0 gn3_1 gn3_2 gn3_3 gn3_4 gn3_5 gn3_6 vdd vss ludvane_predriver
Xpd4 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp4_0 gp4_1 gp4_2 gp4_3 gp4_4 gp4_5 gp4_6 gn4_0 gn4_1 gn4_2 gn4_3 gn4_4 gn4_5 gn4_6 vdd vss ludvane_predriver
Xpd5 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp5_0 gp5_1 gp5_2 gp5_3 gp5_4 gp5_5 gp5_6 gn5_0 gn5_1 gn5_2 gn5_3 gn5_4 gn5_5 gn5_6 vdd vss ludvane_predriver
Xpd6 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp6_0 gp6_1 gp6_2 gp6_3 gp6_4 gp6_5 gp6_6 gn6_0 gn6_1 gn6_2 gn6_3 gn6_4 gn6_5 gn6_6 vdd vss ludvane_predriver
Xpd7 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp7_0 gp7_1 gp7_2 gp7_3 gp7_4 gp7_5 gp7_6 gn7_0 gn7_1 gn7_2 gn7_3 gn7_4 gn7_5 gn7_6 vdd vss ludvane_predriver
Xpd8 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp8_0 gp8_1 gp8_2 gp8_3 gp8_4 gp8_5 gp8_6 gn8_0 gn8_1 gn8_2 gn8_3 gn8_4 gn8_5 gn8_6 vdd vss ludvane_predriver
Xpd9 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp9_0 gp9_1 gp9_2 gp9_3 gp9_4 gp9_5 gp9_6 gn9_0 gn9_1 gn9_2 gn9_3 gn9_4 gn9_5 gn9_6 vdd vss ludvane_predriver
Xpd10 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp10_0 gp10_1 gp10_2 gp10_3 gp10_4 gp10_5 gp10_6 gn10_0 gn10_1 gn10_2 gn10_3 gn10_4 gn10_5 gn10_6 vdd vss ludvane_predriver
Xpd11 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp11_0 gp11_1 gp11_2 gp11_3 gp11_4 gp11_5 gp11_6 gn11_0 gn11_1 gn11_2 gn11_3 gn11_4 gn11_5 gn11_6 vdd vss ludvane_predriver
Xpd12 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp12_0 gp12_1 gp12_2 gp12_3 gp12_4 gp12_5 gp12_6 gn12_0 gn12_1 gn12_2 gn12_3 gn12_4 gn12_5 gn12_6 vdd vss ludvane_predriver
Xpd13 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp13_0 gp13_1 gp13_2 gp13_3 gp13_4 gp13_5 gp13_6 gn13_0 gn13_1 gn13_2 gn13_3 gn13_4 gn13_5 gn13_6 vdd vss ludvane_predriver
Xpd14 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp14_0 gp14_1 gp14_2 gp14_3 gp14_4 gp14_5 gp14_6 gn14_0 gn14_1 gn14_2 gn14_3 gn14_4 gn14_5 gn14_6 vdd vss ludvane_predriver
Xpd15 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp15_0 gp15_1 gp15_2 gp15_3 gp15_4 gp15_5 gp15_6 gn15_0 gn15_1 gn15_2 gn15_3 gn15_4 gn15_5 gn15_6 vdd vss ludvane_predriver
Xpd16 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp16_0 gp16_1 gp16_2 gp16_3 gp16_4 gp16_5 gp16_6 gn16_0 gn16_1 gn16_2 gn16_3 gn16_4 gn16_5 gn16_6 vdd vss ludvane_predriver
Xpd17 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp17_0 gp17_1 gp17_2 gp17_3 gp17_4 gp17_5 gp17_6 gn17_0 gn17_1 gn17_2 gn17_3 gn17_4 gn17_5 gn17_6 vdd vss ludvane_predriver
Xpd18 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp18_0 gp18_1 gp18_2 gp18_3 gp18_4 gp18_5 gp18_6 gn18_0 gn18_1 gn18_2 gn18_3 gn18_4 gn18_5 gn18_6 vdd vss ludvane_predriver
Xpd19 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp19_0 gp19_1 gp19_2 gp19_3 gp19_4 gp19_5 gp19_6 gn19_0 gn19_1 gn19_2 gn19_3 gn19_4 gn19_5 gn19_6 vdd vss ludvane_predriver
Xpd20 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp20_0 gp20_1 gp20_2 gp20_3 gp20_4 gp20_5 gp20_6 gn20_0 gn20_1 gn20_2 gn20_3 gn20_4 gn20_5 gn20_6 vdd vss ludvane_predriver
Xpd21 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp21_0 gp21_1 gp21_2 gp21_3 gp21_4 gp21_5 gp21_6 gn21_0 gn21_1 gn21_2 gn21_3 gn21_4 gn21_5 gn21_6 vdd vss ludvane_predriver
Xpd22 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp22_0 gp22_1 gp22_2 gp22_3 gp22_4 gp22_5 gp22_6 gn22_0 gn22_1 gn22_2 gn22_3 gn22_4 gn22_5 gn22_6 vdd vss ludvane_predriver
Xpd23 vdd vdd vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp23_0 gp23_1 gp23_2 gp23_3 gp23_4 gp23_5 gp23_6 gn23_0 gn23_1 gn23_2 gn23_3 gn23_4 gn23_5 gn23_6 vdd vss ludvane_predriver

* the legs' gates of pre-driver 0 carry no leg here, as in the apply-skew bench
.control
set num_threads=1
save v(cp5) v(cnb5) v(cnb4) v(branch_en) v(gp0_4) v(gp0_6) v(gn0_4) v(gn0_6) v(gp0_5) v(gn0_5)
tran 2p 6n 0 10p
let half = @vdd[dc]/2
* code lines at the apply edge: bit 5 of each half, and bit 4 of the pull-down half
meas tran t_cp5 when v(cp5)=half rise=1
meas tran t_cnb5 when v(cnb5)=half fall=1
meas tran t_cnb4 when v(cnb4)=half rise=1
* the enable around the apply edge, before the trial code changes
meas tran branch_en_lowest min v(branch_en) from=1.5n to=2.9n
* the pull-down half: the 32 and 8-unit legs turn on at the edge, the 16-unit leg turns off
meas tran t_gn6_on when v(gn0_6)=half rise=1
meas tran t_gn4_on when v(gn0_4)=half rise=1
meas tran t_gn5_off when v(gn0_5)=half fall=1
* the pull-up half's new legs, which must stay off with the data low: the lowest level of their gates
meas tran gp6_lowest min v(gp0_6) from=1.5n to=3.9n
meas tran gp4_lowest min v(gp0_4) from=1.5n to=3.9n
let gn6_late_ps = 1e12*(t_gn6_on - t_gn5_off)
let gn4_late_ps = 1e12*(t_gn4_on - t_gn5_off)
let branch_en_lowest_v = branch_en_lowest
let gp6_lowest_v = gp6_lowest
let gp4_lowest_v = gp4_lowest
print gn6_late_ps gn4_late_ps branch_en_lowest_v gp6_lowest_v gp4_lowest_v
.endc
.end
