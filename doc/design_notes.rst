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

Bias change from the start-up rework
------------------------------------

The reworked bias reference gives 0.36 µA for each OTA bias unit at tt, where the first reference gave 0.255 µA. The tail then draws 1.45 µA and the second stage 2.17 µA, both stages' g_m rose, and the CTAT loop gain flattened above unity, so its crossover moved to 1.2 to 1.4 MHz and its margin fell to 45° at slow_cold_high. The nulling resistors were set then to 120 µm in OTA1 (80 µm since the tap muxes were widened) and 70 µm in OTA2.

Wake-up at slow_cold and the CTAT loop
--------------------------------------

With the larger Miller capacitors that the offset fix needs (2.45 pF in OTA1 and 9.8 pF in OTA2), wake-up at slow_cold grew from 3.6 to about 7.3 µs, which still meets the 20 µs row but misses the 5 µs stretch goal. The plots of that corner show the core loop settled within 2.5 µs of pd falling, and the rest spent by the CTAT loop, whose R2 tap rises from 0.27 to 0.7 V over about 3 µs. At ss and 0 °C, M3 runs in strong inversion with about 1.15 V of gate drive, so g_m3·R2 is near 2 rather than the 18 of weak inversion at tt, and the loop's crossover, and with it its settling, is several times slower there than at the other corners. A smaller OTA2 capacitor (a 50 µm side) brought ctat_loop to 41° at every corner, so it was not kept. The same plots showed I_tot ringing at about 1.8 MHz for three cycles after the overcurrent that the reconnected Miller capacitors cause, losing about half its amplitude each cycle, and gone before the clock's first edge. In the last ``make wake-plots`` run, with the comparator at a 10 µA tail, I_tot at slow_cold and 0 °C rings at about 1.9 MHz with peaks 1.8, 1.3, 0.8 and 0.3 times its settled value above it, so it settles about 2.5 µs after pd falls, and the clock's first edge comes 1.6 µs after pd falls, during the last two cycles. The wake-up bench waits for eight periods within 0.2 % of each other, so this ringing is inside the wake-up figure. Degenerating M3 and its copy with matched resistors would make g_m3·R2 nearly equal over the corners and let OTA2 use a smaller capacitor. That change has not been made.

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

Comparator delay under mismatch
-------------------------------

Over 20 mismatch seeds at tt (``make mismatch``) the first drawn comparator, with a 4 µA tail and 1/1 µm pfet_01v8 loads, took up to 24.6 ns, and 3 seeds passed the 20 ns of comparator_delay. Its input offset was 6.1 mV σ, and at the 1.67 V/µs ramp an offset moves one decision later by 3.7 ns for each σ and the other earlier by as much, so the period is kept but the worse delay is not. The pair of nfet_01v8_lvt units (A_VT of 5.46 mV µm, 4 µm² a side) gives 3.9 mV σ alone, and a larger pair would put more gate charge on v_cap, whose 40 fF budget has about 6 fF left. The tail is now five units (10 µA from the 2 µA bias), which makes the nominal decision faster and raises the pair's g_m against that of its loads, the loads and the pull-ups are 1/1.5 µm pfet_01v8_lvt units, which keep the pair out of triode at the high tap at 1.62 V with the larger current, and the NMOS sink mirror is 0.5/2 µm. The comparator bench then gives 10.3 ns at tt and 9.4 to 16.4 ns over the 20 seeds (σ 1.6 ns, ``make mismatch``). The offset is still 5.5 mV σ, but the faster decision leaves room for it. The cell's own configuration gives 10.2, 12.1, 10.6 and 9.7 ns at the four corners. The price is supply current. active_power at tt rose from 89.8 to 108.8 µW, against 120 µW, and the drawn cell from 1035.0 to 1294.2 µm². The supply row at tt moved from 0.018 to 0.010 %.

Fastest trim pair above the logic's clock
-----------------------------------------

The plan timed the counter in tfc_ctrl for a clk_osc of at most 3.5 MHz. trim_r1 = 0 with trim_r2 = 15 gave 4.50 MHz at fast_hot and 70 °C (``make trim-fastest``, ``results/trim_fastest.txt``), and 4.66 MHz with the present comparator. The flow constrains clk_osc at 5 MHz, and the logic testbench has a directed case at the recorded figure.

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

The outputs of d_cosim start at zero, so the system deck first found pd low at its operating point. A running oscillator has no DC solution, clk_out settled at the input bridge's threshold, and the analog and event-driven solutions alternated until the run stopped. The deck now holds pd high for the operating point with an initial condition. The first clk_ref edge, with rst_n low, resets tfc_ctrl, whose own pd is high again 3 ns into the run, about 3 µs before start.

Reset edge in the co-simulation
-------------------------------

The Icarus interface of d_cosim sets every input to zero before the Verilog processes start and drops input changes made at time zero, so rst_n held low from the start of the run gives no falling edge. tfc_ctrl is reset in the system deck only because its reset synchroniser is cleared by the first clk_ref edge while rst_n is low, which then gives the internal reset a real falling edge. A design that reset only on the falling edge of rst_n would never reset in this co-simulation.

Missing logic image in the system deck
--------------------------------------

ngspice waits without end, with no error, when the .vvp that d_cosim names does not exist. The system deck compiles tfc_ctrl with iverilog in its own run folder and quits with an error when the compile fails, so a bad source path fails the run in a few seconds.

Sign-off run time
-----------------

On the 8-core machine of 2026-12-23, ``signoff run signoff/tfc.toml`` at commit 28f2c30 took 3779 s for its rows, without the model rows, which gave no value there because build/venv was not on the path. The longest single runs were the system bench (about 1200 s a corner), the start-up bench (about 1100 s) and the wakeup bench (about 850 s), each one ngspice thread, with eight running at once for most of the run. The comparator bench alone at tt took 410 s, and the comparator before its resize took 690 s on the same bench while other runs shared the machine, so the resize is not what made the run long. The cause of the difference from the earlier whole runs of ``.ci/run`` (1183 and 1613 s) has not been found. ``.ci/run`` now runs the four configurations side by side. The three cell configurations, run that way at commit d72fe90, passed in under 5 minutes together. A whole ``.ci/run`` on this machine has not been timed since, and the 3779 s alone exceed its 30-minute aim.
