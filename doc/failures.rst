Design failures
===============

Each entry is a failure met while designing, with its cause and the fix taken.

NMOS trim range out of reach at R_s of 300 to 400 ohm
   A long-channel NMOS unit (0.15 x 0.47 um) needs 3.2 times more conductance at slow_hot than at
   fast_cold at the slice's operating point, against 4.0 available and about 3.4 with guards. With R_s
   at 300 ohm or more, the range that R_s's own spread adds put slow_hot beyond code 63. The first cut
   took R_s down to 252 ohm, which cost de-emphasis linearity (see below). The NMOS unit is now two
   0.15/0.13 um fingers in series. Short fingers spread 3.1 times over the corners and crossings, which
   leaves room for R_s of 406 ohm (4 x 6 um). The one-slice sweep lands fast_cold at code 2.6 and
   slow_hot at code 54.5 (pull-up) and 53.6 (pull-down), inside the guards of 2 and 57 (``make
   slice-sweep``, ``records/slice_sweep.txt``).

Pre-driver leg edges at 60 to 100 ps
   The first taper drove 14 leg gates (about 70 um of gate) from a 12 um inverter, behind a
   transmission-gate mux. A NAND-NAND mux, a fan-out-4 taper and 0.16/0.2 um (NAND2) and 0.4/0.1 um
   (NOR2) per leg unit brought the edges to 40 to 60 ps at typical, but the data path and taper still
   switched in 55 to 82 ps at slow_cold. The taper is now five inverters at fan-out about 2, every device
   of 0.5 um or more has at least two fingers (single fingers self-load too much for 40 ps), the small
   legs are sized for 1.65 units more than they carry, and the data path's transmission-gate
   complement became two inverter chains of matched delay. Every data node now switches in 38.4 ps or
   less at slow_cold (drive bench).

Search decisions never set in ngspice's control language
   ``let decision = out_level > supply/2`` redirected the output to a file named ``supply/2`` instead of
   comparing, so the vector was never made and every compare failed. Comparisons in .control use
   ``gt``.

Forced-pad and level points took minutes each
   Every fresh operating point of the whole top level needed dynamic gmin stepping, up to 26 s at
   slow_hot. The benches now step a state source through a DC sweep, which starts each point from the
   last solution, and use KLU. A point that changes the data still flips every pre-driver and falls back
   to gmin stepping, so the states now run in an order that changes one data bit at a time, the forced
   resistance at the trimmed and the reset codes shares one run, and a mismatch sample skips the reset
   codes, whose figure only the plain run reports. The return-loss bench solves the transition state,
   which every setting shares, once.

De-emphasis compressed by the slice's FET
   At 9/3 the main and post slices of one pad drive current into each other, with up to VDD/2 across
   each slice. With 58% of the slice in the FET at R_s of 252 ohm, its resistance rose with that
   voltage, and the 6 dB setting measured 5.12 dB at slow_cold, 0.1 dB inside the specification's 1 dB.
   R_s of 406 ohm (above) puts two thirds of the slice in the resistor.

34-bit output vector through d_cosim
   The Icarus shim carries each port as one 32-bit word, so a 34-bit output vector gave wrong bits. The
   outputs are split into a 24-bit code vector and a 10-bit flag vector.

Core supply left floating in the whole circuit
   The first whole-circuit run ended with ``cal_err`` high, a closed eye and no pull-up current. ngspice
   turned the net name ``vdd`` into the parameter ``{vdd}`` on the side's 187-node instance of
   ``ludvane_core``, because it lay past about the hundredth node, so the core's supply became a new,
   floating net. The replica had no supply either, and the PMOS search ran to code 63. The supplies are
   now the first ports of ``ludvane_core``.

Whole-circuit run limited to 2 ps steps
   ``tran 2p 306n`` also caps the step at 2 ps, which made the calibration phase cost as much as the data.
   The run now gives a 100 ps maximum step and lets the error control refine the edges.

Extracted core four times slower in the whole circuit
   Magic's extraction of the core holds about 1,400 coupling capacitors under 0.5 fF between signal
   nets, and some are zero. With them the whole-circuit transient took four times as long as with the
   schematic. The merge script now puts each such coupling whole onto both of its nets to vss, which
   keeps every net's total, and drops zero values. The transient then costs about 15% more than the
   schematic's.

Floating resistor bodies in the extraction
   Magic gives each rppd body a node that only capacitors reach, so the small-signal bench found no
   operating point, failed gmin and source stepping, and still printed plausible but wrong values. The
   merge script now puts half of each body capacitor on each end of its resistor and refuses any node
   that only capacitors reach.

Trim search lost its replica when the core became extracted
   The resistance, levels and return-loss benches run the search on ``ludvane_replica`` alone. The core's
   schematic used to bring that subcircuit in, and the flat extraction does not. The benches now list
   ``ludvane_replica`` among their cells. The search runs on the replica's schematic, which LVS matches
   to the drawn replica, and the capacitance-only extraction moves no DC figure.

Operating point lost behind the package
   With the decoupling and the package in the whole bench, gmin and source stepping both failed. The
   damping resistor of the decoupling sat between vdd and the capacitors, so its rppd body was 1.2 V
   above its substrate, past the model's vmax. The resistor now sits on the vss side of the capacitors,
   and the operating point converges in one round of gmin stepping. A start from 0 V with a supply ramp
   (uic) was tried first and failed: a rejected time step took ngspice back in time across an event of
   the Icarus co-simulation, which the shim refuses.

Calibration nodes left floating when idle
   After Apply vref rose to 1.27 V, mid floated near 0.7 V, the comparator's tail floated and its hold
   latch sat at q = qb = 0.647 V, because the disabled blocks held these nodes by leakage alone and the
   latch had no reset. Each block now ties its own nodes to vss from its enable, and an NMOS resets q
   while the comparator is disabled. The larger enable inverter that now drives the reset also cut the
   strobe gate's kick on it from 0.28 V to 0.17 V.

Drive bench loaded with the wrong mux inputs
   The first drive bench stood the other eleven pre-drivers' mux inputs in with 2.4 um devices against
   the real 0.5/0.6 um, and the n-side lines carried twelve of them, which made the lines 170 to 205 ps
   at slow_cold. The dummies now equal the real mux input, eleven to a line.

Data path complement through a transmission gate
   The first cut's true branch passed a transmission gate to match the complement's extra inverter. Near
   VDD/2 at slow_cold the gate barely conducts, which gave 59 to 83 ps edges and 13 to 27 ps between the
   branches. Two inverter chains of matched delay, behind one shared input inverter that keeps the
   boundary buffer's load small, replaced it; the lines now differ by 3.2 ps or less at every corner.

Pads' common mode set by the NAND2 to NOR2 ratio
   Changing the strength of the pull-up NAND2 against the pull-down NOR2 moved the pads' crossing by only
   0.25 ps per 1%. A 3.5% skew between the rise and fall of the pre-driver's last taper stage (d) moves
   both legs together, and brings the common-mode ripple of the drive bench to 25 to 35 mV.

Whole circuit stopped in its first 100 ps
   With the package, the decoupling and the extracted core, the whole bench stopped at 78 ps of the
   sign-off run on a timestep too small at a pad's ESD diode, after an operating point that warned of a
   singular matrix at internal nodes of off series stacks (the half unit's four series NMOS) and needed
   gmin stepping. The same deck on another machine passed that point, so the start was marginal rather
   than wrong. ``rshunt=1e12`` puts 1 Tohm from every node to ground, 1.2 pA at VDD; the operating point
   still takes one round of gmin stepping but warns of no singular matrix, and the start passes. Raising
   ngspice's trtol for the XSPICE logic from 1 to 7 halved the timepoints but moved the far-end zero crossings by 12 to 30 ps against
   trtol 1, so it was not kept.

Supply ringing behind the package
   The first decoupling (27 pF of MIM direct and 54 pF behind 3.5 ohm) and the package's 0.5 nH a rail
   rang at each burst of edges. A short whole-circuit run at typical (fixed codes 32/32, no logic,
   extracted core) gave 186 mV p-p of droop and an eye width of 0.516 UI; the same run with a 1 pH,
   1 mohm package gave 0.863 UI. A bank of 145 pF of NMOS in inversion was added directly, and 546 pF of
   PMOS in inversion joined the damped branch, whose resistor fell to 1.5 ohm, near the square root of
   L/C. The short run then gave 72 mV of droop and 0.758 UI. The MOS banks take about 55,000 um2.

Leg gates slowed by the drawn core's wiring
   With the extracted core the whole circuit's pads rose in 37.9 ps and fell in 54.0 ps at typical, and
   the common mode rippled 124 mV p-p; with the core's schematic the short run gave 20.6 and 20.0 ps and
   64 mV. The extraction puts 1.5 to 18.5 fF of wiring on each NMOS gate net, about twice the PMOS gate
   nets' 1.6 to 9.9 fF, and 66 fF on each slice's drain node, none of which the drive bench carried.
   With those loads added to the drive bench the NOR2 gates switched in 49 to 70 ps at slow_cold. The
   NOR2 data PMOS grew 1.7 to 2.1 times, its code PMOS to about 4 times the data PMOS, its NMOS 2 to 2.6
   times, the NAND2 code NMOS to about 3.7 times its data NMOS and its data devices 1.05 to 1.3 times,
   and the last three taper stages 1.1 to 1.3 times. The drive bench's worst edge at slow_cold is now 39.7 ps, and the short whole run gives
   34.5 ps rise, 34.9 ps fall and 46.9 mV of common-mode ripple. The cost is power (next note).

Power above the specification's 26 mW
   The first cut drew 20.4 mW at typical on the schematic. The 40 ps edges at slow_cold, the drawn
   core's gate wiring and the larger leg gates raised the pre-drivers' share, and the sign-off run before
   this fix gave 29.69 mW. A drive bench with three supplies (codes 20 and 16, typical) split one side
   pair of pre-drivers' 1.33 mW into 0.92 mW for the taper, 0.37 mW for the leg gates and 0.04 mW for the
   mux. The taper charged the data inputs of all 14 leg gates, although at typical more than half of that
   input load sits on disabled legs. Four changes were simulated, each on the drive bench at typical
   codes for power and at slow_cold with every leg on for the edge rows:

   - A taper of three inverters at a fan-out near 3.3: 1.18 mW a pair (about 27.8 mW in the whole
     circuit), but 58.3 ps at slow_cold and 43.8 ps at typical against the 40 ps edge row.
   - The same with every leg gate and taper stage at 0.7 times: 0.94 mW a pair (about 24.9 mW), but
     59.1 ps and 5.95 ps of jitter at slow_cold.
   - A branch after y2, gated by a NAND2, that drives the 32-unit legs alone and stands still when no
     half enables them: 1.08 mW a pair (about 26.6 mW), edges within 2.5 ps of the limit.
   - The same branch after y3 for the 8 and 32-unit legs: 1.04 mW a pair (about 26.2 mW).

   The fix keeps the fan-out near 2 and puts the 8 and 32-unit legs on the branch after y2, enabled by
   branch_en from the replica drive when either half sets bit 3 or bit 5. Bit 3 and bit 5 are clear at
   typical for codes 16 to 23, so the branch stands still over the typical spread. The drive bench gives
   1.00 mW a pair at typical codes and a worst edge of 39.8 ps at slow_cold with every leg on, and the
   whole circuit at typical (schematic pre-drivers, extracted core) draws 25.72 mW in the sign-off run. The margin is thin,
   and the output stage (about 12 mW with the core's drain wiring) and the data path (1.55 mW) were not
   changed.

Forced-pad points stalled after the gated branch
   With the branch in every pre-driver, the resistance bench's forced-pad operating point failed at
   slow_cold (gmin and source stepping both failed), and 17 of 40 mismatch runs were still in gmin
   stepping after 20 minutes. The decks built by ``bench/ludvane_bench.py`` now carry rshunt=1e12, as the
   whole and drive benches already did, and each run again takes a minute or two. 1 Tohm to ground moves
   no resistance figure.

Logic bench blind in a clean clone
   ngspice lowercases the strings of a model card, so d_cosim looked for the compiled logic under a
   lowercased path, found nothing, ran with no ports and never raised ``cal_done``. In the working tree
   the path had no capitals and the bench passed; in CI's clone it had, and the bench ran to its time-out.
   The bench now links the compiled logic into its run folder and names it there without a path.

Taper branch late at an apply edge that needs it
   ``branch_en`` first came from the applied code lines alone. The branch-apply bench (``bench/branch_apply.sp``),
   an apply edge from code 20 to 40 in both halves with the data low, found the enable 190 ps after cp5
   at typical (128 to 297 ps over the corners). Until the branch ran, its output held the pull-up state,
   so the 8 and 32-unit pull-up legs that the new code enabled were on against the pull-down for 312 ps at
   typical, 494 ps at slow_hot, 507 ps at slow_cold and 208 ps at fast_cold, up to two unit intervals,
   and the matching pull-down legs came on as late. The fix adds a second NAND4 on bits 3 and 5 of the
   trial code and ORs the two in a NOR2 ahead of the enable's output inverter. The trial code holds the
   search's result for at least one clock period before Apply launches it, so the branch already runs at
   the edge: after the fix the enable stays at the supply through the edge, the new pull-up legs' gates
   stay within 3 mV of it, at every corner (``records/branch_apply.txt``). The branch also runs while a
   search sets bit 3 or bit 5 of a trial code, and after a calibration error that leaves the trial code
   at 63, which costs power then but changes no level.

CI's CPU time over its budget
   The clean-clone CI run of the gated-branch revision took 180.6 CPU minutes against 180. By the time
   taken in each run folder of that run, the whole bench took about 87 minutes, the resistance bench
   about 43 (44 runs with mismatch), the comparator and levels benches about 20 each and the return-loss
   bench about 12. In the DC decks nearly all of the time went to Newton iterations in dynamic gmin
   stepping, about 1,000 iterations of 20 to 27 ms at each point where gates flip. Three things were tried
   on the levels bench at slow_cold (235 CPU seconds, 10,967 iterations): a finer sweep with ramped
   states, so that each point starts near its solution (0.2-state steps: 116 s; 0.1-state steps: 360 s,
   more points and still gmin stepping); rshunt of 1e7 to 1e10 ohm (1e7: 29 s, but the line's hundreds of
   nodes then leak enough to move the pads by 1 mV; 1e8: 317 s; 1e9: 137 s, so the effect is erratic);
   and gmin, the conductance across each junction, raised from 1 pS to 0.1, 1, 10 and 100 nS (192, 103,
   90 and 83 s). The last is kept at 1 nS for every deck that ``bench/ludvane_bench.py`` builds: the levels bench took 130
   CPU seconds at fast_cold for both of its runs where CI's had taken about 300, and the return-loss bench
   78 s at typical where CI's took about 215. It moved the pad levels by less than 20 nV, the pad
   impedance by less than 20 uohm and no code. It did nothing for the comparator bench (54 s with it, 51 s without),
   whose deck is its own. The whole bench at typical with gmin at 1 nS took 14,292 accepted timepoints and
   58,082 Newton iterations against CI's 14,291 and 58,080, so its deck, and the drive bench's, keep the
   default. The resistance bench's 40 mismatch samples now force the pads at the main-only setting
   alone: every slice drives the same way at every setting, the four settings agreed to every printed
   digit in each sample of the sign-off run, and each change of setting had cost about 330 iterations
   (a slow_cold sample took 2,132 iterations for every setting, 458 for its first point alone). Two
   slow_cold samples run both ways gave the same pull-up and pull-down to the printed digit. The plain
   runs at each corner still sweep every setting.

   With these cuts the clean-clone CI run took 150.1 CPU minutes. The next clean-clone run, of a commit
   that changed only records and documents, took 189.3: the whole bench's four runs took 1210 to 1511 CPU
   seconds for 12,374 to 15,799 accepted timepoints, within four of the counts that had taken 973 to
   1285 s, and the comparator bench's run folders 1402 s against 1096. The host's speed moves the total by about a quarter, so the
   budget needs more margin than 30 minutes. The comparator deck then ran its supply-current,
   decision-time and idle-current transients in each of its 20 mismatch samples, where only the offset
   search is judged. Those transients now run once a corner in the comparator_timing bench, and the
   offset search alone runs in every sample.

   The budget then went down to 150 minutes while the power bench and the core's wiring bench and its
   faults came in. The drive bench's idle lead-in went from 16 to 4 ns (the same figures to every
   printed digit at slow_cold), the comparator's offset search now steps at up to 500 ps with noopiter,
   the trim search's compares at up to 200 ps, and the return-loss bench runs one S-parameter analysis
   a state in place of two .ac runs, each with every judged figure unchanged at the corners and samples
   compared. A clean-clone CI run of this revision's circuits took 134.3 CPU minutes in 27 minutes of
   wall time, of which the whole bench took 4310 s and the resistance bench 1357 s. Each top-level
   ngspice start still spends about 10 s reading the netlist and its first operating point about 8 s.

   The next two clean-clone runs of the same circuits, with nothing else running on the machine, took
   186.2 and 180.7 CPU minutes, each in 37 minutes of wall time, over the budget. In the first the
   whole bench took 6038 s and the resistance bench 1744 s, the whole bench's four corners 1362 to
   1672 s for 11,021 to 14,267 accepted timepoints against 920 to 1191 s; the six largest benches took
   29 to 59% longer, and ``make power-floor`` took 119.5 CPU seconds against the 82.8 of its record,
   made on an earlier revision. Both point to the host's speed rather than the design, but the budget
   is missed on both runs and stands open in ``signoff/pending``. The last clean-clone run, with the
   whole bench's sources returned to the die's ground and nothing else changed in the benches, took
   167.7 CPU minutes in 35 minutes of wall time (whole bench 5366 s, 53.3%; resistance 1717 s,
   17.1%), still over the budget, and a second run of the same circuits and benches 174.7. No further
   cut has been made.

Single via cuts in the drawn core's current paths
   The drawn core reached the Metal5 trunk from the upper head of R_s through one cut each of Via2, Via3
   and Via4, and each row's drain stack was one cut a level. The capacitance-only extraction that the
   benches simulate shows none of it. A slice column clipped from the layout and extracted with resistance
   measured about 45 ohm of wiring at typical, so slow_hot could no longer trim to 600 ohm, and the single
   cuts carried up to 1.1 mA against the 0.2 mA that a cut takes at 125 C. Every current path now runs on
   via arrays sized from its current: plates over each head of R_s with 63 Via1, 136 Via2 and Via3 and
   128 (trunk) or 80 (pad) Via4 cuts, 16 TopVia1 and 9 TopVia2 cuts under the pad's head, P drains on
   pads and Metal3 and Metal4 bars on the four free gate tracks, N drains on one bar at the row end with
   3 cuts a level a row, a Metal2 strap on the P sources, a widened N ring, spine arrays at each ring and
   the vss stacks up the N block where the replica capacitor allows. The replica's columns are drawn by
   the same code. ``bench/core_wiring.py`` clips a slice column and the replica's three columns, extracts
   each with resistance and compares it with the signed-off netlist. At the trim the wiring adds 5.5 ohm
   at typical and 13.1 ohm at slow_hot pulling up (13 ohm at slow_hot takes every cut at the process
   maximum and the wiring at 3.5e-3/K), the replica differs from a slice by -0.12 to +0.54 ohm, and the
   worst current is 0.87 of its 125 C limit (sign-off run of ``signoff/core.toml``, extracted layout).
   The series row of 6 ohm is still open: about 2.3 ohm at typical and 7 at slow_hot lie in the
   resistors that end at the devices' own contacts, and the cuts at their maximum give the rest. The
   arrays raised each slice's extracted drain-node capacitance from 66 to 127 fF and its gate nets' by
   0.1 to 4.9 fF.

Pair power stepping with the code
   The taper branch of the 8 and 32-unit legs ran whenever either half set bit 3 or bit 5, so the
   pre-drivers' power jumped where the trim crosses bit 3. The power bench at typical on the old
   pre-driver (schematic) gave 1.395 mW a pair at codes 19 and 15, where bit 3 of the pull-down code
   starts the branch, and 1.012 mW at 20 and 16, and the twelve pairs spread 4.78 mW over the codes
   within 4 of the trim. Each 8 and 16-unit leg now has a
   chain of its own from y3, a NAND2 (pull-up) or NOR2 (pull-down) with the code bit at its front and
   then two inverters, so a leg that its code disables keeps its chain still. The base legs are plain
   inverters, the 1, 2 and 4-unit legs stay on the main path's last stage, and only the 32-unit legs
   keep the branch, now gated by bit 5 of either half. The power bench then gave 0.897 to 1.0375 mW a
   pair from codes 16 and 12 to 24 and 20, and the twelve pairs spread 1.69 mW (schematic). With every
   leg gate driven by an ideal 40 ps edge they still spread 0.73 mW on the wire loads of that time and
   0.86 mW on those of the core's third drawing (``make power-floor``, ``records/power_floor.txt``).
   That is the gate charge of the legs that each code turns on, so the 0.5 mW row stays open.

   The chains then failed the drive bench at slow_cold with 54.1 ps against the 40 ps row (schematic).
   The fronts and middle inverters of the chains switched in 43 to 54 ps, and y3, which drives y4 and
   the four fronts, in 41.5 ps. The chains' stages now run at a fan-out near 2 with their code devices
   four times the data devices, y3 grew 1.4 times, x 1.25 to 1.35 times and y1, y2, y4 and d 1.08 to
   1.17 times. That left the mux's am node at the limit, as the data lines fix its input devices, so its
   static hold PMOS went to minimum width and its static NMOS now sets am's fall against its rise for
   the pads' common mode. The drive and power benches' dummy mux inputs follow both. The drive bench
   (schematic) now gives a worst edge of 39.29 ps at slow_cold, 30.42 ps at typical, 21.89 ps at
   fast_cold and 43.97 ps at slow_hot, jitter of 2.03 ps or less, and 35.2 mV of common-mode ripple at
   slow_cold (44.7 mV before). The power bench at typical gives 0.958 to 1.104 mW a pair, at most 0.038
   mW a code, and a twelve-pair spread of 1.76 mW (schematic).

   The whole bench at typical (``signoff sim`` with no mismatch samples, schematic pre-drivers,
   extracted core) draws 27.51 mW after the resizing and 26.77 mW on the chains before it. Both runs
   held the core with the first via arrays, whose drain nodes carry 127 fF, and the old pre-driver
   draws 27.31 mW on that core with the same command, so the chains saved 0.54 mW and the resizing cost
   0.74 mW. The same runs
   give 48.9 mV of common-mode ripple (53.1 mV before), pads rising in 53.4 ps (53.7 ps) and falling
   in 60.3 ps (61.9 ps) against the 60 ps row, and an eye of 491 mV and 0.779 UI (489 mV and 0.782 UI).

Pad capacitance of the drawn core after the via arrays
   The arrays above raised the core's largest pad capacitance to 420 to 638 fF over the corners
   against 500, with 638 at slow_hot (sign-off run of ``signoff/core.toml``, extracted layout). Their
   straps sat beside the gate tracks and the rail spines: the P drain bars on Metal3 and Metal4 with a
   Metal5 plate over the P block, a Metal2 source strap 0.21 um beside each P drain line, the N drain
   bars on Metal2 to Metal4 0.24 um from the vss spine, a widened N ring, and the pad's head plates
   under the trunk. Each slice's drain node went from 66 to 127 fF and the pad net from 76 to 164 fF.
   The redraw takes the P drains to R_s on Metal3 bars alone, which run down to the upper head's
   plate, so the trunk serves the N block only and tapers. Each N row rises on its own stack 0.48 um
   from the spine, the rows of the base leg lie next to R_s in both blocks with larger arrays in the N
   ones, the pad's head plates stay off the trunk, and the P source strap and the widened N ring are
   gone. The drain node is now 77 to 78 fF, the pad net 146 fF and the core 2279 fF in all (``make
   core-netlist``, merged extraction). The pad capacitance is 402, 507, 472 and 329 fF at typical,
   slow_hot, slow_cold and fast_cold (sign-off run of ``signoff/core.toml``, extracted layout), so
   slow_hot still misses 500. The layout before the arrays gives 456 fF there with the same bench
   (``signoff sim signoff/core.toml core_cap --corner slow_hot``, extracted layout), so
   420 fF at slow_hot needs less drain wiring than even that layout had.
   The series wiring at code 0 went from 7.57 to 7.51 ohm at typical, 7.55 to 7.42 at fast_cold, 13.23
   to 13.17 at slow_cold and 18.10 to 17.95 ohm at slow_hot, the current stays within 0.94 of its
   125 C limit, and the replica differs by -0.12 to +0.56 ohm (same run). Moving the base leg's N rows
   to the top lengthened the gate tracks of legs 0 and 1 in the pull-down: gn0 and gn1 carry 2.8 and
   4.3 fF more than before the arrays.

   A third attempt went after the pad's own capacitance to vss, which the bench sees in full, and the
   drain wiring where no current of code 0 runs. The pad bus on TopMetal2 ran over the vss stacks'
   TopMetal1 in the N block. It now starts 1 um above them and is 6.5 um wide instead of 14.7, which
   puts 0.093 ohm between its pin and the farthest slice. The TopMetal1 under the pad's head ends 0.75
   um below the head's plates instead of reaching over the N block, and the head's Metal2 ends with its
   Metal1 plate instead of crossing the column under the trunk. Outside the base leg's rows the P drain
   pads and bars narrow from 0.38 to 0.24 um, and each N row rises through 2 Via2 cuts at its drain
   line without the wide Metal2 end. The drain node went from 77.5 to 74.8 fF, the pad net from 146 to
   117 fF and the core from 2279 to 2215 fF (``make core-netlist``, merged extraction). The pad
   capacitance went from 402, 507, 472 and 329 fF to 373, 478, 442 and 301 fF at typical, slow_hot,
   slow_cold and fast_cold (sign-off run of ``signoff/core.toml``, extracted layout), so every corner
   now meets 500. The series wiring at code 0 pulling up rose to 7.55, 18.06, 13.25 and 7.47 ohm and at
   the trim to 5.55, 12.77, 9.29 and 6.76 ohm, slow_hot still trims at code 61, the current stays
   within 0.94 of its limit and the replica differs by -0.53 to -0.19 ohm (same run). The drain node
   misses 70 fF: 23 fF of it couples to the N legs' middle nodes, whose Metal2 lines run 0.21 um from
   each row's drain line, and 26 fF goes to vss, mostly in the N rows, which this attempt did not
   redraw. gn0 and gn1 keep their long tracks at 14.4 and 7.3 fF.

Pull-down gate tracks of legs 0 and 1
   With the wire loads of the redrawn core in the drive bench (gn0 14.4 fF and gn1 7.3 fF against 11.7
   and 3.0 fF before the arrays, drain node 75 fF), gn1 rose in 60.5 ps at slow_cold against the 40 ps
   row (drive bench, schematic with the core's extracted wire loads). Its NOR2 grew 1.8 times (PMOS
   2.6 um, code PMOS 10.6 um, NMOS 1.4 um) and the base leg's NMOS from 3.05 to 3.3 um, and the replica
   drive follows both. The drive bench at slow_cold then gives a worst edge of 39.82 ps (gp0 falling),
   1.44 ps of jitter and 34.7 mV of common-mode ripple (same bench).

Common-mode ripple on the redrawn core
   The CI run with the third drawing of the core and the resized pull-down gates gave 52.5 mV of
   common-mode ripple at the pads at typical against the 50 mV row, and 48.7 mV at fast_cold (whole
   bench, extracted core). The first redraw had given 51.9 mV at typical in the same bench, and the core
   with the first via arrays 48.9 mV, so the lighter pad and drain nodes moved the pads' crossing.
   The mux's static XMAM sets am's fall against its rise. The whole bench at typical and fast_cold gave
   63.7 and 51.0 mV with 1.10 um, and 48.3 and 47.9 mV with 1.45 um in place of 1.27 um, and 1.45 um is
   kept in both muxes and in the benches' dummy mux inputs. The drive bench at slow_cold keeps its
   39.82 ps worst edge with 35.1 mV of ripple (schematic with the core's extracted wire loads).

Common-mode spikes from the whole bench's sources
   A CI run failed ``whole_cm_ripple`` with 51.24 mV at fast_cold, where the same circuits had given
   48.24 mV on this machine, once in CI and once more from that run's deck. Its peaks were spikes of
   about 25 mV that rang with a 12 ps period for 20 ps. They began at the data source's breakpoints and
   the calibration clock's edges, before any edge could reach the pads. The bench's data, clock, reset
   and request sources returned to the board's ground, so the gate charge of each edge into the kit
   buffers flowed through the package inductance. The die's rails, with almost no capacitance to the
   board, then rang together by 47 mV p-p against it, and the pads followed. Why the failing run caught
   a higher peak was not found: the deck gave 48.24 mV twice here. In the product these signals come
   from on-die logic, whose charge stays on the die, so the sources now return to vss. From the same
   fast_cold deck the ripple falls to 13.3 mV and the rails' mean to 7.7 mV p-p, and the eye, the edges
   and the droop move by 0.3 mV, 0.4 ps and 0.02 mV or less (whole bench, extracted core, one run each
   way). The CI run that followed gives 25.1, 26.8, 28.9 and 13.3 mV at typical, slow_hot, slow_cold and
   fast_cold. The previous note's whole-bench figures carried the same ringing.
