Ludvane core pad capacitance
.options num_threads=1 reltol=1e-4 klu

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* hold the slices still at one code, the same in all twelve
* One source a leg drives that leg in every slice. Leg 0 is the base leg and legs 1 to 6 follow
* code bits 0 to 5. Ideal DC gate levels stand in for the pre-drivers, which is fine for a static state.
vgp0 gp0 0 dc 0
vgp1 gp1 0 dc 0
vgp2 gp2 0 dc 0
vgp3 gp3 0 dc 0
vgp4 gp4 0 dc 0
vgp5 gp5 0 dc 0
vgp6 gp6 0 dc 0
vgn0 gn0 0 dc 0
vgn1 gn1 0 dc 0
vgn2 gn2 0 dc 0
vgn3 gn3 0 dc 0
vgn4 gn4 0 dc 0
vgn5 gn5 0 dc 0
vgn6 gn6 0 dc 0

* hold the replica on, so that zq and mid have a DC path
vreplica_p rep_p 0 dc 0
vreplica_n rep_n 0 dc {vdd}

* force the pad at its settled level into a 50 ohm line terminated at VDD/2
vpad pad 0 dc {0.75*vdd} ac 1

xcore vdd vss pad zq mid
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6
+ rep_p rep_p rep_p rep_p rep_p rep_p rep_p rep_n rep_n rep_n rep_n rep_n rep_n rep_n ludvane_core

.control
set num_threads=1
save i(vpad)

* Every vector that the loop updates is made before the first analysis, in the constant plot,
* because one made later would stay behind in that analysis' plot.
let supply = @vsupply[dc]
let code = 0
let rest = 0
let on = 0
let level = 0
let cap = 0
let runs = 0
let worst = 0
let worst_code = -1
let worst_up = -1

* read the pad admittance at 2 GHz for every code of each half
* Its imaginary part over omega is the capacitance that the return loss sees. Codes 0 to 63 hold
* code 0, code 63 and whatever code the trim search reaches at any corner.
foreach up 1 0

  * turn the other half off, the base leg on and the pad to its settled level
  if $up = 1
    let level = 0.75*supply
    alter vpad dc = $&level
    alter vgp0 dc = 0
    foreach leg 0 1 2 3 4 5 6
      alter vgn$leg dc = 0
    end
  else
    let level = 0.25*supply
    alter vpad dc = $&level
    alter vgn0 dc = $&supply
    foreach leg 0 1 2 3 4 5 6
      alter vgp$leg dc = $&supply
    end
  end

  let code = 0
  while code < 64

    * set legs 1 to 6 from the code's bits
    let rest = code
    foreach leg 1 2 3 4 5 6
      let on = rest - 2*floor(rest/2)
      let rest = floor(rest/2)
      if $up = 1
        let level = supply*(1 - on)
        alter vgp$leg dc = $&level
      else
        let level = supply*on
        alter vgn$leg dc = $&level
      end
    end

    ac lin 1 2e9 2e9
    let cap = 1e15*imag(-i(vpad))/(2*pi*2e9)
    echo "pulling $up (1 up, 0 down) code $&code: $&cap fF"
    if cap > worst
      let worst = cap
      let worst_code = code
      let worst_up = $up
    end
    let runs = runs + 1
    let code = code + 1
  end
end

* print the worst only when every code of both halves gave a value
if runs = 128
  echo "pad_cap_ff = $&worst"
  echo "pad_cap_code = $&worst_code"
  echo "pad_cap_pullup = $&worst_up"
else
  echo "only $&runs of 128 codes gave a capacitance"
end

* report the analyses' CPU time
rusage time
.endc
.end
