Ludvane data path and pre-driver edges under PRBS7
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12
* rshunt puts 1 Tohm from every node to ground. Without it the operating point found a singular matrix
* at the mux dummies and failed at slow_cold after a small change of the taper.

.include bench/lib/ludvane_prbs7.spice
.include bench/lib/ludvane_wire_load.spice
.include bench/lib/ludvane_mux_input.spice

* timeline
* The preamble starts at 4 ns and the PRBS7 period runs from 8 ns to 39.75 ns.
.param tdata = 4n

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddd vddd 0 {vdd}

* data through the kit buffers that the logic's boundary uses
Xprbs prbs_dn prbs_dn1 vdd 0 ludvane_prbs7 tstart={tdata}
Xbdn dn prbs_dn vdd 0 sg13g2_buf_4
Xbdn1 dn1 prbs_dn1 vdd 0 sg13g2_buf_4

* data path
Xdp dn dn1 d_main_p d_post_p d_main_n d_post_n vddd 0 ludvane_datapath

* one pre-driver on the main tap of each side, every leg enabled
Xpdp d_main_p d_post_p 0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vddl 0 ludvane_predriver
Xpdn d_main_n d_post_n 0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd
+ hp0 hp1 hp2 hp3 hp4 hp5 hp6 hn0 hn1 hn2 hn3 hn4 hn5 hn6 vddl 0 ludvane_predriver

* their slices, each into one twelfth of the line and of the pad load
Xslicep padp gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd 0 ludvane_slice
Xslicen padn hp0 hp1 hp2 hp3 hp4 hp5 hp6 hn0 hn1 hn2 hn3 hn4 hn5 hn6 vdd 0 ludvane_slice

* wire loads of the drawn core
Xwlp gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 xslicep.drv 0 ludvane_wire_load
Xwln hp0 hp1 hp2 hp3 hp4 hp5 hp6 hn0 hn1 hn2 hn3 hn4 hn5 hn6 xslicen.drv 0 ludvane_wire_load

Vmid line_mid 0 {vdd/2}
Rlinep padp line_mid 600
Rlinen padn line_mid 600
Cpadp padp 0 25f
Cpadn padn 0 25f

* the other eleven pre-drivers' mux inputs on each line
Xlmp1 d_main_p vdd 0 mux_input
Xlmp2 d_main_p vdd 0 mux_input
Xlmp3 d_main_p vdd 0 mux_input
Xlmp4 d_main_p vdd 0 mux_input
Xlmp5 d_main_p vdd 0 mux_input
Xlmp6 d_main_p vdd 0 mux_input
Xlmp7 d_main_p vdd 0 mux_input
Xlmp8 d_main_p vdd 0 mux_input
Xlmp9 d_main_p vdd 0 mux_input
Xlmp10 d_main_p vdd 0 mux_input
Xlmp11 d_main_p vdd 0 mux_input
Xlpp1 d_post_p vdd 0 mux_input
Xlpp2 d_post_p vdd 0 mux_input
Xlpp3 d_post_p vdd 0 mux_input
Xlpp4 d_post_p vdd 0 mux_input
Xlpp5 d_post_p vdd 0 mux_input
Xlpp6 d_post_p vdd 0 mux_input
Xlpp7 d_post_p vdd 0 mux_input
Xlpp8 d_post_p vdd 0 mux_input
Xlpp9 d_post_p vdd 0 mux_input
Xlpp10 d_post_p vdd 0 mux_input
Xlpp11 d_post_p vdd 0 mux_input
Xlmn1 d_main_n vdd 0 mux_input
Xlmn2 d_main_n vdd 0 mux_input
Xlmn3 d_main_n vdd 0 mux_input
Xlmn4 d_main_n vdd 0 mux_input
Xlmn5 d_main_n vdd 0 mux_input
Xlmn6 d_main_n vdd 0 mux_input
Xlmn7 d_main_n vdd 0 mux_input
Xlmn8 d_main_n vdd 0 mux_input
Xlmn9 d_main_n vdd 0 mux_input
Xlmn10 d_main_n vdd 0 mux_input
Xlmn11 d_main_n vdd 0 mux_input
Xlpn1 d_post_n vdd 0 mux_input
Xlpn2 d_post_n vdd 0 mux_input
Xlpn3 d_post_n vdd 0 mux_input
Xlpn4 d_post_n vdd 0 mux_input
Xlpn5 d_post_n vdd 0 mux_input
Xlpn6 d_post_n vdd 0 mux_input
Xlpn7 d_post_n vdd 0 mux_input
Xlpn8 d_post_n vdd 0 mux_input
Xlpn9 d_post_n vdd 0 mux_input
Xlpn10 d_post_n vdd 0 mux_input
Xlpn11 d_post_n vdd 0 mux_input

.control
set num_threads=1
save i(vddl) i(vddd) v(dn) v(xdp.i0) v(xdp.a0) v(xdp.b0) v(xdp.c0) v(xdp.e0) v(xdp.s0) v(xdp.t0) v(xdp.u0)
save v(dn1) v(xdp.i1) v(xdp.a1) v(xdp.b1) v(xdp.c1) v(xdp.e1) v(xdp.s1) v(xdp.t1) v(xdp.u1)
save v(d_main_p) v(d_main_n) v(d_post_p) v(d_post_n)
save v(xpdp.am) v(xpdp.x) v(xpdp.y1) v(xpdp.y2) v(xpdp.y3) v(xpdp.y4) v(xpdp.d) v(xpdp.b3) v(xpdp.b4) v(xpdp.db) v(padp) v(padn)
save v(xpdp.p8a) v(xpdp.p8b) v(xpdp.p16a) v(xpdp.p16b) v(xpdp.n8a) v(xpdp.n8b) v(xpdp.n16a) v(xpdp.n16b)
save v(gp0) v(gp1) v(gp2) v(gp3) v(gp4) v(gp5) v(gp6) v(gn0) v(gn1) v(gn2) v(gn3) v(gn4) v(gn5) v(gn6)
tran 2p 40.5n 0 10p
rusage accept traniter trantime
let supply = @vdd[dc]
print supply
meas tran logic_current avg i(vddl) from=8n to=39.75n
let logic_mw = -1000*supply*logic_current
print logic_mw
meas tran path_current avg i(vddd) from=8n to=39.75n
let path_mw = -1000*supply*path_current
print path_mw

* common-mode ripple of the two pads
let pad_common = (v(padp)+v(padn))/2
meas tran common_high max pad_common from=8n to=39.75n
meas tran common_low min pad_common from=8n to=39.75n
let cm_ripple_mv = 1000*(common_high-common_low)
print cm_ripple_mv

* pad edges, 20 to 80% of each pad's own swing, on the first edges after 9 ns
meas tran padp_high max v(padp) from=8n to=39.75n
meas tran padp_low min v(padp) from=8n to=39.75n
meas tran padn_high max v(padn) from=8n to=39.75n
meas tran padn_low min v(padn) from=8n to=39.75n
let padp_near = padp_low+0.2*(padp_high-padp_low)
let padp_far = padp_low+0.8*(padp_high-padp_low)
let padn_near = padn_low+0.2*(padn_high-padn_low)
let padn_far = padn_low+0.8*(padn_high-padn_low)
meas tran padp_rise trig v(padp) val=$&padp_near td=9n rise=1 targ v(padp) val=$&padp_far td=9n rise=1
meas tran padp_fall trig v(padp) val=$&padp_far td=9n fall=1 targ v(padp) val=$&padp_near td=9n fall=1
meas tran padn_rise trig v(padn) val=$&padn_near td=9n rise=1 targ v(padn) val=$&padn_far td=9n rise=1
meas tran padn_fall trig v(padn) val=$&padn_far td=9n fall=1 targ v(padn) val=$&padn_near td=9n fall=1
let padp_rise_ps = 1e12*padp_rise
let padp_fall_ps = 1e12*padp_fall
let padn_rise_ps = 1e12*padn_rise
let padn_fall_ps = 1e12*padn_fall
print padp_rise_ps padp_fall_ps padn_rise_ps padn_fall_ps
set wr_vecnames
set wr_singlescale
wrdata drive.txt v(dn) v(xdp.i0) v(xdp.a0) v(xdp.b0) v(xdp.c0) v(xdp.e0) v(xdp.s0) v(xdp.t0) v(xdp.u0) v(dn1) v(xdp.i1) v(xdp.a1) v(xdp.b1) v(xdp.c1) v(xdp.e1) v(xdp.s1) v(xdp.t1) v(xdp.u1) v(d_main_p) v(d_main_n) v(d_post_p) v(d_post_n) v(xpdp.am) v(xpdp.x) v(xpdp.y1) v(xpdp.y2) v(xpdp.y3) v(xpdp.y4) v(xpdp.d) v(xpdp.b3) v(xpdp.b4) v(xpdp.db) v(xpdp.p8a) v(xpdp.p8b) v(xpdp.p16a) v(xpdp.p16b) v(xpdp.n8a) v(xpdp.n8b) v(xpdp.n16a) v(xpdp.n16b) v(padp) v(padn) v(gp0) v(gp1) v(gp2) v(gp3) v(gp4) v(gp5) v(gp6) v(gn0) v(gn1) v(gn2) v(gn3) v(gn4) v(gn5) v(gn6)

* report the analyses' CPU time
rusage time
.endc
.end
