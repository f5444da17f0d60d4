* Ludvane slice wire loads
* The slice's schematic has no wiring, so each leg's gate net and the drain node take the capacitance
* that the drawn core's extraction gives them (make core-netlist), all to ground. The NMOS gate nets
* carry about twice the PMOS gate nets' wiring.
.subckt ludvane_wire_load gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 drv vss
Cwgp0 gp0 vss 8.24f
Cwgn0 gn0 vss 14.41f
Cwgp1 gp1 vss 1.83f
Cwgn1 gn1 vss 7.33f
Cwgp2 gp2 vss 1.78f
Cwgn2 gn2 vss 1.67f
Cwgp3 gp3 vss 1.84f
Cwgn3 gn3 vss 2.88f
Cwgp4 gp4 vss 3.02f
Cwgn4 gn4 vss 4.55f
Cwgp5 gp5 vss 5.26f
Cwgn5 gn5 vss 8.97f
Cwgp6 gp6 vss 9.88f
Cwgn6 gn6 vss 19.29f
Cwdrv drv vss 75f
.ends ludvane_wire_load
