* Ludvane supply decoupling
.subckt ludvane_decap vdd vss

* direct bank
* 20 MIM units of 30 x 30 um (the largest that the kit's generator draws), 27 pF. With an ideal supply
* the whole circuit draws up to 2.6 pC in one UI above its average, which this bank and the circuit's
* own 8 pF hold to about 70 mV.
XC0 vdd vss cap_cmim w=30u l=30u
XC1 vdd vss cap_cmim w=30u l=30u
XC2 vdd vss cap_cmim w=30u l=30u
XC3 vdd vss cap_cmim w=30u l=30u
XC4 vdd vss cap_cmim w=30u l=30u
XC5 vdd vss cap_cmim w=30u l=30u
XC6 vdd vss cap_cmim w=30u l=30u
XC7 vdd vss cap_cmim w=30u l=30u
XC8 vdd vss cap_cmim w=30u l=30u
XC9 vdd vss cap_cmim w=30u l=30u
XC10 vdd vss cap_cmim w=30u l=30u
XC11 vdd vss cap_cmim w=30u l=30u
XC12 vdd vss cap_cmim w=30u l=30u
XC13 vdd vss cap_cmim w=30u l=30u
XC14 vdd vss cap_cmim w=30u l=30u
XC15 vdd vss cap_cmim w=30u l=30u
XC16 vdd vss cap_cmim w=30u l=30u
XC17 vdd vss cap_cmim w=30u l=30u
XC18 vdd vss cap_cmim w=30u l=30u
XC19 vdd vss cap_cmim w=30u l=30u

* direct MOS bank
* NMOS in inversion, gate on vdd: 57 devices of 200 um x 1 um, 145 pF at 12.7 fF/um2, 0.5 nA/um2 of
* gate leakage at typical. Each device's channel is 15.5 ohm from end to end (an operating point at
* typical with 10 mV across it), and its gate charge sees about a twelfth of that through the
* distributed channel, so each device charges in about 3 ps, well within a UI.
XMN vdd vss vss vss sg13_lv_nmos w=200u l=1u ng=100 m=57

* damped bank
* 40 MIM units (54 pF) and PMOS in inversion (215 devices of 200 um x 1 um, about 546 pF) in series with
* 1.5 ohm of rppd, near sqrt(L/C) of the package's 1 nH loop and the 780 pF on die. The package and the
* direct bank ring near 0.4 GHz, and this branch damps that resonance. The resistor sits on the vss side,
* because an rppd body held at vdd above its substrate stopped ngspice finding an operating point.
XRD damped vss vss rppd w=185u l=0.8u
XMP vdd damped vdd vdd sg13_lv_pmos w=200u l=1u ng=100 m=215
XD0 vdd damped cap_cmim w=30u l=30u
XD1 vdd damped cap_cmim w=30u l=30u
XD2 vdd damped cap_cmim w=30u l=30u
XD3 vdd damped cap_cmim w=30u l=30u
XD4 vdd damped cap_cmim w=30u l=30u
XD5 vdd damped cap_cmim w=30u l=30u
XD6 vdd damped cap_cmim w=30u l=30u
XD7 vdd damped cap_cmim w=30u l=30u
XD8 vdd damped cap_cmim w=30u l=30u
XD9 vdd damped cap_cmim w=30u l=30u
XD10 vdd damped cap_cmim w=30u l=30u
XD11 vdd damped cap_cmim w=30u l=30u
XD12 vdd damped cap_cmim w=30u l=30u
XD13 vdd damped cap_cmim w=30u l=30u
XD14 vdd damped cap_cmim w=30u l=30u
XD15 vdd damped cap_cmim w=30u l=30u
XD16 vdd damped cap_cmim w=30u l=30u
XD17 vdd damped cap_cmim w=30u l=30u
XD18 vdd damped cap_cmim w=30u l=30u
XD19 vdd damped cap_cmim w=30u l=30u
XD20 vdd damped cap_cmim w=30u l=30u
XD21 vdd damped cap_cmim w=30u l=30u
XD22 vdd damped cap_cmim w=30u l=30u
XD23 vdd damped cap_cmim w=30u l=30u
XD24 vdd damped cap_cmim w=30u l=30u
XD25 vdd damped cap_cmim w=30u l=30u
XD26 vdd damped cap_cmim w=30u l=30u
XD27 vdd damped cap_cmim w=30u l=30u
XD28 vdd damped cap_cmim w=30u l=30u
XD29 vdd damped cap_cmim w=30u l=30u
XD30 vdd damped cap_cmim w=30u l=30u
XD31 vdd damped cap_cmim w=30u l=30u
XD32 vdd damped cap_cmim w=30u l=30u
XD33 vdd damped cap_cmim w=30u l=30u
XD34 vdd damped cap_cmim w=30u l=30u
XD35 vdd damped cap_cmim w=30u l=30u
XD36 vdd damped cap_cmim w=30u l=30u
XD37 vdd damped cap_cmim w=30u l=30u
XD38 vdd damped cap_cmim w=30u l=30u
XD39 vdd damped cap_cmim w=30u l=30u
.ends ludvane_decap
