TFC temperature-to-frequency converter
======================================

TFC is a hard macro on SKY130 (sky130A) for the temperature sensor of a wearable clinical thermometer. It turns die temperature into a rail-to-rail clock of about 1.9 MHz at 37 °C that rises by about 1 %/°C, and the conversion logic tfc_ctrl counts that clock in a window of the system's reference clock. The macro runs from a 1.62 to 1.98 V supply and a 1.2 V reference, works from 0 to 70 °C, and is accurate over 30 to 45 °C after a two-point calibration of count against temperature.

Design
------

The core is an intrinsically referenced temperature-to-current converter. Q1 and the eight units of Q2 (pnp_05v5, emitter ratio 1:8) carry equal currents, and OTA1 forces the difference of their base-emitter voltages, V_PTAT = (kT/q) ln 8, across R1. A second loop (OTA2 and the PMOS M3) copies V_BE − V_PTAT onto R2 and takes that current from a copy of the PTAT current, so the core delivers

.. code-block:: text

   I_tot = [V_PTAT (R1 + R2)/R1 − V_BE] / R2

with (R1 + R2)/R1 near 21.5. I_tot rises by about 1 %/°C at 37 °C and would reach zero near −62 °C. R1 and R2 are strings of res_high_po units with 16-step sense taps, so the trims move the resistance that each amplifier senses without a switch in the current path. The fixed part of R1 is made of R2's own units, so the ratio moves little with temperature or with the resistor corner.

A cascoded mirror charges and discharges the timing capacitor C_T (four cap_mim_m3_1 units, about 2.14 pF) with 2 I_tot. A continuous-time comparator compares v_cap with a threshold that a tap mux takes from a resistor ladder on vref, at 5/6 vref while charging and 1/2 vref while discharging. The period is

.. code-block:: text

   T = (ΔV + S_ch t_H + S_dis t_L) (1/S_ch + 1/S_dis),   ΔV = vref/3

where S_ch and S_dis are the slopes of the two ramps (2 I_tot over C_T and the wiring and gate capacitance on v_cap) and t_H and t_L are the loop delays from v_cap crossing each threshold to the reversal of its ramp. The count of a window of N_ref cycles of clk_ref is N_ref f_osc / f_ref, so the reading depends on vref and on the reference clock, and both must be stable between calibration and use.

Normal operation
----------------

The system holds tfc_ctrl in reset until clk_ref runs, then raises start. tfc_ctrl releases pd, waits blank_cycles cycles of clk_ref while the macro wakes up, and counts rising edges of clk_out for window_cycles cycles. It takes the count 24 cycles after the window closes and raises ready. In single-shot mode it raises pd again one cycle later, so the macro draws only its power-down current between conversions. With continuous high it starts the next conversion, with its own blanking, without power-down.

The host converts each count into temperature with the two calibration counts taken at 32 and 42 °C (see Calibration). A count of zero means that the clock did not run. A count of zero does not detect a missing vref: in runs of the whole macro with vref at 0 V or left open, the clock stopped at tt and slow_cold but kept running slowly at fast_hot, where leakage flips the comparator, so a count above zero is read there. These runs are not among the macro's benches. The system must supply vref within its limits (see Pins).

Pins
----

Macro (tfc_top)
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vref
     - in
     - Reference, 1.2 V nominal, at most 6 µA, from a source of at most 100 Ω
   * - pd
     - in
     - Power-down, active high
   * - trim_r1[3:0]
     - in
     - R1 trim (sensitivity), ±16 % in 2 % steps, code 8 at mid range. Codes 12 to 15 act as 8 to 11 while trim_r2 is 3 or less
   * - trim_r2[3:0]
     - in
     - R2 trim (level), ±16 % in 2 % steps, code 8 at mid range
   * - clk_out
     - out
     - Temperature clock, rail to rail, for tfc_ctrl and at most 50 fF

Conversion logic (tfc_ctrl)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - Reference clock, 1 MHz nominal, at most 4 MHz
   * - rst_n
     - in
     - Reset, asserted asynchronously and released through a two-flop synchroniser
   * - start
     - in
     - Starts a conversion. Sampled on clk_ref while no conversion runs
   * - continuous
     - in
     - High to repeat conversions without power-down
   * - blank_cycles[7:0]
     - in
     - Wake-up blanking in clk_ref cycles. Must cover the wake-up time (20 at 1 MHz)
   * - window_cycles[15:0]
     - in
     - Window in clk_ref cycles (5000 for 5 ms at 1 MHz). Values below 8 are taken as 8
   * - clk_osc
     - in
     - clk_out of the macro
   * - pd
     - out
     - Power-down of the macro, high after reset
   * - count[15:0]
     - out
     - Rising edges of clk_osc in the last window, saturating at 65535
   * - ready
     - out
     - count is valid. Falls when the next conversion starts

Electrical characteristics
--------------------------

The least, typical and greatest figures are taken over the four sign-off corners with both trims at code 8: tt (1.8 V, 37 °C, vref 1.2 V), slow_cold (ss, 1.62 V, 0 °C, vref 1.23 V, resistors and capacitors high), slow_cold_high (ss, 1.98 V, 0 °C, vref 1.23 V, resistors and capacitors high) and fast_hot (ff, 1.98 V, 70 °C, vref 1.17 V, resistors and capacitors low). The typical figure is the one at tt. A row with a temperature in its conditions is run at that temperature at every corner. A row with only a typical figure is run at tt alone.

The source column names the run. "Extracted" means that tfc_comp, tfc_timing and tfc_mirror are simulated from their layout (capacitance only) inside the macro and the other cells from their schematics with estimated wire loads. "Model" means the error and noise model of ``model/``, whose parameters come from block simulations of the same cells at the same corner. Sign-off is ``signoff run signoff/tfc.toml`` in a clean-clone run of ``.ci/run`` at commit 6067116.

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 10 23

   * - Parameter
     - Least
     - Typical
     - Greatest
     - Unit
     - Source
   * - Clock frequency, 37 °C
     - 1.447
     - 1.870
     - 2.488
     - MHz
     - Extracted, sign-off
   * - Clock spread, 37 °C, 10 mismatch seeds at tt, mean ± 3σ
     - 1.562
     -
     - 2.137
     - MHz
     - Extracted, sign-off
   * - Sensitivity (f42 − f32)/(10 f37)
     - 0.972
     - 0.984
     - 0.995
     - %/°C
     - Extracted, sign-off
   * - Clock at 0 °C and at 70 °C, whole macro at tt
     - 1.165
     -
     - 2.458
     - MHz
     - Extracted, sign-off (system bench)
   * - Period change, vdd 1.62 to 1.98 V, 37 °C
     -
     - 0.025
     -
     - %
     - Extracted, sign-off
   * - Comparator delay at the ramp slope, 37 °C
     - 10.31
     - 11.68
     - 13.95
     - ns
     - Extracted, sign-off
   * - Wake-up, pd falling to a settled clock
     - 2.81
     - 3.48
     - 5.70
     - µs
     - Extracted, sign-off
   * - Start-up on a 100 µs supply ramp with pd low
     - 0.69
     - 0.80
     - 1.60
     - µs
     - Extracted, sign-off
   * - Power from vdd and vref, converting, 37 °C
     -
     - 108.8
     -
     - µW
     - Extracted, sign-off
   * - Current from vdd and vref, pd high, 37 °C
     -
     - 8.1
     -
     - nA
     - Extracted, sign-off
   * - Phase margin, PTAT core loop
     - 59.9
     - 63.3
     - 73.3
     - °
     - Extracted, sign-off
   * - Phase margin, CTAT loop
     - 68.9
     - 69.5
     - 69.5
     - °
     - Extracted, sign-off
   * - Count error of a conversion, 12.5 µs window
     - 0
     - 0
     - 0
     - counts
     - Extracted, sign-off (system bench)
   * - Error after the fit, 30 to 45 °C, worst of 20 seeds at tt
     -
     - 0.145
     -
     - °C
     - Model, sign-off (systematic error plus the 3σ frozen calibration error of 100 averaged conversions)
   * - Error after the fit, 30 to 45 °C, nominal seed
     - 0.042
     - 0.044
     - 0.047
     - °C
     - Model, make temperature-sweep
   * - Model period against transistors, 37 °C
     - 0.051
     - 0.056
     - 0.064
     - %
     - Model, sign-off
   * - Error after the fit, 0 °C, nominal seed
     - −1.45
     - −1.31
     - −1.19
     - °C
     - Transistors, make temperature-sweep
   * - Error after the fit, 70 °C, nominal seed
     - −1.12
     - −1.02
     - −0.98
     - °C
     - Transistors, make temperature-sweep
   * - Counts per °C, 5 ms window, 37 °C
     - 71.8
     - 92.1
     - 121.0
     - counts/°C
     - Model, make temperature-sweep
   * - Reading per mV of vref, 37 °C
     - −0.081
     - −0.079
     - −0.076
     - °C/mV
     - Model, make temperature-sweep
   * - Noise of one 5 ms reading (estimate)
     - 0.046
     - 0.047
     - 0.049
     - °C rms
     - Model, make temperature-sweep

The rows marked sign-off come from ``signoff run signoff/tfc.toml`` at the commit named above, run on 2026-12-24 with the model on its path. The rows marked make temperature-sweep come from the recorded sweep (``results/temperature_sweep.txt``, ``make temperature-sweep`` at commit 335da2b), made on the present core with the model's supply curves and the estimated routes between cells. Over 0 to 70 °C the error after the fit misses the 0.3 °C aim of the plain mode at every corner, mostly through the comparator loop's delays, as the design notes explain ("Parts of the error after the fit over 0 to 70 °C"). The wake-up stretch goal of 5 µs is met at tt, slow_cold_high and fast_hot and missed at slow_cold (5.70 µs). There the cold wake takes 4.00 µs, and the wake after a run misses because its period 4.59 µs after pd falls lies 0.200 % from the settled one, just outside the 0.2 % band, in the tail of the CTAT loop's recovery. The binding limit is 20 µs.

Conversion timing
-----------------

Every step of tfc_ctrl is counted in clk_ref cycles, so a slow or stopped oscillator never stalls a conversion.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Step
     - clk_ref cycles
   * - start sampled to pd low
     - 0 (same edge)
   * - pd low to window open
     - blank_cycles + 1
   * - Window
     - max(window_cycles, 8)
   * - Window closed to count sample
     - 22
   * - Window closed to ready
     - 24
   * - ready to pd high (single shot)
     - 1

The count is sampled 22 cycles after the window closes and ready rises two cycles later. The counter can still take two clk_osc edges after the close through the enable's synchroniser, and a third if its first flop resolves late. At 1 MHz the 22 µs hold three periods of any clock of at least 0.136 MHz. With blank_cycles at 20 and window_cycles at 5000 a conversion takes 5045 cycles, 5.05 ms at 1 MHz. The count is held in a Gray-coded counter in the clk_osc domain and read through a two-flop synchroniser once it is still, so no bit can be caught mid-change. The counter is cleared whenever no conversion runs, so a stopped clock reads zero.

tfc_ctrl is timed for clk_ref up to 4 MHz by the stock OpenROAD flow for sky130hd at the slow and fast corners with a 5 % derate, with clk_ref at 4 MHz and clk_osc at 5 MHz (``make flow``). Every step scales with the clk_ref period, so the guard covers clocks down to 3 f_ref/22. Every permitted trim pair needs clk_ref of at most 1 MHz. At 4 MHz the guard covers clocks down to 0.545 MHz, which includes code 8 at every locked corner (0.914 MHz at slow_cold and 0 °C, system bench). blank_cycles must cover the wake-up time at the chosen clk_ref, and window_cycles f_osc/f_ref must stay below 65535.

The count is within one count of the rising edges of clk_out in the window for every clock of at least 0.091 MHz with clk_ref at 1 MHz. At or above 0.136 MHz every edge that the synchroniser admits is in the counter before the sample, and the one count is the synchroniser's uncertainty at the window's ends. Between 0.091 and 0.136 MHz the edge admitted by a late resolution can step the counter as it is sampled, and the Gray code then gives the count before or after it. Below 0.091 MHz the count can be short by two, and below 0.045 MHz by three. The three limits scale with clk_ref as 3 f_ref/22, 2 f_ref/22 and f_ref/22. The logic testbench's directed cases at 0.1, 0.08 and 0.04 MHz, in RTL where no flop resolves late, leave 0, 1 and 2 admitted edges after the sample.

The 5 ms conversion is carried by the model, which computes the counts of a 5000-cycle window, and by the logic testbench, which runs windows of 5000 and 65535 cycles against its reference model. The whole macro with tfc_ctrl is simulated on transistors at every corner (system bench) with clk_ref at 4 MHz, blank_cycles 40 and a 50-cycle (12.5 µs) window. Its measure takes the window from the clk_ref edges, holds the logic's enable and ready to them within 5 ns and pd to its release, and compares the count with the clk_out edges that the synchroniser admits. No transistor run of a full 5 ms window has been made.

Power-down and wake-up
----------------------

With pd high every bias current is off, the ladder is opened at its vss end and C_T is held at vss, so the supply current is leakage only. When pd falls, a start-up kick into Q1's emitter starts the core once, a latch keeps the kick off until pd rises again, and the clock settles within the wake-up time of the table. blank_cycles must cover it. 20 cycles at 1 MHz are above the greatest wake-up time at the corners (5.70 µs at slow_cold). vref must come from a source of at most 100 Ω, because the ladder's current steps from zero to about 4.4 µA at every wake-up.

.. figure:: wakeup.png

   pd, I_tot and v_cap through a cold wake at tt and 37 °C, slow_cold and 0 °C and fast_hot and 70 °C (``make wake-plots``, then ``make wake-figure``). The peak of I_tot just after pd falls comes from the OTAs' Miller capacitors, which are held at vss in power-down and pull both gate lines down when they reconnect. The figure shows the present core (``make wake-plots`` and ``make wake-figure`` at commit 335da2b, schematic cells). The plots of that run at the four corners and 0, 37 and 70 °C show one kick in every wake and no ringing of I_tot (design notes, "Wake-up at slow_cold and the CTAT loop").

Calibration
-----------

Accuracy comes from a two-point fit of count against temperature, taken at 32 and 42 °C with the trim codes that will be used afterwards. With N32 and N42 the counts at those temperatures, a count N reads as

.. code-block:: text

   T = 32 °C + 10 °C × (N − N32) / (N42 − N32)

Each calibration count is the mean of 100 consecutive conversions in continuous mode (about 0.5 s). The fit carries each point's error into every reading, weighted by (42 − T)/10 and (T − 32)/10. With 100 conversions a point carries 0.023 °C rms, which leaves 0.09 °C at 3σ at 45 °C, and about 0.36 °C at 0 °C and 0.32 °C at 70 °C, where the fit extrapolates (model, ``make model-seeds``). The model's inaccuracy figure adds this frozen calibration error at 3σ to the systematic error of each seed.

The trims only centre the clock and its slope, and the fit removes what is left. At tt and 37 °C each code of trim_r1 moves the frequency by about −4 % and the sensitivity by about +0.033 %/°C, and each code of trim_r2 moves the frequency by +2.2 % near code 8 (+4.2 % from code 0 to 1) and the sensitivity by about −0.033 %/°C near code 8 (−0.077 %/°C from code 0 to 1) (``make trim-sweep``, ``results/trim_sweep.txt``, each trim with the other at code 8). The two trims are coupled, so both codes are solved together. A part is centred as follows:

1. Take N32 and N42 at codes 8 and 8.
2. Form the clock at 37 °C, f37 = (N32 + N42) / (2 t_window), and the sensitivity, S = 100 (N42 − N32) / (5 (N32 + N42)) %/°C.
3. For each of the 208 permitted pairs of codes (every pair except trim_r1 of 12 or more with trim_r2 of 3 or less), predict the clock as f37 times the frequency ratios of both codes to code 8 in the trim sweep, and the sensitivity as S plus the sensitivity steps of both codes from code 8. Choose the pair whose prediction minimises (f / 1.9 MHz − 1)² + (S / (1 %/°C) − 1)².
4. Take N32 and N42 again at the chosen codes. Only this second pair enters the fit.

The prediction in step 3 treats the two trims as independent, which the trim sweep, run one trim at a time, does not test. Whatever it misses is removed by the second calibration, because the fit never uses the prediction.

The core limits the pairs. At trim_r1 of 12 or more with trim_r2 of 3 or less, (R1 + R2)/R1 falls to 16 to 17, so near V_BE/V_PTAT at 0 °C that I_tot is a small difference and OTA1's offset, multiplied by (R1 + R2)/R1, decides whether the clock runs at all. Under mismatch the pair 15 and 0 can stop the clock or let it run at a few tens of kilohertz at slow_cold and 0 °C (design review, case R24). The trim decoder therefore clears bit 2 of trim_r1 in that corner of the code plane, so those pins act as trim_r1 − 4 and no setting of the pins can take the clock there. The calibration procedure never chooses such a pair. The slowest permitted pair is trim_r1 = 11 with trim_r2 = 0, which the pins 15 and 0 also give. Over 20 mismatch seeds at slow_cold and 0 °C (``make trim-slowest``, ``results/trim_slowest.txt``, extracted) every seed settles within 0.2 % at 0.166 to 0.639 MHz, above the 0.136 MHz that the sample guard covers. The fastest pair (trim_r1 = 0, trim_r2 = 15) gives 4.55 MHz at fast_hot and 70 °C (``make trim-fastest`` at commit eac3b49, ``results/trim_fastest.txt``), below the 5 MHz at which tfc_ctrl is timed and tested. The sensitivity row of 0.8 to 1.5 %/°C holds at code 8. On the present core the trim sweep at tt and 37 °C (``make trim-sweep`` at commit eac3b49, ``results/trim_sweep.txt``) gives 0.758 and 0.782 %/°C at trim_r1 codes 0 and 1 with trim_r2 at 8, below the row, and 0.808 to 1.263 %/°C at codes 2 to 15. The clock runs from 2.594 MHz at trim_r1 code 0 to 1.392 MHz at code 15. Every trim_r2 code with trim_r1 at 8 stays inside the row, at 1.407 %/°C (code 0, 1.452 MHz) to 0.806 %/°C (code 15, 2.132 MHz). A part that needs trim_r1 below 2 to centre its clock reads with less than 0.8 %/°C, which the two-point fit calibrates but which lowers the counts per °C by up to 23 %.

Resolution
----------

A count is one rising edge of clk_out in the window, so with a 5 ms window one count is 1/(f_osc × 5 ms × S). The model gives these counts per °C at 37 °C at each corner (``make temperature-sweep``, ``results/temperature_sweep.txt``), with trims at code 8:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - Counts per °C
     - °C per count
   * - tt
     - 92.1
     - 0.0109
   * - slow_cold
     - 72.0
     - 0.0139
   * - slow_cold_high
     - 71.9
     - 0.0139
   * - fast_hot
     - 121.0
     - 0.0083

A longer window gives proportionally more counts per °C. The quantisation of the two calibration counts and of the reading is included in the model's inaccuracy figure.

Reference and supply
--------------------

The swing ΔV is vref/3 while I_tot does not depend on vref, so the count scales nearly as 1/vref, and a change of vref between calibration and use reads directly as temperature. The model gives −0.081 to −0.076 °C for each mV of vref at 37 °C over the four corners, so vref must hold within about 1.2 mV over the life of a calibration to keep this error within 0.1 °C. Its drift over 30 to 45 °C enters in the same ratio, but only the part that is not linear in temperature survives the fit.

The supply enters through the comparator's delays and the output resistance of the mirrors. The model carries the supply terms of its blocks as curves over temperature, from block simulations at the corner's vdd and at the other end of the range at every temperature it simulates. From 1.62 to 1.98 V at 37 °C it gives a clock change of −0.049 % at tt, +0.191 % at slow_cold and slow_cold_high and −0.217 % at fast_hot (model bench of the sign-off run named above). At slow_cold it predicts +0.219, +0.198, +0.180 and +0.165 % at 30, 35, 40 and 45 °C, where the recorded transistor sweeps at 1.62 and 1.98 V give +0.231, +0.207, +0.199 and +0.174 % (``make temperature-sweep`` at commit 335da2b, ``results/temperature_sweep.txt``). The reading moves by −0.14 °C per volt at tt, +0.63 at slow_cold, +0.43 at slow_cold_high and −0.73 at fast_hot, at 37 °C, so vdd must hold within about 140 mV between calibration and use to keep this error within 0.1 °C, and over the whole supply range the error is at most about 0.26 °C. The supply bench gives a period change of 0.025 % from 1.62 to 1.98 V at tt, and the supply row is judged at tt only. At the sf corners the comparator's delay moves by 1.09 ns from 1.62 to 1.98 V (``make crossings`` at commit eac3b49, ``results/crossings.txt``), about 0.2 % of the period there, and at tt and 0 °C by 2.70 ns.

The count of a window is N_ref f_osc/f_ref, so the reading moves by −1.01 to −1.03 °C for each % of clk_ref. The same clock must serve calibration and use, and its drift between them must stay within 100 ppm for 0.1 °C. The reading moves by −0.076 to −0.081 °C per mV of vref. The macro is simulated with vref from 1.17 to 1.23 V, and calibration removes its absolute value. Between calibration and use vref must hold within 1.2 mV for 0.1 °C, and its noise averaged over a 5 ms window must stay below about 0.27 mV rms, so that it adds at most 10 % to the noise of a reading.

Noise
-----

The model estimates the noise of one 5 ms reading from .noise spectra of the core, the mirror and the comparator at each corner's operating point, the PNP flicker and the thermal noise of the poly resistors included, integrated from 0.1 Hz up, so drift slower than 10 s is not included. One reading carries 0.047 °C rms at 37 °C at each of the four corners (0.0466 to 0.0474), beside a count step of 0.0083 to 0.0139 °C. Most of it is low-frequency noise of the core and its mirror. The comparator's share, with each decision error also setting the height of the next ramp, is about 0.001 °C rms. Because the noise is 1/f, averaging helps slowly: a calibration point averaged over 1, 16, 100 and 200 conversions carries 0.047, 0.033, 0.023 and 0.019 °C rms at tt. These are estimates from small-signal spectra (model bench of the sign-off run named above). No transient noise run has been made.

What was not run
----------------

- No transistor run of a full 5 ms conversion. The window is carried by the model and the logic testbench.
- Only tfc_comp, tfc_timing and tfc_mirror are drawn. The core, the OTAs, the start-up circuit and the ladder are simulated from their schematics with estimated wire loads, and no layout of the whole macro exists.
- Extraction is capacitance only. Wire resistance is not extracted.
- Mismatch is run at tt over 20 seeds for the oscillator, the sensitivity, the comparator, wake-up and the offsets, at slow_cold_high for wake-up, and for the model at tt (``results/mismatch.txt``, ``results/model_seeds.txt``). It is not run at the other corners.
- The records were made again on the present core (R1's fixed part on R2's law and the replica of the R1 tap path): mismatch, the slowest and fastest trim pairs, the core loop's margins, the crossings, the trim sweep, the temperature sweep, the model's seeds and the wake plots (``results/``, each naming the command that made it). The figures of this datasheet name their run.
- The supply, active power and power-down current rows are judged at tt only.
- The noise figure is an estimate from .noise, not a measurement of repeated readings.
- Aging, package stress and self-heating are not modelled.

Plots
-----

.. figure:: temperature_sweep.png

   clk_out from 0 to 70 °C at the four corners, transistors and model, trims at code 8 (``make temperature-sweep``, then ``make model-plots``).

.. figure:: model_seeds.png

   The model's reading error after the fit at 32 and 42 °C over 30 to 45 °C for 20 mismatch seeds at tt (``make model-seeds``, then ``make model-plots``).

.. figure:: layout.png

   The drawn cells tfc_comp, tfc_timing and tfc_mirror (``make layout``).
