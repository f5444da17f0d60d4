* Ludvane transmit side
* Twelve pre-drivers and one core. Slices 9 to 11 can take the post-cursor tap, the rest are main.
.subckt ludvane_side pad zq mid d_main d_post post0 post1 post2 cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5 rn6 vdd vss

* pre-drivers
Xpd0 d_main d_post vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp0_0 gp0_1 gp0_2 gp0_3 gp0_4 gp0_5 gp0_6 gn0_0 gn0_1 gn0_2 gn0_3 gn0_4 gn0_5 gn0_6 vdd vss ludvane_predriver
Xpd1 d_main d_post vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp1_0 gp1_1 gp1_2 gp1_3 gp1_4 gp1_5 gp1_6 gn1_0 gn1_1 gn1_2 gn1_3 gn1_4 gn1_5 gn1_6 vdd vss ludvane_predriver
Xpd2 d_main d_post vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp2_0 gp2_1 gp2_2 gp2_3 gp2_4 gp2_5 gp2_6 gn2_0 gn2_1 gn2_2 gn2_3 gn2_4 gn2_5 gn2_6 vdd vss ludvane_predriver
Xpd3 d_main d_post vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp3_0 gp3_1 gp3_2 gp3_3 gp3_4 gp3_5 gp3_6 gn3_0 gn3_1 gn3_2 gn3_3 gn3_4 gn3_5 gn3_6 vdd vss ludvane_predriver
Xpd4 d_main d_post vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp4_0 gp4_1 gp4_2 gp4_3 gp4_4 gp4_5 gp4_6 gn4_0 gn4_1 gn4_2 gn4_3 gn4_4 gn4_5 gn4_6 vdd vss ludvane_predriver
Xpd5 d_main d_post vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp5_0 gp5_1 gp5_2 gp5_3 gp5_4 gp5_5 gp5_6 gn5_0 gn5_1 gn5_2 gn5_3 gn5_4 gn5_5 gn5_6 vdd vss ludvane_predriver
Xpd6 d_main d_post vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp6_0 gp6_1 gp6_2 gp6_3 gp6_4 gp6_5 gp6_6 gn6_0 gn6_1 gn6_2 gn6_3 gn6_4 gn6_5 gn6_6 vdd vss ludvane_predriver
Xpd7 d_main d_post vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp7_0 gp7_1 gp7_2 gp7_3 gp7_4 gp7_5 gp7_6 gn7_0 gn7_1 gn7_2 gn7_3 gn7_4 gn7_5 gn7_6 vdd vss ludvane_predriver
Xpd8 d_main d_post vss cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp8_0 gp8_1 gp8_2 gp8_3 gp8_4 gp8_5 gp8_6 gn8_0 gn8_1 gn8_2 gn8_3 gn8_4 gn8_5 gn8_6 vdd vss ludvane_predriver
Xpd9 d_main d_post post0 cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp9_0 gp9_1 gp9_2 gp9_3 gp9_4 gp9_5 gp9_6 gn9_0 gn9_1 gn9_2 gn9_3 gn9_4 gn9_5 gn9_6 vdd vss ludvane_predriver
Xpd10 d_main d_post post1 cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp10_0 gp10_1 gp10_2 gp10_3 gp10_4 gp10_5 gp10_6 gn10_0 gn10_1 gn10_2 gn10_3 gn10_4 gn10_5 gn10_6 vdd vss ludvane_predriver
Xpd11 d_main d_post post2 cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp11_0 gp11_1 gp11_2 gp11_3 gp11_4 gp11_5 gp11_6 gn11_0 gn11_1 gn11_2 gn11_3 gn11_4 gn11_5 gn11_6 vdd vss ludvane_predriver

* output core
Xcore vdd vss pad zq mid
+ gp0_0 gp0_1 gp0_2 gp0_3 gp0_4 gp0_5 gp0_6 gn0_0 gn0_1 gn0_2 gn0_3 gn0_4 gn0_5 gn0_6
+ gp1_0 gp1_1 gp1_2 gp1_3 gp1_4 gp1_5 gp1_6 gn1_0 gn1_1 gn1_2 gn1_3 gn1_4 gn1_5 gn1_6
+ gp2_0 gp2_1 gp2_2 gp2_3 gp2_4 gp2_5 gp2_6 gn2_0 gn2_1 gn2_2 gn2_3 gn2_4 gn2_5 gn2_6
+ gp3_0 gp3_1 gp3_2 gp3_3 gp3_4 gp3_5 gp3_6 gn3_0 gn3_1 gn3_2 gn3_3 gn3_4 gn3_5 gn3_6
+ gp4_0 gp4_1 gp4_2 gp4_3 gp4_4 gp4_5 gp4_6 gn4_0 gn4_1 gn4_2 gn4_3 gn4_4 gn4_5 gn4_6
+ gp5_0 gp5_1 gp5_2 gp5_3 gp5_4 gp5_5 gp5_6 gn5_0 gn5_1 gn5_2 gn5_3 gn5_4 gn5_5 gn5_6
+ gp6_0 gp6_1 gp6_2 gp6_3 gp6_4 gp6_5 gp6_6 gn6_0 gn6_1 gn6_2 gn6_3 gn6_4 gn6_5 gn6_6
+ gp7_0 gp7_1 gp7_2 gp7_3 gp7_4 gp7_5 gp7_6 gn7_0 gn7_1 gn7_2 gn7_3 gn7_4 gn7_5 gn7_6
+ gp8_0 gp8_1 gp8_2 gp8_3 gp8_4 gp8_5 gp8_6 gn8_0 gn8_1 gn8_2 gn8_3 gn8_4 gn8_5 gn8_6
+ gp9_0 gp9_1 gp9_2 gp9_3 gp9_4 gp9_5 gp9_6 gn9_0 gn9_1 gn9_2 gn9_3 gn9_4 gn9_5 gn9_6
+ gp10_0 gp10_1 gp10_2 gp10_3 gp10_4 gp10_5 gp10_6 gn10_0 gn10_1 gn10_2 gn10_3 gn10_4 gn10_5 gn10_6
+ gp11_0 gp11_1 gp11_2 gp11_3 gp11_4 gp11_5 gp11_6 gn11_0 gn11_1 gn11_2 gn11_3 gn11_4 gn11_5 gn11_6
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5 rn6 ludvane_core
.ends ludvane_side
