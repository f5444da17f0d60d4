* Ludvane reference divider
.subckt ludvane_vref vref en vdd vss

* buffer the enable
* The last two stages drive the large switches at fan-outs of about 31 (en_i) and 43 (en_b), so en_b
* switches up to 1.2 ns after en. The divider has two clock cycles to settle, so the slow edges cost
* nothing.
XE1P en_b1 en vdd vdd sg13_lv_pmos w=2u l=0.13u
XE1N en_b1 en vss vss sg13_lv_nmos w=1u l=0.13u
XE2P en_i en_b1 vdd vdd sg13_lv_pmos w=8u l=0.13u
XE2N en_i en_b1 vss vss sg13_lv_nmos w=4u l=0.13u
XE3P en_b en_i vdd vdd sg13_lv_pmos w=16u l=0.13u
XE3N en_b en_i vss vss sg13_lv_nmos w=8u l=0.13u

* divide vdd by two
* The switch drops enter vref as half their difference, and the PMOS to NMOS resistance ratio moves
* with process, voltage and temperature. The switches are 1.4 to 3.0 ohm against legs of 510 to 650
* ohm, with their ratio between 0.9 and 1.2 over the corners, to hold vref within 0.1% of vdd/2.
XSP top en_b vdd vdd sg13_lv_pmos w=990u l=0.13u ng=198
XSN bot en_i vss vss sg13_lv_nmos w=330u l=0.13u ng=66
* 15 x 33 um legs: about 570 ohm each at typical for a 300 ohm source, and 500 um2 each so that sheet
* mismatch moves vref by about 0.3 mV sigma (1.5% over the square root of the area in um2)
XRT top tap vss rppd w=15u l=33u
XRB tap bot vss rppd w=15u l=33u
* brings the tap near the capacitance of the zq node with its switch
XC tap vss cap_cmim w=11.2u l=11.2u

* connect through a copy of the selector
* on path, the same transmission gate as the zq/mid selector, long channels for gate drive at vdd/2
XON vref en_i tap vss sg13_lv_nmos w=4u l=0.5u
XOP vref en_b tap vdd sg13_lv_pmos w=8u l=0.5u
* off path, held off, so inn carries the same switch capacitance as inp
XDN vref vss tap vss sg13_lv_nmos w=4u l=0.5u
XDP vref vdd tap vdd sg13_lv_pmos w=8u l=0.5u

* tie the divider and vref to vss while disabled
* Only the off switches' leakage flows. The ties on the tap and on vref repeat those on mid and cmp_inp
* in ludvane_replica_drive, so both comparator inputs carry the same leakage and capacitance.
XTP top en_b vss vss sg13_lv_nmos w=1u l=0.13u  ; with XTB, brings the divider to vss within 10 ns
XTB bot en_b vss vss sg13_lv_nmos w=1u l=0.13u
XTT tap en_b vss vss sg13_lv_nmos w=0.5u l=0.5u  ; as the tie on mid
XTV vref en_b vss vss sg13_lv_nmos w=0.5u l=0.5u  ; as the tie on cmp_inp
.ends ludvane_vref
