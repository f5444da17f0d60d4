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
     branch_en (replica drive to every pre-driver): runs the taper branch of the 8 and 32-unit legs
     only while the applied or the trial code enables them
```

## Results

The figures below are from `signoff run signoff/ludvane.toml` in continuous integration on a clean
clone of this revision. Every bench that holds `ludvane_core` simulates its drawn layout's extraction
(Magic, capacitance only, the fingers of each leg merged); the other blocks are schematics with
estimated wire loads. The whole bench runs the calibration logic through d_cosim and feeds the circuit
through a package model. Figures marked model come from the Verilog-A model. Every row is met and
`signoff/pending` is empty. `signoff run signoff/core.toml` (DRC, LVS, extraction and the core's pad
capacitance) ends SIGNOFF PASS.

| Row (specification) | Limit | Worst result | Margin | Where | Run |
|---|---|---|---|---|---|
| Output resistance after trim, pull-up | 45 to 55 ohm | 49.64 ohm | 4.64 ohm | fast_cold | resistance, extracted core |
| Output resistance after trim, pull-down | 45 to 55 ohm | 49.55 ohm | 4.55 ohm | fast_cold | resistance, extracted core |
| The same with mismatch, 10 samples a corner, pull-up | 45 to 55 ohm | 48.81 ohm | 3.81 ohm | fast_cold | resistance, extracted core |
| The same with mismatch, 10 samples a corner, pull-down | 45 to 55 ohm | 50.67 ohm | 4.33 ohm | fast_cold | resistance, extracted core |
| Stretch: within 7% (46.5 to 53.5 ohm) | printed only | met, with mismatch too | | | resistance, extracted core |
| Pre-trim error at the reset code 32 | reported | -23.6% to +13.0% | | fast_cold, slow_hot | resistance, extracted core |
| Differential return loss to 2 GHz | at least 10 dB | 15.44 dB | 5.44 dB | fast_cold, 6 dB | return_loss, extracted core |
| Main-only swing at 1.08 V | at least 800 mVppd | 1104 mVppd | 304 mV | slow_hot | levels, extracted core |
| De-emphasis error | within 1 dB | -0.26 dB | 0.74 dB | fast_cold, 6 dB | levels, extracted core |
| Calibration cycles | at most 32 | 21 | 11 cycles | every corner | whole, extracted core |
| Eye height, PRBS7 at 6 dB through the line | at least 150 mV | 380 mV (506 mV at typical) | 230 mV | slow_cold | whole, extracted core |
| Eye width at a 0 V threshold | at least 0.6 UI, stretch 0.7 | 0.616 UI (0.807 UI at typical) | 0.016 UI | slow_cold | whole, extracted core |
| Power, 4 Gb/s PRBS7 at 6 dB, calibration idle | at most 26 mW | 25.72 mW | 0.28 mW | typical | whole, extracted core |
| Stretch: comparator offset sigma, 20 samples | 2 mV | 1.24 mV | | typical | comparator, schematic |
| Model's eye height within 15% of the transistors | 0.85 to 1.15 | 1.019 (515.4 mV against 505.8 mV) | 0.131 | typical | model bench, model; whole, extracted core |
| Logic bench failures | 0 | 0 | | four corners of the model | logic, d_cosim and model |
| Outputs unknown after reset | 0 | 0 | | | logic, Icarus |
| Setup slack, slow and fast corners, 5% derate | at least 0 | 0.227 ns | 0.227 ns | slow | flow, routed |
| Hold slack, slow and fast corners, 5% derate | at least 0 | 0.074 ns | 0.074 ns | fast | flow, routed |
| Detailed-route violations | 0 | 0 | | | flow, routed |

The project adds rows of its own, which gate CI like the specification's:

| Project row | Limit | Worst result | Where | Run |
|---|---|---|---|---|
| Read back at the logic's codes, pads forced to VDD/2 | 45 to 55 ohm | 49.57 to 49.96 ohm | | whole, extracted core |
| `cal_err` after the calibration | low | low at every corner | | whole, extracted core |
| Pads' common-mode ripple | at most 50 mV p-p | 49.1 mV | fast_cold | whole, extracted core |
| Pad rise, 20 to 80% | at most 60 ps | 41.0 ps | slow_cold | whole, extracted core |
| Pad fall, 20 to 80% | at most 60 ps | 45.9 ps | slow_cold | whole, extracted core |
| On-die supply droop behind the package | at most 120 mV p-p | 84 mV | slow_hot | whole, extracted core |
| vref and mid after Apply | at most 50 mV | 7.7 mV | slow_hot | whole, extracted core |
| Worst data-node edge, 20 to 80% | at most 40 ps (60 ps at slow_hot) | 39.84 ps (44.93 ps at slow_hot) | slow_cold | drive, schematic with the core's extracted wire loads |
| Data-dependent jitter | at most 5 ps | 2.57 ps | slow_hot | drive, schematic with the core's extracted wire loads |
| Smallest code step over the mean, one slice under its pre-driver | at least 0.5 | 0.73 | slow_cold | model bench, schematic |
| Model's fit to the transistor code sweep | at most 5% | 1.78% | slow_cold | model bench, model |
| Core pad capacitance at 2 GHz | at most 500 fF | 155 fF | slow_hot | core_cap, extracted core (`signoff/core.toml`) |

The power is met by 0.28 mW (1.1%): the 8 and 32-unit legs hang on a taper branch that stands still
while no half enables them, as over the typical spread of codes (see the design failures note). The
eye width at slow_cold, the common-mode ripple at fast_cold and the data-node edge at slow_cold are met
with thin margins. The whole bench took 973 to 1285 CPU seconds a corner with 3379 devices, and CI's
total CPU time was 150.1 minutes on the clean-clone run of the circuit's last commit, but 189.3 minutes
on the next run with the same benches, when the host ran every simulation 20 to 40% slower, and 151.7
minutes on the run after. The 180-minute budget is therefore listed as open in `signoff/pending`.

Outside CI, `make resistance-mismatch` ran the trim search over 200 fixed-seed mismatch samples at
typical and fast_cold: every sample trimmed within 48.68 to 51.79 ohm (`records/resistance_mismatch.txt`).
The comparator's offset sigma over 200 samples is 1.41 mV (`make comparator-mismatch`, a record made
before the gated branch), and its input-referred noise is estimated at 0.23 to 0.39 mV rms (`make
comparator-noise`). `make model-records` ran the model over 2,032 bits at 6 and 0 dB at every corner.

## Using it

Two commands set up and run everything on a fresh machine of this kind (the EDA tools and the kit are
part of the machine; the commands add the Python packages):

```
python3 -m pip install -r requirements.txt && make whole     # the main job: the whole circuit at typical
python3 -m pip install -r requirements.txt && make test      # the tests
```

`make signoff` runs every check at every corner (about 35 minutes on 8 cores). `signoff` is a tool that
the project needs: it is installed on the machine and is not part of this repository. Its last line
gives the verdict, and only SIGNOFF PASS is signed off. Continuous integration (`.ci/run`) installs the
packages, builds the logic, the drawn core and its merged extraction from source, runs `make test`, and
runs `signoff run` on `signoff/core.toml` and `signoff/ludvane.toml`. It prints its total CPU time,
which must stay under 180 minutes so that a machine of 2 cores finishes within two hours.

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
