Design review
=============

The plan was reviewed by reading and calculation against the specification before any circuit was designed, and a second reading of the plan added cases C1 to C3. The table gives each failing case, its severity, the fix taken into the design (or the reason for none), and the bench or run that covers it. Covered means that the named bench runs in ``signoff run signoff/tfc.toml`` and prints the figure; whether the figure meets its row is given in the results table of the README and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the core's compensation, OTA2 and the common-source M3 have a loop factor of 6 to 18 and cross beyond OTA2's right-half-plane zero, so the CTAT loop has a negative phase margin.
     - serious
     - M3 is a common-source PMOS, OTA2 has its own compensation (7.2 pF and about 38 kΩ, which keeps the gain above the nulling zero below unity, so the loop crosses at 0.35 to 0.43 MHz in the clean-clone run of ``.ci/run`` on 2026-12-22), and R2 units are at most 1.41 µm wide.
     - ctat_loop, trim codes 0, 8 and 15 at every corner (row ctat_stability)
   * - R2
     - With 70 dB, OTA1's input moves 57 to 114 µV from 1.62 to 1.98 V, which alone moves the period 0.2 to 0.4 %.
     - serious
     - OTA1 has at least 85 dB, a cascoded tail, a second-stage bias of its own and an output that follows vdd.
     - supply, figures period_change_pct and ota_shift_uv (row supply_period)
   * - R3
     - The Miller capacitor held at vdd in power-down, a kick released at 10 % of I_P and OTA tails copied from I_P give 18 to 31 µs of wake-up at slow_cold.
     - serious
     - The Miller capacitor is disconnected from the output in power-down and both its plates are held at vss, so it wakes near zero charge rather than at vdd, the OTAs have a bias of their own from tfc_startup, and the kick releases above half of I_P with hysteresis.
     - wakeup and startup at every corner (rows wakeup and startup)
   * - R4
     - A controller that closes its window through clk_osc never raises ready when the oscillator is absent or slow.
     - serious
     - Every step of tfc_ctrl is timed in clk_ref cycles, a count of zero means no oscillator, and window_cycles is at least 8. The sample guard is 24 cycles, which covers three periods of the slowest clock that the trims give (0.163 MHz) and the count's synchroniser. The clk_osc counter is cleared whenever no conversion runs, so a stopped clock reads zero.
     - logic, with directed cases for a stopped clock, 0.163 MHz, clocks slower than clk_ref, 3.5 and 4.66 MHz, and windows of 0, 1, 8 and 65535 cycles (rows logic_bench, logic_checks), and system at every corner (row function)
   * - R5
     - The system bench at the 5 ms window needs 27 to 210 CPU minutes.
     - serious
     - The system deck runs a 50-cycle window, and every deck sets TMAX and saves only what it measures. The 5 ms conversion is carried by the model and the logic testbench, and no transistor run of a full window has been made.
     - the wall time printed by ``.ci/run``
   * - R6
     - R2's temperature coefficient and the delay term bring the clock to 0.90 %/°C with K = 23.
     - minor
     - K = 21.7 and C_T = 2.14 pF.
     - sensitivity at every corner (row sensitivity)
   * - R7
     - A 2 % step of R1 cannot be made of one res_high_po unit.
     - minor
     - Each R1 step is a group of parallel identical units, and every resistor is at most 1.41 µm wide.
     - core_loop and ctat_loop, with the resistors' own parasitics
   * - R8
     - The trims are coupled, and the level trim alone could not centre the spread.
     - minor
     - The datasheet's trim procedure solves both codes from the two calibration counts. The range of trim_r2 is now ±16 % (case C1).
     - ``make trim-sweep``, recorded in ``results/trim_sweep.txt``, and the trim procedure of the datasheet
   * - R9
     - The comparator's gain stage swings to the rail before its output reaches vdd/2, so t_d moves 0.3 to 0.9 ns with vdd.
     - minor
     - The shift is budgeted and printed.
     - comparator, figure delay_shift_ns
   * - R10
     - The current budget left out the mirror reference and cascode bias branches.
     - minor
     - The budget counts them.
     - power (row active_power)
   * - R11
     - Every PMOS gate at vdd and every NMOS gate at vss cannot hold on nodes that drive both device types, and would forward-bias the PNPs through the OTA inputs.
     - minor
     - Power-down levels are set node by node in each cell.
     - power (row powerdown_current) and wakeup
   * - R12
     - The ladder draws a step from vref at each wake-up.
     - minor
     - The ladder is 270 kΩ and vref must come from at most 100 Ω, which every bench uses.
     - wakeup, with vref through 100 Ω
   * - R13
     - The model would miss the parasitics on v_cap and the delay of the phase logic and switch drivers.
     - minor
     - The model takes C_eff and the ramp slope from a ramp of the real mirror and timing cell, and the rising and falling delays from the comparator at the corner's own supply and at 1.62 and 1.98 V, all in its own bench.
     - model at every corner against a transistor run of the oscillator at 37 °C (row model_agreement), and the planted fault of a Q2 unit with its emitter on vss
   * - R14
     - The PNP flicker noise gives 8 to 11 µV rms on V_PTAT in a 5 ms window.
     - minor
     - The noise budget is 0.04 °C rms. The model estimates it from .noise spectra of the core and the comparator, the PNP flicker and the resistors' noise included, and labels it an estimate.
     - model, figure noise_estimate_c_rms (no row judges it)
   * - R15
     - The core loop's phase margin ranges from 29 to 81° as g_m R1 spans 0.6 to 1.6.
     - minor
     - tfc_ota has a nulling resistor, and the loop is simulated at trim codes 0, 8 and 15.
     - core_loop at every corner (row core_stability)
   * - R16
     - The synchroniser handshake can miss events when clk_osc is slower than clk_ref.
     - minor
     - No handshake depends on clk_osc.
     - logic, 742 of its checked conversions with clk_osc slower than clk_ref (row logic_bench)
   * - C1
     - With trim_r2 at ±32 %, code 0 at slow_cold and 0 °C makes V_PTAT (R1 + R2)/R1 fall below V_BE, so I_tot is negative and the clock stops. One step then moves the frequency by about 5 %.
     - serious
     - trim_r2 spans ±16 % in 2 % steps, like trim_r1.
     - trim_slowest (``make trim-slowest``, recorded in ``results/trim_slowest.txt``): trim_r1 = 15 and trim_r2 = 0 at slow_cold and 0 °C give 0.163 MHz, so the clock runs. That is below the 0.45 MHz the plan gave for the slowest clock, so the sample guard of tfc_ctrl is sized for 0.163 MHz (R4). No locked row judges this bench, so the whole sign-off does not run it.
   * - C2
     - A wake-up measure that records the first period within 0.2 % accepts a period that only passes through the settled value while the CTAT loop still rings.
     - serious
     - settle_us is the start of the first period from which every later period stays within 0.2 % of the settled period, taken as the mean of the last eight periods of a 60 µs record.
     - wakeup, and the tests of ``benches/measure.py``
   * - C3
     - A comparator bench that only ramps up measures the decision at V_H and misses the slower one at V_L, where the NMOS pair has the least headroom.
     - serious
     - The comparator bench runs the real oscillator, so C_T is charged and discharged, and prints the worse of the delays at V_H and V_L, and the worse of their supply shifts.
     - comparator at every corner (row comparator_delay), and the tests of ``benches/measure.py``

Review of the first whole circuit
---------------------------------

The first transistor-level macro was reviewed by reading its netlists, running its benches at corners outside the locked set, and plotting the internal nodes through wake-up.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The start-up kick and OTA1 keep a limit cycle going at 0 °C. At tt, 1.8 V, 0 °C the kick fires every 0.33 µs and the periods scatter from 893 to 949 ns. At ss, 1.98 V, 0 °C the wake-up bench finds no settled period in 60 µs, or a second stable state of 1004 ns against the 1095 ns of the start-up bench. The OTA bias comes up 0.55 to 0.85 µs after pd falls.
     - serious
     - The kick drives Q1's emitter, so OTA1 starts the core itself, and a latch keeps it off from its first release until pd rises or I_P falls below about 6 %. It flows only once the OTA bias is up. The bias reference runs at four unit currents and is up within about 0.1 µs (design notes, "Start-up kick in a limit cycle with OTA1" and "Bias reference overshoot at wake-up").
     - wakeup and startup at the four corners, function_tt at 0 and 70 °C with the settled-clock check, the probe plots of every corner at 0, 37 and 70 °C, and the 20-seed wakeup runs of ``make mismatch``
   * - R18
     - The frequency measure averaged the last periods without asking whether they agree, so function_tt was met at 0 °C while the periods scattered by 6 %.
     - serious
     - Every figure taken from a running clock fails when any of its last ten periods lies more than 0.2 % from their mean.
     - the tests of ``benches/measure.py`` (a record alternating by ±5 % fails, one within ±0.15 % passes, one at ±0.25 % fails), and every clock row
   * - R19
     - Power-down current and wake-up were measured only from a macro that had never run (3.8 nA cold against 6.3 nA after a run at tt).
     - minor
     - power takes the worse of the power-down current before the first run and 5 to 15 µs after a run, and wakeup the worse of a cold wake and a wake after 10 µs of power-down that followed a run.
     - power (row powerdown_current) and wakeup, and their tests with unequal values in both orders
   * - R20
     - vref and vdd enter the count directly (about 0.08 °C for each mV of vref and 0.47 °C per volt of vdd).
     - minor
     - The model takes vref and vdd as inputs, and the datasheet states the stability that each accuracy needs.
     - model, figures vref_c_per_mv and vdd_c_per_v, and the datasheet
   * - R21
     - OTA1's input offset is 4.8 mV σ over eight seeds, so the clock spreads by 18 % at mid codes, wider than trim_r2's ±16 %.
     - serious
     - OTA1 and OTA2 have four 20/4 µm pfet_01v8_lvt units a side and a load of two moderate-inversion composite units a side, sized by Pelgrom, with their compensation retuned (design notes, "OTA1 offset and the clock's spread"). The offsets bench gives 0.86 mV σ for OTA1 over 20 seeds at tt.
     - the row frequency_mismatch, the offsets bench in ``make mismatch``

Review of the start-up change
-----------------------------

The start-up change of R17 was reviewed apart from its design, against the specification and the plan, by working cases through it by hand and with runs of copies of the proposed netlists at the four corners. Items that held up under those cases: the kick into Q1's emitter and the latch at every corner, pd pulsed during the start, brown-outs to 1.2 and 0.8 V at slow_cold_high, the 100 µs supply ramp with pd low, and the latch thresholds against mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The proposal held each Miller capacitor's plate at vref in power-down. The capacitor holds the gate line's voltage less that of n1, which is at vss in power-down, so vref stores the wrong charge by 0.6 to 1.5 V. At slow_cold OTA2 then slews its 7.2 pF at 0.1 V/µs and wake-up takes 11.1 µs against 5.3 µs with the plate at vss.
     - serious
     - Dropped. The plates stay held at vss.
     - wakeup at the four corners
   * - S2
     - The vref hold switch has its body on vdd and its gate on pd_b, so during a supply ramp it conducts from vref into vdd, up to 362 µA at slow_cold with vdd at 0.08 V, and forward-biases its junction.
     - serious
     - Dropped with S1.
     - the change was not built
   * - S3
     - The 0.42/20 µm PMOS pull-ups of the bias reference's start-up node are outside the kit model's range at ss (negative Pclm), which shows only with ngspice's model checks on.
     - minor
     - One 0.55/20 µm pull-up, overridden by a 16/1 µm sense device.
     - a run of the wake-up deck at slow_cold with model checks on, outside CI, which completed with no fatal model error
   * - S4
     - With the bias not yet up, the run and live detectors have no sink, so the current that the reconnected Miller capacitors cause can disarm the latch before the kick has flowed.
     - minor
     - The run detector is fed through a PMOS whose gate is on pbias, so it cannot rise before the OTA bias is up.
     - wakeup at the four corners and the probe plots

Review of the signed-off macro
------------------------------

The signed-off macro was reviewed by reading its netlists, benches, layout script, model, logic and documents, by a clean-clone run of ``.ci/run``, and by runs outside the locked set (cold wakes at nominal supply, a second set of mismatch seeds, the extreme trim codes under mismatch).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The system bench counted clk_out edges inside the counter's own synchronised enable, so a window of the wrong length or place passed. With an ideal clock and the planted one-cycle-short window, count and window edges were both 95.
     - serious
     - The measure takes the window from the clk_ref edges (blank_cycles + 1 edges after pd falls, window_cycles long), fails when the logic's enable or ready is more than 5 ns from its clk_ref edge or pd leaves its timing, and counts the edges that the synchroniser admits (edge k when edge k − 2 lies inside).
     - system at every corner, and the tests of ``benches/measure.py`` with a one-cycle-short and a one-cycle-late window, which fail
   * - R23
     - The logic testbench's reference model took the sample time from the guard, so a guard of 12 cycles in the design and testbench gave 0 failures over 1285 checks while 52 conversions lost an edge.
     - serious
     - The model requires three clk_osc edges from the window's close to the sample for every steady clock of at least 0.1364 MHz, independently of the guard. The guard stays at 24 cycles.
     - logic (row logic_bench), and the planted fault ``tests/faults/guard_sixteen_cycles.patch`` (80 failures over 1298 checks)
   * - R24
     - trim_r1 = 15 with trim_r2 = 0 at slow_cold and 0 °C stops the clock or limit-cycles under mismatch, because (R1 + R2)/R1 falls to about 16 and OTA1's offset decides whether I_tot exists.
     - serious
     - The trim decoder clears bit 2 of trim_r1 when trim_r1 is 12 or more and trim_r2 is 3 or less, so the slowest decoded pair is 11 and 0 with (R1 + R2)/R1 about 17.4. The calibration procedure chooses only the 208 pairs outside that corner.
     - ``make trim-slowest``, the pins 15 and 0 over 20 seeds at slow_cold and 0 °C, recorded in ``results/trim_slowest.txt`` (19 seeds settle at 0.191 to 0.594 MHz, seed 17 does not settle and stays listed in ``signoff/pending``)
   * - R25
     - The model's per-volt terms are fitted at the corner's own temperature and applied at every temperature. Fitted at 0 °C at slow_cold they predict −1.31 % from 1.62 to 1.98 V at 37 °C, where the recorded transistor sweeps give +0.23 % at 35 °C, so the datasheet's vdd regulation rests on the wrong figure.
     - serious
     - A nominal model run takes its core and ramp blocks at 1.62 and 1.98 V at every temperature, and every per-volt term is a temperature curve. The model of slow_cold now gives +0.234 % at 35 °C against +0.230 % on transistors.
     - model at every corner (figures supply_change_pct and vdd_c_per_v), and ``make temperature-sweep``, which compares the model of slow_cold and slow_cold_high with the transistor clocks of both corners
   * - R26
     - The fit freezes the noise of each calibration count into the part, about 0.18 °C at 3σ at 45 °C for single 5 ms counts, which the inaccuracy leaves out.
     - serious
     - Each calibration point averages 100 conversions. The model takes the noise of that mean from the .noise spectrum of the seed's own core, and inaccuracy_c adds three times the frozen error to the systematic error. The frozen error at 0 and 70 °C is printed apart (calibration_0c_c, calibration_70c_c) and judged by no row.
     - model (rows inaccuracy and inaccuracy_stretch) and its tests of the frozen error and of the mean of many windows
   * - R27
     - The wiring between the drawn cells is in no netlist. tfc_top carries no load on vcap, charge, discharge, phase, phaseb, itot, icomp, vth or the power-down lines, and tfc_timing's own row loads vcap with the schematic comparator. With tfc_comp extracted there and about 4.4 fF of route, vcap_load reaches 40.0 fF at tt and 40.8 fF at fast_hot.
     - serious
     - Estimated loads on every net between cells in tfc_top, from a stated floorplan and the pins that the layout script draws on the ring edges. tfc_timing's configuration lists tfc_comp and tfc_mirror with their layouts and carries the vcap route. vcap's switches sit under the capacitor's centre (design notes, "Wiring between the drawn cells").
     - vcap_load at the four corners, and every macro bench
   * - R28
     - The system deck held pd high only for the operating point, and the logic's output started at zero, so pd dipped for about 3 ns before reset.
     - minor
     - The logic leaves as pd_n through a bridge that maps zero and unknown to pd high, and the initial condition is gone.
     - system at every corner, whose measure fails when pd dips before its release
   * - R29
     - The flow cut every crossing with an asynchronous clock group, so the Gray bus's skew was unbounded, and a comment gave 16 guard cycles.
     - minor
     - False paths from clk_ref to clk_osc (window_enable and osc_run), a maximum delay of one clk_osc period on gray_code to gray_meta without clock latency, and the comment made current.
     - flow (rows setup_slack, hold_slack and routing)
   * - R30
     - The datasheet's one-count bound was stated for every clock below 0.136 MHz, but below 0.091 MHz two, and below 0.045 MHz three, admitted edges can fall after the sample.
     - minor
     - The datasheet gives the bound with its range, 0.091 MHz and up at 1 MHz clk_ref, scaling with clk_ref.
     - directed logic testbench cases at 0.1, 0.08 and 0.04 MHz, which print the most admitted edges after the sample (0, 1 and 2 in RTL, where no flop goes metastable)
   * - R31
     - The count's quantisation is taken at one window phase, the comparator's jitter is half what it is, ΔV_BE comes from a separate pair, and the model_agreement figures given for three corners were taken at 0 and 70 °C.
     - minor
     - Every count opens at its own seeded phase, each decision error moves both ramps, ΔV_BE is the core's own (a lone 1:8 pair stays as a check), and model_agreement is taken at 37 °C at every corner.
     - model at every corner (row model_agreement) and over 20 seeds at tt, and the planted fault of a Q2 unit with its emitter on vss
   * - R32
     - The layout wastes area and leaves two small systematic offsets: mirror bands as tall as their tallest device of either type, the comparator's well bridged over part of its load row, msink off the centroid of its copies, a floating pdb stub in tfc_timing, unnamed rule constants and a netlist-driven spine search.
     - minor
     - Spines and pins given per cell, short and tall rows apart in the mirror, an nmos-only gain band under the loads, msink in two halves about six copies, no pdb port on tfc_timing, the rules named (design notes, "Layout rework").
     - drc and lvs of the three cell configurations, comp_delay, vcap_load and mirror_ratio, and the planted fault of tfc_mirror
   * - R33
     - Twenty further seeds at tt give σ(f) of 5.7 % against the 5 % budget, with OTA1's offset and the M1/M2 mirror sharing it.
     - minor
     - M1, M2, their copies and OTA1's pair were sized by Pelgrom in three attempts, which reached 2.45 to 2.77 % σ(f) but slowed wake-up to 12.2 µs at slow_cold, so the core keeps its 4/4 µm mirror and 20/4 µm pair and the spread stays above the 4 % aim at 6.74 % (design notes, "Parts of the clock's spread" and "Spread of the clock against wake-up time"). Listed in ``signoff/pending``.
     - ``make mismatch`` (oscillator and offsets over 20 seeds at tt, with OTA1's offset and the M1/M2 share printed apart)
   * - R34
     - The curvature was put on R1's short units, whose end resistance gives R1 a tc2 of about 5.6 ppm/K² against R2's 1.2.
     - serious
     - R1's fixed part is two R2 units and one step pair. Under the model set that signoff uses the unit ends carry no temperature coefficient, so the change makes I_tot more concave there, and the error after the 32/42 °C fit stays at −1.19 to −1.45 °C at 0 °C and −0.98 to −1.12 °C at 70 °C on the present core (``make temperature-sweep`` at commit 335da2b), mostly from the comparator loop's delays (design notes, "R1 on R2's temperature law" and "Parts of the error after the fit over 0 to 70 °C"). The correction's shape belongs to the curvature-corrected mode, which is not built.
     - ``make resistor-law`` and ``make temperature-sweep``
   * - R35
     - The correction's constant and linear parts take fast_hot above the frequency row and the sensitivity down.
     - serious
     - Not taken. It belongs to the curvature-corrected mode, which is not built.
     - none yet
   * - R36
     - One fixed scale of the correction cannot reach 0.15 °C at every corner.
     - serious
     - Not taken. It belongs to the curvature-corrected mode, which is not built.
     - none yet
   * - R37
     - The fit's frozen calibration error dominates at 0 and 70 °C.
     - serious
     - The model prints the frozen calibration error at 0 and 70 °C apart (calibration_0c_c and calibration_70c_c) for the prescribed 100 averaged conversions, beside the systematic error (case R26).
     - model at every corner
   * - R38
     - A square-law generator does not fit the power budget and loads both gate lines.
     - serious
     - Not taken. It belongs to the curvature-corrected mode, which is not built.
     - none yet
   * - R39
     - With vref missing, leakage at fast_hot flips the comparator and the clock runs slowly, so a count of zero does not detect it.
     - minor
     - None in the circuit. The datasheet says so (Normal operation).
     - none
