Design notes
============

Each failure met while designing the macro is kept here with its cause and its fix. Figures are from ``signoff sim signoff/tfc.toml BENCH --corner CORNER`` on the cells of their time, all schematic until the oscillator core was drawn and with tfc_mirror, tfc_timing and tfc_comp extracted after that, unless a note says otherwise. The wake-up plots come from ``make wake-plots``, which runs ``benches/wake_nodes.sp`` (the gate lines, the latch nodes, the OTA inputs, I_tot and v_cap through a cold wake and a wake after a run) at the four corners at 0, 37 and 70 °C outside CI. In its last run every one of the 24 wakes armed the kick once and never again.

CTAT loop unstable with a large nulling resistor
------------------------------------------------

The first OTA2 had a 40 µm capacitor side (3.2 pF) and a 300 µm nulling resistor (about 280 kΩ). Above the zero near 180 kHz the loop gain of the CTAT loop flattened at about +12 dB, so it crossed unity near 8 MHz, and ctat_loop printed −123° at trim code 15 at tt. I_C rang at about 5.5 MHz in every transient, the ramps on C_T were bent, and the oscillator printed 0.62 %/°C and a period change of 1.98 % while the core alone gave 1.08 %/°C.

The resistor is now 40 µm (about 38 kΩ, near twice 1/g_m of the second stage), which keeps the plateau below unity, and the capacitor side is 60 µm (7.2 pF). ctat_loop then prints 51.6° at slow_cold, 60.8° at tt and 65.3° at fast_hot, and sensitivity prints 1.02 %/°C at tt.

Zero-current state in the mirror
--------------------------------

The first mirror took its NMOS cascode bias from a PMOS copy of its own PMOS reference, and fed that reference through an NMOS cascode on the same bias line. With no current in either branch the circuit is stable, and it only started because the power-down clamps happened to release it. Adding decoupling capacitance on the gate lines stopped the oscillator outright (itot at 1.53 V, no clock).

The NMOS units are now self-cascodes (a short wide device over a long narrow one, both on the itot gate line), which need no bias line. The PMOS cascode bias is fed by one of these NMOS units, so every branch conducts as soon as I_tot flows.

Loop benches on a free-running oscillator
-----------------------------------------

The first core_loop and ctat_loop decks instantiated the whole macro. A running relaxation oscillator has no operating point, so gmin and source stepping failed and ngspice fell back to a transient operating point taken mid-cycle, which gave phase margins of 134° and −123° for neighbouring trim codes. The loop decks now hold v_cap and the threshold at mid ramp with sources, so the core, its mirror load and the comparator bias have a true operating point.

Simulator scatter on the period
-------------------------------

With ngspice's default tolerances and a 2 ns TMAX the period scattered by 1.7 ns rms (0.3 %), so the wake-up bench never saw eight periods within 0.2 % of each other. A 0.5 ns TMAX cut it to 0.34 ns at 2.3 times the run time. reltol = 1e-4, set for every bench in ``[spice]``, cuts it to 0.03 ns at the original run time (55 s for 30 µs at tt).

Supply dependence of the charge source
--------------------------------------

With the CTAT loop stable the period still changed by 0.71 % from 1.62 to 1.98 V at tt. OTA1's input moved only 11 µV, and the core's I_tot moved 0.1 % in a DC sweep. The charging slope rose 1.4 % while the discharging slope fell 0.6 %. A DC sweep of the mirror alone showed the charge source rising 0.86 %: 0.5 % from the NMOS unit that feeds the PMOS reference, whose drain sits at vdd − V_SG, and the rest from the output cascode.

A true PMOS cascode was added to the charge source. Its first bias diode (0.42/8 µm) put the cascode gate 1.24 V below vdd, so at 1.62 V the cascode left saturation near V_H and the slope sagged at the top of each ramp. A 0.42/2 µm diode brought the period change to 0.56 %. A wider and shorter top device in every NMOS self-cascode (16/0.5 µm instead of 4/1 µm) raised the output resistance of the feed unit, and the supply bench then printed 0.17 %.

Comparator
----------

Cross-coupled preamplifier loads made the decision too slow, so the loads are diodes. Short-channel mirrors in the gain stage moved the offset by 4 mV with vdd, so every mirror has l = 1 µm. A 2 µA tail was too slow for the 20 ns row at slow_cold, so the tail is 4 µA from a 2 µA bias. The V_L tap of the ladder takes 17 ns at tt (38 ns at slow_cold) to settle after the tap mux switches, which is longer than the 10 ns aimed at but well inside the half period.

Comparator delay taken against a moving threshold
-------------------------------------------------

The first delay measure took each crossing of v_cap and v_th as a decision. The tap mux pulls v_th below v_cap for a fraction of a nanosecond each time charging starts, and that glitch counted as a decision answered a whole ramp later, so the comparator bench printed 26 ns at tt and 102 ns at fast_hot. Start-up decisions before the oscillator had settled did the same. The measure now takes V_H and V_L as the median levels of v_th in each phase, times v_cap's crossing of those levels, and leaves out decisions before 6 µs. The same records then give 10.3 ns at tt, 12.2 ns at slow_cold and 8.8 ns at fast_hot.

Start-up kick in a limit cycle with OTA1
----------------------------------------

The first start-up circuit pulled the PTAT gate line down with an NMOS whenever a copy of I_P fell below a quarter of its value, and released it above half. At ss, 1.98 V and 0 °C the kick fired every 0.33 µs for as long as the record ran. Plots of the gate lines, the kick node and the OTA bias through wake-up showed the sequence. At pd falling, both Miller capacitors reconnected with their plates at vss and dragged gate_p to 0.75 V and gate_c to 0.6 V, so the core ran at many times its current before the OTA bias existed. The bias reference came up 0.45 µs later, with pbias overshooting to 0.07 V, and both OTAs slewed their gate lines past the operating point to 1.85 V. I_P collapsed, the kick fired into OTA1's output, OTA1 saturated against it, and after each release OTA1 slewed gate_p up from 0.95 to 1.65 V, past the point where I_P is zero, so the kick fired again. The kick and OTA1 fought for the same node, and the hysteresis only set the period of the cycle.

The kick now drives Q1's emitter instead of the gate line. It is two unit currents from pbias into qa through a PMOS switch, so OTA1 sees Q1 above the R1 tap and pulls gate_p down itself. The kick never fights OTA1 and cannot flow before the OTA bias does. A set-reset latch in tfc_startup decides the kick. It is armed while pd is high or while I_P is below about 6 % of its value (node live), and it is disarmed once I_P passes about half its value (node run). Once disarmed it stays off through any dip that does not reach the near-zero level, until pd rises again. The run detector is fed through a PMOS on pbias and a second PMOS on the reference's start-up node, so it cannot disarm the latch before the OTA bias is up and the reference has released its start-up device. Without the second device the current that the reconnected Miller capacitors cause disarmed the latch during the bias overshoot, OTA1 then drove gate_p past the point where I_P is zero, and the latch armed a second kick at tt and slow_cold, 0 °C. The near-zero arm also covers power-up with pd held low. With these changes every wake-up at the four corners settles with one kick, and ss, 1.98 V, 0 °C settles to the 1095 ns period that the start-up bench also reaches.

Miller capacitor plate held at vref in power-down
-------------------------------------------------

To keep the reconnected Miller capacitors from dragging the gate lines down at wake-up, their plates were first held at vref instead of vss in power-down. In runs of copies of the proposed netlists at the four corners, made for the review of the change, it made wake-up slower at every corner (11.1 µs against 5.3 µs at slow_cold), because the capacitor holds the gate line's voltage less that of the first-stage output n1, which is clamped to vss in power-down. Operating values of that difference run from −0.26 to +0.62 V over the corners, so vref stores the wrong charge by 0.6 to 1.5 V while vss is wrong by at most 0.6 V. OTA2 then had to slew its 7.2 pF at about 0.1 V/µs. The hold switch also conducted from vref into vdd during a supply ramp, up to 362 µA at slow_cold with vdd at 0.08 V. The plates stay held at vss.

Bias reference overshoot at wake-up
-----------------------------------

The start-up device of the bias reference pulls pbias down until nbias rises. pbias carries about 2 pF of OTA gates, while the reference's own diode carried one unit current (about 0.27 µA), so pbias overshot to 0.1 V and took 0.7 µs to recover. During that time the OTAs' second-stage loads were many times too strong and slammed gate_p up, which cost about 2 µs of wake-up at slow_cold. The reference now runs at four unit currents through devices four times as wide, with a quarter of the resistance, so every bias voltage is unchanged and pbias recovers within 0.3 µs. The wakeup bench, run before the offset fix below, fell from 5.4 to 3.6 µs at slow_cold and from 5.2 to 2.4 µs at slow_cold_high, for 2 µA more supply current.

A pull-up outside the model's range
-----------------------------------

The start-up node of the bias reference was pulled up by 0.42/20 µm PMOS devices. With ngspice's model checks on, every ss run stops on them with a negative Pclm, which the sign-off runs do not show because they run without model checks. The pull-up is now one 0.55/20 µm device and the sense device that overrides it is 16/1 µm. The wake-up deck at slow_cold, run once with the model checks on, completes with no fatal model error.

OTA1 offset and the clock's spread
----------------------------------

The first OTA had two 5/2 µm pfet_01v8_lvt units a side and a 2/2 over 1/4 µm mirror load. The kit applies MOS mismatch as a threshold shift of A_VT/sqrt(WL), with A_VT of 10.89 mV µm for pfet_01v8_lvt and 3.36 mV µm for nfet_01v8, so the pair alone gave 3.4 mV σ and the load 1.5 mV σ at the input (its g_m is 0.73 of the pair's). Twenty seeds of the offsets bench at tt gave 3.3 mV σ for OTA1, which moved V_PTAT by 6 % σ and spread the clock over 1.45 to 2.42 MHz. The pair is now four 20/4 µm units a side (0.86 mV σ) and the load two composite units of 3/6 over 1.5/12 µm a side, whose g_m is 0.56 of the pair's (0.4 mV σ at the input). The offsets bench gives 0.86 mV σ for OTA1 and 0.91 mV σ for OTA2 over 20 seeds at tt.

Strong-inversion load and the nulling zero
------------------------------------------

A strong-inversion load (2/4 over 1/16 µm) was tried first, to cut its share of the offset further. The second stage copies the load's unit, so its g_m fell to about 9.5 µS, the nulling resistors then left a right-half-plane zero below the crossover, and ctat_loop printed −48° at tt. The load is in moderate inversion instead, and the nulling resistors are sized against the new 1/g_m of the second stage.

Input pair capacitance behind the tap mux
-----------------------------------------

The larger pair puts about 0.37 pF on each input, against 0.03 pF before. The R1 and R2 taps reach the inputs through four levels of minimum transmission gates in series, which sit near 0.75 V, where both devices of each gate are weak at slow_cold. They add up to about 1.5 MΩ there, and the pole of that resistance with the input capacitance, near 300 kHz, brought core_loop to 28 to 40° at slow_cold. OTA1's Miller capacitor went from a 20 to a 35 µm side, which brought the crossover to 200 to 270 kHz. The same pole made the R1 tap lag Q1's emitter by about 0.5 µs at wake-up, so at slow_cold and 0 °C OTA1 kept raising gate_p after the latch had released, I_P fell to near zero and the latch armed a second kick. The mux gates are now four times minimum width. With the faster taps, the 120 µm nulling resistor of OTA1 left the core loop's gain near unity up to 1.4 MHz at trim code 15, where ngspice's loop bench gave 43° at slow_cold. An 80 µm resistor with the same 2.45 pF gives 78 to 108° over the four corners and the three codes, and the core loop no longer rings at wake-up.

Operating points of mismatch samples
------------------------------------

In some sizings Newton, gmin stepping and source stepping all failed on some seeds of the offsets bench, and ngspice's default 10 µs transient fallback returned OTA2 still settling, with offsets of −90 to −180 mV. The offsets deck sets a 200 µs fallback transient (optran), so a sample that needs it settles before its offsets are read.

Parts of the clock's spread
---------------------------

After the 20/4 µm pair the clock still varied by about 6 % σ over 20 seeds at tt (1.67 to 2.13 MHz in ``results/mismatch.txt``), so the offsets bench now takes the spread apart at the core's operating point. Both thresholds come from one comparator and move together (their difference varies by 0.05 % σ), so the period follows I_tot and tfc_mirror's charge and discharge currents. The bench prints OTA1's offset, the M1:M2 ratio error and its share of V_PTAT (V_T ln(I_M1/I_M2)), the error of each copy at the summing node against the devices whose gate it shares, I_tot, each ramp current over I_tot and each amplifier's loaded open-loop gain. A copy error reaches I_tot multiplied by that copy's current over I_tot, 2.2 for I_P and 1.2 for I_C. A fit of I_tot over the seeds gives 3.8 to 4.0 % for each mV of error in V_PTAT.

The table gives σ over the 20 seeds at tt (``signoff sim signoff/tfc.toml offsets --corner tt --samples 20``) for two sizings that were tried and not kept: commit c4dfbc9 (4/16 µm mirror units and NMOS copy, 20/16 µm OTA1 pair) and commit 902e59c (5/20 µm mirror units, NMOS copy of two 4/20 µm devices in series, 20/8 µm OTA1 pair). Both were made before the replica of the R1 tap path. The rest is what a fit of I_tot on the listed parts leaves, mostly R1, R2 and OTA2.

.. list-table::
   :header-rows: 1

   * - Part
     - c4dfbc9
     - Share of I_tot
     - 902e59c
     - Share of I_tot
   * - OTA1 offset
     - 0.58 mV
     - 2.5 %
     - 0.70 mV
     - 2.9 %
   * - M1:M2 ratio
     - 0.43 % (0.12 mV of V_PTAT)
     - 0.5 %
     - 0.34 % (0.09 mV)
     - 0.4 %
   * - I_P copy (xmp_copy1, xmp_copy2)
     - 0.32 %
     - 0.7 %
     - 0.25 %
     - 0.55 %
   * - I_C copy (xmc_copy against M3)
     - 1.17 %
     - 1.4 %
     - 1.16 %
     - 1.4 %
   * - NMOS copy of I_C
     - 0.58 %
     - 0.7 %
     - 0.16 %
     - 0.2 %
   * - Rest
     -
     - 0.9 %
     -
     - 0.9 %
   * - I_tot
     - 0.055 µA of 1.82 µA
     - 3.05 %
     - 0.062 µA of 1.82 µA
     - 3.41 %
   * - Ramp currents of tfc_mirror
     - 2.9 % charge, 1.8 % discharge
     -
     - 3.1 % charge, 1.65 % discharge
     -

In strong inversion a device's current error at a fixed current and W/L falls as 1/L, so those mirror units kept W/L = 1/4, and with it their gate drive, and took the longest channel in the kit's model bins. The continuous models of pfet_01v8_lvt and nfet_01v8 stop at L = 20.2 µm, and a first try with 6/24 µm units and a 32 µm pair stopped at every corner on "could not find a valid modelname". Commit 902e59c has 5/20 µm units, and an NMOS copy of I_C of two 4/20 µm devices in series a side, which act as one 4/40 µm device. tfc_mirror was not changed, yet its charge gain's σ moved from 2.9 to 3.1 % and the correlation of I_tot with the ramp gain from +0.53 to −0.49, because a seed's draws follow the order of the devices in the netlist and the added devices redraw the others. A spread estimated from 20 seeds can therefore move by about a sixth of itself when any device is added.

With the sizes of commit 902e59c, over the 20 seeds at tt (``signoff sim signoff/tfc.toml oscillator --corner tt --samples 20 -j 2``), the clock ran at 1.815 to 2.004 MHz, with a mean of 1.896 MHz and σ of 0.0526 MHz (2.77 %), against 1.914 MHz for the nominal circuit. The frequency_mismatch row gives 1.738 to 2.054 MHz for the mean and three σ. What remained was mostly OTA1's offset, tfc_mirror's ramp currents and the copy of I_C through xmc_copy (2/8 µm, 1.4 % of I_tot).

With those sizes the loaded open-loop gain at tt was 104.3 dB for OTA1 and 103.6 dB for OTA2 (offsets bench, 104.2 to 104.4 dB for OTA1 over the 20 seeds). The table gives the worst phase margin over trim codes 0, 8 and 15 (``signoff sim signoff/tfc.toml core_loop --corner CORNER``, and the same for ctat_loop).

.. list-table::
   :header-rows: 1

   * - Loop
     - Sizes
     - tt
     - slow_cold
     - slow_cold_high
     - fast_hot
   * - core_loop
     - c4dfbc9
     - 70.9°
     - 68.6°
     - 74.8°
     - 66.9°
   * - core_loop
     - 902e59c
     - 68.0°
     - 68.7°
     - 72.0°
     - 64.0°
   * - ctat_loop
     - c4dfbc9
     - 59.7°
     - 60.9°
     - 62.8°
     - 55.8°
   * - ctat_loop
     - 902e59c
     - 59.7°
     - 60.8°
     - 62.8°
     - 55.7°

OTA1 input pair and the start at slow_cold
------------------------------------------

OTA1 was given a 30/20 µm pair (0.50 mV σ for OTA1, 2.45 % σ for the clock over the 20 seeds), but its gates load the R1 tap behind the tap mux. At slow_cold and 0 °C (``signoff sim benches/probes.toml wake_nodes --schematic --corner slow_cold --at temp=0``) the tap (sense1) stayed above Q1's emitter for several µs after the kick, OTA1 held gate_p near 0.9 V, I_P stayed below I_C and I_tot stayed at zero. The clock's first edge came 6.0 µs after pd fell with the 20/8 µm pair, 8.8 µs with a 20/16 µm pair and more than 10 µs with the 30/20 µm pair, and with that pair the wakeup bench at slow_cold found only 10 periods in its record and gave no value. The same pair took the core loop's margin at fast_hot to 53.1°. With the 20/8 µm pair the wakeup bench gave 7.22 µs at slow_cold (``signoff sim signoff/tfc.toml wakeup --corner slow_cold --samples 0``). All of these runs predate the replica of the R1 tap path.

Spread of the clock against wake-up time
----------------------------------------

The sizes of commit 902e59c were merged with the replica of the R1 tap path and R1 on R2's law, and run again. The core loop then gave 54.7 to 60.2° and ctat_loop 55.8 to 62.8° at the four corners, and ``make loop-margins`` gave phase margins of 54.4 to 57.1° and gain margins of 10.5 to 11.2 dB over its 20 seeds, so the loops stayed sound. The wakeup bench gave 7.50 µs at tt, 12.2 µs at slow_cold, 8.49 µs at slow_cold_high and 6.54 µs at fast_hot (``signoff sim signoff/tfc.toml wakeup`` at the four corners), against 3.45, 4.67, 3.49 and 2.80 µs with the 4/4 µm mirror and the 20/4 µm pair. Probes of the amplifiers' internal nodes, run on copies before the replica went in, showed why. The longer mirror units put about six times the gate area on gate_p and lowered the core loop's crossover from about 450 to about 150 kHz. OTA1's tail node falls to vss in power-down, and the larger pair, whose bodies sit on the tail, puts several picofarads there, so at wake the tail rose at about 0.15 to 0.22 V/µs while the pair stayed cut off, gate_p sat near 1 V and I_tot stayed at zero for up to 5 µs. A copy with the pair's bodies at vdd took slow_cold_high from 10.4 to 8.5 µs, and a 20/4 µm pair with the long mirror gave 7.0 µs.

With the planted CTAT copy fault (xmc_copy's gate on g1) those mirror units, whose W/L equals xmc_copy's, raise I_tot by only about 10 %, and a patched copy with the 30/20 µm pair gave 2.646 MHz at fast_hot, inside the frequency row. With the 4/4 µm units the fault takes a quarter of a unit's current and is caught as before.

The wake-up goal and the spread goal pull the same devices in opposite directions. A wake-up within the 20 µs row at slow_cold with margin, and within the 5 µs goal, was judged the more useful property of a duty-cycled thermometer than a smaller spread, which the two-point trim removes, so the core keeps the 4/4 µm mirror units and the 20/4 µm pair. Over the 20 seeds of ``make mismatch`` at tt it runs at 1.693 to 2.174 MHz, σ 6.74 % (``results/mismatch.txt``), and the three sizings above (c4dfbc9, 24a283f with the 30/20 µm pair, and 902e59c) are the attempts recorded against the 4 % aim. A sizing that meets both would need OTA1's tail node held near its operating level in power-down, or an offset-cancelled OTA1, so that the pair can stay small.

Bias change from the start-up rework
------------------------------------

The reworked bias reference gives 0.36 µA for each OTA bias unit at tt, where the first reference gave 0.255 µA. The tail then draws 1.45 µA and the second stage 2.17 µA, both stages' g_m rose, and the CTAT loop gain flattened above unity, so its crossover moved to 1.2 to 1.4 MHz and its margin fell to 45° at slow_cold_high. The nulling resistors were set then to 120 µm in OTA1 (80 µm since the tap muxes were widened) and 70 µm in OTA2.

Wake-up at slow_cold and the CTAT loop
--------------------------------------

With the larger Miller capacitors that the offset fix needs (2.45 pF in OTA1 and 9.8 pF in OTA2), wake-up at slow_cold grew from 3.6 to about 7.3 µs, which still meets the 20 µs row but misses the 5 µs stretch goal. The plots of that corner show the core loop settled within 2.5 µs of pd falling, and the rest spent by the CTAT loop, whose R2 tap rises from 0.27 to 0.7 V over about 3 µs. At ss and 0 °C, M3 runs in strong inversion with about 1.15 V of gate drive, so g_m3·R2 is near 2 rather than the 18 of weak inversion at tt, and the loop's crossover, and with it its settling, is several times slower there than at the other corners. A smaller OTA2 capacitor (a 50 µm side) brought ctat_loop to 41° at every corner, so it was not kept. The same plots showed I_tot ringing at about 1.8 MHz for three cycles after the overcurrent that the reconnected Miller capacitors cause, losing about half its amplitude each cycle, and gone before the clock's first edge. In the last ``make wake-plots`` run, with the comparator at a 10 µA tail, I_tot at slow_cold and 0 °C rings at about 1.9 MHz with peaks 1.8, 1.3, 0.8 and 0.3 times its settled value above it, so it settles about 2.5 µs after pd falls, and the clock's first edge comes 1.6 µs after pd falls, during the last two cycles. The wake-up bench waits for eight periods within 0.2 % of each other, so this ringing is inside the wake-up figure. Degenerating M3 and its copy with matched resistors would make g_m3·R2 nearly equal over the corners and let OTA2 use a smaller capacitor. That change has not been made.

The ringing was the core loop's, and most of the time at slow_cold went to it. With the replica of the R1 tap path on OTA1's other input and its shorter nulling resistor (section "Core loop ringing behind the R1 tap mux") the wakeup bench gives 3.45 µs at tt, 4.67 µs at slow_cold, 3.49 µs at slow_cold_high and 2.80 µs at fast_hot (``signoff sim signoff/tfc.toml wakeup`` at each corner), against 3.56, 7.38, 5.61 and 2.54 µs before, so the stretch goal was met at the four locked corners. After R1's fixed part moved to R2's law, the only change to the cells between the runs, the clean-clone ``.ci/run`` at commit 8eb435a gave 3.48, 5.70, 3.24 and 2.81 µs, so slow_cold misses the goal again by 0.7 µs. The 5.70 µs is the wake after a run. On the present core ``signoff sim signoff/tfc.toml wakeup --corner slow_cold`` gives 4.00 µs for the cold wake and 5.70 µs for the wake after a run, with a settled period of 1114.3 ns. In the wake after a run the periods that start 3.47, 4.59 and 5.70 µs after pd falls lie +0.46, +0.200 and +0.04 % from the settled period, so the second lies just outside the 0.2 % band and the figure is the edge one period (1.11 µs) later. The wake plot of slow_cold at 0 °C on the same core (``signoff sim benches/probes.toml wake_nodes --schematic --corner slow_cold --at temp=0``) shows I_tot surging to about ten times its settled value for about 1.5 µs after pd falls, which pulls the R2 tap (sense2) down to 0.3 V. The tap then climbs back to 0.7 V over about 3 µs while OTA2 slews gate_c, and the periods approach the settled one from above with a time constant of about 1.3 µs. The miss is thus the tail of the CTAT loop's recovery from the surge that the power-down state after a run causes (section "Surge on a wake after a run at slow_cold_high"), lying at the band's edge, and R1's new string moved it by a fraction of a period. Holding the amplifiers' tails or the emitters in power-down, or a faster slew of OTA2, would shorten it. Neither was built, because either changes the core after the records of its second revision were made. Over the 20 seeds of ``make mismatch`` on the present core wake-up is 2.62 to 3.63 µs at tt and 2.80 to 3.97 µs at slow_cold_high. The wake plots of slow_cold at 0 °C (``signoff sim benches/probes.toml wake_nodes --schematic --corner slow_cold --at temp=0``) show one kick in each wake and no ringing of I_tot. After the cold wake I_tot overshoots to about four times its settled value and falls smoothly as the R2 tap climbs from 0.3 to 0.7 V over about 3 µs, so the CTAT loop now sets the tail. After a run the overshoot reaches about ten times for about 1.5 µs and the clock's first periods are short, and I_tot is settled about 3 µs after pd falls. The same plots of fast_hot and slow_cold_high at 0 and 70 °C (``--corner fast_hot,slow_cold_high --at temp=0,70``) show one kick in each wake, no ringing, and after a run a surge of I_tot to 7 to 12 times its settled value for about 1 µs, a short dip below it and a smooth recovery within about 3 µs. ``make wake-plots`` at commit 335da2b then plotted both wakes at the four corners and 0, 37 and 70 °C on the present core. Each of the 24 wakes shows one kick, the gate lines settling after one overshoot within about 2 µs, I_tot surging to 8 to 35 µA for about 1 µs while the clock runs fast, and then a smooth approach to its settled value with no ringing or second kick. At slow_cold the R2 tap dips and climbs back over 2 to 3 µs in both wakes, the slowest recovery of the set. M3 was not degenerated.

Two attempts in the amplifiers came before the replica, each run with ``signoff sim signoff/tfc.toml wakeup`` and the loop benches on cells that were not kept. Smaller Miller capacitors with longer nulling resistors (OTA1 28/100 µm and OTA2 60/90 µm, capacitor side and resistor length) gave 2.76, 4.75, 5.04 and 1.80 µs at tt, slow_cold, slow_cold_high and fast_hot, with the CTAT loop at 52.7°. M3 and xmc_copy as 16/4 µm devices over 25 R2 units each, with OTA2 at 52/110 µm, gave 4.81 µs at slow_cold and 5.09 µs at slow_cold_high. The operating points of that work also showed that M3 (2/8 µm) carries 2.23 µA with a g_m of 7.9 to 8.8 µS at all four corners, so g_m3·R2 is about 2.5 everywhere and the strong-inversion reading above does not hold. With I_C settled sooner, I_tot rang down to 0.1 µA after the kick released, and a stronger degeneration left OTA2 without gain at trim code 0 at slow_cold. Neither was kept. Both runs also showed that in power-down after a run the amplifiers' tail nodes fall to vss and take Q1's emitter to −0.47 V and Q2's to −0.23 V through the pairs' capacitance, which causes the surge on the second wake.

Comparator slowed by the wiring on decide
-----------------------------------------

The first drawn comparator gave 30.4 ns at tt on its own bench against 9.6 ns for the schematic. Removing the extracted capacitance of each net in turn showed that decide, the output of the starved push-pull gain stage, costs about 0.5 ns for each fF, and it carried 14.5 fF of long metal 2 tracks running to a column of metal 3 spines at the far right of the cell. The spines now sit next to the devices that each net joins, the devices on decide are in adjacent bands on the track nearest their row, and the track beside decide is vdd rather than side_cap, whose coupling the gain stage multiplies. decide now carries 6.6 fF and the comparator takes 14.4 ns at tt in its block bench.

Capacitance on v_cap from the capacitor's own wiring
----------------------------------------------------

With metal 4 over the whole capacitor block, the extraction gave 106 fF from vcap to vss and the charge ramp showed 54 fF beyond C_T against the 40 fF budget. Magic counts metal 4 over a cap_mim_m3_1 top plate as capacitance to the bottom plate, although the top plate lies between them, so most of that figure is an artefact of the extraction rather than of the silicon. The layout keeps to what the extraction sees: the four top plates are contacted only at their inner corners and joined by a small metal 4 patch, and the vcap wire leaves through a 2 µm gap over a slot in the bottom plate. The wiring on vcap is now 7.3 fF. The charge ramp still sees more capacitance than the discharge ramp, on the schematic too, because the comparator's input pair draws gate charge as v_cap approaches V_H.

Mirror row too far from a substrate tap
---------------------------------------

The first mirror placed its 16 µm NMOS row more than 15 µm from the nearest substrate tap (rule LU.2), and left 0.12 µm gaps between the li of the tap strips and that of the guard ring. The band order now puts a tap strip beside every wide row, and the strips meet the ring.

Comparator delay against supply at the sf corners
-------------------------------------------------

The crossing runs (``make crossings``, ``results/crossings.txt``) meet every row at the seven extra corners, but the comparator's delay_shift_ns reaches 3.64 ns at sf, against 0.37 ns budgeted and 0.37 to 0.95 ns at the other corners. At sf the slow NMOS sink and the fast PMOS pull-up of the push-pull gain stage are unbalanced, so one decision depends on how far decide must swing, and that swing scales with vdd. The supply row is judged at tt only, where the period changes by 0.018 %. At sf the 4 t_d term alone would move the period by about 2.7 % over 1.62 to 1.98 V. No change was made for it at first. The faster comparator of "Comparator delay under mismatch" below then brought delay_shift_ns to 0.64 ns at sf and 0.66 to 0.97 ns at the other crossings (0.81 ns at tt), in the crossing runs made after that change. The datasheet's supply regulation figure is taken from the tt corner and says so.

``make crossings`` was run again on the present core at commit eac3b49. Every row holds at the seven crossing corners: comparator_delay 10.3 to 13.9 ns (fast_hot_rc_high), frequency 1.505 to 2.494 MHz, sensitivity 0.977 to 0.985 %/°C, wake-up 2.94 to 4.50 µs (sf_cold_low), so the 5 µs stretch holds there too, start-up 0.58 to 1.31 µs, core loop 58.6° (sf_hot_high) to 68.4° and CTAT loop 56.9° (slow_cold_rc_low) to 82.8°. The comparator's delay_shift_ns is 1.09 ns at sf and 0.50 to 0.94 ns at the other crossing corners, but 2.70 ns at tt and 0 °C against 0.60 ns at tt and 70 °C. The transistor clocks of slow_cold and slow_cold_high, which differ only in supply, differ by 0.39 % at 0 °C and 0.11 % at 70 °C (``make temperature-sweep``), so the supply dependence at 0 °C is about three times that at 37 °C, where the supply row is judged. It stays within the row's 0.5 %. At tt and 0 °C the clock of 1.165 MHz is below the frequency row's 1.2 MHz, which is defined at 37 °C, and function_tt holds the clock at 0 and 70 °C.

Comparator delay under mismatch
-------------------------------

Over 20 mismatch seeds at tt (``make mismatch``) the first drawn comparator, with a 4 µA tail and 1/1 µm pfet_01v8 loads, took up to 24.6 ns, and 3 seeds passed the 20 ns of comparator_delay. Its input offset was 6.1 mV σ, and at the 1.67 V/µs ramp an offset moves one decision later by 3.7 ns for each σ and the other earlier by as much, so the period is kept but the worse delay is not. The pair of nfet_01v8_lvt units (A_VT of 5.46 mV µm, 4 µm² a side) gives 3.9 mV σ alone, and a larger pair would put more gate charge on v_cap, whose 40 fF budget has about 6 fF left. The tail is now five units (10 µA from the 2 µA bias), which makes the nominal decision faster and raises the pair's g_m against that of its loads, the loads and the pull-ups are 1/1.5 µm pfet_01v8_lvt units, which keep the pair out of triode at the high tap at 1.62 V with the larger current, and the NMOS sink mirror is 0.5/2 µm. The comparator bench then gives 10.3 ns at tt and 9.4 to 16.4 ns over the 20 seeds (σ 1.6 ns, ``make mismatch``). The offset is still 5.5 mV σ, but the faster decision leaves room for it. The cell's own configuration gives 10.2, 12.1, 10.6 and 9.7 ns at the four corners. The price is supply current. active_power at tt rose from 89.8 to 108.8 µW, against 120 µW, and the drawn cell from 1035.0 to 1294.2 µm². The supply row at tt moved from 0.018 to 0.010 %.

Fastest trim pair above the logic's clock
-----------------------------------------

The plan timed the counter in tfc_ctrl for a clk_osc of at most 3.5 MHz. trim_r1 = 0 with trim_r2 = 15 gave 4.50 MHz at fast_hot and 70 °C (``make trim-fastest``, ``results/trim_fastest.txt``), 4.66 MHz with the comparator at its 10 µA tail, and 4.55 MHz on the core's second revision (``make trim-fastest`` at commit eac3b49). The flow constrains clk_osc at 5 MHz, and the logic testbench has a directed case at the recorded figure.

Sample guard sized on an old record of the slowest clock
--------------------------------------------------------

The sample guard of tfc_ctrl was sized at 16 clk_ref cycles for the 0.31 MHz that ``make trim-slowest`` gave with an early core. The core has been redesigned since, and when the record was made again its 40 µs run held only six periods and the bench failed. Run for 100 µs, trim_r1 = 15 with trim_r2 = 0 gives 0.163 MHz at slow_cold and 0 °C. At that pair (R1 + R2)/R1 is about 16, so V_PTAT (R1 + R2)/R1 only just exceeds V_BE, and I_tot is a small difference of two large terms. Three periods, the most that the counter can still take after the window closes, are 18.4 µs there, so 16 cycles no longer covered them with the count's own synchroniser. The guard is now 24 cycles, which covers clocks down to 0.136 MHz, and the logic testbench's directed cases run at the recorded 0.163 MHz. A conversion is 8 µs longer.

Icarus and the logic testbenches
--------------------------------

Icarus 13 evaluated ``$isunknown`` wrongly inside an ``if`` and flagged outputs such as 16'h7fff as unknown, so the first full run of the testbench reported 425,188 false failures. The checks use a reduction XOR compared with ``1'bx`` instead. tfc_ctrl first had no ``timescale``, so Icarus gave it 1 s units, and the co-simulation in ngspice takes its time step from that unit. The file now sets 1 ns / 1 ps. A random stimulus that held start high chained conversions without end, so the stimulus stops after 3000 steps and a conversion still running 4000 steps later counts as a failure.

Hold slack of the conversion logic
----------------------------------

With the flow's hold margin at 0.1 ns the routed design kept only 0.099 ns of hold slack at the fast corner. The margin is 0.2 ns, which leaves 0.19 ns after routing.

Operating point of the co-simulated system
------------------------------------------

The outputs of d_cosim start at zero, so the system deck first found pd low at its operating point. A running oscillator has no DC solution, clk_out settled at the input bridge's threshold, and the analog and event-driven solutions alternated until the run stopped. The deck then held pd high for the operating point with an initial condition, which let pd dip for 3 ns at the start of the run. The logic now leaves as pd_n through a bridge whose initial zero means pd high ("pd at the start of the system deck" below).

Reset edge in the co-simulation
-------------------------------

The Icarus interface of d_cosim sets every input to zero before the Verilog processes start and drops input changes made at time zero, so rst_n held low from the start of the run gives no falling edge. tfc_ctrl is reset in the system deck only because its reset synchroniser is cleared by the first clk_ref edge while rst_n is low, which then gives the internal reset a real falling edge. A design that reset only on the falling edge of rst_n would never reset in this co-simulation.

Missing logic image in the system deck
--------------------------------------

ngspice waits without end, with no error, when the .vvp that d_cosim names does not exist. The system deck compiles tfc_ctrl with iverilog in its own run folder and quits with an error when the compile fails, so a bad source path fails the run in a few seconds.

Trim pairs that stop the clock
------------------------------

The slowest trim pins, trim_r1 = 15 with trim_r2 = 0, take (R1 + R2)/R1 down to about 16. At slow_cold and 0 °C that is barely above V_BE/V_PTAT, so I_tot is a small difference of two large terms and OTA1's offset, multiplied by (R1 + R2)/R1, decides whether the clock runs. Mismatch seeds of that pair gave a clock of 0.022 MHz and a repeating three-period pattern (design review, case R24), although the nominal circuit ran at 0.163 MHz. The frequency at 0 °C scales as (K V_PTAT − V_BE)/R2. Fitting the nominal record of that pair against code 8 puts V_BE/V_PTAT near 15.3, so a pair with K of about 17.4 keeps 2.1 V_PTAT of headroom, against the 0.9 V_PTAT that a 3σ offset of OTA1 (0.86 mV σ) takes at that K.

The trim decoder in tfc_core now clears bit 2 of trim_r1 whenever trim_r1 is 12 or more and trim_r2 is 3 or less (a three-input NAND and a two-input NAND ahead of the R1 tap mux), so those 48 pin settings act as trim_r1 − 4. The slowest decoded pair is trim_r1 = 11 with trim_r2 = 0 (K about 17.4). The nominal circuit runs there at 0.355 MHz at slow_cold and 0 °C (``signoff sim`` of that pair before the decoder changed, one run). ``make trim-slowest`` drives the pins 15 and 0 over 20 mismatch seeds, so it checks the decoder and the slowest pair at once. Over the 20 seeds (``results/trim_slowest.txt``, ``make trim-slowest JOBS=2`` on the present core, with R1's fixed part on R2's law) every seed settles within 0.2 % at 0.166 to 0.639 MHz, as every seed also did before R1 changed (0.164 to 0.570 MHz), so the clock stays above the 0.136 MHz that the 24-cycle guard covers and the guard stays at 24 cycles. In the first record of that pair seed 17 did not settle. It ran in a stable period-two pattern of 2.113 and 2.027 µs (0.48 MHz), 2.1 % either side of its mean. The cause was the core loop, which oscillated by itself near 2 MHz in that seed (section "Core loop ringing behind the R1 tap mux"). The decoder was the first attempt, and the replica of the tap path with OTA1's shorter nulling resistor the second. The added devices change the order in which the seeds draw their mismatch, so a seed of the new record is not the same sample as the seed of that number before. The sample that failed was therefore not run again as such. Over the same 20 seeds the core loop deck gives the margins that the next section states.

Core loop ringing behind the R1 tap mux
---------------------------------------

With seed 17 at slow_cold and 0 °C the slowest pair ran in a period-two pattern. The internal nodes of that run showed gate_p swinging 110 mV at about 1.9 MHz for the whole 100 µs record, with qa and I_tot following and gate_c quiet. The relaxation oscillator only beat against that tone. The core loop deck of the same seed, with trim_r2 at 0, gave a phase margin of 0.6° at trim_r1 code 8 and −14° at code 15 (decoded 11), against 101° and 105° without mismatch. Holding gate_c or pbias with a large capacitor changed nothing, so neither the CTAT loop nor the bias was involved.

The loop gain had a shelf near unity from about 200 kHz to 1.5 MHz and then lost 100° of phase within an octave near 2 MHz. Two things made it. sense1 carries the core's positive feedback (R1 plus Q2) and qa the negative (Q1), and sense1 reaches OTA1 through four levels of transmission gates, which are weak near 0.76 V at slow_cold, into about 2.6 pF of input pair. That pole sat on the positive path alone, so above it the net feedback of the core turned positive. OTA1's 80 µm nulling resistor also levelled its gain off at about g_m1 R_z above its zero, which kept the loop near unity up to that pole. Without mismatch the gain margin at slow_cold was only 7 to 11 dB. Over 20 seeds of that deck at slow_cold with trim_r2 at 0 (copies of the core_loop deck that signoff wrote for slow_cold, each seed and trim_r2 set by hand and run by ngspice under signoff's start-up file), seeds 2, 6, 11, 15 and 17 crossed unity near the resonance (phase margins 0.6 to 64°, gain margins −0.3 to 5 dB), although every seed met the 45° row at the codes of the core_loop bench. A larger Miller capacitor did not help, because the gain near 2 MHz did not pass through it.

OTA1's other input now takes qa through four always-on gates of the mux's size, so both inputs see the same pole and roll off together, and the nulling resistor is 5 µm. ``make loop-margins`` (``signoff sim benches/sweeps.toml core_loop_trim --corner slow_cold --samples 20``, in ``results/loop_margins.txt``) then gave phase margins of 65.0 to 82.5° and gain margins of 7.0 to 15.9 dB over the 20 seeds at trim_r1 codes 0, 8 and 15 with trim_r2 at 0. On the present core, with R1's fixed part on R2's law, the same target gives 64.3 to 90.2° and 3.0 to 15.9 dB. Two seeds (2 and 16) have 3.0 and 3.3 dB, both with the highest phase margins of the set, which is the sign of a gain peak near 1.8 MHz rather than a low crossover margin. A seed's draws follow the order of the devices in the netlist, so the seeds of the two records are different samples, and both records show the same tail of two to four seeds in twenty. Its cause is not found. A larger Miller capacitor (a 50 µm side) left seed 16 at 3.3 dB. A 2 pF capacitor across OTA1's inputs raised seeds 2 and 16 to about 12 dB but took seed 3 to a 42° phase margin, and 1 pF gave seed 16 7.8 dB, so neither was kept. These tries were run on copies of the target's decks of those seeds. The gain margin stays listed in ``signoff/pending``. An added 14 kΩ in series with the replica, for R1's part of the source impedance on sense1, raised the two worst seeds by less than 1 dB and was left out. The core_loop row now gives 59.9° (fast_hot) to 73.1° (slow_cold) and ctat_loop 68.9 to 69.5° (``signoff sim signoff/tfc.toml core_loop ctat_loop`` at the four corners), against 78.1° and 68.9° before. The phase-margin row alone did not show the fault, so the gain margin is printed by the loop measure on request and recorded by that target.

The loop gains of the present core were read again from a second run of the same target (``signoff sim benches/sweeps.toml core_loop_trim --corner slow_cold --samples 20``, the same figures as the record). At trim_r1 code 15 seeds 1 and 16 have the same 86 dB at 10 Hz and the same gain up to 30 kHz. Seed 1 then falls at 20 dB a decade, reaching −97° at 100 kHz, and crosses unity at 254 kHz. In seed 16 the phase rises instead, from −89° at 10 kHz to −67° at 300 kHz, the gain levels off within 1 dB of unity from 300 kHz to 1 MHz, the crossover moves to 1.03 MHz, and the phase reaches −180° at 1.68 MHz, 3.0 dB below unity. Seed 2 shows the same shape. In both the gain margin is 12 dB at code 0, 5 dB at code 8 and 3 dB at code 15, so it follows the R1 tap's position. A left-half-plane zero near 100 kHz that only some seeds have fits the difference of the two feedback paths, βn/(1 + s/pn) − βp/(1 + s/pp), whose numerator (βn − βp) + s(βn/pp − βp/pn) has its zero where the small net feedback βn − βp is matched by the mismatch left between the poles of the tap path and its replica. At the slowest pair the net feedback is smallest, so a small pole difference brings the zero down to the crossover. This reading has not been tested by a run that removes the pole difference, so the cause stays unconfirmed.

Surge on a wake after a run at slow_cold_high
---------------------------------------------

The wake plots (``make wake-plots``, with the wiring estimates between cells) show one kick in every wake at the four corners and 0, 37 and 70 °C. The wake that follows a run and 10 µs of power-down at slow_cold_high and 0 °C is the roughest. In power-down after a run Q1's emitter falls to about −0.47 V and Q2's to −0.25 V. When pd falls I_tot surges to about 45 µA for 0.8 µs while the emitters recharge, OTA1 then drives gate_p above its operating level, and I_tot stays near zero for about 1.5 µs before the core recovers by itself, without a second kick. The clock runs again about 2.6 µs after the wake, and the wakeup bench gives the settled figure. The signed-off tree at commit 6e4b07f, run the same way, shows the same sequence, so it is not caused by the wiring estimates. The wake-up row is met there, but the dip to zero current is the start of the hazard that case R17 describes, and it is left for the core's next revision, which takes up wake-up time.

Time step of the clock benches
------------------------------

The oscillator bench was run at tt and slow_cold with its maximum step at 2, 5, 10 and 20 ns (``signoff sim signoff/tfc.toml oscillator --corner tt,slow_cold --samples 0 --at tmax=2n,5n,10n,20n``, with the step taken from a parameter for the study):

.. list-table::
   :header-rows: 1

   * - Maximum step
     - tt frequency
     - tt spread of the last 10 periods
     - slow_cold frequency
     - slow_cold spread
     - Time points at tt
   * - 2 ns
     - 1.9134 MHz
     - 0.002 %
     - 1.4891 MHz
     - 0.010 %
     - 19,199
   * - 5 ns
     - 1.9142 MHz (+0.042 %)
     - 0.029 %
     - 1.4896 MHz (+0.034 %)
     - 0.029 %
     - 10,478
   * - 10 ns
     - 1.9141 MHz (+0.037 %)
     - 0.027 %
     - 1.4896 MHz (+0.034 %)
     - 0.029 %
     - 8,129
   * - 20 ns
     - no settled clock
     - 5.5 %
     - no settled clock
     - 5.1 %
     - 5,628

A 5 ns step already moves the frequency by 0.04 % and widens the spread of the last periods fifteenfold, so every clock bench keeps its 2 ns step. The step is also not where the time goes. Halving the time points cut the run time by only 7 % (567 s at 2 ns, 525 s at 5 ns at tt, on a loaded machine), because the switching edges set most of the steps and the device evaluation of each step dominates: a profile of 6 µs at tt spent 24 of 32 s of analysis in loading the matrix, with 3.8 Newton iterations a point.

The records were shortened instead, each to what its measure needs. The oscillator, sensitivity and supply records run 20 µs instead of 30 µs. Each wakes at 1 µs. The slowest wake of the locked corners is 7.4 µs, at slow_cold and 0 °C (wakeup bench), and the wakes at 37 °C are faster, so the last ten periods (at most 6.7 µs at 1.49 MHz) start after the clock has settled, and the settled-clock check fails the figure if they do not. The oscillator at tt gives 1.91344 MHz from 20 µs against 1.9134 MHz from 30 µs, the supply bench 0.0091 % against 0.0090 %, and the wakeup bench 3.49 µs at tt and 7.38 µs at slow_cold against 4.01 and 7.33 µs (``signoff sim`` of each bench at tt and slow_cold, before the wiring estimates between cells went in). The settle time moves in whole periods. At tt the period that starts 3.5 µs after the wake lies 0.2 % from the settled period, at the edge of the band, so the figure steps by one period (0.52 µs) with small changes. The record holds no slower tail, since every period from 6 µs to the end of the 25 µs window lies within 0.01 % of the settled period at tt and slow_cold. The wake-up record keeps two wakes with a 25 µs window each and 10 µs of power-down between them (62 µs instead of 80 µs). A window holds at least 22 periods at 0.91 MHz, enough for the 16 periods that the settle measure requires after a wake of up to 9 µs. The start-up record ends 30 µs after the supply ramp instead of 50 µs, and the comparator records run 10 µs instead of 12 µs, which leaves 4 µs of decisions after the start-up decisions are left out.

Sign-off run time
-----------------

The longest single runs of ``signoff run signoff/tfc.toml`` set the wall time, because eight of them run at once and the last to start finishes last. The table gives the wall time of each bench's runs, before and after the records were shortened. The earlier figures come from the sign-off run at commit 28f2c30 (3779 s for the macro without its model rows, eight runs at once). The later ones come from the clean-clone ``.ci/run`` at commit 426a588 (``benches/run_times.py``, which ``.ci/run`` now prints), in which the four configurations ran side by side and, for its last 30 minutes, four runs of ``make trim-slowest`` shared the machine, so its wall times are inflated. Neither run was made on a quiet machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Record before
     - Record after
     - Longest run before
     - Longest run after (runs)
   * - startup
     - 150 µs
     - 130 µs
     - about 1100 s
     - 1244 s (4)
   * - wakeup
     - 80 µs
     - 62 µs
     - about 850 s
     - 789 s (4)
   * - sensitivity
     - 3 × 30 µs
     - 3 × 20 µs
     - not recorded
     - 771 s (4)
   * - comparator
     - 3 × 12 µs
     - 3 × 10 µs
     - 410 s at tt
     - 692 s (4)
   * - system
     - 98.5 µs
     - 29.6 µs
     - about 1200 s
     - 616 s (6)
   * - oscillator
     - 30 µs
     - 20 µs
     - not recorded
     - 283 s (14)
   * - model
     - 
     - 
     - not recorded
     - 437 s (24)

The system deck alone fell from 79,354 to 27,277 time points at tt (1651 s to 569 s, side by side with other runs on a loaded machine). The whole clean-clone ``.ci/run`` at 426a588 took 4032 s on this 8-core machine under the load described above, against the 25-minute aim. The wall times of its macro runs add up to about 360 minutes, against the 167 CPU minutes that the review of the signed-off macro gives for its whole clean-clone run, so the runs were slowed by sharing the cores and the aim could not be judged from it. A timing of ``.ci/run`` on a quiet machine has not been made since the records were shortened.

The figures above run from each run's command line to the end of its log. signoff writes every run's command line when it lays out the whole run, so they include the time that each run waited for a core, and a late run looked long. ``benches/run_times.py`` now takes each run from the birth of its log, which the run creates when it starts, and ``.ci/run`` also prints the order in which the macro's runs started. In the clean-clone ``.ci/run`` at commit 6067116 on 2026-12-24, with no other run on the 8-core machine, the whole job took 1590 s: the macro's spec rows 1242 s, its planted faults 325 s after them, and the drawn cells' configurations, which ran beside the macro, 91, 38 and 14 s of spec rows each. The macro's runs took:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Total
     - Longest
   * - startup
     - 4
     - 1103 s
     - 375 s
   * - wakeup
     - 4
     - 819 s
     - 262 s
   * - sensitivity
     - 4
     - 837 s
     - 252 s
   * - comparator
     - 4
     - 903 s
     - 251 s
   * - model
     - 24
     - 2317 s
     - 199 s
   * - system
     - 6
     - 752 s
     - 163 s
   * - power
     - 1
     - 140 s
     - 140 s
   * - oscillator
     - 14
     - 1048 s
     - 116 s
   * - supply
     - 1
     - 102 s
     - 102 s
   * - flow
     - 1
     - 97 s
     - 97 s
   * - logic
     - 1
     - 20 s
     - 20 s
   * - core_loop, ctat_loop
     - 8
     - 51 s
     - 7 s

The 72 runs add up to 8189 s, so the eight cores were busy for about 83 % of the spec group. The runs start in the order of the specification's rows in the locked file, not in the order of the benches in ``signoff/tfc.toml``. A copy of that file with the longest benches first was in the run above and changed nothing: the comparator's runs started first, and the four start-up runs, the longest, started last, at 857 to 862 s, and ended the spec group at 1238 s (fast_hot, 375 s). The benches are back in their first order. A clean-clone ``.ci/run`` of that order at commit ffce637, with the same figures in every row, took 1661 s (1294 s of spec rows, 344 s of faults); its start-up runs started at 915 to 918 s, after the same runs as before in the same order, so the difference from 1590 s is the spread of the run times between two runs. Two more clean-clone runs at commit b8fe44d, which changes only tests, took 2032 s (1645 s of spec rows, 361 s of faults) and 1897 s (1514 s and 360 s), with the same verdicts. In the first of them the macro's runs added up to 11,076 s against 8189 s, every bench about 35 % slower, with no other run of the project on the machine, so the machine's speed varies between runs. CI therefore takes 26.5 to 33.9 minutes on this machine and does not hold the 30-minute aim reliably. The start-up runs, which start last, are the first place to look for a further cut. The planted faults ran side by side, two runs of each at a time.

Three changes came between the clean-clone runs at commits 745fff3 (2084 s) and 8eb435a (2051 s, of which 1433 s of spec rows and 561 s of faults) and this one. The model bench runs its ramp block as one ngspice for each supply, side by side, so a nominal run of the model took 161 to 199 s, and the planted Q2 fault, which runs the model at the four corners, no longer sets the length of the fault group. The model's figures are unchanged (at tt a period of 534.46 against 534.75 ns on transistors, before and after). The drawn cells' configurations run at a lower priority (nice 5), and the tests run while the sign-off runs. The two earlier runs were not timed on a quiet machine, so the share of each change is not separated. The start-up runs are now the tail: they start last and take up to 375 s for a 130 µs record at the clock benches' 2 ns step, whose first 100 µs are the supply ramp. A coarser step on that ramp, which the start-up figure's 1 % band may allow, has not been studied.

Wiring between the drawn cells
------------------------------

Once tfc_mirror, tfc_timing and tfc_comp were simulated from their extraction, their schematics lost the estimated wire loads, and no netlist carried the routes between the cells. vcap, charge, discharge, phase, phaseb, itot, icomp, vth and the power-down lines had no load in tfc_top, and tfc_timing's own configuration loaded vcap with the schematic comparator. With tfc_comp extracted in that configuration, vcap_load gave 35.6, 33.9, 33.2 and 36.4 fF at tt, slow_cold, slow_cold_high and fast_hot, and about 4.4 fF for a 51 µm route to the comparator would have taken tt to 40.0 fF and fast_hot to 40.8 fF, past the 40 fF row.

tfc_top now carries an estimated load on every net between cells, sized for a floorplan in which the three drawn cells stand in one row with their facing pins lined up. The floorplan and each length are given in the netlist. The layout script brings every port of a drawn cell out on a metal 2 track to the ring's edge, on the side that faces the cell it joins, so the route lengths follow from the pin positions. vcap crosses the 5 µm gap from tfc_timing to tfc_comp with 0.48 fF. tfc_timing's configuration lists tfc_comp and tfc_mirror with their layouts, and its bench carries the same route load.

In tfc_timing the three switches on vcap now sit in one row directly under the capacitor's centre, so the vcap spine no longer crosses the latch row, and vcap runs on the track between src and snk, which follow it during charge and discharge. The bottom plate is cut away under the metal 4 patch that joins the top plates, and the via3 clusters sit at the kit's minimum inset. The extraction gives 7.4 fF on vcap inside the cell against 7.3 fF before, but 1.5 fF of that is the pin's track to the ring's edge, which was part of the route before. Without it the cell's own wiring on vcap is 5.9 fF, and most of that is the metal 4 that joins the four top plates. ``signoff run signoff/tfc_timing.toml`` gives vcap_load of 35.1, 33.7, 33.1 and 35.6 fF at the four corners with the route included. With the route loads and the reworked layout together, ``signoff sim signoff/tfc.toml oscillator --samples 0`` gives 1.893 MHz at tt and 2.481 MHz at fast_hot, against 1.913 and 2.511 MHz before.

Layout rework
-------------

The first layout script placed one metal 3 spine for each net by searching for free room near the net's stubs, and every band took its height from its tallest device of either polarity. In the mirror the 2 µm rail devices shared a 16 µm band with the self-cascode tops, which cost about 19 % of the cell. The comparator's n-well was bridged to the gain stage's well over part of the load row only, so the matched loads saw different well edges. msink stood at one end of its three copies. tfc_timing carried a metal 2 stub labelled pdb that joined nothing.

Each cell now gives the x of every spine and the side of every pin, and the script refuses a net that spans two channels without a spine or two spines that crowd. The mirror's cascodes share the band of the tall tops, where the width is free, and the rails have a short band of their own. Implants are drawn to the height of each polarity's own devices. In the comparator the gain stage's band holds nmos devices only, so the load row's well has one straight edge over every matched device, and the sense inverter moved to the buffer band. msink is two 0.5/2 µm halves at both ends of six copies, with the decide clamp in the middle, so both groups share one centroid at the same ratio of 3. tfc_timing has no pdb port.

The areas are 1917.9 µm² for tfc_mirror (2372.1 before), 2216.2 µm² for tfc_timing (2358.9) and 1225.8 µm² for tfc_comp (1294.2). The split of msink doubled the devices on sink_gate and spread those on decide, whose wiring rose from 7.2 to 9.7 fF, so comp_delay at tt rose from 10.2 to 11.4 ns on the cell's own bench, which now also carries the routes of tfc_top. The comparator bench of the macro gives 11.4 ns at tt against 10.3 ns before. Plots of decide, sink_gate, the preamplifier outputs and the phase lines through the decisions of the cell's own bench at tt show clean rail-to-rail edges on decide and a step of about 0.2 V on sink_gate at each falling edge of decide, coupled through the six pull-down units, which settles well before the next decision.

Mirror rows after the rework
----------------------------

The first reworked mirror put the row of 1/4 µm self-cascode bottoms below the row of 16/0.5 µm tops, and the pmos rails above the tops. The upper end of the tall row was then more than 15 µm from any substrate tap, and Magic reported LU.2 at (15.4, 24.6). The tall row is now the lowest band, with the row of bottoms above it, so a substrate tap strip lies along each of its long sides.

Window of the system bench taken from the counter
-------------------------------------------------

The system bench first exported the counter's own synchronised enable as the window and counted the clk_out edges between its rise and fall, so a window of the wrong length or place, or a late ready, still gave a count error of 0. The conversion measure now takes the window from the clk_ref edges alone. It opens blank_cycles + 1 edges after the edge at which pd falls and closes window_cycles edges later, the count is sampled guard − 2 edges after the close and ready rises guard edges after it. The logic's enable (window_enable, before its synchroniser) and ready must follow their clk_ref edge within 5 ns, and the count must equal the clk_out edges that the synchroniser admits, those whose edge two earlier lies inside the window. In a copy of the deck with an ideal 1.9 MHz clock in place of the macro and the planted one-cycle-short window, the count was 23 against 23 admitted edges of a 12.25 µs window, so the count alone could not show the fault. The measure fails that run because the enable fell at 23.252 µs, one clk_ref cycle before the edge at 23.501 µs. The same copy without the fault passes with 23 counts and an error of 0.

Sample guard in the testbench's reference model
-----------------------------------------------

The reference model of the logic testbench took its sample time from its own copy of the guard, so a guard too short for the slowest clock was predicted rather than flagged. The model now also requires three clk_osc edges between the window's close and the sample for every steady clock of at least 0.1364 MHz, the slowest clock that the datasheet's guard is sized for, whatever the guard is. With the guard at 16 cycles in the design and the testbench (``tests/faults/guard_sixteen_cycles.patch``) ``python3 tests/logic/logic_bench.py`` on a patched copy reports 80 failures over 1298 checks. With the guard at 24 it reports 0 failures over 1295 checks, 1097 of them with the three-edge requirement.

pd at the start of the system deck
----------------------------------

The outputs of d_cosim start at zero, so the system deck held pd high for its operating point with an initial condition, and pd dipped for about 3 ns before the first clk_ref edge reset the logic. The macro saw a short wake pulse before its reset. The logic now leaves the co-simulation as pd_n, whose output bridge maps zero and unknown to vdd, so pd is high from the operating point until tfc_ctrl releases it, and the initial condition is gone. The conversion measure fails when pd starts low or dips by more than 10 % before the clk_ref edge that releases it. At tt and 0 °C pd stayed at 1.8 V until that edge at 0.75 µs.

Clock crossings in the flow constraints
---------------------------------------

The flow's constraints cut every crossing between clk_ref and clk_osc with an asynchronous clock group, which also left the skew of the Gray bus unbounded, and their comment still gave a guard of 16 cycles. The crossings into clk_osc (window_enable and osc_run) are now false paths, and gray_code to gray_meta has a maximum delay of one clk_osc period (200 ns) without clock latency, with its hold check cut. After routing the bus arrives in at most 0.88 ns at the slow corner.

Run time of the system deck
---------------------------

The system deck spent 45 of its 98.5 µs in blanking and guard at a 1 MHz clk_ref. It now runs clk_ref at 4 MHz with blank_cycles 40 and window_cycles 50, which keeps 10 µs of blanking, puts the sample 5.5 µs after the window, five periods of the 0.914 MHz that slow_cold gives at 0 °C, and leaves 12 edges in the 12.5 µs window at slow_cold and 0 °C and 32 at tt and 70 °C. fast_hot, about 42 edges, has not been run with this deck. The record is 29.6 µs. Run side by side on the shared 8-core machine with a load average near 10, ``signoff sim signoff/tfc.toml system --corner tt --at temp=37`` took 1651 s with the old deck (79,354 time points) and 569 s with the new one (27,277 points). The flow times clk_ref at 4 MHz as well, so the logic as simulated is also the logic as timed.

Supply terms of the model fitted at one temperature
---------------------------------------------------

The model took its per-volt terms from supply points at the corner's own temperature and applied them at every temperature. Fitted at 0 °C at slow_cold, they predicted a period change of −1.31 % from 1.62 to 1.98 V at 37 °C, where the recorded transistor clocks of slow_cold and slow_cold_high differ by +0.23 % at 35 °C. At slow_cold the core's supply terms change little with temperature (OTA1's input moves 14.4, 13.2 and 14.6 µV/V at 0, 37 and 70 °C), while the oscillator's terms move with it. From 1.62 to 1.98 V the loop delay at V_H falls by 2.90, 2.63 and 2.35 ns at 30, 37 and 45 °C, and the discharge current falls by 2.7 % of I_tot. Which terms moved most between 0 and 37 °C was not separated, because no nominal run at 0 °C has been made since the change.

The core and ramp benches of a nominal run now take every temperature at 1.62 and 1.98 V as well as at the corner's supply, and each per-volt term is a temperature curve: a quadratic of temperature for the core and a curve through the ramp temperatures for the oscillator. The model of slow_cold then predicts +0.251, +0.234, +0.215 and +0.197 % at 30, 35, 40 and 45 °C, against +0.245, +0.230, +0.215 and +0.194 % from the recorded transistor sweeps (``signoff sim signoff/tfc.toml model --corner slow_cold,slow_cold_high,fast_hot --samples 0``, compared with ``results/temperature_sweep.txt`` by ``python -m model.supply``). The model of slow_cold_high gives the same figures.

Core temperature sweep under the kit's start-up file
----------------------------------------------------

To make the added supply points cheap, the core's operating points were first taken in one DC sweep of temperature for each supply, each step starting from the last. Run by hand the sweep took 13 s for 71 temperatures at tt. Under signoff, whose start-up file sets ngbehavior to hsa, every step of the same sweep went through dynamic gmin stepping, and one sweep took 193 s. The DC sweep also lost its saved device currents after a reset. The core stays a loop of operating points, and a new supply alters the two sources on vdd in place rather than resetting the circuit.

Calibration noise frozen by the fit
-----------------------------------

The noise of one 5 ms count is mostly flicker of the PNP array and the mirrors, multiplied by the gain from V_PTAT to I_tot, so it averages down slowly. A fit at 32 and 42 °C freezes the error of each calibration count into the part, multiplied by about 1.33 at 45 °C, 5.3 at 0 °C and 4.7 at 70 °C, and with single counts this alone came to about 0.18 °C at 3σ at 45 °C against the 0.2 °C stretch. The calibration procedure now averages 100 consecutive conversions at each point. The model takes the variance of that mean from the core's .noise spectrum through the transfer of 100 windows of 5 ms, 5.045 ms apart, from 0.1 Hz up, and the comparator's share as 1/100 of one count's. At tt this gives 0.0457, 0.0323, 0.0226 and 0.0183 °C rms for 1, 16, 100 and 200 conversions. model.inaccuracy_c is the worst over 30 to 45 °C of each seed's systematic error plus three times the frozen error.

Noise slower than 0.1 Hz is left out of these figures as drift, so the averaging longer than about 1 s that 1/f noise would call for is not modelled and is not prescribed.

Counts at one window phase and the comparator's jitter
------------------------------------------------------

The model took every count with its window opening just after a clock edge, so the truncation of both calibration counts and of the reading had the same bias, which the fit largely removed. Each count now opens at its own phase, drawn from a generator seeded by the sample, and the worst reading error then includes nearly one count. The comparator's jitter was taken as the decision's own time error, but a late decision at V_H also raises the peak, which the falling ramp needs as long again to undo, so each decision error moves every later edge by ΔV (1/S_ch + 1/S_dis). At tt the comparator's share of one count is now 0.0010 °C rms. ΔV_BE comes from the core's own operating points, so a mismatch sample carries its own pair and mirror. A lone 1:8 pair of the kit's units stays as a reference. Over 20 seeds the core departs from it by at most 1.1 mV. The first version refused a core that departed by more than 2 mV, and signoff then took the planted Q2 fault (a 1:7 pair, 3.99 mV away) as a run that gave no value rather than a failed row, so the fault was not caught (clean-clone ``.ci/run`` at 426a588). Beyond 2 mV the departure is no mismatch of a 1:8 pair, so the model now keeps the pair's own law there and says so on its error output. Under the planted fault the model's period is then 528.0 ns against 613.3 ns on transistors at tt, a period error of 13.9 % (``signoff sim signoff/tfc.toml model --corner tt --samples 0`` on a patched copy).

R1 on R2's temperature law
--------------------------

After the two-point fit at 32 and 42 °C the recorded sweep of the signed-off macro read −0.93 to −1.17 °C at 0 °C and −0.74 to −0.87 °C at 70 °C. The plan put most of that on R1, built of 21 short res_high_po units (1.41/1.21 µm) in series and 2 % steps of two such units in parallel, with a tc2 of 5.6 ppm/K² against R2's 1.2. That figure holds for the per-device res_high_po model, whose head (the contact end, about 221 Ω for a 1.41 µm unit, 40 % of a short unit and 4 % of an R2 unit) has tc1 −430 ppm/K and tc2 12 ppm/K². The combined model set that signoff includes gives the head no temperature coefficient at all, and both sets give the body 514 ppm/K and 1.22 ppm/K². The kit's resistor corners also move heads and bodies by different amounts. With short units R1's law, and with it K's temperature law and its corner, rested on the part of the model that the kit's two sets disagree on.

R1's fixed part is now two R2 units (1.41/23.7 µm) in series and one step pair, and the 15 steps stay two short units in parallel (279 Ω at tt). The operating points of the core from 0 to 70 °C at mid codes (``make resistor-law``, in ``results/resistor_law_before.txt`` for the signed-off core and ``results/resistor_law.txt``) give, with tc1 and tc2 fitted around 37 °C:

.. list-table::
   :header-rows: 1

   * - Core
     - R1 tc1, tc2
     - R2 tc1, tc2
     - K over the corners
     - I_tot curvature
     - I_tot's own error at 0 and 70 °C
   * - Signed off
     - 316 to 321 ppm/K, 0.73 ppm/K²
     - 508 to 509 ppm/K, 1.17 ppm/K²
     - 21.46 to 21.73
     - −2.2 to −2.5 ppm/K²
     - −0.23 to −0.27, −0.25 to −0.30 °C
   * - R1 on R2's law
     - 474 to 476 ppm/K, 1.09 ppm/K²
     - 508 to 509 ppm/K, 1.17 ppm/K²
     - 21.49 to 21.54
     - −3.9 to −4.2 ppm/K²
     - −0.45 to −0.48, −0.43 to −0.47 °C

I_tot's own error is the reading error after the fit if the clock followed I_tot alone. Under the sign-off's model set R1's short units carried the body's coefficients diluted by their heads, so R1 had the lower tc1 and tc2, and the change makes I_tot more concave. A falling 1/R1 multiplies the rising V_PTAT, so a higher tc1 of R1 bends I_P down. With the per-device head law (the same deck at tt, run by hand on a copy of the kit's resistor models whose head model carries tc1 −430 ppm/K and tc2 12 ppm/K²) R1 goes from tc1 216 ppm/K and tc2 5.49 ppm/K² to 448 ppm/K and 2.32 ppm/K², and I_tot's own error at 0 °C from −1.20 to −0.66 °C. The change was kept. It makes the result depend far less on the head's law, and K now moves by 0.2 % over the corners against 1.3 % before. Under the sign-off's set it costs about 0.2 °C at both ends of the range.

The steps' heads are about 7 % of R1 at mid code. Under the sign-off's set they leave R1 at tc2 1.09 against R2's 1.17 ppm/K², which moves the error after the fit by less than 0.02 °C. Under the per-device head law they leave 2.32 against R2's 1.63 ppm/K², about −0.2 °C at 0 and at 70 °C beyond an R1 entirely on R2's law. A 279 Ω step on R2's law at the same width needs about eight 8.6 µm units in parallel (a 10 % head share), 120 units for the string, so the steps stay short.

Two R2 units alone are 11.53 kΩ at tt against 11.72 kΩ for the 21 short units, which raised K to 21.9. The core sweep, scaled by the oscillator's recorded transfer, put the clock 3 % higher (2.60 MHz at fast_hot) and the sensitivity about 0.06 %/°C lower. Dropping one R2 unit instead would have kept the slow corners but left fast_hot at about 2.54 MHz. The step pair in the fixed part brings K to 21.53 at tt. ``signoff sim signoff/tfc.toml oscillator`` and ``sensitivity`` at the four corners then give:

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency at 37 °C, before
     - After
     - Sensitivity, before
     - After
   * - tt
     - 1.893 MHz
     - 1.870 MHz
     - 1.007 %/°C
     - 0.984 %/°C
   * - slow_cold
     - 1.476 MHz
     - 1.447 MHz
     - 1.011 %/°C
     - 0.994 %/°C
   * - slow_cold_high
     - 1.479 MHz
     - 1.450 MHz
     - 1.007 %/°C
     - 0.991 %/°C
   * - fast_hot
     - 2.481 MHz
     - 2.488 MHz
     - 1.008 %/°C
     - 0.973 %/°C

The clock keeps 17.1 % below 3 MHz at fast_hot (17.3 % before), but slow_cold now sits 20.6 % above 1.2 MHz against 23.0 %, and the sensitivity is 0.173 %/°C above its 0.8 %/°C limit against 0.207 %/°C. Both margins shrink because R1's higher tc1 lowers the sensitivity, and because K no longer falls at fast_hot, which widens the ratio of the fastest to the slowest corner from 1.68 to 1.72. No K serves both, because a 2 % step of K moves the clock by about 4 % and the sensitivity by about 0.033 %/°C in opposite directions. Ten mismatch seeds at tt give a mean ± 3σ of 1.41 to 2.20 MHz (σ 7.4 %), against 1.54 to 2.15 MHz in the sign-off run. R1's own mismatch, from the kit's Pelgrom terms for head and body, falls from about 0.46 to 0.30 % σ, so the wider spread does not come from R1, and with ten seeds σ is known to about ±25 %.

The trim pair limit keeps trim_r1 = 11 with trim_r2 = 0 as the slowest permitted pair. From the resistances of the sweep, its K at slow_cold is 17.29 against 17.43 before (17.27 against 17.36 at tt, 17.24 against 17.22 at fast_hot). At slow_cold and 0 °C, where the nominal circuit ran that pair at 0.355 MHz, about 0.39 of the mid-code clock, K·V_PTAT − V_BE falls by about 7 %, which takes the slowest of the 20 recorded seeds from 0.191 to about 0.18 MHz, still above the 0.136 MHz that the sample guard covers. ``make trim-slowest`` has not been run again on the new string.

Parts of the error after the fit over 0 to 70 °C
-------------------------------------------------

With R1 on R2's law the transistor clock reads −1.19 to −1.44 °C at 0 °C and −0.98 to −1.13 °C at 70 °C after the 32/42 °C fit over the four corners, against the 0.3 °C that curv low aims at. The signed-off string gave −0.93 to −1.17 °C and −0.75 to −0.88 °C in a sweep made before the wiring estimates between cells. Of the difference, the model's blocks of this run put 0.18 to 0.19 °C at 0 °C and 0.14 to 0.15 °C at 70 °C on R1's law (the table of R1's laws below). The model's own curve lies within 0.06 °C of the transistors everywhere.

``python -m model.parts`` splits the error from the model's block records of the same run. It starts from a clock that follows I_tot alone, from the core's operating points, and then adds the temperature law of each oscillator block in turn, with every figure not yet added held at its 37 °C value. The parts therefore add up exactly to the error of the model's blocks, and the difference to the transistor clock is what the blocks leave out.

.. list-table::
   :header-rows: 1

   * - Part, °C after the fit
     - tt, 0 °C
     - tt, 70 °C
     - slow_cold, 0 °C
     - slow_cold, 70 °C
     - slow_cold_high, 0 °C
     - slow_cold_high, 70 °C
     - fast_hot, 0 °C
     - fast_hot, 70 °C
   * - I_tot's own curvature
     - −0.511
     - −0.476
     - −0.511
     - −0.486
     - −0.514
     - −0.480
     - −0.499
     - −0.451
   * - Loop delays at their 37 °C values
     - −1.072
     - −0.760
     - −1.082
     - −0.766
     - −0.892
     - −0.638
     - −1.223
     - −0.863
   * - Loop delays' own temperature law
     - 0.350
     - 0.238
     - 0.530
     - 0.340
     - 0.252
     - 0.144
     - 0.299
     - 0.196
   * - Mirror's charge and discharge ratios
     - −0.030
     - −0.015
     - −0.048
     - −0.064
     - −0.009
     - −0.017
     - 0.004
     - 0.004
   * - C_T
     - −0.008
     - −0.006
     - −0.004
     - −0.003
     - −0.005
     - −0.003
     - −0.008
     - −0.003
   * - Ladder span V_H − V_L
     - −0.067
     - −0.033
     - −0.119
     - −0.003
     - −0.122
     - 0.004
     - −0.072
     - −0.028
   * - Model blocks together
     - −1.339
     - −1.052
     - −1.234
     - −0.982
     - −1.291
     - −0.990
     - −1.500
     - −1.145
   * - Model's own curve
     - −1.334
     - −1.054
     - −1.241
     - −0.976
     - −1.277
     - −0.997
     - −1.491
     - −1.152
   * - Transistors
     - −1.297
     - −1.031
     - −1.191
     - −0.982
     - −1.221
     - −0.976
     - −1.444
     - −1.126
   * - Transistors beyond the model blocks
     - 0.042
     - 0.021
     - 0.044
     - 0.001
     - 0.070
     - 0.014
     - 0.056
     - 0.018

Most of the error comes from the comparator loop, not from I_tot. The loop delays (8.4 ns at V_H and 10.8 ns at V_L at tt and 37 °C) hold about the same time in every period while the ramps shorten as the current rises, so their share of the period grows from 4.7 % at 0 °C to 8.9 % at 70 °C at tt (5.3 to 10.3 % at fast_hot). With the delays fixed at their 37 °C values this alone gives −0.89 to −1.22 °C at 0 °C. The delays' own law gives 0.25 to 0.53 °C of it back, because the comparator's bias follows the core (I_comp 1.80, 2.01 and 2.19 µA at 0, 37 and 70 °C at tt) and the delay at V_L falls from 11.9 to 10.1 ns over the range. A delay that scaled with the period would leave only I_tot's own error, about −0.5 °C at both ends at every corner. The mirror's ratios, C_T and the ladder together leave at most 0.17 °C. Adding the delays last instead of first changes their parts by less than 0.01 °C at tt.

The relative curvature of f/I_tot alone is +1.9 ppm/K² at tt, which is the sign that the plan gave for the oscillator. The error after a fit of count against temperature follows the curvature of f itself, −9.8 ppm/K² at tt, and there the product of I_tot's rising slope (1.05 %/°C) and the falling slope of f/I_tot (−0.068 %/°C, the delays' growing share) contributes −7.2 ppm/K², more than either curvature.

No value or law of R1 within reach of the string brings the error to 0.3 °C. The same blocks with I_tot recomputed for another R1 (V_BE moved by V_T ln of the change of I_P, the oscillator kept) give at tt:

.. list-table::
   :header-rows: 1

   * - R1
     - tc1, tc2
     - Error at 0 °C
     - Error at 70 °C
     - Clock at 37 °C
     - Sensitivity
   * - Present law, R1 4 % lower
     - 475 ppm/K, 1.09 ppm/K²
     - −1.333 °C
     - −1.059 °C
     - +8.4 %
     - 0.920 %/°C
   * - Present law
     - 475 ppm/K, 1.09 ppm/K²
     - −1.339 °C
     - −1.052 °C
     - 1.87 MHz
     - 0.984 %/°C
   * - Present law, R1 4 % higher
     - 475 ppm/K, 1.09 ppm/K²
     - −1.343 °C
     - −1.045 °C
     - −7.8 %
     - 1.055 %/°C
   * - Law of the signed-off short units
     - 320 ppm/K, 0.73 ppm/K²
     - −1.153 °C
     - −0.907 °C
     - +0.0 %
     - 1.016 %/°C
   * - No temperature coefficient
     - 0, 0
     - −0.782 °C
     - −0.605 °C
     - +0.0 %
     - 1.080 %/°C

A 4 % change of R1, two trim steps and about 8 % of clock, moves the error by less than 0.01 °C at every corner. An R1 without any temperature coefficient would still leave −0.67 to −0.96 °C at 0 °C. With tc2 at zero, R1 would need a tc1 between −1370 and −1020 ppm/K to meet 0.3 °C at all four corners (−1530 to −730 ppm/K at tt alone). Every resistor body in the sign-off's model set has a positive tc1 and its poly heads have none, so no string of the kit's resistors gives R1 that law, and the error is left for the curvature-corrected mode. That mode must bend the clock up by 1.2 to 1.4 °C at 0 °C and 1.0 to 1.1 °C at 70 °C, and the shape it needs is set by the loop delays' share of the period as much as by V_BE.

The runs, each with the model bench on the path, were ``signoff sim benches/sweeps.toml model_span --samples 0`` with ``--corner tt -j 1 --out build/temperature_sweep/run``, ``--corner slow_cold -j 1 --out build/temperature_sweep/run_slow_cold`` and ``--corner slow_cold_high,fast_hot -j 2 --out build/temperature_sweep/run_rest``. The folders of the other three corners were linked under the first run folder, the three logs joined, and ``make temperature-sweep-table`` wrote ``results/temperature_sweep.txt``, whose exit status of 1 is the missed 0.3 °C aim. The parts come from the model bench's ramp records at 0, 10, 20, 30, 37, 45, 55 and 70 °C and its core operating points, so between those temperatures they follow the spline through the ramp figures. ``make temperature-sweep`` as one command, ``make model-seeds`` on this string, and the parts under the per-device head law were not run.

The table and figures above come from the string before the replica of the R1 tap path went in. On the present core ``make temperature-sweep`` ran as one command at commit 335da2b. The first try of that command, with the sweep's 17 transistor runs one after another inside each corner's model bench, passed the 30 minutes that signoff gives a run on a machine shared with other records, and every corner gave no value. The model bench now runs the sweep's temperatures two at a time, and the bench in ``benches/sweeps.toml`` may take 60 minutes. The transistor clock then reads −1.19 (slow_cold) to −1.45 °C (fast_hot) at 0 °C and −0.98 to −1.12 °C at 70 °C after the fit, −1.31 and −1.02 °C at tt, and the model's curve lies within 0.07 °C of it. At tt the parts are −0.509 and −0.477 °C for I_tot alone, −1.072 and −0.760 °C for the loop delays at their 37 °C values, +0.345 and +0.244 °C for the delays' own law, and less than 0.07 °C for the mirror, C_T and the ladder, at 0 and 70 °C, so the split is the one found before. The delays take 4.73, 7.17 and 8.93 % of the period at 0, 37 and 70 °C at tt. ``make model-seeds`` was run on the present core at commit eac3b49 (``results/model_seeds.txt``): over 20 seeds at tt model.inaccuracy_c is 0.132 to 0.145 °C.
