Ludvane core pad capacitance
.options num_threads=1 reltol=1e-4
.param up=1

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* hold the slices still: every leg of the active half on, the other half off
* Ideal DC gate levels stand in for the pre-drivers here, which is fine for a static state.
vgate_p gate_p 0 dc {up > 0.5 ? 0 : vdd}
vgate_n gate_n 0 dc {up > 0.5 ? 0 : vdd}

* hold the replica on, so that zq and mid have a DC path
vreplica_p rep_p 0 dc 0
vreplica_n rep_n 0 dc {vdd}

* force the pad at its settled level into a 50 ohm line terminated at VDD/2
vpad pad 0 dc {up > 0.5 ? 0.75*vdd : 0.25*vdd} ac 1

xcore vdd vss pad zq mid
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ rep_p rep_p rep_p rep_p rep_p rep_p rep_p rep_n rep_n rep_n rep_n rep_n rep_n rep_n ludvane_core

.control
set num_threads=1
save i(vpad)

* read the pad admittance at 2 GHz, pulling up and then pulling down
* Its imaginary part over omega is the capacitance that the return loss sees.
foreach state 1 0
  echo "pulling $state (1 up, 0 down)"
  alterparam up = $state
  reset
  ac lin 1 2e9 2e9
  let pad_admittance = -i(vpad)
  let pad_cap_ff = 1e15*imag(pad_admittance)/(2*pi*2e9)
  let pad_res_ohm = 1/real(pad_admittance)
  print pad_cap_ff
  echo "pad resistance $&pad_res_ohm ohm"
end
.endc
.end
