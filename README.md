# TFC temperature-to-frequency converter

TFC is a hard macro for a wearable clinical thermometer SoC on SKY130 (sky130A, 1.62 to 1.98 V). It turns die temperature into a rail-to-rail clock of about 1.9 MHz at 37 °C that rises about 1 %/°C, works from 0 to 70 °C, and is meant to be accurate over 30 to 45 °C after a two-point fit of count against temperature. Its core is an intrinsically referenced temperature-to-current converter, whose output

I_tot = [V_PTAT (R1 + R2)/R1 − V_BE] / R2

charges and discharges one cap_mim_m3_1 capacitor between two taps of a resistor ladder fed by the bench reference. A continuous-time comparator switches the threshold and gives the clock. The macro falls to leakage on a power-down pin.

```
 tfc_core: PTAT core (Q1:Q2 = 1:8, R1, OTA1) ──I_P──┐
           CTAT branch (R2, OTA2, M3) ─────────I_C──┴─► summing node ──I_tot──► tfc_mirror (2 x I_tot) ──► tfc_timing (C_T, steering)
                                                                                                                 │ v_cap
 vref ──► tfc_ladder (taps at 1/2 and 5/6, tap mux) ──────────────────────── v_th ──────────────────────► tfc_comp ──► clk_out
                      ▲                                                                                          │ phase
                      └──────────────────────────────────────────────────────────────────────────────────────────┘
 tfc_startup: pd buffer, OTA bias reference, latched kick into Q1's emitter, power-down clamps of the core
```

## Results

The figures below come from a clean-clone run of `.ci/run` (which runs `signoff run signoff/tfc.toml` with the model on its path) at commit 6067116 on 2026-12-24, with trim codes at mid range (8) unless the row says otherwise. The corners are tt (1.8 V, 37 °C, vref 1.2 V), slow_cold (ss, 1.62 V, 0 °C, vref 1.23 V, high resistors and capacitors), slow_cold_high (ss, 1.98 V, 0 °C, vref 1.23 V, high resistors and capacitors) and fast_hot (ff, 1.98 V, 70 °C, vref 1.17 V, low resistors and capacitors). A row marked with a temperature runs at that temperature at every corner, and the others at the corner's own temperature. Every bench of the macro simulates tfc_mirror, tfc_timing and tfc_comp extracted from their layout (capacitance only), the other cells from their schematics with estimated wire loads, and the routes between cells as estimated loads in tfc_top. signoff labels such a figure "schematic", because not every cell is drawn.

| Row | Limit | tt | slow_cold | slow_cold_high | fast_hot | Source |
|---|---|---|---|---|---|---|
| comparator_delay, at 37 °C | ≤ 20 ns | 11.68 | 13.95 | 13.71 | 10.31 | comparator bench |
| frequency, at 37 °C | 1.2 to 3 MHz | 1.870 | 1.447 | 1.450 | 2.488 | oscillator bench |
| frequency_mismatch, at 37 °C, 10 seeds | mean ± 3σ inside 1.2 to 3 MHz | 1.562 to 2.137 |  |  | 
| sensitivity, at 37 °C | 0.8 to 1.5 %/°C | 0.984 | 0.995 | 0.991 | 0.972 | sensitivity bench |
| supply_period, at 37 °C | ≤ 0.5 % | 0.025 |  |  | 
| wakeup | ≤ 20 µs (stretch 5) | 3.48 | 5.70 | 3.24 | 2.81 | wakeup bench |
| active_power, at 37 °C | ≤ 120 µW | 108.8 |  |  | 
| powerdown_current, at 37 °C | ≤ 50 nA | 8.08 |  |  | 
| function_tt, at 0 and 70 °C | 1.0 to 3.5 MHz | 1.165 and 2.458 |  |  | 
| function | ≤ 1 count | 0 | 0 | 0 | 0 | system bench |
| core_stability | ≥ 45° | 63.3 | 73.3 | 65.9 | 59.9 | core_loop bench |
| ctat_stability | ≥ 45° | 69.5 | 68.9 | 69.5 | 69.5 | ctat_loop bench |
| startup | ≤ 20 µs | 0.80 | 1.45 | 1.60 | 0.69 | startup bench |
| inaccuracy, 20 seeds at tt | ≤ 0.5 °C (stretch 0.2) | 0.145 worst seed (0.132 least) |  |  | 
| model_agreement, at 37 °C | ≤ 1 % | 0.056 | 0.064 | 0.051 | 0.055 | model bench |
| logic_bench, logic_checks, logic_reset | 0 failures, ≥ 1000 checks, 0 unknowns | 0, 1295, 0 | | | | logic bench (Icarus) |
| setup_slack, hold_slack, routing | ≥ 0 ns, ≥ 0 ns, 0 | 187.5 ns, 0.199 ns, 0 | | | | flow bench (OpenROAD, slow and fast corners, 5 % derate, clk_ref at 4 MHz) |

Every binding row is met, and the inaccuracy stretch of 0.2 °C too. The wake-up stretch of 5 µs is met at tt, slow_cold_high and fast_hot and missed at slow_cold (5.70 µs), and stays listed in `signoff/pending`. wakeup is the worse of a cold wake and a wake after 10 µs of power-down that followed a run, and powerdown_current the worse of the current before the first run and after a run. Every figure taken from a running clock requires its last ten periods to lie within 0.2 % of their mean. The system bench runs clk_ref at 4 MHz with blank_cycles 40 and a 50-cycle window, takes the window from the clk_ref edges, and counts the clk_out edges that the synchroniser admits. The model's agreement is 0.05 to 0.06 % because its ramp block leaves out the estimated routes of tfc_top.

The core's second revision put R1's fixed part on R2's temperature law (design notes, "R1 on R2's temperature law") and a replica of the R1 tap path on OTA1's other input, with a short nulling resistor. The replica ended a ringing of the core loop near 2 MHz that held a mismatch seed of the slowest trim pair in a period-two pattern and stretched wake-up at slow_cold ("Core loop ringing behind the R1 tap mux"). Wake-up at slow_cold fell from 7.38 to 4.67 µs with the replica and rose to 5.70 µs after R1's fixed part moved to R2's law, the only change to the cells between those runs, which was not studied further. Over 20 mismatch seeds (`make mismatch`, `results/mismatch.txt`) wake-up is 2.62 to 3.63 µs at tt and 2.80 to 3.97 µs at slow_cold_high. The clock runs at 1.693 to 2.174 MHz at tt, a spread of 6.74 % σ against the 4 % aim, with OTA1's offset at 0.90 mV σ and the M1/M2 mirror's share of V_PTAT at 0.43 mV σ. Sizings of the mirror and OTA1 that met the aim slowed wake-up to 12.2 µs and were not kept ("Spread of the clock against wake-up time"). The slowest permitted trim pair settles in all 20 seeds at slow_cold and 0 °C, at 0.166 to 0.639 MHz (`make trim-slowest`). The core loop at that pair keeps phase margins of 64 to 90°, but two of 20 seeds have a gain margin near 3 dB (`make loop-margins`). The temperature sweep (`make temperature-sweep` at commit 335da2b, `results/temperature_sweep.txt`) reads −1.19 to −1.45 °C at 0 °C and −0.98 to −1.12 °C at 70 °C after the 32/42 °C fit over the four corners, against the 0.3 °C aim of the plain mode. About −0.5 °C of it is I_tot's own curvature and most of the rest the comparator loop's delays, whose share of the period grows with temperature. No law or value of R1 that the kit's resistors can give meets the aim (design notes, "Parts of the error after the fit over 0 to 70 °C"). The trim sweep (`make trim-sweep`, `results/trim_sweep.txt`) gives 0.758 and 0.782 %/°C at trim_r1 codes 0 and 1, below the sensitivity row, which is judged at code 8. The spread, the gain margin, the wake-up stretch at slow_cold, the error over 0 to 70 °C and the sensitivity at those two codes stay listed in `signoff/pending`. The crossings (`make crossings`), the fastest trim pair (4.55 MHz, `make trim-fastest`), the model's seeds (0.132 to 0.145 °C, `make model-seeds`) and the wake plots (`make wake-plots`) were made again on the present core. Every row holds at the seven crossing corners, and every wake in the plots has one kick and no ringing.

The drawn cells pass their own configurations (SIGNOFF PASS in the same run), each with zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match and one row at the four corners:

| Cell | Area | Row of its own configuration | Limit | tt | slow_cold | slow_cold_high | fast_hot |
|---|---|---|---|---|---|---|---|
| tfc_comp | 1225.8 µm² | comp_delay: delay at the design's ramp slope, with the tap mux, the switch drivers, the routes estimated in tfc_top and 50 fF as load | ≤ 20 ns | 11.40 | 12.65 | 11.61 | 11.74 |
| tfc_timing | 2216.2 µm² | vcap_load: capacitance on v_cap beyond C_T, from the ramps of the extracted mirror, with tfc_comp extracted and the route to it | ≤ 40 fF | 35.1 | 33.7 | 33.1 | 35.6 |
| tfc_mirror | 1917.9 µm² | mirror_ratio: worst of the charge and discharge currents against 2 × I_tot, in each of 20 mismatch seeds | ≤ 9 % | 4.78 | 5.61 | 5.06 | 5.48 |

The layout of the three cells is rendered in `doc/layout.png`, by `make layout`.

The model also estimates the noise of a 5 ms reading from .noise spectra (0.046 to 0.049 °C rms over the corners), the noise that a calibration point of 100 averaged conversions freezes into the part (0.023 to 0.024 °C rms), the reading's sensitivity to vref (−0.076 to −0.081 °C per mV) and to clk_ref (−1.01 to −1.03 °C per %), from the model bench at each corner in `make temperature-sweep` at commit 335da2b, which also gives the counts per °C of a 5 ms window (92.1 at tt). The datasheet, `doc/datasheet.rst`, gives the design, the pins, the electrical characteristics over the corners, the conversion timing, wake-up, the trim procedure, the resolution, the reference and supply needs and the noise, and says what was not run.

## Using it

Two commands are needed, from the project's root:

| Command | What it does |
|---|---|
| `make oscillator` | Main job: the oscillator and sensitivity benches at tt, printing freq_mhz and pct_per_c |
| `make test` | Installs the Python requirements in build/venv and runs the tests of the project's own measurements |

`signoff` is a tool the project needs: it runs every bench at every corner and holds each figure to the specification's rows (`signoff run signoff/tfc.toml`, or `make signoff`, with build/venv/bin on the path for the model). It must be installed on the machine, as must ngspice, Icarus, Yosys, OpenROAD and the sky130A kit under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. `signoff/pending` lists what is not met yet. `.ci/run` installs what it needs, draws the layout, starts `signoff run` on every configuration in `signoff/`, side by side with the drawn cells' configurations at a lower priority, runs the tests while they run, and prints the verdicts, the pending list and its wall time. It also prints the wall time of every bench's runs and the order in which the macro's runs started. A clean-clone `.ci/run` at commit 6067116 took 1590 s (26.5 minutes) on the 8-core machine of 2026-12-24 with no other run on it, at commit ffce637, with the benches of `signoff/tfc.toml` back in their first order and the same figures, 1661 s (27.7 minutes), and at commit b8fe44d, which changes only tests, 2032 s and 1897 s (33.9 and 31.6 minutes), so it does not hold the 30-minute aim reliably (design notes, "Sign-off run time").

Other targets:

| Command | What it does |
|---|---|
| `make layout` | Draws tfc_mirror, tfc_timing and tfc_comp into `build/gds/` with `layout/tfc_layout.py`, and renders `doc/layout.png` |
| `make crossings` | The block benches at the crossings of the ranges (`benches/crossings.toml`) and at tt at 0 and 70 °C, recorded in `results/crossings.txt` |
| `make mismatch` | 20 fixed mismatch seeds of oscillator, sensitivity, comparator, wakeup and offsets at tt, and of wakeup at slow_cold_high, every sample recorded in `results/mismatch.txt` |
| `make trim-slowest` | The slowest trim pins (trim_r1 = 15, trim_r2 = 0, decoded as 11 and 0) at 0 °C at slow_cold over 20 mismatch seeds, recorded in `results/trim_slowest.txt` |
| `make loop-margins` | Phase and gain margins of the core loop at slow_cold with trim_r2 at 0 (trim_r1 codes 0, 8 and 15) over 20 mismatch seeds, recorded in `results/loop_margins.txt` |
| `make trim-fastest` | The fastest trim pair (trim_r1 = 0, trim_r2 = 15) at 70 °C at fast_hot, recorded in `results/trim_fastest.txt` |
| `make trim-sweep` | Frequency and sensitivity at 37 °C at tt for every code of each trim with the other at code 8, recorded in `results/trim_sweep.txt` |
| `make temperature-sweep` | The transistor clock from 0 to 70 °C in 5 °C steps and at 32 and 42 °C at the four corners beside the model's curve, with the reading error of each after the 32/42 °C fit against 0.3 °C and that error split into I_tot's own and each oscillator block's share (`python -m model.parts`), recorded in `results/temperature_sweep.txt` |
| `make temperature-sweep-table` | The same record again from the run folder, log and exit status of the last sweep |
| `make resistor-law` | Operating points of the core from 0 to 70 °C at the four corners, with R1's and R2's fitted tc1 and tc2, K and the curvature of I_tot, recorded in `results/resistor_law.txt` |
| `make model-seeds` | The model over 20 mismatch seeds at tt, every seed recorded in `results/model_seeds.txt` |
| `make model-plots` | `doc/temperature_sweep.png`, `doc/temperature_error.png` and `doc/model_seeds.png` from the records above |
| `make wake-plots` | The internal nodes (latch, gate lines, OTA inputs, I_tot, v_cap) through a cold wake and a wake after a run at the four corners at 0, 37 and 70 °C, plotted into `build/wake_plots/` |
| `make wake-figure` | `doc/wakeup.png` for the datasheet, from the last `make wake-plots` |
| `make logic` | The Icarus testbench and reset test of tfc_ctrl |
| `make flow` | The stock OpenROAD flow of tfc_ctrl on sky130hd at the slow and fast corners |
| `make run-times` | The wall time of every simulation of the last whole sign-off run, by bench |

No row of the specification judges the recorded runs, so the whole sign-off does not run them.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | in | Bench reference, 1.2 V nominal, at most 6 µA, from a source of at most 100 Ω |
| pd | in | Power-down, active high |
| trim_r1[3:0] | in | R1 trim (sensitivity), ±16 % in 2 % steps, code 8 at mid range; codes 12 to 15 act as 8 to 11 while trim_r2 is 3 or less |
| trim_r2[3:0] | in | R2 trim (level), ±16 % in 2 % steps, code 8 at mid range |
| clk_out | out | Temperature clock, rail to rail, for the conversion logic and 50 fF |

## Cells

| Cell | Contents |
|---|---|
| tfc_ota | Two-stage Miller OTA, pfet_01v8_lvt input pair of four 20/4 µm units a side sized for 0.9 mV offset σ, self-cascoded tail and second stage, Miller capacitor and nulling resistor as parameters, disconnected in power-down |
| tfc_core | Nine pnp_05v5_W3p40L3p40 (Q1 in the centre of a 3 × 3 array), PMOS mirror M1/M2, R1 and R2 strings of res_high_po 1.41 µm wide with 16-step sense taps, OTA1, OTA2 and M3, the summing node and the comparator bias |
| tfc_startup | pd buffer, bias reference of both OTAs, a kick into Q1's emitter decided by a latch that is armed in power-down or near zero current and disarmed once the core runs, power-down clamps of both gate lines |
| tfc_mirror | Self-cascoded NMOS reference and discharge sink, cascoded PMOS charge source, each output 2 × I_tot (drawn) |
| tfc_timing | C_T (four cap_mim_m3_1 units, about 2.14 pF) and the make-before-break steering of the charge and discharge currents (drawn) |
| tfc_comp | nfet_01v8_lvt pair preamplifier with a 10 µA tail and pfet_01v8_lvt loads, push-pull gain stage, inverters and clock buffer (drawn) |
| tfc_ladder | Six res_high_po units from vref with taps at 1/2 and 5/6, the tap mux and the power-down switch |
| tfc_top | One instance of each, with estimated wire loads on every net between cells for the floorplan stated in the netlist, included by the benches |
| tfc_ctrl | Conversion logic in SystemVerilog (`rtl/tfc_ctrl.sv`): blanking, window and sample guard timed in clk_ref cycles, a Gray-coded counter in the clk_osc domain, synthesised for sky130_fd_sc_hd by `flow/run_flow.py` |

The leaf cells are listed to sign-off in `signoff/tfc.toml`. tfc_core and tfc_top are parents and are included by the decks. The drawn cells have their layout key there, so every bench simulates them extracted, and each has its own configuration of kind analog (`signoff/tfc_comp.toml`, `signoff/tfc_timing.toml`, `signoff/tfc_mirror.toml`). Their schematics carry no estimated wire loads, which the extraction replaces. The routes between cells are estimated in tfc_top until a top-level layout exists. Design failures met on the way are in `doc/design_notes.rst`, and the review of the plan with the bench that covers each finding is in `doc/design_review.rst`.
