* Ludvane data path
.subckt ludvane_datapath dn dn1 d_main_p d_post_p d_main_n d_post_n vdd vss

* Edge times in the comments are 20 to 80% at slow_cold, from the drive bench on the schematic.

* D[n] input stage
* One small inverter keeps the boundary buffer's load at 9.6 um. Its weak PMOS (P/N 1.55) takes out
* the buffer's slow rise, so rising and falling data cross alike.
XI0P i0 dn vdd vdd sg13_lv_pmos w=5.85u l=0.13u ng=6  ; i0 rises in 34 ps
XI0N i0 dn vss vss sg13_lv_nmos w=3.75u l=0.13u ng=4  ; i0 falls in 31 ps

* true and complement
* A four-inverter chain at fan-out 1.22 (a0 to e0) and a three-inverter chain at 1.8 (s0 to u0)
* reach the line drivers together, within 3.5 ps at every corner. A transmission gate in place of the
* extra inverter would be too weak near VDD/2 at slow_cold. The first PMOS of the short chain is
* 1.25 times wider so that both chains keep the same duty cycle.
XA0P a0 i0 vdd vdd sg13_lv_pmos w=7.85u l=0.13u ng=8  ; a0 rises in 26 ps
XA0N a0 i0 vss vss sg13_lv_nmos w=4.15u l=0.13u ng=6  ; a0 falls in 28 ps
XB0P b0 a0 vdd vdd sg13_lv_pmos w=9.60u l=0.13u ng=10  ; b0 rises in 24 ps
XB0N b0 a0 vss vss sg13_lv_nmos w=5.05u l=0.13u ng=6  ; b0 falls in 24 ps
XC0P c0 b0 vdd vdd sg13_lv_pmos w=11.70u l=0.13u ng=12  ; c0 rises in 24 ps
XC0N c0 b0 vss vss sg13_lv_nmos w=6.15u l=0.13u ng=8  ; c0 falls in 24 ps
XE0P e0 c0 vdd vdd sg13_lv_pmos w=14.30u l=0.13u ng=16  ; e0 rises in 25 ps
XE0N e0 c0 vss vss sg13_lv_nmos w=7.50u l=0.13u ng=8  ; e0 falls in 24 ps
XS0P s0 i0 vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=4  ; s0 rises in 28 ps
XS0N s0 i0 vss vss sg13_lv_nmos w=1.55u l=0.13u ng=2  ; s0 falls in 37 ps
XT0P t0 s0 vdd vdd sg13_lv_pmos w=5.40u l=0.13u ng=6  ; t0 rises in 33 ps
XT0N t0 s0 vss vss sg13_lv_nmos w=2.85u l=0.13u ng=4  ; t0 falls in 32 ps
XU0P u0 t0 vdd vdd sg13_lv_pmos w=9.70u l=0.13u ng=10  ; u0 rises in 36 ps
XU0N u0 t0 vss vss sg13_lv_nmos w=5.10u l=0.13u ng=6  ; u0 falls in 35 ps
XK0P e0 u0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=2  ; a tenth of u0's drive, holds e0 and u0 opposite
XK0N e0 u0 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=2  ; as XK0P
XH0P u0 e0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=2  ; as XK0P
XH0N u0 e0 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=2  ; as XK0N

* D[n-1], the same circuit
XI1P i1 dn1 vdd vdd sg13_lv_pmos w=5.85u l=0.13u ng=6  ; as XI0P
XI1N i1 dn1 vss vss sg13_lv_nmos w=3.75u l=0.13u ng=4  ; as XI0N
XA1P a1 i1 vdd vdd sg13_lv_pmos w=7.85u l=0.13u ng=8  ; as XA0P
XA1N a1 i1 vss vss sg13_lv_nmos w=4.15u l=0.13u ng=6  ; as XA0N
XB1P b1 a1 vdd vdd sg13_lv_pmos w=9.60u l=0.13u ng=10  ; as XB0P
XB1N b1 a1 vss vss sg13_lv_nmos w=5.05u l=0.13u ng=6  ; as XB0N
XC1P c1 b1 vdd vdd sg13_lv_pmos w=11.70u l=0.13u ng=12  ; as XC0P
XC1N c1 b1 vss vss sg13_lv_nmos w=6.15u l=0.13u ng=8  ; as XC0N
XE1P e1 c1 vdd vdd sg13_lv_pmos w=14.30u l=0.13u ng=16  ; as XE0P
XE1N e1 c1 vss vss sg13_lv_nmos w=7.50u l=0.13u ng=8  ; as XE0N
XS1P s1 i1 vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=4  ; as XS0P
XS1N s1 i1 vss vss sg13_lv_nmos w=1.55u l=0.13u ng=2  ; as XS0N
XT1P t1 s1 vdd vdd sg13_lv_pmos w=5.40u l=0.13u ng=6  ; as XT0P
XT1N t1 s1 vss vss sg13_lv_nmos w=2.85u l=0.13u ng=4  ; as XT0N
XU1P u1 t1 vdd vdd sg13_lv_pmos w=9.70u l=0.13u ng=10  ; as XU0P
XU1N u1 t1 vss vss sg13_lv_nmos w=5.10u l=0.13u ng=6  ; as XU0N
XK1P e1 u1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=2  ; as XK0P
XK1N e1 u1 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=2  ; as XK0N
XH1P u1 e1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=2  ; as XK0P
XH1N u1 e1 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=2  ; as XK0N

* line drivers
* Each line carries the complement of its side's data, which the pre-driver's odd taper inverts
* back. A line feeds 12 mux inputs (24.6 um of gate) and about 30 fF of wire.
XMPP d_main_p u0 vdd vdd sg13_lv_pmos w=16.50u l=0.13u ng=18  ; lines rise in 36 ps or less
XMPN d_main_p u0 vss vss sg13_lv_nmos w=8.60u l=0.13u ng=10  ; and fall in 37 ps or less
XMNP d_main_n e0 vdd vdd sg13_lv_pmos w=16.50u l=0.13u ng=18  ; as XMPP
XMNN d_main_n e0 vss vss sg13_lv_nmos w=8.60u l=0.13u ng=10  ; as XMPN
XPPP d_post_p e1 vdd vdd sg13_lv_pmos w=16.50u l=0.13u ng=18  ; as XMPP
XPPN d_post_p e1 vss vss sg13_lv_nmos w=8.60u l=0.13u ng=10  ; as XMPN
XPNP d_post_n u1 vdd vdd sg13_lv_pmos w=16.50u l=0.13u ng=18  ; as XMPP
XPNN d_post_n u1 vss vss sg13_lv_nmos w=8.60u l=0.13u ng=10  ; as XMPN

* estimated wire load of each line along 12 slices
Cw0 d_main_p vss 30f
Cw1 d_main_n vss 30f
Cw2 d_post_p vss 30f
Cw3 d_post_n vss 30f
.ends ludvane_datapath
