# Ludvane

Ludvane is a 4 Gb/s transmit driver for the serial output of an automotive camera-link serializer, on
IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 125 C). It is a voltage-mode (SST) driver with a 2-tap
feed-forward equalizer. Each pad is twelve identical 600 ohm slices in parallel, so it holds 50 ohm.
De-emphasis moves slices from the main tap to the inverted post-cursor tap (12/0, 11/1, 10/2 or 9/3 for
0, 1.5, 3.5 or 6 dB) and never changes how many are connected, so the termination does not depend on
the setting. The pull-up and pull-down are calibrated separately against a replica slice: a
successive-approximation search sets a 6-bit code for the PMOS side against a 600 ohm resistor on the
zq pin, then one for the NMOS side against a copy of the trimmed pull-up.

Every circuit is transistor level on the kit's sg13_lv devices, rppd resistors and MIM capacitors. The
output core (one pad's twelve slices and the replica) is drawn in Magic from the kit's device generators.
The calibration logic is synthesisable SystemVerilog and runs inside the circuit simulations through
ngspice's d_cosim.

## Block diagram

```
           dn, dn1                                 deemph[1:0]
              |                                         |
     +--------v---------+    d_main/d_post   +----------v----------+
     | ludvane_datapath |------------------->| ludvane_side (padp) |---- padp --> line
     |  true/complement |------------------->| ludvane_side (padn) |---- padn --> line
     +------------------+                    |  12 x predriver     |
                                             |  ludvane_core:      |
                                             |  12 slices, replica |
                                             +---------^-----------+
                  cp, cnb (applied codes), branch_en   | rp, rn (trial codes)
     +--------------------+  zq/mid  +-----------------+-----+
     | ludvane_comparator |<---------| ludvane_replica_drive |<-- 600 ohm on zq
     |  + ludvane_vref    |          +-----------^-----------+
     +---------+----------+                      |
               | cmp_out          +--------------+--------------+
               +----------------->| rtl/ludvane_ctrl, _cal (SAR) |<-- cal_clk, cal_req, rst_n
                                  +------------------------------+

     ludvane_decap across vdd and vss: MIM and MOS direct, and a bank behind 1.5 ohm that damps the
     package's resonance
     branch_en (replica drive to every pre-driver): runs the taper branch of the 32-unit legs only
     while bit 5 of the applied or the trial code is set in either half; the 8 and 16-unit legs have
     chains of their own, gated by their code bits
```

## Results

The figures below are from `signoff run signoff/ludvane.toml` and `signoff run signoff/core.toml` in
continuous integration on a clean clone of this revision. Every bench that holds `ludvane_core`
simulates its drawn layout's extraction (Magic, capacitance only, the fingers of each leg merged); the
other blocks are schematics with estimated wire loads. The whole bench runs the calibration logic
through d_cosim and feeds the circuit through a package model. Figures marked model come from the
Verilog-A model. The core's current paths are extracted with resistance by the core_wiring bench.

Not every row is met. The rows that are not stand in `signoff/pending`, which CI prints, so both
sign-offs end SIGNOFF OPEN and neither is signed off: the power at typical (a row of
the specification), the pre-driver pairs' power over the codes around the trim, and the slice column's
series wiring in the core (rows of the project). The design review's E3 (the transmitter's own jitter)
and E5 (a search during data) are not built yet and stand there as well.

| Row (specification) | Limit | Worst result | Margin | Where | Run |
|---|---|---|---|---|---|
| Output resistance after trim, pull-up | 45 to 55 ohm | 49.64 ohm | 4.64 ohm | fast_cold | resistance, extracted core |
| Output resistance after trim, pull-down | 45 to 55 ohm | 49.55 ohm | 4.55 ohm | fast_cold | resistance, extracted core |
| The same with mismatch, 10 samples a corner, pull-up | 45 to 55 ohm | 48.88 ohm | 3.88 ohm | fast_cold | resistance, extracted core |
| The same with mismatch, 10 samples a corner, pull-down | 45 to 55 ohm | 50.68 ohm | 4.32 ohm | fast_cold | resistance, extracted core |
| Stretch: within 7% (46.5 to 53.5 ohm) | printed only | met, with mismatch too | | | resistance, extracted core |
| Pre-trim error at the reset code 32 | reported | -23.6% to +13.0% | | fast_cold, slow_hot | resistance, extracted core |
| Differential return loss to 2 GHz | at least 10 dB | 15.09 dB | 5.09 dB | fast_cold | return_loss, extracted core |
| Main-only swing at 1.08 V | at least 800 mVppd | 1104 mVppd | 304 mV | slow_hot | levels, extracted core |
| De-emphasis error | within 1 dB | -0.26 dB | 0.74 dB | fast_cold | levels, extracted core |
| Calibration cycles | at most 32 | 21 | 11 cycles | every corner | whole, extracted core |
| Eye height, PRBS7 at 6 dB through the line | at least 150 mV | 392 mV (504 mV at typical) | 242 mV | slow_cold | whole, extracted core |
| Eye width at a 0 V threshold | at least 0.6 UI, stretch 0.7 | 0.639 UI (0.803 UI at typical) | 0.039 UI | slow_cold | whole, extracted core |
| Power, 4 Gb/s PRBS7 at 6 dB, calibration idle | at most 26 mW | 26.22 mW | missed by 0.22 mW | typical | whole, extracted core |
| Stretch: comparator offset sigma, 20 samples | 2 mV | 1.17 mV | | typical | comparator, schematic |
| Model's eye height within 15% of the transistors | 0.85 to 1.15 | 1.018 (512.9 mV against 504.1 mV) | 0.132 | typical | model bench, model; whole, extracted core |
| Logic bench failures | 0 | 0 | | four corners of the model | logic, d_cosim and model |
| Outputs unknown after reset | 0 | 0 | | | logic, Icarus |
| Setup slack, slow and fast corners, 5% derate | at least 0 | 0.2269 ns | 0.2269 ns | slow | flow, routed |
| Hold slack, slow and fast corners, 5% derate | at least 0 | 0.0735 ns | 0.0735 ns | fast | flow, routed |
| Detailed-route violations | 0 | 0 | | | flow, routed |

The project adds rows of its own, which gate CI like the specification's:

| Project row | Limit | Worst result | Where | Run |
|---|---|---|---|---|
| Read back at the logic's codes, pads forced to VDD/2 | 45 to 55 ohm | 49.57 to 49.97 ohm | | whole, extracted core |
| `cal_err` after the calibration | low | low at every corner | | whole, extracted core |
| Pads' common-mode ripple | at most 50 mV p-p | 28.9 mV | slow_cold | whole, extracted core |
| Pad rise, 20 to 80% | at most 60 ps | 43.3 ps | slow_cold | whole, extracted core |
| Pad fall, 20 to 80% | at most 60 ps | 47.7 ps | slow_cold | whole, extracted core |
| On-die supply droop behind the package | at most 120 mV p-p | 81 mV | slow_hot | whole, extracted core |
| vref and mid after Apply | at most 50 mV | 7.7 mV | slow_hot | whole, extracted core |
| Worst data-node edge, 20 to 80% | at most 40 ps (60 ps at slow_hot) | 39.82 ps (44.05 ps at slow_hot) | slow_cold | drive, schematic with the core's extracted wire loads |
| Data-dependent jitter | at most 5 ps | 2.28 ps | slow_hot | drive, schematic with the core's extracted wire loads |
| Smallest code step over the mean, one slice under its pre-driver | at least 0.5 | 0.73 | slow_cold | model bench, schematic |
| Model's fit to the transistor code sweep | at most 5% | 1.78% | slow_cold | model bench, model |
| Pre-driver power over the codes within 4 of the trim, twelve pairs | at most 0.5 mW | 1.93 mW (missed) | typical | power, schematic with the core's extracted wire loads |
| Core pad capacitance at 2 GHz, largest over codes 0 to 63 | at most 500 fF | 477.6 fF | slow_hot | core_cap, extracted core (`signoff/core.toml`) |
| Slice column's wiring in series, worst half and code | at most 6 ohm | 18.06 ohm (missed; 7.47 at best) | slow_hot | core_wiring, extracted layout with resistance (`signoff/core.toml`) |
| Replica's wiring less a slice's | within 1 ohm | -0.53 ohm | slow_hot | core_wiring, the same |
| Worst current a cut or a um over its 125 C limit | at most 1 | 0.94 | fast_cold | core_wiring, the same |

The power misses 26 mW by 0.22 mW (0.8%). The pre-drivers no longer step with the code: the 8 and
16-unit legs have gated chains of their own and only the 32-unit legs keep the taper branch, which
starts at code 32, so a pre-driver pair's power moves by at most 0.06 mW a code over the codes within 4
of the trim (power bench). What was lost is in the drawn core's wiring, 75 fF on each drain node
against 66 fF before the via arrays and longer pull-down gate tracks of legs 0 and 1, about 0.5 mW in
all, which the pre-drivers, sized for the 40 ps edge at slow_cold, cannot win back. The worst
data-node edge at slow_cold is met with a thin margin. The wired slice trims at code 61 at slow_hot,
2 codes below the top (see the datasheet's trim codes).

CI's total CPU time was 167.7 and 174.7 minutes on the last two clean-clone runs of this revision's
circuits and benches, each in 35 to 36 minutes of wall time on 8 cores: the 150-minute budget is not
met and stands in `signoff/pending`. The two runs before them, of the same circuits, took 186.2 and
180.7 minutes and an earlier one 134.3; the design failures note gives the host's speed as the cause. `.ci/run` prints each bench's share.

Outside CI, `make resistance-mismatch` ran the trim search over 200 fixed-seed mismatch samples at
typical and fast_cold on an earlier revision, before the pre-drivers' chains and the core's via arrays:
every sample trimmed within 48.68 to 51.79 ohm (`records/resistance_mismatch.txt`). The trim and the
forced-pad resistance are DC figures, and this revision changed the simulated core only in its wiring
capacitance and the replica drive only in the sizes of gates that hold DC levels there, but the record
was not made again. The comparator's offset sigma over 200 samples is 1.41 mV (`make
comparator-mismatch`, also an earlier record), and its input-referred noise is estimated at 0.23 to 0.39
mV rms (`make comparator-noise`). `make model-records` ran the model over 2,032 bits at 6 and 0 dB at
every corner on an earlier revision.

## Using it

Two commands set up and run everything on a fresh machine of this kind (the EDA tools and the kit are
part of the machine; the commands add the Python packages):

```
python3 -m pip install -r requirements.txt && make whole     # the main job: the whole circuit at typical
python3 -m pip install -r requirements.txt && make test      # the tests
```

`make signoff` runs every check at every corner (about 30 minutes on 8 cores). `signoff` is a tool that
the project needs: it is installed on the machine and is not part of this repository. Its last line
gives the verdict, and only SIGNOFF PASS is signed off. Continuous integration (`.ci/run`) installs the
packages, builds the logic, the drawn core and its merged extraction from source, runs `make test`, and
runs `signoff run` on `signoff/core.toml` and `signoff/ludvane.toml`. It prints its total CPU time,
which must stay under 150 minutes so that a machine of 2 cores finishes within two hours.

Other targets:

| Target | What it does |
|---|---|
| `make rtl` | compiles the calibration logic for d_cosim (`build/rtl/ludvane_cosim.vvp`) |
| `make rtl-synth` | synthesises the logic with Yosys and fails on any latch |
| `make logic` | the logic's own bench: the Icarus reset test, then the logic through d_cosim against the replica model at every corner |
| `make flow` | the kit's OpenROAD flow on the logic (`build/flow`), with its slack and route violations |
| `make model` | compiles the Verilog-A model with OpenVAF (`build/model/ludvane_tx.osdi`) |
| `make model-records` | the model's parameters, long PRBS7 eyes at 6 and 0 dB and full code sweeps at every corner, kept in `records/` |
| `make core-layout` | draws the output core in Magic (`build/layout/ludvane_core.gds`) |
| `make core-netlist` | extracts the core and merges each leg's fingers (`build/layout/ludvane_core.spice`) |
| `make core-signoff` | DRC, LVS, extraction and pad capacitance of the core |
| `make core-png` | the layout picture in `doc/` |
| `make bench-lib` | regenerates the line and the data stimulus in `bench/lib/` |
| `make slice-sweep` | one slice's resistance over the code at every corner, kept in `records/` |
| `make crossings` | the short benches at the corner crossings, kept in `records/` |
| `make whole-crossing` | the whole circuit at fast and hot at 1.08 V, kept in `records/` |
| `make resistance-mismatch` | the trim search over 200 mismatch samples at typical and fast_cold |
| `make comparator-mismatch` | the comparator's offset over 200 mismatch samples |
| `make comparator-noise` | an estimate of the comparator's input-referred noise from .noise, kept in `records/` |
| `make apply-skew` | the spread of the twelve applied-code lines at a code change |
| `make zq-open`, `make zq-short` | the whole circuit with zq open or shorted, kept in `records/` |
| `make apply-midstream` | the whole circuit with data running through the apply edge, kept in `records/` |
| `make branch-apply` | an apply edge that needs the pre-drivers' taper branch, with the data low, kept in `records/` |
| `make branch-one-half` | bit 3 or bit 5 of the code in one half alone, pads forced to VDD/2, kept in `records/` |
| `make power-floor` | the power bench's pairs with ideal leg-gate drivers, the code spread that the slices' gate charge alone sets, kept in `records/` |
| `make plots` | the datasheet's plots, from the last runs (needs matplotlib) |

The drawn core is in `doc/core_layout.png`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| dn, dn1 | input | D[n] and D[n-1], CMOS, 4 Gb/s |
| deemph[1:0] | input | 0 to 3 for 0, 1.5, 3.5 and 6 dB |
| cal_clk | input | 100 MHz calibration clock |
| cal_req | input | a rising edge starts a calibration |
| rst_n | input | asynchronous reset, active low |
| padp, padn | output | line outputs, 50 ohm each |
| zq | analog | external 600 ohm to vss |
| cal_done | output | low from the start of a calibration until its codes are applied |
| cal_err | output | a code saturated and the previous codes were kept |

## Calibration

A calibration starts on the synchronised rising edge of `cal_req` and takes 21 cycles of `cal_clk` from
that edge to `cal_done`. `cal_done` and `cal_err` clear when the search starts and hold their result until
the next request, so the host waits for `cal_done` to go low and then high. A request during a search is
ignored. Reset sets every code to 32 and turns the replica, the divider and the comparator off.

The codes do not track temperature or supply. The trimmed resistance holds 45 to 55 ohm at the
temperature and supply of its calibration, and a code held while the die moves from one end of -40 to
125 C or of 1.08 to 1.32 V to the other fails that range. Run a calibration again, with the link idle,
whenever the die temperature or the supply has moved since the last one.

Run a calibration and assert `rst_n` only while the link is idle, with `dn` and `dn1` held. The PMOS
search compares zq, which returns through the board, with vref, which is half the die's own supply, so a
search during data would see half of the die's ground bounce. From the 66 to 84 mV of supply droop in
the whole bench that is about 8 to 10 mV at the comparator, some 3 codes at typical and 10 at slow_hot
(an estimate, because no PMOS search during data has been simulated). Reset moves every applied code to
32 on one edge, and when the old code had bit 5 clear the new 32-unit legs wait for their taper branch
to start. While they wait, a pull-up leg can be held on against the pull-down for up to about two unit
intervals (the G2 case of the design review, measured by the branch-apply bench on the first cut of the
branch). A calibration's Apply has no such window, because the branch enable also follows the trial
code, which holds the result for a clock period before Apply.

| Step | Cycles | What happens |
|---|---|---|
| Synchronise | 2 | `cal_req` passes two flops |
| Start | 1 | replica pull-up, divider and comparator on; `cal_done`, `cal_err` cleared |
| Settle | 2 | vref and zq settle |
| PMOS search | 6 | zq replica against the external 600 ohm, MSB first |
| PMOS check | 1 | one more compare at the final code |
| Switch | 1 | selector to mid; the pull-up copy holds the PMOS code |
| NMOS search | 6 | pull-down against the pull-up copy, MSB first |
| NMOS check | 1 | one more compare at the final code |
| Apply | 1 | all 12 code bits from one register on one edge; replica, divider and comparator off |

A final code of 63 is an error, and so is a final code of 0 when the check compare finds the replica
still too strong. On an error `cal_err` rises, the previous codes stay, and `cal_done` still rises.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: the IP's circuits |
| `layout/` | the Magic script of the output core, its extraction script and the finger merge |
| `rtl/` | calibration logic, and the wrapper that d_cosim runs |
| `model/` | the Verilog-A model of the driver and of one replica half |
| `flow/` | the OpenROAD flow's configuration and constraints for the logic |
| `bench/` | benches (ngspice decks and Python commands that write decks), and bench fixtures in `bench/lib/` |
| `measure/` | resistance, return loss and eye measurements, used by the benches |
| `tests/` | tests of the measurements, fixtures and logic; test inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and `pending` |
| `doc/` | datasheet, design review, design failures, plots and the layout picture |
| `records/` | results of the recorded runs that CI does not repeat |
| `tools/` | generators of the bench fixtures, the recorder and the plots |
