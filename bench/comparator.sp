Ludvane comparator offset search
.options num_threads=1 method=gear reltol=1e-4 noopiter

.include bench/lib/ludvane_comparator_fixture.spice

* supply each block from its own source
vsupply vdd 0 {vdd}
vsupply_cmp vdd_cmp 0 {vdd}
vsupply_ref vdd_ref 0 {vdd}
vground vss 0 0

* clock and enables
* cal_clk starts high, so the operating point is the precharge state
vclk clk_src 0 pulse({vdd} 0 5n 40p 40p 4.96n 10n)
ven en_src 0 dc {vdd}
vref_on vref_en_src 0 dc {vdd}
vcal_on cal_en_src 0 dc {vdd}

* zq searched as a source, mid held at VDD/2
vzq zq_set 0 dc {vdd/2}
vpattern pattern 0 pwl(0 -1 10.5n -1 10.6n 1 20.5n 1 20.6n -1)
vmid mid_src 0 dc {vdd/2}

xfixture zq_set pattern mid_src clk_src en_src vref_en_src cal_en_src inp vref cal_clk cmp_out
+ vdd vdd_cmp vdd_ref vss ludvane_comparator_fixture

* start with cmp_out low
.ic v(xfixture.xdut.q)=0 v(xfixture.xdut.qb)={vdd}

.control
set num_threads=1
save v(cal_clk) v(cmp_out) v(vref) v(vdd)

* read the reference before the first strobe
* The reference and the search steps take a 100 ps print step, so the step control alone sets the
* time points; at typical the search decides as with 10 ps, in 28 s in place of 70 s.
* A 500 ps step limit, from 100 ps, leaves the edges to the step control and lets it stride through
* the settled stretches, which saves a third of the time points. With noopiter each operating point
* goes straight to gmin stepping, which it reached anyway after 100 failed Newton iterations from
* zero. Every offset and reference reading stayed the same at the four corners, plain, and in 20
* typical and 5 slow_cold mismatch samples.
echo "reading the reference"
tran 100p 4.9n 0 500p
let last = length(time) - 1
let vdd_half = v(vdd)[0]/2
let vref_dc = v(vref)[last]
let vref_error_mv = 1000*(vref_dc - vdd_half)
print vref_error_mv
set vdd_half = "$&vdd_half"
set vref_dc = "$&vref_dc"

* search inp-vref over +-51.2 mV in 11 halvings, reading cmp_out as the second strobe ends
set lo = -0.0512
set hi = 0.0512
let step = 1
while step le 11
  let diff = ($lo + $hi)/2
  let vin = $vref_dc + diff
  set diff = "$&diff"
  set step = "$&step"
  alter vzq dc = vin
  tran 100p 20n 0 500p
  let decision = v(cmp_out)[length(time) - 1]
  if decision gt $vdd_half
    set hi = "$diff"
    echo "step $step: inp-vref $diff V, high"
  else
    set lo = "$diff"
    echo "step $step: inp-vref $diff V, low"
  end
  let step = $step + 1
end
let offset_mv = 1000*($lo + $hi)/2
print offset_mv
let at_limit = ($lo le -0.0511) + ($hi ge 0.0511)
if at_limit gt 0
  echo "warning: the trip point lies outside +-51.2 mV, so offset_mv is clipped"
end


* report the analyses' CPU time
rusage time
.endc
.end
