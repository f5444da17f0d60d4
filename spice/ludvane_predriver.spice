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
XMAP am d_main vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=2  ; am rises in 38 ps; 12 of these load each data line
XMAQ am selb vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; holds am high on a post-tap slice, minimum to keep am light
XMAN am d_main mas vss sg13_lv_nmos w=1.05u l=0.13u ng=2  ; am falls in 36 ps
XMAM mas selb vss vss sg13_lv_nmos w=1.45u l=0.13u ng=2  ; static, sets am's fall against its rise for the pads' common mode
XMBP ap d_post vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=2  ; post tap, as the main tap
XMBQ ap sel_post vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; as XMAQ
XMBN ap d_post mbs vss sg13_lv_nmos w=1.05u l=0.13u ng=2  ; as XMAN
XMBM mbs sel_post vss vss sg13_lv_nmos w=1.45u l=0.13u ng=2  ; as XMAM
XMCP x am vdd vdd sg13_lv_pmos w=1.38u l=0.13u ng=2  ; x rises in 38 ps
XMCQ x ap vdd vdd sg13_lv_pmos w=1.38u l=0.13u ng=2  ; as XMCP
XMCN x am mcs vss sg13_lv_nmos w=0.67u l=0.13u ng=2  ; half of each order, x falls in 39 ps
XMCM mcs ap vss vss sg13_lv_nmos w=0.67u l=0.13u ng=2  ; as XMCN
XMCO x ap mct vss sg13_lv_nmos w=0.67u l=0.13u ng=2  ; as XMCN, post tap on top
XMCR mct am vss vss sg13_lv_nmos w=0.67u l=0.13u ng=2  ; as XMCN

* taper
* Five inverters at a fan-out near 2, an odd count because the data lines arrive inverted. The main
* path's last stage d drives the base, 1, 2 and 4-unit legs. The 8 and 16-unit legs each have a chain
* of their own from y3, gated by their code bit at its front, so a leg that its code disables keeps its
* chain still, and the power follows each bit of the code with no step. The 32-unit legs hang on a
* branch that leaves after y2 through a NAND2 on branch_en, bit 5 of either half, so the branch starts
* only at code 32. The typical trims (20 and 16, 18 to 21 and 15 to 18 over the 200 mismatch samples)
* lie ten codes or more below it, and the power bench's pair moves by at most 0.06 mW a code.
* P/N near 1.8 gives equal rise and fall with multi-finger devices. y4's PMOS and d's NMOS carry extra
* width, which delays d's rise against its fall, so that a rising pad crosses together with the other
* pad's falling edge. Of three settings, the short whole run at typical gave 67, 46 and 37 mV of
* common-mode ripple, and the last is kept. The mux's static XMAM trims the same balance at the front
* of the path. On the drive bench at slow_cold it gave 74 mV at 1.05 um on an earlier sizing of x and
* y1, 35 mV at 1.27 um and 35.1 mV at 1.45 um, which is kept. Both whole-bench comparisons here were
* made while that bench's sources returned to the board's ground, and its rails' ringing added to
* every figure.
XI1P y1 x vdd vdd sg13_lv_pmos w=1.90u l=0.13u ng=2  ; y1 rises in 39 ps
XI1N y1 x vss vss sg13_lv_nmos w=1.02u l=0.13u ng=2  ; y1 falls in 39 ps
XI2P y2 y1 vdd vdd sg13_lv_pmos w=3.90u l=0.13u ng=4  ; y2 rises in 39 ps
XI2N y2 y1 vss vss sg13_lv_nmos w=2.15u l=0.13u ng=3  ; y2 falls in 39 ps
XI3P y3 y2 vdd vdd sg13_lv_pmos w=5.20u l=0.13u ng=6  ; y4 and the four chains' fronts, y3 rises in 39 ps
XI3N y3 y2 vss vss sg13_lv_nmos w=2.85u l=0.13u ng=3  ; y3 falls in 38 ps
XI4P y4 y3 vdd vdd sg13_lv_pmos w=5.40u l=0.13u ng=6  ; y4 rises in 37 ps
XI4N y4 y3 vss vss sg13_lv_nmos w=2.85u l=0.13u ng=3  ; y4 falls in 38 ps
XI5P d y4 vdd vdd sg13_lv_pmos w=10.50u l=0.13u ng=11  ; d rises in 38 ps
XI5N d y4 vss vss sg13_lv_nmos w=6.25u l=0.13u ng=7  ; d falls in 35 ps

* gated branch
* The enable NMOS is about twice the data NMOS, off the data path, so the NAND2 falls as fast as y3.
XB3P b3 y2 vdd vdd sg13_lv_pmos w=2.50u l=0.13u ng=3  ; b3 rises in 39 ps
XB3Q b3 branch_en vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; holds b3 high while the branch is off
XB3N b3 y2 b3s vss sg13_lv_nmos w=1.90u l=0.13u ng=2  ; b3 falls in 38 ps
XB3M b3s branch_en vss vss sg13_lv_nmos w=3.60u l=0.13u ng=4
XB4P b4 b3 vdd vdd sg13_lv_pmos w=4.80u l=0.13u ng=5
XB4N b4 b3 vss vss sg13_lv_nmos w=2.55u l=0.13u ng=3  ; b4 falls in 38 ps
XB5P db b4 vdd vdd sg13_lv_pmos w=9.55u l=0.13u ng=10
XB5N db b4 vss vss sg13_lv_nmos w=5.45u l=0.13u ng=6

* estimated wire loads of d along 8 leg gates and of db along 2
Cwd d vss 3.6f
Cwdb db vss 2.0f

* gated chains of the 8 and 16-unit legs
* A NAND2 (pull-up) or NOR2 (pull-down) on y3 and the leg's code bit, then two inverters, the same
* stage count after y3 as the main path. The last inverter is sized for its leg's units and wiring, as
* the other leg gates are. The code device at the front is four times the data device. It is off the
* data path, so its width speeds the stacked edge without loading y3.
XP8A p8a y3 vdd vdd sg13_lv_pmos w=0.85u l=0.13u ng=2  ; p8a rises in 37 ps
XP8Q p8a cp3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; holds a disabled chain still
XP8N p8a y3 p8s vss sg13_lv_nmos w=0.60u l=0.13u  ; p8a falls in 35 ps
XP8M p8s cp3 vss vss sg13_lv_nmos w=2.40u l=0.13u ng=2  ; code bit, four times XP8N
XP8BP p8b p8a vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=2  ; p8b rises in 38 ps
XP8BN p8b p8a vss vss sg13_lv_nmos w=0.66u l=0.13u  ; p8b falls in 38 ps
XP16A p16a y3 vdd vdd sg13_lv_pmos w=1.30u l=0.13u ng=2  ; p16a rises in 36 ps
XP16Q p16a cp4 vdd vdd sg13_lv_pmos w=0.30u l=0.13u  ; holds a disabled chain still
XP16N p16a y3 p16s vss sg13_lv_nmos w=0.90u l=0.13u ng=2  ; p16a falls in 36 ps
XP16M p16s cp4 vss vss sg13_lv_nmos w=3.60u l=0.13u ng=3  ; code bit, four times XP16N
XP16BP p16b p16a vdd vdd sg13_lv_pmos w=2.10u l=0.13u ng=3  ; p16b rises in 38 ps
XP16BN p16b p16a vss vss sg13_lv_nmos w=1.15u l=0.13u ng=2  ; p16b falls in 39 ps
XN8A n8a y3 n8s vdd sg13_lv_pmos w=1.00u l=0.13u ng=2  ; n8a rises in 37 ps
XN8Q n8s cnb3 vdd vdd sg13_lv_pmos w=4.00u l=0.13u ng=4  ; code bit, four times XN8A
XN8N n8a y3 vss vss sg13_lv_nmos w=0.50u l=0.13u  ; n8a falls in 35 ps
XN8M n8a cnb3 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; holds a disabled chain still
XN8BP n8b n8a vdd vdd sg13_lv_pmos w=1.15u l=0.13u ng=2  ; n8b rises in 38 ps
XN8BN n8b n8a vss vss sg13_lv_nmos w=0.64u l=0.13u  ; n8b falls in 39 ps
XN16A n16a y3 n16s vdd sg13_lv_pmos w=1.80u l=0.13u ng=3  ; n16a rises in 36 ps
XN16Q n16s cnb4 vdd vdd sg13_lv_pmos w=7.20u l=0.13u ng=5  ; code bit, four times XN16A
XN16N n16a y3 vss vss sg13_lv_nmos w=0.80u l=0.13u  ; n16a falls in 36 ps
XN16M n16a cnb4 vss vss sg13_lv_nmos w=0.30u l=0.13u  ; holds a disabled chain still
XN16BP n16b n16a vdd vdd sg13_lv_pmos w=2.10u l=0.13u ng=3  ; n16b rises in 37 ps
XN16BN n16b n16a vss vss sg13_lv_nmos w=1.15u l=0.13u ng=2  ; n16b falls in 38 ps

* pull-up leg gates
* Each leg's gate is sized for its units and the wiring that the core's extraction puts on its net.
* The code NMOS at the bottom of the stack is about 3.7 times the data NMOS, off the data path, and the
* code PMOS only holds a disabled leg off. The base leg is a plain inverter, its NMOS the binary legs'
* stack merged into one device, so it keeps their delay.
XNAP0 gp0 d vdd vdd sg13_lv_pmos w=6.10u l=0.13u ng=8  ; 23 units
XNAN0 gp0 d vss vss sg13_lv_nmos w=3.15u l=0.13u ng=4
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
XNAP4 gp4 p8b vdd vdd sg13_lv_pmos w=2.35u l=0.13u ng=3  ; 8 units, chain's last stage, gp4 rises in 37 ps
XNAN4 gp4 p8b vss vss sg13_lv_nmos w=1.30u l=0.13u ng=2  ; gp4 falls in 37 ps
XNAP5 gp5 p16b vdd vdd sg13_lv_pmos w=4.30u l=0.13u ng=5  ; 16 units, chain's last stage, gp5 rises in 38 ps
XNAN5 gp5 p16b vss vss sg13_lv_nmos w=2.40u l=0.13u ng=3  ; gp5 falls in 38 ps
XNAP6 gp6 db vdd vdd sg13_lv_pmos w=8.70u l=0.13u ng=10  ; 32 units, gp6 rises in 37 ps
XNAQ6 gp6 cp5 vdd vdd sg13_lv_pmos w=1.70u l=0.13u ng=2  ; holds a disabled leg off
XNAN6 gp6 db nas6 vss sg13_lv_nmos w=5.35u l=0.13u ng=6  ; gp6 falls in 38 ps
XNAM6 nas6 cp5 vss vss sg13_lv_nmos w=19.55u l=0.13u ng=21  ; code bit, wide to cut the stack's resistance

* pull-down leg gates
* NOR2 on the complement of the code bit, so a set bit turns its leg on. The NMOS gate nets carry about
* twice the wiring of the PMOS ones, so these gates are larger than the pull-up's. The code PMOS at the
* supply is about 4 times the data PMOS. The base leg is a plain inverter, as on the pull-up.
XNOP0 gn0 d vdd vdd sg13_lv_pmos w=5.20u l=0.13u ng=8  ; 23 units, gn0 rises in 35 ps, a light load on d
XNON0 gn0 d vss vss sg13_lv_nmos w=3.30u l=0.13u ng=4
XNOP1 gn1 d nos1 vdd sg13_lv_pmos w=2.60u l=0.13u ng=6  ; 1 unit and 7.3 fF of gate track
XNOQ1 nos1 cnb0 vdd vdd sg13_lv_pmos w=10.60u l=0.13u ng=14  ; code bit, wide to cut the stack's resistance
XNON1 gn1 d vss vss sg13_lv_nmos w=1.40u l=0.13u ng=2
XNOM1 gn1 cnb0 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; holds a disabled leg off
XNOP2 gn2 d nos2 vdd sg13_lv_pmos w=1.20u l=0.13u ng=3  ; 2 units, gn2 rises in 31 ps
XNOQ2 nos2 cnb1 vdd vdd sg13_lv_pmos w=4.70u l=0.13u ng=7  ; code bit, wide to cut the stack's resistance
XNON2 gn2 d vss vss sg13_lv_nmos w=0.50u l=0.13u  ; gn2 falls in 36 ps
XNOM2 gn2 cnb1 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; holds a disabled leg off
XNOP3 gn3 d nos3 vdd sg13_lv_pmos w=1.55u l=0.13u ng=3  ; 4 units, gn3 rises in 37 ps
XNOQ3 nos3 cnb2 vdd vdd sg13_lv_pmos w=6.40u l=0.13u ng=7  ; code bit, wide to cut the stack's resistance
XNON3 gn3 d vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2  ; gn3 falls in 39 ps
XNOM3 gn3 cnb2 vss vss sg13_lv_nmos w=0.15u l=0.13u  ; holds a disabled leg off
XNOP4 gn4 n8b vdd vdd sg13_lv_pmos w=2.20u l=0.13u ng=3  ; 8 units, chain's last stage, gn4 rises in 36 ps
XNON4 gn4 n8b vss vss sg13_lv_nmos w=1.30u l=0.13u ng=2  ; gn4 falls in 35 ps
XNOP5 gn5 n16b vdd vdd sg13_lv_pmos w=4.20u l=0.13u ng=5  ; 16 units, chain's last stage, gn5 rises in 37 ps
XNON5 gn5 n16b vss vss sg13_lv_nmos w=2.50u l=0.13u ng=3  ; gn5 falls in 35 ps
XNOP6 gn6 db nos6 vdd sg13_lv_pmos w=9.65u l=0.13u ng=10  ; 32 units, gn6 rises in 38 ps
XNOQ6 nos6 cnb5 vdd vdd sg13_lv_pmos w=37.65u l=0.13u ng=40  ; code bit, wide to cut the stack's resistance
XNON6 gn6 db vss vss sg13_lv_nmos w=4.95u l=0.13u ng=9  ; gn6 falls in 37 ps
XNOM6 gn6 cnb5 vss vss sg13_lv_nmos w=1.00u l=0.13u ng=2  ; holds a disabled leg off
.ends ludvane_predriver
