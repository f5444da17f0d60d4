* Ludvane comparator
.subckt ludvane_comparator inp inn cal_clk cmp_en cmp_out vdd vss

* buffer the enable
* en_b 2/1 um: the strobe gate's 8 um PMOS kicks it at each strobe, and it must stay well below the
* threshold of the tail tie and the latch reset that it also drives.
XBEP en_b cmp_en vdd vdd sg13_lv_pmos w=2u l=0.13u
XBEN en_b cmp_en vss vss sg13_lv_nmos w=1u l=0.13u
XBIP en_i en_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XBIN en_i en_b vss vss sg13_lv_nmos w=1u l=0.13u

* gate the strobe, eval = cal_clk low and cmp_en high
* One NOR drives the four precharge gates, and 8 um stacked PMOS give it a 30 to 70 ps rising edge.
* The clock PMOS sits at vdd, so while disabled a running clock leaves eval within 20 mV of vss and
* only kicks gate_mid, by up to 0.2 V, which XGT holds at vdd between edges.
XGP1 gate_mid cal_clk vdd vdd sg13_lv_pmos w=8u l=0.13u
XGP2 eval en_b gate_mid vdd sg13_lv_pmos w=8u l=0.13u
XGN1 eval cal_clk vss vss sg13_lv_nmos w=2u l=0.13u
XGN2 eval en_b vss vss sg13_lv_nmos w=2u l=0.13u
XGT gate_mid en_i vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; holds a node that only leaks

* tail, on whenever enabled
* The tail stays on through the precharge, so the pair's source sits at 0.08 to 0.25 V and moves by
* 20 to 170 mV at the strobe. 2/0.5 um limits the current, which lowers the pair's overdrive and raises
* its gain ahead of the latch.
XT tail en_i vss vss sg13_lv_nmos w=2u l=0.5u
XTT tail en_b vss vss sg13_lv_nmos w=0.5u l=0.13u  ; holds a node that only leaks

* input pair
* 24/1.25 um: 30 um2 each puts the pair's share of offset near 1.0 mV sigma (3.9 mV.um), and
* 1.25 um keeps the threshold low enough for a 0.54 V common mode
XIP dp inp tail vss sg13_lv_nmos w=24u l=1.25u ng=12
XIN dn inn tail vss sg13_lv_nmos w=24u l=1.25u ng=12

* cross-coupled latch
* NMOS 6/0.4 um: their offset reaches the input divided by the pair's gain, 0.4 um for a lower threshold
XLNP outm outq dp vss sg13_lv_nmos w=6u l=0.4u
XLNN outq outm dn vss sg13_lv_nmos w=6u l=0.4u
* PMOS 4/0.3 um: regenerate at 1.08 V within the 2 ns budget
XLPP outm outq vdd vdd sg13_lv_pmos w=4u l=0.3u
XLPN outq outm vdd vdd sg13_lv_pmos w=4u l=0.3u

* precharge while cal_clk is high or cmp_en is low
* outputs 1 um, back at vdd within 0.7 ns; pair drains 2 um to hold them within 0.25 V of vdd against
* the tail current
XROM outm eval vdd vdd sg13_lv_pmos w=1u l=0.13u
XROQ outq eval vdd vdd sg13_lv_pmos w=1u l=0.13u
XRDP dp eval vdd vdd sg13_lv_pmos w=2u l=0.13u
XRDN dn eval vdd vdd sg13_lv_pmos w=2u l=0.13u

* isolate the latch outputs
* A NAND hold stage driven directly loads outm and outq unequally, depending on the decision it
* holds, which gives hysteresis. Equal inverters in between keep the load the same in both states.
XHMP set outm vdd vdd sg13_lv_pmos w=1u l=0.13u
XHMN set outm vss vss sg13_lv_nmos w=0.5u l=0.13u
XHQP rst outq vdd vdd sg13_lv_pmos w=1u l=0.13u
XHQN rst outq vss vss sg13_lv_nmos w=0.5u l=0.13u

* hold the decision through the precharge
* NOR set-reset latch, 0.5 um NMOS, 2 um stacked PMOS
XSPA q_a rst vdd vdd sg13_lv_pmos w=2u l=0.13u
XSPB q qb q_a vdd sg13_lv_pmos w=2u l=0.13u
XSNA q rst vss vss sg13_lv_nmos w=0.5u l=0.13u
XSNB q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XRPA qb_a set vdd vdd sg13_lv_pmos w=2u l=0.13u
XRPB qb q qb_a vdd sg13_lv_pmos w=2u l=0.13u
XRNA qb set vss vss sg13_lv_nmos w=0.5u l=0.13u
XRNB qb q vss vss sg13_lv_nmos w=0.5u l=0.13u

* reset q low while disabled
* qb then rises and turns the stacked PMOS off, so nothing fights once q is low. The device on qb is
* held off and keeps the two sides' load equal.
XSR q en_b vss vss sg13_lv_nmos w=1u l=0.13u  ; overpowers the 2 um stacked PMOS that may hold q high
XRR qb vss vss vss sg13_lv_nmos w=1u l=0.13u

* drive the output
* 1/0.5 um inverter on q with an equal dummy on qb, then 2/1 um into one kit buffer
XOIP out_b q vdd vdd sg13_lv_pmos w=1u l=0.13u
XOIN out_b q vss vss sg13_lv_nmos w=0.5u l=0.13u
XODP qb_load qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XODN qb_load qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XOOP cmp_out out_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XOON cmp_out out_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends ludvane_comparator
