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
                            cp, cnb (applied codes)    | rp, rn (trial codes)
     +--------------------+  zq/mid  +-----------------+-----+
     | ludvane_comparator |<---------| ludvane_replica_drive |<-- 600 ohm on zq
     |  + ludvane_vref    |          +-----------^-----------+
     +---------+----------+                      |
               | cmp_out          +--------------+--------------+
               +----------------->| rtl/ludvane_ctrl, _cal (SAR) |<-- cal_clk, cal_req, rst_n
                                  +------------------------------+

     ludvane_decap across vdd and vss: MIM and MOS direct, and a bank behind 1.5 ohm that damps the
     package's resonance
```

## Results

The figures below are from `signoff run signoff/ludvane.toml` of this revision. Every bench that holds
`ludvane_core` simulates its drawn layout's extraction (Magic, capacitance only, the fingers of each leg
merged); the other blocks are schematics with estimated wire loads. The whole bench runs the calibration
logic through d_cosim and feeds the circuit through a package model. No figure comes from the Verilog-A
model, which does not exist yet. The run ends SIGNOFF OPEN: the rows and parts in `signoff/pending`
are not met or not built, and nothing else fails. `signoff run signoff/core.toml` (DRC, LVS, extraction
and the core's pad capacitance) ends SIGNOFF PASS.

| Row (specification) | Limit | Worst result | Margin | Where | Run |
|---|---|---|---|---|---|
| Output resistance after trim, pull-up | 45 to 55 ohm | 49.64 ohm | 4.64 ohm | fast_cold | resistance, extracted core |
| Output resistance after trim, pull-down | 45 to 55 ohm | 49.55 ohm | 4.55 ohm | fast_cold | resistance, extracted core |
| The same with mismatch, 10 samples a corner, pull-up | 45 to 55 ohm | 50.73 ohm | 4.27 ohm | | resistance, extracted core |
| The same with mismatch, 10 samples a corner, pull-down | 45 to 55 ohm | 50.70 ohm | 4.30 ohm | | resistance, extracted core |
| Stretch: within 7% (46.5 to 53.5 ohm) | printed only | met, with mismatch too | | | resistance, extracted core |
| Pre-trim error at the reset code 32 | reported | -23.6% to +13.0% | | fast_cold, slow_hot | resistance, extracted core |
| Differential return loss to 2 GHz | at least 10 dB | 15.44 dB | 5.44 dB | fast_cold, 6 dB | return_loss, extracted core |
| Main-only swing at 1.08 V | at least 800 mVppd | 1103.5 mVppd | 303.5 mV | slow_hot | levels, extracted core |
| De-emphasis error | within 1 dB | -0.26 dB | 0.74 dB | fast_cold, 6 dB | levels, extracted core |
| Calibration cycles | at most 32 | 21 | 11 cycles | every corner | whole, extracted core |
| Eye height, PRBS7 at 6 dB through the line | at least 150 mV | 380 mV (496 mV at typical) | 230 mV | slow_cold | whole, extracted core |
| Eye width at a 0 V threshold | at least 0.6 UI, stretch 0.7 | 0.622 UI (0.778 UI at typical) | 0.022 UI | slow_cold | whole, extracted core |
| Power, 4 Gb/s PRBS7 at 6 dB, calibration idle | at most 26 mW | 29.69 mW, not met | -3.69 mW | typical | whole, extracted core |
| Stretch: comparator offset sigma, 20 samples | 2 mV | 1.17 mV | | typical | comparator, schematic |
| Model's eye height within 15% of the transistors | 0.85 to 1.15 | not measured: no model yet | | | pending |

The project adds rows of its own, which gate CI like the specification's:

| Project row | Limit | Worst result | Where | Run |
|---|---|---|---|---|
| Read back at the logic's codes, pads forced to VDD/2 | 45 to 55 ohm | 49.57 to 49.97 ohm | | whole, extracted core |
| `cal_err` after the calibration | low | low at every corner | | whole, extracted core |
| Pads' common-mode ripple | at most 50 mV p-p | 57.9 mV, not met | slow_cold | whole, extracted core |
| Pad rise, 20 to 80% | at most 60 ps | 40.3 ps | slow_cold | whole, extracted core |
| Pad fall, 20 to 80% | at most 60 ps | 47.3 ps | slow_cold | whole, extracted core |
| On-die supply droop behind the package | at most 120 mV p-p | 106 mV | fast_cold | whole, extracted core |
| vref and mid after Apply | at most 50 mV | 7.7 mV | slow_hot | whole, extracted core |
| Worst data-node edge, 20 to 80% | at most 40 ps (60 ps at slow_hot) | 39.58 ps (44.46 ps at slow_hot) | slow_cold | drive, schematic with the core's extracted wire loads |
| Data-dependent jitter | at most 5 ps | 2.09 ps | slow_hot | drive, schematic with the core's extracted wire loads |
| Core pad capacitance at 2 GHz | at most 500 fF | 155 fF | slow_hot | core_cap, extracted core (`signoff/core.toml`) |

Two rows are not met. Power is 29.69 mW at typical against 26 mW: the pre-drivers' taper holds 40 ps
edges at slow_cold into the drawn core's gate wiring, and costs more than its budget allowed. The pads'
common-mode ripple is 48 to 58 mV against the 50 mV aim. Both stand in `signoff/pending` with their
causes in `doc/failures.rst`. The whole bench took 1102 to 1400 CPU seconds a corner, with
3161 devices, in a run that shared the machine with recorded runs; that is above the 20 CPU minutes
planned a corner at typical and fast_cold.

Outside CI, `make resistance-mismatch` ran the trim search over 200 fixed-seed mismatch samples at
typical and fast_cold: every sample trimmed within 48.6 to 51.9 ohm, and one fast_cold sample, whose
forced-pad operating point did not converge, is listed as a miss in `records/resistance_mismatch.txt`.
The comparator's offset sigma over 200 samples is 1.41 mV (`make comparator-mismatch`).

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
