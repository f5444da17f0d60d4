Ludvane comparator input noise estimate
.options num_threads=1 sparse method=gear reltol=1e-4
* Sparse, not KLU: .noise gives wrong results under KLU.

.include bench/lib/ludvane_pad.spice

* This is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
* transient, so .noise runs on a copy of the input pair and tail held at the start of evaluation, and
* its density is integrated over the comparator's own integration window.

vsupply vdd 0 {vdd}
vground vss 0 0

* drive the enables and the clock through kit buffers, as ludvane_top does
* cal_clk starts high, so every operating point below is the precharge state.
vclk clk_src 0 pulse({vdd} 0 5n 40p 40p 4.96n 10n)
ven en_src 0 dc {vdd}
vref_on vref_en_src 0 dc {vdd}
vcal_p cal_en_p_src 0 dc {vdd}
vcal_n cal_en_n_src 0 dc 0
vsel sel_src 0 dc 0
xbuf_clk cal_clk clk_src vdd vss sg13g2_buf_4
xbuf_en cmp_en en_src vdd vss sg13g2_buf_1
xbuf_ref vref_en vref_en_src vdd vss sg13g2_buf_1
xbuf_calp cal_en_p cal_en_p_src vdd vss sg13g2_buf_4
xbuf_caln cal_en_nb cal_en_n_src vdd vss sg13g2_inv_4
xbuf_sel sel_mid sel_src vdd vss sg13g2_buf_1

* pull-up trial code, set by the search below
vtrial0 trial_src0 0 dc 0
vtrial1 trial_src1 0 dc 0
vtrial2 trial_src2 0 dc 0
vtrial3 trial_src3 0 dc 0
vtrial4 trial_src4 0 dc 0
vtrial5 trial_src5 0 dc 0
xbuf_trial0 trial_p0 trial_src0 vdd vss sg13g2_buf_1
xbuf_trial1 trial_p1 trial_src1 vdd vss sg13g2_buf_1
xbuf_trial2 trial_p2 trial_src2 vdd vss sg13g2_buf_1
xbuf_trial3 trial_p3 trial_src3 vdd vss sg13g2_buf_1
xbuf_trial4 trial_p4 trial_src4 vdd vss sg13g2_buf_1
xbuf_trial5 trial_p5 trial_src5 vdd vss sg13g2_buf_1

* zq network
* The replica is its schematic, without the drawn core's wiring, because the pad's 250 fF dominates the
* node. The 600 ohm resistor is ideal and makes its thermal noise at the corner's temperature.
xrep zq mid rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5 rn6 vdd vss ludvane_replica
xzqpad zq vdd vss ludvane_pad
rzq zq 0 600

* zq selected onto inp, pull-down off, applied codes low
* This is the pull-up search. The pull-down search reads mid through the twin gate and is not simulated.
xsel zq mid inp trial_p0 trial_p1 trial_p2 trial_p3 trial_p4 trial_p5 vss vss vss vss vss vss
+ cal_en_p cal_en_nb sel_mid vss vss vss vss vss vss vss vss vss vss vss vss
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5 rn6
+ cp0 cp1 cp2 cp3 cp4 cp5 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 branch_en vdd vss ludvane_replica_drive

* reference and the real comparator
* The comparator loads inp and vref with its own gates, and its transient gives the integration time.
xref vref vref_en vdd vss ludvane_vref
xdut inp vref cal_clk cmp_en cmp_out vdd vss ludvane_comparator
xload cmp_load cmp_out vdd vss sg13g2_buf_1

* copy of the comparator's input pair and tail
* Noiseless buffers of inp and vref drive its gates, so the source networks' noise reaches it as it
* reaches the real pair and the copy adds no load. The tail gate sits at vdd, as en_i does while enabled.
* Noiseless sources hold both drains at the precharged level and sense their currents, which stand
* for the currents that the real drains integrate. The latch, precharge, strobe gate and hold stages
* are left out, because their noise reaches the input divided by the pair's gain. The sizes repeat XIP,
* XIN and XT, and a check below stops the run if the copy's gm strays from the real pair's.
einp gate_p_buffered 0 inp 0 1
vinput gate_p gate_p_buffered dc 0 ac 1
einn gate_n 0 vref 0 1
xcopy_p drain_p gate_p tail_copy vss sg13_lv_nmos w=24u l=1.25u ng=12
xcopy_n drain_n gate_n tail_copy vss sg13_lv_nmos w=24u l=1.25u ng=12
xcopy_tail tail_copy vdd vss vss sg13_lv_nmos w=2u l=0.5u
vdrain drain_level 0 dc {vdd}
vsense_p drain_level drain_p dc 0
vsense_n drain_level drain_n dc 0
hout_p out_p 0 vsense_p 1k
hout_n out_n 0 vsense_n 1k

* second copy with noiseless gate levels, for the pair's own share
vquiet_p quiet_gate_p 0 dc 0 ac 1
vquiet_n quiet_gate_n 0 dc 0
xquiet_p quiet_drain_p quiet_gate_p quiet_tail vss sg13_lv_nmos w=24u l=1.25u ng=12
xquiet_n quiet_drain_n quiet_gate_n quiet_tail vss sg13_lv_nmos w=24u l=1.25u ng=12
xquiet_tail quiet_tail vdd vss vss sg13_lv_nmos w=2u l=0.5u
vquiet_sense_p drain_level quiet_drain_p dc 0
vquiet_sense_n drain_level quiet_drain_n dc 0
hquiet_p quiet_out_p 0 vquiet_sense_p 1k
hquiet_n quiet_out_n 0 vquiet_sense_n 1k

.control
set num_threads=1

* declare the figures kept across analyses
* A vector made after an analysis lives in that analysis's plot and is lost at the next one, so every
* figure that later steps use is made here first.
let supply = @vsupply[dc]
let half = supply/2
let code = 0
let bit = 0
let target = 0
let level = 0
let zq_found = 0
let vref_found = 0
let inp_found = 0
let step_mv = 0
let drain_hold = 0
let gm_copy = 0
let gm_real = 0
let tail_copy = 0
let tail_real = 0
let vth_latch_p = 0
let gain_dc = 0
let density_nv = 0
let t_int = 0
let bandwidth = 0
let noise_uv_rms = 0
let pair_uv_rms = 0
let sinc_uv_rms = 0

* search the pull-up code against vref, as the calibration does
* Each trial bit stays set while zq stays below vref, so zq ends within one code step below vref.
echo "searching the pull-up code"
let bit = 5
while bit ge 0
  alter @vtrial{$&bit}[dc] = supply
  op
  if v(zq) lt v(vref)
    let code = code + 2^bit
  else
    alter @vtrial{$&bit}[dc] = 0
  end
  let bit = bit - 1
end
op
let zq_found = v(zq)
let vref_found = v(vref)
let inp_found = v(inp)

* read one code step at zq, then return to the code found
let target = code + 1 - 2*(code eq 63)
let bit = 0
while bit le 5
  let level = supply*(floor(target/2^bit) - 2*floor(target/2^(bit + 1)))
  alter @vtrial{$&bit}[dc] = level
  let bit = bit + 1
end
op
let step_mv = 1000*abs(v(zq) - zq_found)
let bit = 0
while bit le 5
  let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
  alter @vtrial{$&bit}[dc] = level
  let bit = bit + 1
end

* hold both copies' drains at the real pair's precharged level
op
let drain_hold = (v(xdut.dp) + v(xdut.dn))/2
alter vdrain dc = drain_hold
alter vquiet_p dc = inp_found
alter vquiet_n dc = vref_found

* check the copy against the real pair in the precharge state
op
let gm_copy = @n.xcopy_p.nsg13_lv_nmos[gm]
let gm_real = @n.xdut.xip.nsg13_lv_nmos[gm]
let tail_copy = v(tail_copy)
let tail_real = v(xdut.tail)
let vth_latch_p = abs(@n.xdut.xlpp.nsg13_lv_pmos[vth])
let copy_gm_error_pct = 100*(gm_copy/gm_real - 1)
let copy_tail_error_mv = 1000*(tail_copy - tail_real)
let zq_input_mv = 1000*(zq_found - vref_found)
echo "code = $&code"
echo "zq_input_mv = $&zq_input_mv"
echo "code_step_mv = $&step_mv"
echo "drain_v = $&drain_hold"
echo "copy_gm_error_pct = $&copy_gm_error_pct"
echo "copy_tail_error_mv = $&copy_tail_error_mv"
if abs(copy_gm_error_pct) gt 1
  echo "Error: the pair copy's gm differs from ludvane_comparator's pair by over 1%"
end

* time the integration on the real comparator
* It runs from the strobe (eval at VDD/2) until the outputs' common mode is one latch PMOS threshold
* below vdd, where the cross-coupled PMOS switch on and regeneration takes over. The inputs are those
* of the search's last trial, within one code step of each other.
echo "timing the integration"
save v(xdut.eval) v(xdut.outm) v(xdut.outq)
tran 2p 8n
let output_cm = (v(xdut.outm) + v(xdut.outq))/2
let trip_level = supply - vth_latch_p
meas tran t_strobe when v(xdut.eval)=$&half rise=1
meas tran t_trip when output_cm=$&trip_level fall=1
let t_int = t_trip - t_strobe
let bandwidth = 1/(2*t_int)
let t_int_ps = 1e12*t_int
let bandwidth_ghz = 1e-9*bandwidth
echo "t_int_ps = $&t_int_ps"
echo "bandwidth_ghz = $&bandwidth_ghz"
delete all

* density over a wide band
* The input-referred density is the output noise over the low-frequency gain, so the pair's gate to
* drain feedthrough counts as noise rather than gain at high frequencies.
echo "noise of the pair copy and the source networks"
noise v(out_p,out_n) vinput dec 20 1k 100G
setplot previous
let gain_dc = onoise_spectrum[0]/inoise_spectrum[0]
let density = onoise_spectrum/gain_dc
let density_nv = 1e9*vecmax(density*(abs(frequency - 1e6) lt 1))
echo "density_1mhz_nv = $&density_nv"

* weight the density by the integration window, as a check of the bandwidth
let window = (sin(pi*frequency*t_int)/(pi*frequency*t_int))^2
let sinc_power = integ(density^2*window)
let sinc_uv_rms = 1e6*sqrt(sinc_power[length(sinc_power) - 1])

* integrate from 1 kHz to the bandwidth
* The window is taken as flat up to 1/(2 t_int). Flicker noise below 1 kHz acts as a slow offset and
* moves the result by under 0.5% down to 1 Hz.
noise v(out_p,out_n) vinput dec 20 1k $&bandwidth
let noise_uv_rms = 1e6*onoise_total/gain_dc
noise v(quiet_out_p,quiet_out_n) vquiet_p dec 20 1k $&bandwidth
let pair_uv_rms = 1e6*onoise_total/gain_dc
let pair_share_pct = 100*(pair_uv_rms/noise_uv_rms)^2
echo "noise_uv_rms = $&noise_uv_rms"
echo "noise_sinc_uv_rms = $&sinc_uv_rms"
echo "pair_share_pct = $&pair_share_pct"
.endc
.end
