Ludvane whole circuit: calibration, then one PRBS7 period through the line at 6 dB
.options num_threads=1 method=gear klu rshunt=1e12
* rshunt puts 1 Tohm from every node to ground (1.2 pA at VDD). Without it the operating point is
* near-singular at the internal nodes of off series stacks, and the first 100 ps failed with a
* timestep too small at a pad's ESD diode. ngspice holds trtol at 1 for the XSPICE logic; trtol=7
* halved the timepoints but moved the far-end crossings by 12 to 30 ps, so it is left at 1.

.include bench/lib/ludvane_logic.spice
.include bench/lib/ludvane_prbs7.spice
.include bench/lib/ludvane_pad.spice
.include bench/lib/ludvane_line.spice
.include bench/lib/ludvane_term.spice
.include spice/ludvane_side.spice
.include spice/ludvane_top.spice

* timeline
* Reset ends at 15 ns and cal_req rises at 22.3 ns, between clock edges. The search ends near 230 ns,
* the data start at 240 ns and the last of 143 bits leaves at 275.75 ns. From 278 ns the pads are forced
* to VDD/2 with all slices pulling one way, then the other, to read the applied codes' resistance.
.param tdata = 240n
.param ttail = 278n
.param zq_ohm = 600

* package
* A wire-bonded package with two supply and two ground pins. Each pin is taken as 1 nH and 0.1 ohm
* (about 1 mm of bond wire at the usual 1 nH/mm, with its lead), and the pins of one rail in parallel,
* without their mutual inductance. These are assumed values, not a vendor's model. The IP and every
* on-die cell of the bench run on vdd and vss. The line and its termination sit on the board's ground,
* node 0.
Vdd vdd_board 0 {vdd}
Rpkg_vdd vdd_board vdd_pin 0.05
Lpkg_vdd vdd_pin vdd 0.5n
Rpkg_vss vss vss_pin 0.05
Lpkg_vss vss_pin 0 0.5n

* calibration clock, reset, request and setting, each through a kit buffer
* These sources and the data's stand for on-die logic, so they return to vss. Returned to node 0, each
* edge's gate charge flowed through the package inductance, and the die's rails rang together by up to
* 47 mV p-p at fast_cold, which the pads followed.
Vclk clk_src vss pulse(0 {vdd} 0 30p 30p 4.97n 10n)
Rclk clk_src clk_in 50
Xbclk cal_clk clk_in vdd vss sg13g2_buf_4
Vrst rst_src vss pwl(0 0 15n 0 15.03n {vdd})
Xbrst rst_n rst_src vdd vss sg13g2_buf_1
Vreq req_src vss pwl(0 0 22.3n 0 22.33n {vdd})
Xbreq cal_req req_src vdd vss sg13g2_buf_1
Xbde1 deemph1 vdd vdd vss sg13g2_buf_1
Xbde0 deemph0 vdd vdd vss sg13g2_buf_1

* data
* The PRBS source runs until the tail, where a second pair of sources holds D[n] high and D[n-1] low,
* then the reverse. The blend weight moves over 30 ps.
Xprbs prbs_dn prbs_dn1 vdd vss ludvane_prbs7 tstart={tdata}
Vblend blend 0 pwl(0 1 {ttail} 1 {ttail+30p} 0)
Vtaildn tail_dn 0 pwl(0 {vdd} {ttail+4n} {vdd} {ttail+4.03n} 0)
Vtaildn1 tail_dn1 0 pwl(0 0 {ttail+4n} 0 {ttail+4.03n} {vdd})
Bdn dn_src vss v = v(prbs_dn, vss)*v(blend) + v(tail_dn)*(1 - v(blend))
Bdn1 dn1_src vss v = v(prbs_dn1, vss)*v(blend) + v(tail_dn1)*(1 - v(blend))
Xbdn dn dn_src vdd vss sg13g2_buf_4
Xbdn1 dn1 dn1_src vdd vss sg13g2_buf_4

* calibration logic
Xlogic cal_clk rst_n cal_req cmp_out deemph1 deemph0
+ applied_p0 applied_p1 applied_p2 applied_p3 applied_p4 applied_p5
+ applied_n0 applied_n1 applied_n2 applied_n3 applied_n4 applied_n5
+ trial_p0 trial_p1 trial_p2 trial_p3 trial_p4 trial_p5
+ trial_n0 trial_n1 trial_n2 trial_n3 trial_n4 trial_n5
+ cal_en_p cal_en_n sel_mid cmp_en vref_en cal_done cal_err post0 post1 post2
+ vdd vss ludvane_logic

* transmit driver
Xtop drvp drvn zq dn dn1 cal_clk cmp_out
+ applied_p0 applied_p1 applied_p2 applied_p3 applied_p4 applied_p5
+ applied_n0 applied_n1 applied_n2 applied_n3 applied_n4 applied_n5
+ trial_p0 trial_p1 trial_p2 trial_p3 trial_p4 trial_p5
+ trial_n0 trial_n1 trial_n2 trial_n3 trial_n4 trial_n5
+ cal_en_p cal_en_n sel_mid cmp_en vref_en post0 post1 post2 vdd vss ludvane_top

* zq pin
Xzqpad zq vdd vss ludvane_pad
Rzq zq 0 {zq_ohm}

* pads, line and termination
* The sense sources read the driver's current for the tail's resistance check.
Vsensep drvp padp 0
Vsensen drvn padn 0
Xppad padp vdd vss ludvane_pad
Xnpad padn vdd vss ludvane_pad
Xline padp padn farp farn ludvane_line
Xterm farp farn ludvane_term

* tail forcing, a tester's relays on the pads
Vforce force 0 {vdd/2}
Vrelay relay 0 pwl(0 0 {ttail} 0 {ttail+30p} 1)
Sforcep padp force relay 0 relay_model
Sforcen padn force relay 0 relay_model
.model relay_model sw vt=0.5 vh=0.1 ron=0.01 roff=1e9

.control
set num_threads=1
save v(farp) v(farn) v(padp) v(padn) v(vdd) v(vss) v(cal_req) v(cal_done) v(cal_err) i(vdd) i(vsensep) i(vsensen)
save v(xtop.vref) v(xtop.mid)
save v(applied_p0) v(applied_p1) v(applied_p2) v(applied_p3) v(applied_p4) v(applied_p5)
save v(applied_n0) v(applied_n1) v(applied_n2) v(applied_n3) v(applied_n4) v(applied_n5)
tran 10p 286n 0 1n
rusage accept traniter trantime
let supply = @vdd[dc]
let half = supply/2
let die = v(vdd) - v(vss)
* Logic levels and node voltages are read against the die's ground, as vectors, because meas takes no
* node pair.
let req_die = v(cal_req) - v(vss)
let done_die = v(cal_done) - v(vss)
let err_die = v(cal_err) - v(vss)

* calibration cycles, counted in 10 ns clock periods from cal_req
meas tran t_request when req_die=half rise=1
meas tran t_done when done_die=half rise=1 td=2n
let cal_cycles = ceil((t_done - t_request)/10n)
meas tran cal_err_level find err_die at=275n
let cal_err = cal_err_level gt half
print cal_cycles cal_err

* applied codes at the end of the PRBS period
let applied_p0_die = v(applied_p0) - v(vss)
meas tran level_p0 find applied_p0_die at=275n
let applied_p1_die = v(applied_p1) - v(vss)
meas tran level_p1 find applied_p1_die at=275n
let applied_p2_die = v(applied_p2) - v(vss)
meas tran level_p2 find applied_p2_die at=275n
let applied_p3_die = v(applied_p3) - v(vss)
meas tran level_p3 find applied_p3_die at=275n
let applied_p4_die = v(applied_p4) - v(vss)
meas tran level_p4 find applied_p4_die at=275n
let applied_p5_die = v(applied_p5) - v(vss)
meas tran level_p5 find applied_p5_die at=275n
let applied_n0_die = v(applied_n0) - v(vss)
meas tran level_n0 find applied_n0_die at=275n
let applied_n1_die = v(applied_n1) - v(vss)
meas tran level_n1 find applied_n1_die at=275n
let applied_n2_die = v(applied_n2) - v(vss)
meas tran level_n2 find applied_n2_die at=275n
let applied_n3_die = v(applied_n3) - v(vss)
meas tran level_n3 find applied_n3_die at=275n
let applied_n4_die = v(applied_n4) - v(vss)
meas tran level_n4 find applied_n4_die at=275n
let applied_n5_die = v(applied_n5) - v(vss)
meas tran level_n5 find applied_n5_die at=275n
let code_p = 1*(level_p0 gt half) + 2*(level_p1 gt half) + 4*(level_p2 gt half) + 8*(level_p3 gt half) + 16*(level_p4 gt half) + 32*(level_p5 gt half)
let code_n = 1*(level_n0 gt half) + 2*(level_n1 gt half) + 4*(level_n2 gt half) + 8*(level_n3 gt half) + 16*(level_n4 gt half) + 32*(level_n5 gt half)
print code_p code_n

* power over one PRBS7 period at 6 dB, calibration idle
meas tran supply_current avg i(vdd) from=244n to=275.75n
let power_mw = -1000*supply*supply_current
print power_mw

* idle calibration nodes after Apply, against the die's ground
let vref_die = v(xtop.vref) - v(vss)
let mid_die = v(xtop.mid) - v(vss)
meas tran vref_idle find vref_die at=275n
meas tran mid_idle find mid_die at=275n
let vref_idle_mv = 1000*vref_idle
let mid_idle_mv = 1000*mid_idle
print vref_idle_mv mid_idle_mv

* resistance of the applied codes, pads forced to VDD/2
* Each resistance is taken against the die's rails, because the package drops a few mV.
meas tran pullup_p_current find i(vsensep) at=281.5n
meas tran pulldown_n_current find i(vsensen) at=281.5n
meas tran pulldown_p_current find i(vsensep) at=285.5n
meas tran pullup_n_current find i(vsensen) at=285.5n
let up_p = v(vdd) - v(padp)
let down_n = v(padn) - v(vss)
let down_p = v(padp) - v(vss)
let up_n = v(vdd) - v(padn)
meas tran up_p_drop find up_p at=281.5n
meas tran down_n_drop find down_n at=281.5n
meas tran down_p_drop find down_p at=285.5n
meas tran up_n_drop find up_n at=285.5n
let trimmed_pullup_ohm = up_p_drop/pullup_p_current
print trimmed_pullup_ohm
let trimmed_pullup_ohm = up_n_drop/pullup_n_current
print trimmed_pullup_ohm
let trimmed_pulldown_ohm = -down_n_drop/pulldown_n_current
print trimmed_pulldown_ohm
let trimmed_pulldown_ohm = -down_p_drop/pulldown_p_current
print trimmed_pulldown_ohm

* waveforms for the eye, the pads' edges and common mode, and the die's supply
let far = v(farp) - v(farn)
wrdata far.txt far
wrdata pads.txt v(padp) v(padn)
wrdata supply.txt die

* report the analyses' CPU time
rusage time
.endc
.end
