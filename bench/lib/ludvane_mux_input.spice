* Ludvane mux input load
* One pre-driver's mux input on a data line, for benches that leave pre-drivers out. Keep it equal to
* the pre-driver's XMAP to XMAM.
.subckt mux_input line vdd vss
XP out line vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=2
XQ out vdd vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XN out line mid vss sg13_lv_nmos w=1.05u l=0.13u ng=2
XM mid vdd vss vss sg13_lv_nmos w=1.45u l=0.13u ng=2
.ends mux_input
