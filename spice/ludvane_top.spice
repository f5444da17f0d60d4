* Ludvane transmit driver, analog top level
* The calibration logic sits outside this netlist. Its outputs enter through kit buffer cells here,
* and the comparator's decision leaves through one.
.subckt ludvane_top padp padn zq dn dn1 cal_clk cmp_out
+ applied_p0 applied_p1 applied_p2 applied_p3 applied_p4 applied_p5 applied_n0 applied_n1 applied_n2 applied_n3 applied_n4 applied_n5
+ trial_p0 trial_p1 trial_p2 trial_p3 trial_p4 trial_p5 trial_n0 trial_n1 trial_n2 trial_n3 trial_n4 trial_n5
+ cal_en_p cal_en_n sel_mid cmp_en vref_en post0 post1 post2 vdd vss

* logic boundary
* The n-side bits pass through inverting cells, because the pull-down gates use their complement.
Xbap0 ap0 applied_p0 vdd vss sg13g2_buf_4
Xbap1 ap1 applied_p1 vdd vss sg13g2_buf_4
Xbap2 ap2 applied_p2 vdd vss sg13g2_buf_4
Xbap3 ap3 applied_p3 vdd vss sg13g2_buf_4
Xbap4 ap4 applied_p4 vdd vss sg13g2_buf_4
Xbap5 ap5 applied_p5 vdd vss sg13g2_buf_4
Xban0 anb0 applied_n0 vdd vss sg13g2_inv_4
Xban1 anb1 applied_n1 vdd vss sg13g2_inv_4
Xban2 anb2 applied_n2 vdd vss sg13g2_inv_4
Xban3 anb3 applied_n3 vdd vss sg13g2_inv_4
Xban4 anb4 applied_n4 vdd vss sg13g2_inv_4
Xban5 anb5 applied_n5 vdd vss sg13g2_inv_4
Xbtp0 tp0 trial_p0 vdd vss sg13g2_buf_1
Xbtp1 tp1 trial_p1 vdd vss sg13g2_buf_1
Xbtp2 tp2 trial_p2 vdd vss sg13g2_buf_1
Xbtp3 tp3 trial_p3 vdd vss sg13g2_buf_1
Xbtp4 tp4 trial_p4 vdd vss sg13g2_buf_1
Xbtp5 tp5 trial_p5 vdd vss sg13g2_buf_1
Xbtn0 tnb0 trial_n0 vdd vss sg13g2_inv_1
Xbtn1 tnb1 trial_n1 vdd vss sg13g2_inv_1
Xbtn2 tnb2 trial_n2 vdd vss sg13g2_inv_1
Xbtn3 tnb3 trial_n3 vdd vss sg13g2_inv_1
Xbtn4 tnb4 trial_n4 vdd vss sg13g2_inv_1
Xbtn5 tnb5 trial_n5 vdd vss sg13g2_inv_1
Xbenp enp cal_en_p vdd vss sg13g2_buf_4
Xbenn ennb cal_en_n vdd vss sg13g2_inv_4
Xbsel selm sel_mid vdd vss sg13g2_buf_1
Xbcmp cmpen cmp_en vdd vss sg13g2_buf_1
Xbref refen vref_en vdd vss sg13g2_buf_1
Xbpost0 ps0 post0 vdd vss sg13g2_buf_4
Xbpost1 ps1 post1 vdd vss sg13g2_buf_4
Xbpost2 ps2 post2 vdd vss sg13g2_buf_4
Xbclk clk cal_clk vdd vss sg13g2_buf_4
Xbout cmp_out decision vdd vss sg13g2_buf_1

* data path
Xdp dn dn1 d_main_p d_post_p d_main_n d_post_n vdd vss ludvane_datapath

* padp side, with the working replica
Xsidep padp zq mid d_main_p d_post_p ps0 ps1 ps2 cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5
+ branch_en rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5 rn6 vdd vss ludvane_side

* padn side
* Its replica is a dummy that keeps the two cores identical, held off with zq and mid grounded.
Xsiden padn vss vss d_main_n d_post_n ps0 ps1 ps2 cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5
+ branch_en vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vdd vss ludvane_side

* supply decoupling
Xdecap vdd vss ludvane_decap

* calibration
Xrd zq mid inp tp0 tp1 tp2 tp3 tp4 tp5 tnb0 tnb1 tnb2 tnb3 tnb4 tnb5 enp ennb selm
+ ap0 ap1 ap2 ap3 ap4 ap5 anb0 anb1 anb2 anb3 anb4 anb5
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5 rn6 cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en vdd vss ludvane_replica_drive
Xref vref refen vdd vss ludvane_vref
Xcmp inp vref clk cmpen decision vdd vss ludvane_comparator
.ends ludvane_top
