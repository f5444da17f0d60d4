Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, once more by reading the
plan against the specification, and a third time on the first cut's schematic at the four corners. Each
table keeps the failing case, its severity, the fix taken here, and the test or run that covers it.
Where a run does not exist yet, the entry says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - A code bit on the NOR2's second input turns its pull-down leg off, so the NMOS search runs the
       wrong way.
     - serious
     - The NOR2 takes the complement of the code bit, in ``ludvane_predriver`` and
       ``ludvane_replica_drive``; the n-side bits arrive through inverting boundary cells.
     - ``make slice-sweep`` shows the pull-down falling from code 0 to 63 at every corner; the
       resistance bench prints ``code_n`` and its pull-down rows pass.
   * - D2
     - Trim range centred on the wrong code, guards that cannot all be kept.
     - serious
     - Units sized from a one-slice code sweep at every corner and crossing. With the NMOS unit as two
       short fingers in series, R_s is 406 ohm and typical trims near code 20 (pull-up) and 16
       (pull-down); fast_cold keeps 2.6 codes above zero and slow_hot 8.5 below 63.
     - ``make slice-sweep`` and ``make crossings`` (``records/slice_sweep.txt``,
       ``records/crossing_slice_sweep.txt``); the resistance bench prints ``code_p`` and ``code_n`` at
       every corner.
   * - D3
     - A search that compares node voltages in .control never sees the comparator.
     - serious
     - Every bench search takes each decision from a transient strobe of ``ludvane_comparator`` fed by
       ``ludvane_vref`` through the real selector; the whole circuit runs the logic through d_cosim.
     - Resistance, levels and return-loss benches; the planted fault
       ``tests/faults/comparator_inputs_swapped.patch`` must fail ``rout_pullup`` in the sign-off run.
   * - D4
     - Kickback on unequal input networks; weak selector switches at slow_cold.
     - serious
     - vref's Thevenin resistance and capacitance match zq and mid, mid carries a cap_cmim matching the
       zq pad, and zq, mid and vref reach the comparator through identical long-channel transmission
       gates.
     - The comparator bench; the resistance bench prints ``vref_error_mv``.
   * - D5
     - An extracted core with one device a finger pushes the whole circuit past its time-out.
     - serious
     - The benches simulate ``build/layout/ludvane_core.spice``, Magic's capacitance-only extraction
       with the fingers of each leg merged (370 devices for 4,556 fingers) by ``layout/merge_fingers.py``.
       Couplings under 0.5 fF between signal nets go to ground at both ends, because they made the
       transient four times slower.
     - Whole bench statistics (devices, accepted timepoints, CPU seconds) at every corner.
   * - D6
     - Replica-to-slice mismatch underestimated for a small R_s.
     - serious
     - R_s is 4 x 6 um (24 um2).
     - Mismatch rows, 10 samples at each corner; ``make resistance-mismatch`` records 200 fixed-seed
       samples at typical and fast_cold (``records/resistance_mismatch.txt``): sigma 0.31 / 0.37 ohm
       (pull-up / pull-down) at typical and 0.43 / 0.51 ohm at fast_cold, every sample within 48.68 to
       51.79 ohm, none missed.
   * - D7
     - Open, shorted or wrong zq gives a saturated code and no error.
     - serious
     - ``cal_err`` on a code of 63, or on code 0 when the check compare says the replica is still too
       strong; old codes kept, ``cal_done`` still rises.
     - The logic bench's cases with zq open and shorted and with the comparator stuck either way, at
       the model's parameters of every corner (row ``logic_bench``); ``make zq-open`` and ``make zq-short``
       (recorded at typical: ``cal_err`` rises, the codes stay at 32, ``cal_done`` rises after 21
       cycles).
   * - D8
     - Apply glitch while data runs.
     - minor
     - All 12 applied bits leave one register on one edge; each code line has a two-stage driver sized
       to its own load. ``make apply-skew`` measures the lines at a change from code 31 to 32 in both
       halves (``records/apply_skew.txt``). At slow_cold the pull-up lines change within 13.2 ps, the
       pull-down lines within 55.5 ps and all twelve within 83.5 ps, against 15 ps in the plan. The
       pull-down lines' drivers were sized before the NOR2's code PMOS grew for the core's wiring, and
       were not resized. With the gated chains of the 8 and 16-unit legs, whose code inputs load bits 3
       and 4, the record made again gives 35.2, 102.4 and 113.7 ps at slow_cold. A code change can
       therefore disturb one or two bits of data.
     - ``make apply-midstream`` (recorded at typical on an earlier revision: the far-end eye over the 127
       bits that span the apply edge, from code 32 to 20 and 16, is 508.1 mV and 0.780 UI, against
       505.7 mV and 0.808 UI in the sign-off run's whole bench without it). The apply edge costs 0.028
       UI of eye width there.
   * - D9
     - Shared wiring resistance invisible to C-only extraction.
     - minor
     - The pad bus and both rails are TopMetal2, with the pin at the centre of the row. The rails are
       14.7 um wide and the pad bus 6.5 um.
     - The datasheet states the drawn value from its squares: 0.023 ohm shared by the twelve slices and
       0.093 ohm from the pin to the farthest slice.
   * - D10
     - Quantization understated.
     - minor
     - A half unit (two units in series) on with the base leg of every slice and of the pull-up copy,
       and absent from the zq pull-up and the replica pull-down, so each search stops half an LSB below
       the conductance that the slices get (finding C7).
     - Resistance bench codes and rows.
   * - D11
     - The divider's enable switch raises vref.
     - minor
     - Matched switches at both ends of the divider (``ludvane_vref``).
     - The comparator bench prints the vref error.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - End codes 0 and 63 always raise ``cal_err``, so a valid code 0 at fast_cold leaves the part at
       code 32.
     - serious
     - A check compare at the final code of each search. Code 0 stands unless the replica is still too
       strong; 63 is an error. The top guard is sized for the pull-up's full offset: slow_hot trims at
       about code 39 of 63 for the pull-up.
     - Logic test cases for a valid code 0 in both halves; the bench search applies the same rule.
   * - R2
     - Every row passes when the logic and circuit never calibrate, because code 32 is close enough.
     - serious
     - The whole bench reads back the codes the logic applied, with the pads forced to VDD/2 at the end
       of the run, and fails unless ``cal_err`` is low and the pull-up and pull-down are 45 to 55 ohm.
     - Rows ``whole_cal_err``, ``whole_trimmed_pullup``, ``whole_trimmed_pulldown``.
   * - R3
     - The cal_req and cal_done handshake is undefined for a second calibration.
     - minor
     - Start on a synchronised rising edge of ``cal_req``; ``cal_done`` and ``cal_err`` clear at Start
       and hold until the next Start; a request during a search is ignored.
     - Logic test with two calibrations in a row.

Review of the first cut
-----------------------

The first cut was read netlist by netlist and run again at typical and slow_cold with more nodes saved,
and its return loss, levels, pad I-V and eye were measured apart from the project's measurement code.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The eye width followed the threshold with the phase, so slow_hot read 0.81 UI where a fixed 0 V
       slicer sees 0.632 UI.
     - serious
     - ``measure.eye`` takes the width over which every high trace stays above 0 V and every low trace
       below it, and samples at the middle of that span. The floating width is printed apart.
     - ``tests/test_eye.py``: eyes whose two widths differ, with the rise and fall delays in both orders
       and with DC offsets; rows ``eye_width`` and ``eye_width_typical`` at every corner.
   * - C2
     - R_s carried 42% of the slice, so de-emphasis at 6 dB read 5.12 dB at slow_cold and the settled
       state's impedance was 61 to 69 ohm.
     - serious
     - NMOS unit of two 0.15/0.13 um fingers in series, PMOS unit 0.4/0.2 um, R_s 406 ohm (4 x 6 um).
     - Levels rows at every corner and crossing (``make crossings``); the one-slice sweep at every corner
       and crossing (``records/slice_sweep.txt``, ``records/crossing_slice_sweep.txt``).
   * - C3
     - Data path, mux and taper switched in 55 to 74 ps at slow_cold, with 38 ps of pattern-dependent
       timing on the leg gates.
     - serious
     - Two inverter chains for the complement, one input inverter, a five-stage taper at fan-out 2,
       fingered devices and sized small legs (``ludvane_datapath``, ``ludvane_predriver``).
     - The drive bench (data path and one pre-driver with its slice under PRBS7): rows ``drive_edge``,
       ``drive_edge_hot`` and ``drive_jitter`` at every corner; ``make crossings`` runs it at the
       crossings.
   * - C4
     - Each pad's falling edge led its rising one; common-mode ripple 98 mV p-p at typical and 126 mV at
       slow_cold.
     - serious
     - The last taper stage's rise is skewed against its fall by 3.5%, which moves both legs of a slice
       together and lines padp's rising edge up with padn's falling one. On the extracted core the NMOS
       gate nets carry twice the PMOS gate nets' wiring, and the pads again fell 16 ps behind their
       rise (124 mV p-p). The drive bench now carries the core's extracted wire loads, and the NOR2
       gates were resized for them.
     - The whole bench prints the pads' common-mode ripple and their 20 to 80% rise and fall, as rows
       ``whole_cm_ripple``, ``whole_pad_rise`` and ``whole_pad_fall``; the drive bench prints its
       one-slice ripple.
   * - C5
     - No decoupling, and an ideal supply in every bench; 0.55 to 0.8 A/ns for 10 to 20 ps.
     - serious
     - ``ludvane_decap``: 27 pF of MIM and 145 pF of NMOS in inversion direct, and 54 pF of MIM with
       546 pF of PMOS in inversion behind 1.5 ohm of rppd, which damps the package's resonance near
       0.4 GHz. The first bank was sized from the 2.6 pC that the whole circuit draws in one UI above its
       average, and rang at 186 mV p-p. The whole bench feeds the circuit through two supply and two
       ground pins of 1 nH and 0.1 ohm each, assumed values that the deck states.
     - The whole bench prints the on-die supply's peak-to-peak droop, row ``whole_supply_droop``; every
       eye figure is taken with that supply.
   * - C6
     - vref, mid, the divider and the comparator's tail floated when idle, and the hold latch sat
       metastable.
     - moderate
     - Ties to vss from each block's own enable, and a reset on the hold latch.
     - The whole bench prints vref and mid after Apply, rows ``whole_vref_idle`` and
       ``whole_mid_idle``.
   * - C7
     - Each search ended on the weak side, so every trimmed value lay 0 to 1 LSB above 50 ohm.
     - moderate
     - The half unit of D10.
     - Resistance rows at every corner and sample; ``records/resistance_mismatch.txt``.
   * - C8
     - The levels bench spent minutes in gmin stepping at fast_cold.
     - minor
     - The idle ties did not change it, and no single floating node was found. Each change of data flips
       every pre-driver and costs a round of gmin stepping, so the states now run one data bit at a
       time. fast_cold still takes about twice as long as slow_cold.
     - The levels bench's time at each corner in the sign-off run.
   * - C9
     - Comments claimed 45 to 60 ps edges and a taper of 4 that the simulation did not show.
     - minor
     - Every size comment in the data path, pre-driver, replica drive, comparator and divider now gives
       what the drive and comparator benches show.
     - Read against the drive and comparator benches at slow_cold.

Gated pre-driver branch
-----------------------

The 8 and 32-unit legs moved to a taper branch that stands still while no half enables them, to bring
the power at typical under the specification's 26 mW (see the design failures note). The change was
read once more for the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - An enable that follows one half only (for instance cp5 alone) leaves the other half's 32-unit
       leg enabled by its code but deaf to the data, so that leg holds one state whatever the data.
     - serious
     - ``branch_en`` is the OR of cp3, cp5 and the complements of cnb3 and cnb5, taken in the replica
       drive from the same lines that the leg gates use, and (since G2) of bits 3 and 5 of the trial
       code.
     - The whole bench at slow_hot (codes 55 and 54) and slow_cold (36 and 38), where bit 5 is set in
       both halves, and ``make branch-one-half`` (``records/branch_one_half.txt``): codes 20 and 20 with
       bit 3 or bit 5 added to one half alone, pads forced to VDD/2 with the data high and then low, at
       every corner. Each half's pull-up and pull-down at both pads equal those of the same code set in
       both halves, and the other half's equal those at code 20; the largest change printed is 0.00000
       ohm. A deaf leg would move one by ohms.
   * - G2
     - At an Apply edge that sets bit 3 or bit 5, the branch starts after the code lines, and the leg
       that the new code enables is held on the pull-up side until it does.
     - serious
     - First cut: ``branch_en`` came from the applied code lines alone, through a NAND4 and two
       inverters. The branch-apply bench (code 20 to 40, data low) found the enable 128 to 297 ps after
       cp5 and the new pull-up legs' gates low, that is those legs on against the pull-down, for 208 to
       507 ps (fast_cold to slow_cold), up to two unit intervals. Fix: ``branch_en`` is also the OR of
       bits 3 and 5 of the trial code, which holds the search's result for at least one clock period
       before Apply launches it, so the branch already runs at the edge.
     - ``make branch-apply`` (``records/branch_apply.txt``) at every corner, after the fix: the enable
       stays at the supply, the new pull-up legs' gates stay within 3 mV of it, and the new pull-down
       legs turn on 87 to 205 ps before the main path's 16-unit leg turns off.
   * - G3
     - The branch's NAND2 delays the 8 and 32-unit legs against the others, which skews the pad's edge
       and its common mode.
     - moderate
     - The NAND2's enable NMOS is twice the data NMOS, and the branch's stages carry the main path's
       8% rise-fall skew, tuned on the drive bench's common mode.
     - Drive bench at every corner (every leg on): worst edge and jitter rows.

Drawn core and finished views
-----------------------------

These findings came after the output core was drawn and both configurations were signed off, from a
clean-clone CI run, the whole bench's waveforms measured apart from ``measure/``, one slice column
extracted with resistance and one pre-driver pair's power at the codes of the typical mismatch spread.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - Every slice's current reached the Metal5 trunk and the pad through one cut a via level, about
       45 ohm of wiring at typical that the capacitance-only extraction cannot see. slow_hot could no
       longer trim to 600 ohm, and the single cuts carried up to 1.25 mA against 0.4 mA a cut at 105 C.
     - serious
     - Via arrays and straps on every current path of a slice and of the replica, sized from the
       current at half the 105 C figure at 125 C, drawn by the same code for the replica's columns.
       The arrays' straps first put 638 fF on the pad at slow_hot. Two redraws took the P drains to
       R_s on Metal3 bars alone, placed the base leg's rows next to R_s, narrowed the straps outside
       those rows and moved the pad bus off the vss stacks.
     - ``bench/core_wiring.py`` in ``signoff/core.toml`` at every corner. In the CI run of this
       revision the series wiring at code 0 is 7.55, 18.06, 13.25 and 7.47 ohm at typical, slow_hot,
       slow_cold and fast_cold, the replica differs by -0.19 to -0.53 ohm, and the worst current is
       0.76 to 0.94 of its 125 C limit. The series row (6 ohm) stays open in ``signoff/pending`` with
       its figures. The planted single-cut head (``tests/faults/head_single_cuts.patch``) is a fault
       that CI runs, caught by the replica difference.
   * - E2
     - The taper branch of all 24 pre-drivers ran whenever bit 3 or bit 5 of either half was set, so
       the power stepped by about 4.5 mW when the pull-down trim left codes 16 to 23, which a quarter
       of typical dies do.
     - serious
     - The base legs are plain inverters, the 1, 2 and 4-unit legs stay on the main path, the 8 and
       16-unit legs each have a chain of their own gated by their code bit at its front, and only the
       32-unit legs keep the taper branch, now enabled by bit 5 of either half. The branch starts
       only at code 32, ten codes and more above the typical trims and their mismatch spread.
     - The power bench (``bench/power.py``) at typical, both codes over the trim and 4 codes each way:
       in the CI run of this revision a pair draws 0.975 to 1.135 mW from codes 16 / 12 to 24 / 20
       and moves by at most 0.06 mW a code, with no step. The twelve pairs' spread, 1.93 mW against
       the project's 0.5 mW, stays open in ``signoff/pending``: with ideal leg-gate drivers it is
       still 0.86 mW (``make power-floor``). The whole bench's power row at typical, 26 mW, is missed
       by 0.22 mW and stands open too, with its attempts in the design failures note.
   * - E3
     - The transmitter's own jitter takes a third of the eye at slow_cold, and the model is 20%
       optimistic in height and 40% in width there.
     - serious
     - Not built yet. The jitter budget, the cut of its largest term and the model's limits stand in
       ``signoff/pending``.
     - None yet.
   * - E4
     - The logic bench read a committed table of the model's parameters, so a change of the slice,
       replica or pre-driver would leave it passing on old figures.
     - moderate
     - ``bench/logic.py`` fits the model at each corner from the transistor sweeps in the same run,
       as the model bench does, and reads no record.
     - A test moves the slice's fitted conductance and checks that the bench's expected codes move
       (``tests/test_logic_bench.py``); the row ``logic_bench_corners`` lists the corners fitted.
   * - E5
     - The PMOS search compares a reference on the die's ground with zq, which returns through the
       board, so a search during data sees half the ground bounce.
     - moderate
     - Not built yet. A calibration must run on a quiet link, which the README's calibration section
       states; the recorded search during PRBS7 at slow_hot stands in ``signoff/pending``.
     - None yet.
   * - E6
     - ``core_cap`` turned every leg on, which hides the slices' drain capacitance behind R_s.
     - moderate
     - ``bench/core_cap.sp`` sweeps all 64 codes of both halves and the row takes the largest pad
       capacitance.
     - ``signoff/core.toml``'s row ``pad_cap`` at every corner: 373, 478, 442 and 301 fF at typical,
       slow_hot, slow_cold and fast_cold in the CI run of this revision, against 500.
   * - E7
     - Claims that were no longer true: an empty pending list, power over the typical spread, the
       replica drive's sizes, a decoupling comment, reset during data, last digits in the datasheet.
     - minor
     - The README gives the pending list and what the power bench shows over the code spread, and
       states that reset needs an idle link. The replica drive's last stages are the pre-driver's
       sizes. The MOS bank's comment gives its channel resistance from an operating point at typical.
       The datasheet's electrical table and the README's rows are copied by a script from the
       values of the CI run of this revision, and the other figures name their records.
     - The copy from the CI run's values; the prose figures were set against the records they name
       as they were written.
   * - E8
     - CI's CPU time had no margin against its budget.
     - moderate
     - The drive bench's idle lead-in went from 16 to 4 ns. The comparator's offset search steps at
       up to 500 ps with noopiter, the trim search's compares at up to 200 ps, and the return-loss
       bench runs one S-parameter analysis a state in place of two .ac runs. Every judged figure was
       unchanged to its printed digits at the corners and samples compared. Each bench prints its
       CPU seconds and each deck its analyses' CPU time.
     - ``.ci/run`` prints the total CPU time and each bench's share from its run folders. A
       clean-clone CI run of this revision's circuits took 134.3 CPU minutes, the whole bench 53.5% of
       it; the next two took 186.2 and 180.7 on a slower host and the last two 167.7 and 174.7, over
       the budget, which stands open in ``signoff/pending``.
