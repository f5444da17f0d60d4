* Ludvane replica slice
* The zq pull-up and the pull-up copy share the rp gates, so the copy carries the PMOS result into the
* NMOS search. Every half repeats the slice's R_s, units and legs.
.subckt ludvane_replica zq mid rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5 rn6 vdd vss

* zq pull-up
* No half unit here, so the search stops half an LSB below the slices' conductance.
XRz zq nz vss rppd w=4u l=6u
XPZ0 nz rp0 vdd vdd sg13_lv_pmos w=8.4u l=0.2u ng=21
XPZ1 nz rp1 vdd vdd sg13_lv_pmos w=0.4u l=0.2u ng=1
XPZ2 nz rp2 vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=2
XPZ3 nz rp3 vdd vdd sg13_lv_pmos w=1.6u l=0.2u ng=4
XPZ4 nz rp4 vdd vdd sg13_lv_pmos w=3.2u l=0.2u ng=8
XPZ5 nz rp5 vdd vdd sg13_lv_pmos w=6.4u l=0.2u ng=16
XPZ6 nz rp6 vdd vdd sg13_lv_pmos w=12.8u l=0.2u ng=32

* pull-up copy
* With the half unit, as in the slices, so the pull-down is trimmed against the slices' own pull-up.
XRc mid nc vss rppd w=4u l=6u
XPC0 nc rp0 vdd vdd sg13_lv_pmos w=8.4u l=0.2u ng=21
XPC1 nc rp1 vdd vdd sg13_lv_pmos w=0.4u l=0.2u ng=1
XPC2 nc rp2 vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=2
XPC3 nc rp3 vdd vdd sg13_lv_pmos w=1.6u l=0.2u ng=4
XPC4 nc rp4 vdd vdd sg13_lv_pmos w=3.2u l=0.2u ng=8
XPC5 nc rp5 vdd vdd sg13_lv_pmos w=6.4u l=0.2u ng=16
XPC6 nc rp6 vdd vdd sg13_lv_pmos w=12.8u l=0.2u ng=32
XPCH0 nc rp0 pch vdd sg13_lv_pmos w=0.4u l=0.2u
XPCH1 pch rp0 vdd vdd sg13_lv_pmos w=0.4u l=0.2u

* pull-down
* No half unit, so the search stops half an LSB below the copy.
XRd mid nd vss rppd w=4u l=6u
XND0A nd rn0 d0 vss sg13_lv_nmos w=3.15u l=0.13u ng=21
XND0B d0 rn0 vss vss sg13_lv_nmos w=3.15u l=0.13u ng=21
XND1A nd rn1 d1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XND1B d1 rn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XND2A nd rn2 d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XND2B d2 rn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XND3A nd rn3 d3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XND3B d3 rn3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XND4A nd rn4 d4 vss sg13_lv_nmos w=1.2u l=0.13u ng=8
XND4B d4 rn4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8
XND5A nd rn5 d5 vss sg13_lv_nmos w=2.4u l=0.13u ng=16
XND5B d5 rn5 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16
XND6A nd rn6 d6 vss sg13_lv_nmos w=4.8u l=0.13u ng=32
XND6B d6 rn6 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=32

* mid load
* Brings mid to about the 250 fF that the zq pad carries, so the comparator sees the same source in both
* searches and its kickback shifts them alike.
XCm mid vss cap_cmim w=12u l=12u
.ends ludvane_replica
