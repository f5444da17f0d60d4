* Ludvane slice pre-driver
.subckt ludvane_predriver d_main d_post sel_post cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd vss

* tap select
* A NAND-NAND mux keeps the data lines on gate load only. x is a symmetric NAND2, with both stacking
* orders in parallel, so that a post-tap slice sees the same delay as a main-tap slice.
* Edge times in the comments are 20 to 80% at slow_cold, from the drive bench on the schematic with
* the drawn core's wire loads.
XSP selb sel_post vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; static select, minimum
XSN selb sel_post vss vss sg13_lv_nmos w=0.15u l=0.13u  ; static select, minimum
XMAP am d_main vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=2  ; am rises in 35 ps; 12 of these load each data line
XMAQ am selb vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=2  ; as XMAP, so that both taps match
XMAN am d_main mas vss sg13_lv_nmos w=1.05u l=0.13u ng=2  ; am falls in 37 ps
XMAM mas selb vss vss sg13_lv_nmos w=1.05u l=0.13u ng=2  ; as XMAN
XMBP ap d_post vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=2  ; post tap, as the main tap
XMBQ ap sel_post vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=2  ; as XMAQ
XMBN ap d_post mbs vss sg13_lv_nmos w=1.05u l=0.13u ng=2  ; as XMAN
XMBM mbs sel_post vss vss sg13_lv_nmos w=1.05u l=0.13u ng=2  ; as XMAM
XMCP x am vdd vdd sg13_lv_pmos w=1.10u l=0.13u ng=2  ; x rises in 36 ps
XMCQ x ap vdd vdd sg13_lv_pmos w=1.10u l=0.13u ng=2  ; as XMCP
XMCN x am mcs vss sg13_lv_nmos w=0.50u l=0.13u ng=2  ; half of each order, x falls in 36 ps
XMCM mcs ap vss vss sg13_lv_nmos w=0.50u l=0.13u ng=2  ; as XMCN
XMCO x ap mct vss sg13_lv_nmos w=0.50u l=0.13u ng=2  ; as XMCN, post tap on top
XMCR mct am vss vss sg13_lv_nmos w=0.50u l=0.13u ng=2  ; as XMCN

* taper
* Five inverters at a fan-out near 2, an odd count because the data lines arrive inverted. The main
* path drives the base, 1, 2, 4 and 16-unit legs. The 8 and 32-unit legs hang on a branch that leaves
* after y2 through a NAND2 on branch_en, so the branch stands still while neither half enables those
* legs, as over the typical spread of codes (16 to 23). The branch carries 44% of the leg gates' input
* load and the main stages the other 56%.
* P/N near 1.8 gives equal rise and fall with multi-finger devices. y4's PMOS and d's NMOS carry extra
* width, which delays d's rise against its fall, so that a rising pad crosses together with the other
* pad's falling edge. Of three settings, the short whole run at typical gave 67, 46 and 37 mV of
* common-mode ripple, and the last is kept.
XI1P y1 x vdd vdd sg13_lv_pmos w=1.60u l=0.13u ng=2  ; y1 rises in 40 ps
XI1N y1 x vss vss sg13_lv_nmos w=0.89u l=0.13u ng=2  ; y1 falls in 40 ps
XI2P y2 y1 vdd vdd sg13_lv_pmos w=3.30u l=0.13u ng=4  ; y2 rises in 40 ps
XI2N y2 y1 vss vss sg13_lv_nmos w=1.85u l=0.13u ng=2  ; y2 falls in 38 ps
XI3P y3 y2 vdd vdd sg13_lv_pmos w=3.40u l=0.13u ng=4  ; y3 rises in 39 ps
XI3N y3 y2 vss vss sg13_lv_nmos w=1.85u l=0.13u ng=2  ; y3 falls in 40 ps
XI4P y4 y3 vdd vdd sg13_lv_pmos w=7.65u l=0.13u ng=8  ; y4 rises in 38 ps
XI4N y4 y3 vss vss sg13_lv_nmos w=3.80u l=0.13u ng=4  ; y4 falls in 40 ps
XI5P d y4 vdd vdd sg13_lv_pmos w=15.40u l=0.13u ng=16  ; d rises in 40 ps
XI5N d y4 vss vss sg13_lv_nmos w=9.15u l=0.13u ng=9  ; d falls in 36 ps

* gated branch
* The enable NMOS is about twice the data NMOS, off the data path, so the NAND2 falls as fast as y3.
XB3P b3 y2 vdd vdd sg13_lv_pmos w=2.90u l=0.13u ng=3  ; b3 rises in 39 ps
XB3Q b3 branch_en vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; holds b3 high while the branch is off
XB3N b3 y2 b3s vss sg13_lv_nmos w=2.30u l=0.13u ng=2  ; b3 falls in 37 ps
XB3M b3s branch_en vss vss sg13_lv_nmos w=4.30u l=0.13u ng=4
XB4P b4 b3 vdd vdd sg13_lv_pmos w=5.95u l=0.13u ng=6  ; b4 rises in 37 ps
XB4N b4 b3 vss vss sg13_lv_nmos w=2.85u l=0.13u ng=3  ; b4 falls in 40 ps
XB5P db b4 vdd vdd sg13_lv_pmos w=11.95u l=0.13u ng=12  ; db rises in 39 ps
XB5N db b4 vss vss sg13_lv_nmos w=6.80u l=0.13u ng=7  ; db falls in 36 ps

* estimated wire loads of d along 10 leg gates and of db along 4
Cwd d vss 4.5f
Cwdb db vss 3.5f

* pull-up leg gates
* Each leg's gate is sized for its units and the wiring that the core's extraction puts on its net.
* The code NMOS at the bottom of the stack is about 3.7 times the data NMOS, off the data path, and the
* code PMOS only holds a disabled leg off.
* The base leg's second input is tied high so that it keeps the delay of the binary legs.
XNAP0 gp0 d vdd vdd sg13_lv_pmos w=6.40u l=0.13u ng=8  ; 23 units, gp0 rises in 37 ps
XNAQ0 gp0 vdd vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=2  ; tied off, the binary legs' drain load
XNAN0 gp0 d nas0 vss sg13_lv_nmos w=3.95u l=0.13u ng=4  ; gp0 falls in 38 ps
XNAM0 nas0 vdd vss vss sg13_lv_nmos w=14.30u l=0.13u ng=17  ; tied on, as a set code bit
XNAP1 gp1 d vdd vdd sg13_lv_pmos w=1.10u l=0.13u ng=2  ; 1 unit, gp1 rises in 29 ps
XNAQ1 gp1 cp0 vdd vdd sg13_lv_pmos w=0.20u l=0.13u  ; holds a disabled leg off
XNAN1 gp1 d nas1 vss sg13_lv_nmos w=0.65u l=0.13u ng=2  ; gp1 falls in 35 ps
XNAM1 nas1 cp0 vss vss sg13_lv_nmos w=2.40u l=0.13u ng=4  ; code bit, wide to cut the stack's resistance
XNAP2 gp2 d vdd vdd sg13_lv_pmos w=1.10u l=0.13u ng=2  ; 2 units, gp2 rises in 32 ps
XNAQ2 gp2 cp1 vdd vdd sg13_lv_pmos w=0.20u l=0.13u  ; holds a disabled leg off
XNAN2 gp2 d nas2 vss sg13_lv_nmos w=0.65u l=0.13u ng=2  ; gp2 falls in 38 ps
XNAM2 nas2 cp1 vss vss sg13_lv_nmos w=2.40u l=0.13u ng=4  ; code bit, wide to cut the stack's resistance
XNAP3 gp3 d vdd vdd sg13_lv_pmos w=1.40u l=0.13u ng=2  ; 4 units, gp3 rises in 36 ps
XNAQ3 gp3 cp2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; holds a disabled leg off
XNAN3 gp3 d nas3 vss sg13_lv_nmos w=0.95u l=0.13u ng=2  ; gp3 falls in 37 ps
XNAM3 nas3 cp2 vss vss sg13_lv_nmos w=3.25u l=0.13u ng=4  ; code bit, wide to cut the stack's resistance
XNAP4 gp4 db vdd vdd sg13_lv_pmos w=2.45u l=0.13u ng=2  ; 8 units, gp4 rises in 35 ps
XNAQ4 gp4 cp3 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=2  ; holds a disabled leg off
XNAN4 gp4 db nas4 vss sg13_lv_nmos w=1.50u l=0.13u ng=2  ; gp4 falls in 38 ps
XNAM4 nas4 cp3 vss vss sg13_lv_nmos w=5.55u l=0.13u ng=8  ; code bit, wide to cut the stack's resistance
XNAP5 gp5 d vdd vdd sg13_lv_pmos w=4.45u l=0.13u ng=5  ; 16 units, gp5 rises in 37 ps
XNAQ5 gp5 cp4 vdd vdd sg13_lv_pmos w=0.90u l=0.13u ng=2  ; holds a disabled leg off
XNAN5 gp5 d nas5 vss sg13_lv_nmos w=2.90u l=0.13u ng=4  ; gp5 falls in 38 ps
XNAM5 nas5 cp4 vss vss sg13_lv_nmos w=10.30u l=0.13u ng=13  ; code bit, wide to cut the stack's resistance
XNAP6 gp6 db vdd vdd sg13_lv_pmos w=8.70u l=0.13u ng=10  ; 32 units, gp6 rises in 37 ps
XNAQ6 gp6 cp5 vdd vdd sg13_lv_pmos w=1.70u l=0.13u ng=2  ; holds a disabled leg off
XNAN6 gp6 db nas6 vss sg13_lv_nmos w=5.35u l=0.13u ng=6  ; gp6 falls in 38 ps
XNAM6 nas6 cp5 vss vss sg13_lv_nmos w=19.55u l=0.13u ng=21  ; code bit, wide to cut the stack's resistance

* pull-down leg gates
* NOR2 on the complement of the code bit, so a set bit turns its leg on. The NMOS gate nets carry about
* twice the wiring of the PMOS ones, so these gates are larger than the pull-up's. The code PMOS at the
* supply is about 4 times the data PMOS.
* The base leg's second input is tied low.
XNOP0 gn0 d nos0 vdd sg13_lv_pmos w=6.90u l=0.13u ng=10  ; 23 units, gn0 rises in 36 ps
XNOQ0 nos0 vss vdd vdd sg13_lv_pmos w=27.55u l=0.13u ng=34  ; tied on, as a set code bit
XNON0 gn0 d vss vss sg13_lv_nmos w=3.25u l=0.13u ng=4  ; gn0 falls in 36 ps
XNOM0 gn0 vss vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2  ; tied off, the binary legs' drain load
XNOP1 gn1 d nos1 vdd sg13_lv_pmos w=1.45u l=0.13u ng=4  ; 1 unit, gn1 rises in 35 ps
XNOQ1 nos1 cnb0 vdd vdd sg13_lv_pmos w=5.90u l=0.13u ng=8  ; code bit, wide to cut the stack's resistance
XNON1 gn1 d vss vss sg13_lv_nmos w=0.65u l=0.13u  ; gn1 falls in 36 ps
XNOM1 gn1 cnb0 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; holds a disabled leg off
XNOP2 gn2 d nos2 vdd sg13_lv_pmos w=1.20u l=0.13u ng=3  ; 2 units, gn2 rises in 31 ps
XNOQ2 nos2 cnb1 vdd vdd sg13_lv_pmos w=4.70u l=0.13u ng=7  ; code bit, wide to cut the stack's resistance
XNON2 gn2 d vss vss sg13_lv_nmos w=0.50u l=0.13u  ; gn2 falls in 36 ps
XNOM2 gn2 cnb1 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; holds a disabled leg off
XNOP3 gn3 d nos3 vdd sg13_lv_pmos w=1.55u l=0.13u ng=3  ; 4 units, gn3 rises in 37 ps
XNOQ3 nos3 cnb2 vdd vdd sg13_lv_pmos w=6.40u l=0.13u ng=7  ; code bit, wide to cut the stack's resistance
XNON3 gn3 d vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2  ; gn3 falls in 39 ps
XNOM3 gn3 cnb2 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; holds a disabled leg off
XNOP4 gn4 db nos4 vdd sg13_lv_pmos w=2.70u l=0.13u ng=3  ; 8 units, gn4 rises in 37 ps
XNOQ4 nos4 cnb3 vdd vdd sg13_lv_pmos w=10.75u l=0.13u ng=13  ; code bit, wide to cut the stack's resistance
XNON4 gn4 db vss vss sg13_lv_nmos w=1.40u l=0.13u ng=3  ; gn4 falls in 36 ps
XNOM4 gn4 cnb3 vss vss sg13_lv_nmos w=0.30u l=0.13u  ; holds a disabled leg off
XNOP5 gn5 d nos5 vdd sg13_lv_pmos w=5.15u l=0.13u ng=7  ; 16 units, gn5 rises in 38 ps
XNOQ5 nos5 cnb4 vdd vdd sg13_lv_pmos w=19.65u l=0.13u ng=20  ; code bit, wide to cut the stack's resistance
XNON5 gn5 d vss vss sg13_lv_nmos w=2.60u l=0.13u ng=4  ; gn5 falls in 36 ps
XNOM5 gn5 cnb4 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=2  ; holds a disabled leg off
XNOP6 gn6 db nos6 vdd sg13_lv_pmos w=9.65u l=0.13u ng=10  ; 32 units, gn6 rises in 38 ps
XNOQ6 nos6 cnb5 vdd vdd sg13_lv_pmos w=37.65u l=0.13u ng=40  ; code bit, wide to cut the stack's resistance
XNON6 gn6 db vss vss sg13_lv_nmos w=4.95u l=0.13u ng=9  ; gn6 falls in 37 ps
XNOM6 gn6 cnb5 vss vss sg13_lv_nmos w=1.00u l=0.13u ng=2  ; holds a disabled leg off
.ends ludvane_predriver
