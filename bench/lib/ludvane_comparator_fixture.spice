* Ludvane bench comparator fixture

.subckt ludvane_comparator_fixture zq_set pattern mid_src clk_src en_src vref_en_src cal_en_src
+ inp vref cal_clk cmp_out vdd vdd_cmp vdd_ref vss

* clock and enables through kit buffers
xbuf_clk cal_clk clk_src vdd vss sg13g2_buf_1
xbuf_en cmp_en en_src vdd vss sg13g2_buf_1
xbuf_ref vref_en vref_en_src vdd vss sg13g2_buf_1
xbuf_cal cal_en_p cal_en_src vdd vss sg13g2_buf_4

* zq behind 300 ohm and 250 fF
* estep adds the pattern, +-1 V, scaled to +-1 mV only while the decision is timed
estep zq_src zq_set pattern vss 0
rzq zq_src zq 300
czq zq vss 250f

* mid on the selector's off path
rmid mid_src mid 300
cmid mid vss 250f

* the real zq/mid selector in ludvane_replica_drive, set as in the PMOS search
* cal_en_p high and cal_en_nb high with zq selected, trial and applied codes low
xsel zq mid inp vss vss vss vss vss vss vss vss vss vss vss vss cal_en_p vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5 rn6
+ cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en vdd vss ludvane_replica_drive

* reference and comparator
xref vref vref_en vdd_ref vss ludvane_vref
xdut inp vref cal_clk cmp_en cmp_out vdd_cmp vss ludvane_comparator
xload cmp_load cmp_out vdd vss sg13g2_buf_1
.ends ludvane_comparator_fixture
