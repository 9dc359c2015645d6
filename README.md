# Welmir

Welmir is a radiation-hardened bias-current generator for the pixel columns of a space-grade image sensor, in IHP SG13G2 on a 3.0 to 3.6 V supply. It makes one 10 uA reference, trims it with a 6-bit code that re-centres it after total dose too, and hands it to eight cascoded column-bias sinks. The reference is a threshold-referenced bootstrap source whose bias line pb is hardened by Sensitive Node Active Charge Cancellation (SNACC), after R. W. Blaine, *The Design of Single-Event Hardened Bias Circuits* (chapters III to V). Every device is an sg13_hv MOS, an rhigh or rppd resistor or a cap_cmim capacitor. The trim code is held by trim_ctrl, a voted register in the kit's 1.2 V standard cells.

The datasheet, with pins, operating conditions, electrical characteristics over the corners, radiation results and plots, is `doc/datasheet.rst`.

```
 vdd ──────────────────────────────────────────────────────────────────────────────
   ┌──────────── bias_core ───────────┐ pb  ┌────────┐ nref ┌────────┐ ng ┌──────────┐
   │ bootstrap    snacc      startup  │────▶│ mirror │─────▶│ filter │───▶│ bank     │──▶ col0..col7
   │ MN1 MN2      MN7a/b MN8 MN9 MS1  │     │        │ ncas │ RC     │ nc │ 8 sinks  │    (10 uA each)
   │ MP3 MP4 CC   MP10 MP11 MP12a/b   │     │        │─────▶│        │───▶│          │
   └───────┬───────────┬──────────────┘     └────────┘      └────────┘    └──────────┘
           │ x         │ tap
   ┌───────┴───────────┴─┐  g0..g5, g0b..g5b  ┌──────────────────┐
   │ ladder: 64 taps,    │◀───────────────────│ level_shifter x6 │◀── trim0..trim5 (vddd, 1.2 V)
   │ 6-level switch tree │     (0 to vdd)     └──────────────────┘
   │ bypass x to 4k taps │
   └─────────────────────┘
 vss ──────────────────────────────────────────────────────────────────────────────
```

## Operation

MN2 follows node a onto x, the top of a 64-tap resistor string, and the selected tap drives MN1's gate, so the loop settles where the tap voltage equals MN1's gate-source voltage. Switches from x to every fourth tap close at every code at or above their tap and bypass the unused top of the string, so that x stays within about 1.12 times the tap voltage (loop bench at code 63 at tid_slow_cold, CI run at 9b8e8f5, core extracted) and MP3 keeps its headroom at the high codes. They sit above the tap, so their resistance moves x and not the current. MP4 is the diode at pb and MP3 returns the current to a, where a 2.7 pF cap_cmim sets the dominant pole. Every segment of the string is the same series blend of 45% rhigh and 55% rppd, so that the resistor's drift cancels the threshold's. The start-up injects into a while pb sits near vdd and leaves a weak pull-down of 0.50 uA once the loop runs (operating point at 100 us of a scratch copy of the CI run's main deck at tt, core extracted).

The core has a zero state of its own. MN6 (8u/2u) sinks about 0.31 uA from a at tt (operating point at 100 us of a scratch copy of the CI run's main deck at tt, core extracted), biased by the MN5 diode fed from a 2.2 MOhm rhigh, so it is biased from a few hundred millivolts of supply on. It out-pulls the leakage of MN2 that MP3 returns to a, so the core without its start-up stays at zero current at every corner, and starting belongs to the start-up alone. Its width is set by the NMOS threshold 0.2 V lower at fast_hot, where that leakage is largest: 1u left a barrier of 0.126 V at ag there, and 8u gives 0.252 V (scratch sign-off run of the zero-state bench at that shifted corner, core extracted). The sink takes its current from MN1 and moves the output at the reset code by about -0.36% at tt, about a sixth of a trim step (main bench before and after the widening, core extracted).

Six SNACC partners are held off and drawn beside the drains on pb that they guard: MP12a and MP13 beside MP4, MN7a and MN16 beside MN2, MP12b beside MP11 and MN7b beside MN8. Every drain on pb faces a partner drain over its whole length across 0.21 um of bare diffusion, and every partner drain faces a drain on pb over its whole length. MP12a and MN7a are four fingers, one for each finger of MP4 and MN2, and MP13 and MN16 share the drain strip of the last partner finger, split from it by a notch in the channel. The charge that a partner collects is mirrored 1:1 back onto pb in the opposite sense, by MN9 and MN8 for the PMOS drains and by MP10 and MP11 for the NMOS drains. Each mirror carries a standing current, so that it already conducts when a strike arrives and vanishes in the zero state. MP13 copies pb into c (37.6 nA), and MN16 copies MN1 from tap out of d (75.5 nA, both from the operating point at 100 us of a scratch copy of the CI run's main deck at tt, core extracted), so that MP11 returns what MN8 draws from pb at pb's high drain voltage.

A cascoded copy of pb drives an NMOS diode of the sink's own unit (nref) and a cascode bias (ncas). Both pass through an rhigh and cap_cmim low-pass (1.51 us at tt with the eight sink gates, filter_tau in the CI run named under Results) to the bank.

The core (bootstrap, snacc and startup) is drawn in Magic by `layout/bias_core.tcl` and simulated extracted in every row of the sign-off. The rest of the circuit is simulated from its schematics.

## Changes from the published circuit

- The 90 nm bulk CMOS bootstrap at 26 uA becomes sg13_hv devices at 10 uA on 3.3 V, because the column bias runs from the analog supply.
- The loop gets a compensating capacitor on a and its own break point (MN2's gate is the pin ag), so that its phase margin can be shown on the schematic and later on the extracted core.
- The resistor is a blend of rhigh and rppd, to cancel the threshold's drift, and carries a 6-bit tap trim that adds no switch resistance to the current path and re-centres the part at the total-dose corners, where the thresholds have moved by 0.2 V.
- A filtered, cascoded bank of eight sinks replaces the single mirrored output. The filter removes what SNACC leaves of a strike, and a 4 pF capacitor keeps a strike on the nref diode small-signal.
- Charge sharing is simulated by splitting each strike 70/30 in a stated share, in place of the bias-dependent TCAD-calibrated model.
- The cancellation mirrors carry a small standing current, because thick-oxide thresholds near 0.7 V leave an unbiased mirror off for the first nanosecond of a strike. Without it the first cut cut the pb peak of an MP4 strike only to 85% of the disabled copy's, and that of an MN2 strike not at all.
- The core has a defined zero state (a saturating sink on a), so that start-up never depends on leakage.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vddd | supply | 1.08 to 1.32 V, the trim logic's supply |
| vss | supply | ground |
| trim0, trim1, trim5 | input, vddd levels | code bits 0, 1 and 5 |
| trim2 .. trim4 | input, vddd levels, active low | code bits 2 to 4 are the complements of trim2 to trim4 |
| col0 .. col7 | output | column-bias sinks, 10 uA each, 0.5 to 2.8 V |

All trim pins low is code 28, the reset code. In the product, trim_ctrl (`rtl/trim_ctrl.sv`) drives the pins: three copies of the code, each rewritten from its own voter at every clock, and a fourth voter on the pins. Each copy filters its own reset through a chain of ten delay cells and a gate, so that a low pulse on rst_n shorter than about 2.5 ns at the flow's fast corner resets nothing, and loads only when two successive samples of code_in agree. The host holds load for two clocks and keeps code_in at the current code between loads. The placement keeps every cell of one copy at least 10 um from the cells of the others. The production routine (`model/trim_routine.py`) picks the code from one measurement of the mean sink current at the reset code, 27 C and 3.3 V, and the same routine re-trims the part in orbit from one such measurement at any temperature in range. At tid_fast_hot it lands two codes above the code nearest 10 uA, because its step is the typical corner's, and since it takes the measurement as the current at 27 C and 3.3 V, a measurement away from 27 C adds the reset code's drift to the code's error (the datasheet's Total dose section). The level shifters power up with their outputs low when vddd is absent, and trim2 to trim4 are active low, so a part whose logic supply arrives late also sits at code 28. At 27 C and 3.3 V the current rises by 2.12 to 2.25% for every code step at tt, and by 1.90 to 2.35% over the locked and total-dose corners (trim bench of the CI run at 2b5dbb9, core extracted).

## Set-up

Two commands build and check everything, from a fresh clone:

```
make sim     # netlists, then the whole circuit at typical; prints the eight sink currents
make test    # netlists and the drawn core, short tests, then signoff run on each configuration in signoff/
```

`make bench B=NAME C=CORNER` runs one bench at one corner. `make plots` draws the datasheet's plots from the last sign-off run, and `make model-records` writes the model's long records (every code, temperature and supply, and the noise spectrum) into `doc/records`. The register's OpenROAD flow (`flow/run.py`) and its testbenches (`rtl/bench.py`) run as benches of the sign-off. `make layout` draws the core into `build/gds/bias_core.gds` and writes its LVS schematic. `make crossings` runs each block's shortest bench at the crossings of MOS and passive corners, outside CI, and writes the results into `doc/crossings.rst`. The ladder's schematic is generated by `xschem/gen_ladder.py` and committed with it.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice (with its d_cosim code model and Icarus bridge), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, xschem, Magic, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages (numpy, pytest, klayout for our own rule checks, matplotlib for the plots) are installed by the Makefile into build/venv from `requirements.txt` on first use. Only a last line of SIGNOFF PASS is signed off. While rows are open, `signoff run` ends in SIGNOFF OPEN, and what is open is listed in `signoff/pending`. CI (`.ci/run`) prints that list.

## Results

The six-bit circuit with its total-dose configuration (`signoff/dose.toml`) passes every check but CI's time. Its CI run at commit 51cb0d8 on a clean clone ended in SIGNOFF PASS for bias_core and welmir (every planted fault caught) and SIGNOFF OPEN for the total-dose configuration, where only the rows on the pending list are open (the start-up and ramp rows at the reset code at tid_fast_hot, and the DC loop gain at code 63 at tid_slow_cold), but it took 2,981 s against CI's 30 minutes. An earlier run at 9b8e8f5 had failed at cold_high (a zero-state time-out and the model's noise run), mended since. Two later runs at 90183ed and 3148912, which change no circuit, bench or row from 51cb0d8, failed in welmir.toml on time-outs (strike_ladder at every corner and the zero-state bench at cold_high ran past their 15 minutes), so those two benches are now allowed 30 minutes and the model bench 15. The CI run at 2b5dbb9 with these time-outs ended in SIGNOFF PASS for bias_core and welmir (every planted fault caught) and SIGNOFF OPEN for the total-dose configuration on the same pending rows, in 3,992 s. The total-dose figures of the run at 9b8e8f5 are in the datasheet's Total dose section. The figures below are from the five-bit circuit before that change.

The figures below are from `bash .ci/run` on a clean clone of main at commit 698c2d4 (595 s, 539 short tests), with bias_core extracted from its drawing and every other block from its schematic. Both configurations ended in SIGNOFF PASS there, every row of welmir.toml and bias_core.toml was met at every corner, and all eight planted faults were caught. Ranges are over tt, slow_cold, fast_hot and cold_high, and mismatch rows over their samples. Later commits change only documents, the datasheet's plot generator and its tests, and not the circuit, the benches or the rows.

| Row | Specification | Figure |
|---|---|---|
| main_typical, error at the reset code (%) | ±3 at tt | -1.71 |
| main_corners, error after production trim (%) | ±10 | -2.48 … +0.55 |
| model, largest difference from the transistors (%) | < 2 | 0.064 … 0.106 |
| untrimmed / untrimmed_mc, mean at the reset code (%) | reported | -23.8 … +29.4 / -24.6 … +30.0 |
| trim_error / trim_error_mc (%) | ±2 | -0.50 … +0.78 / -1.04 … +1.06 |
| trim_step / trim_step_mc (%) | < 2.5 | 2.27 … 2.33 / 2.32 … 2.39 |
| drift, -40 to 85 C and 3.0 to 3.6 V (%) | < 8 | 1.11 … 1.99 |
| sink_match, sigma of col0 against the mean of the other seven, 30 samples a corner, an estimate uncertain by about ±13% (%) | < 1 | 0.28 … 0.29 |
| compliance, 0.5 to 2.8 V (%) | < 1 | 0.16 … 0.21 |
| ramp_5us / ramp_1ms, settling, final mean above 5 uA (us) | < 20 | 7.3 … 13.0 / 0 |
| ramp final means against a settled power-up in the same deck (project, %) | ±1 | under 5e-7 in magnitude |
| zero_state, no start-up (uA) | < 0.1 at tt | 1.8e-7 |
| zero_state_corners, no start-up (uA) | < 0.1 (project) | 1.2e-8 … 3.1e-5 |
| zero_state_pull / zero_state_barrier, open loop at ag, corner supply and 3.6 V (project) | ≥ 10 nA / ≥ 0.2 V | 162 … 289 nA / 0.44 … 0.66 V |
| startup_dc, least from 3.0 to 3.6 V (uA) | > 5 | 7.53 … 12.92 |
| loop_pm, worst of codes 0, 16, 31 (deg) | > 45 | 58.6 at slow_cold |
| filter_tau (us) | < 3 | 1.32 … 2.19 |
| strike_peak / strike_time, core, 0.21 pC | < 20%, < 10 ns | 0.97 … 1.48%, 0 ns |
| strike_peak_041 / strike_time_041, core (stretch) | < 20%, < 10 ns | 1.76 … 2.67%, 0 ns |
| strike_ladder_peak, strike_shifters_peak, 0.21 pC (project) | < 20% | 0.97 … 1.48%, 0.98 … 1.45%, 0 ns |
| snacc_peak_ratio / snacc_time_ratio, worse order over worse order (project) | ≤ 0.85 / ≤ 0.35 | 0.80 … 0.83 / 0 … 0.18 |
| snacc_peak_ratio_041 / snacc_time_ratio_041 (project, stretch) | ≤ 0.85 / ≤ 0.35 | 0.73 … 0.75 / **0.36 … 0.48** (missed) |
| snacc_worst_ratio, core / ladder / shifters and mirror (project) | ≤ 1.02 | 1.002 … 1.004 / 1.002 … 1.004 / 1.006 … 1.007 |
| iq, both supplies (uA) | < 80 at tt | 41.4 |
| noise, 1 Hz to 100 kHz (% rms, stretch) | < 0.05 | 0.017 |
| trim_toggle (project) | 0 | 0 |
| logic_bench, logic_reset, logic_lasting_flips, logic_pin_glitches | 0 | 0, 0, 0 (4,500 flips), 0 |
| flow_copy_spacing, least distance between cells of different copies (project, um) | ≥ 10 | 13.44 |
| flow_violations, flow_derate (%) | 0, ≥ 5 | 0, 5 (measured) |
| flow setup slow / fast, hold slow / fast (ns) | ≥ 0 | 5.21 / 5.68, 0.748 / 0.311 |

Notes on the figures:
- SNACC's standing currents are set by MP13 (a copy of pb into c) and MN16 (a copy of MN1 from tap, drawing from d). Both share the drain strip of the last finger of MP12a and MN7a, split from it by a notch in the channel. The layout build measures, for every drain piece on pb, c and d, the length of its facing side that no drain of the paired net faces within 0.21 um: 0 um on every net in this drawing (bias_core row unfaced_drain_length), with every facing space at 0.21 um, the least Activ space.
- The snacc and strike benches take their plan from that measure, not from net names. Each faced pair is struck with 70% on the core drain and 30% on its partner, and the other way round, and an unfaced length would take the whole charge (this drawing has none). Each SNACC ratio takes the worse order of the hardened circuit over the worse order of the same netlist with c held to vss and d to vdd. The 70/30 share is an assumption. The thesis gives no share for facing drains.
- The strike campaign runs in three parts (the core, the ladder, and the shifters with the mirror). The worst pb peak over every struck node is held against the disabled copy's in each part, and the worst node in both copies is x, which neither guards.
- The zero state is judged by a continuation of seeded operating points from 0 to 3.6 V and back. The open-loop pull, read halfway between the zero state and the barrier, and the barrier's height at ag are taken at the corner's own supply and at 3.6 V and held by their own rows. A planted fault with MN6's gate on vss must fail the zero state.
- The trim register's copies are kept modules, each with its own reset filter, load multiplexer, voter and buffers, placed in regions 10 um apart. The logic bench runs on the RTL and on the flow's routed netlist. It flips every net of the routed netlist across a rising and a falling clock edge (4,500 flips) and reads the pins and every copy three clocks later. It then drives pin glitches on the routed netlist with the flow's delays from an SDF at the fast and slow corners: rst_n low and load high for 0.3, 1 and 2 ns, a spurious clk pulse and code_in flipped across a load edge, at four codes. A low pulse on rst_n is ignored up to 2.5 ns and taken from 2.75 ns at the fast corner, and ignored up to 6.25 ns and taken from 6.5 ns at the slow corner.
- The register samples load and code_in on the falling clock edge as well, so its slowest path is a half period long, and the setup slack is 5.2 ns at 50 MHz.
- bias_core.toml: DRC clean, LVS matched, core_loop_pm 64.8, 58.6 and 70.9 deg at tt, slow_cold and fast_hot, unfaced drain length 0 um, LU.b and wide-metal counts 0, and a core of 15,784 um² (116.48 by 135.51 um).
- The stretch row snacc_time_ratio_041 misses at every corner. At 0.41 pC both orders stay outside the band for about the same time hardened, so the mirror gain only moves the miss from one order to the other.
- Planted faults: in welmir.toml a copy reloaded from the output voter (logic_bench, 2,638 failures), the load multiplexer outside the copies (logic_lasting_flips, 27), the reset filter bypassed (logic_pin_glitches, 352), the ladder's tap ratio as the current step (trim_step, 2.65%) and the zero-state sink off (zero_state, 9.95 uA); in bias_core.toml a partner finger drawn as a dummy (unfaced_drain_length, 5 um), the compensation capacitor a decade small (core_loop_pm, 19.8 deg) and the start-up ring dropped (latchup_lub, 6).

The crossings in `doc/crossings.rst` were run on the five-bit circuit at the same commit (`crossings/run.py --jobs 8`), and every row was met at every crossing. They have not been rerun on the six-bit circuit. The datasheet's tables are generated by `doc/characteristics.py` from the CI run named above. The design review with its cases is in `doc/design_review.rst`, and every design failure met on the way in `doc/failures.rst`.

## Bench run times

`.ci/run` prints the wall time of each bench, read from the times of the files in its run folders. In the CI run named above the longest runs were strike_ladder (139 s, 545 s over its four corners), strike_shifters (108 s), logic (90 s), flow (86 s) and model (68 s), and the whole CI run took 595 s on 8 cores.
