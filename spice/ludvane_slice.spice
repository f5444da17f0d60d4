* Ludvane output slice
.subckt ludvane_slice pad gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd vss

* series resistor
* 4 x 6 um, about 406 ohm at typical: two thirds of the slice, so the FET's voltage dependence moves
* de-emphasis by 0.3 dB or less, and 24 um2 for replica matching
XRs pad drv vss rppd w=4u l=6u

* pull-up legs
* unit 0.4/0.2 um, sized so that fast_cold trims near code 3 and slow_hot near code 55
XP0 drv gp0 vdd vdd sg13_lv_pmos w=8.4u l=0.2u ng=21
XP1 drv gp1 vdd vdd sg13_lv_pmos w=0.4u l=0.2u ng=1
XP2 drv gp2 vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=2
XP3 drv gp3 vdd vdd sg13_lv_pmos w=1.6u l=0.2u ng=4
XP4 drv gp4 vdd vdd sg13_lv_pmos w=3.2u l=0.2u ng=8
XP5 drv gp5 vdd vdd sg13_lv_pmos w=6.4u l=0.2u ng=16
XP6 drv gp6 vdd vdd sg13_lv_pmos w=12.8u l=0.2u ng=32

* pull-up half unit
* Two units in series, on with the base leg. The zq replica lacks it, so the trimmed slice lands
* within half an LSB of the target instead of up to a whole LSB weak.
XPH0 drv gp0 ph vdd sg13_lv_pmos w=0.4u l=0.2u
XPH1 ph gp0 vdd vdd sg13_lv_pmos w=0.4u l=0.2u

* pull-down legs
* Unit of two 0.15/0.13 um fingers in series. Short fingers spread 3.1 times over the corners
* against 3.3 for one long finger, which leaves room for the larger R_s.
XN0A drv gn0 n0 vss sg13_lv_nmos w=3.15u l=0.13u ng=21
XN0B n0 gn0 vss vss sg13_lv_nmos w=3.15u l=0.13u ng=21
XN1A drv gn1 n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1B n1 gn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XN2A drv gn2 n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XN2B n2 gn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XN3A drv gn3 n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XN3B n3 gn3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XN4A drv gn4 n4 vss sg13_lv_nmos w=1.2u l=0.13u ng=8
XN4B n4 gn4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8
XN5A drv gn5 n5 vss sg13_lv_nmos w=2.4u l=0.13u ng=16
XN5B n5 gn5 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16
XN6A drv gn6 n6 vss sg13_lv_nmos w=4.8u l=0.13u ng=32
XN6B n6 gn6 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=32

* pull-down half unit, four fingers in series
XNH0 drv gn0 nh0 vss sg13_lv_nmos w=0.15u l=0.13u
XNH1 nh0 gn0 nh1 vss sg13_lv_nmos w=0.15u l=0.13u
XNH2 nh1 gn0 nh2 vss sg13_lv_nmos w=0.15u l=0.13u
XNH3 nh2 gn0 vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends ludvane_slice
