Design review
=============

The plan was reviewed once before any circuit existed, and a second time later from the plan and the specification alone. Each finding below comes with the case that fails, how much it costs, the fix that the design now carries and the run or test that covers it. No limit was eased. The figures in the failing cases are the reviewers' hand estimates from the plan and the kit's model cards, not simulations; the results of the runs are in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A series ladder of five binary segments must span a current ratio near 2.05, so equal-ohm steps grow from 1.7% at code 0 to over 3.3% at code 31.
     - blocks trim_step and trim_error
     - 32-tap string with geometric segments, one tap switched onto MN1's gate by a five-level tree.
     - trim bench (all 32 codes), rows trim_step and trim_step_mc
   * - R2
     - With a series ladder the switch resistance is up to 4.5% of R at high codes and follows vdd and temperature, so the 1 ms ramp and the drift move with the code.
     - blocks ramp_1ms for trimmed parts
     - The tap tree carries no DC current.
     - tempco prints the drift at codes 0 and 31 beside the trimmed code; ramp1m
   * - R3
     - MN1's drain, MP3's drain, MN2's gate and the compensation capacitor share net a, so the drawn core has no place to open the loop.
     - blocks loop_pm once drawn
     - MN2's gate is its own pin ag through bootstrap and bias_core, joined to a in welmir.
     - loop bench with Tian's probe between a and ag on the whole circuit, and coreloop on the drawn bias_core, both with the core extracted
   * - R4
     - A filter of 2.4 us nominal reaches 3.84 us with high passives at -40 C, and settling to 1% needs about 7 time constants.
     - blocks filter_tau and ramp_5us at the crossing
     - 1.5 us nominal with the sink gates counted.
     - filter, ramp5u, ramp1m, and the project rows at the cold corner with high passives
   * - R5
     - At slow_cold gm/I rises from 10.7 to 13 per volt, so a sink sized for 0.7% at typical reads 0.86%, and 30 samples leave a 13% standard error.
     - can fail sink_match
     - At least 195 um2 of gate in the sink device.
     - match bench, row sink_match at three corners with 30 samples
   * - R6
     - The rule that DC benches fail below 1 uA fails the no-start arm, and a sweep that stops at the corner's supply is one point at slow_cold.
     - blocks zero_state and startup_dc
     - zerostate has no .nodeset and sweeps 0 to 3.6 V at every corner; the 1 uA guard applies only to the start-up arm from 3.0 V.
     - zerostate bench, rows zero_state and startup_dc
   * - R7
     - At slow_cold the supply pin never quite reaches 3.0 V through its source resistance, so the settle measure has no origin; a time outside the band that is truly zero leaves a crossing measure with no value.
     - blocks the ramp rows at slow_cold and strike_time
     - The origin is where the programmed ramp reaches 3.0 V; zero is printed as 0.
     - ramp5u and ramp1m at slow_cold; short tests of the settle and outside-band measures with a signal that never leaves its band
   * - R8
     - An upset trim register turns code 16 into code 0, and with vdd up before vddd the level shifters have no defined state.
     - defeats the hardening in orbit
     - Three voted copies of each bit (logic not built yet); level shifters power up in the state of code 16.
     - ramp5u prints the settling after a vddd that arrives 50 us late; the logic bench is not built yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A transient on a voter shared by all three copies, across a rising clock, rewrites every copy, so code 8 becomes code 24 and stays there.
     - defeats the hardening
     - Each copy gets its own voter and load multiplexer, kept apart through synthesis, with a further voter for the output. The rule went into trim_ctrl when it was built.
     - logic bench on the RTL and on the synthesised netlist, which upsets each copy voter's output across a clock edge and glitches the output voter; the flow script counts 20 voted bits and 15 registers in the synthesised netlist; planted fault copy_reload_from_output
   * - S2
     - No bench changes the code with the supplies up, so a level shifter that cannot overpower its PMOS (slow MOS, -40 C, vdd 3.6 V, vddd 1.08 V) passes.
     - blocks trimming at cold
     - A transient bench toggles every trim bit both ways after power-up and checks both shifter outputs.
     - toggle bench, project row trim_toggle at every corner with vdd 3.6 V
   * - S3
     - The longest time constant is with high passives at -40 C, a corner that no locked run reaches.
     - can hide a miss of filter_tau and ramp_5us
     - A project corner cold_high (ss, -40 C, 3.0 V, high R and C) runs the filter and ramp benches.
     - project rows filter_tau_cold_high, ramp_5us_cold_high and ramp_1ms_cold_high

Review of the first cut
-----------------------

The landed first cut was read again, one subject at a time, with scratch decks built from the benches' own run folders. The cases below are the ones it found. The figures in "Covered by" come from ``signoff run -j 8 signoff/welmir.toml`` with bias_core extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - SNACC hardly cancels. A 0.21 pC strike on MP4's drain peaked pb at 85% of the bare copy's, one on MN2's at 100%. The 20u mirrors loaded c and d so that the partner's charge barely reached threshold, and both mirrors were off when a strike arrived.
     - the technique shows no benefit
     - Small, short mirrors (MP10, MP11 6u/0.4u, MN9, MN8 4u/0.5u, partners alike) with a standing current of 30 nA copied from pb, equal and opposite on pb (replaced after the review of the release by MP13 and MN16, see V1). 0.35 uA cancelled no better and cost 1 to 2% of output error over mismatch. The mirrors were widened from 2u once the drawn core showed 35 fF of wiring on c and d.
     - snacc bench, same netlist with c held to vss and d to vdd: pb peak 98 against 145 mV (MP4) and 109 against 140 mV (MN2) at tt. Rows snacc_peak_ratio 0.65 to 0.79 and snacc_time_ratio 0 to 0.15 at the four corners. At 0.41 pC the peak ratio is 0.70 to 0.72 and the time ratio 0.36 to 0.48, over the 0.35 of the 0.21 pC row
   * - F2
     - The ladder's top switch on x and the nref diode have no partner and set the worst strikes.
     - hardening plan incomplete
     - Not hardened further. x is the string's top, driven by MN2's source, and a capacitor there would add a pole near the loop's crossover (about 5 MHz). nref already carries 4 pF. Both leave the sinks far inside the limits, since the filter takes what reaches pb.
     - strike bench, unhardened copy: x gives 1.24% and 167 mV on pb at tt at 0.21 pC, nref 2.43% at 0.41 pC, 0 ns outside 5% at every corner. The limits are 20% and 10 ns
   * - F3
     - The drift at cold_high came from an operating point that ngspice reached by its transient fallback (5.80% against 1.92% by transient), and match and zerostate showed the same fallback.
     - figures untrustworthy
     - trim and tempco power up from 0 V and step codes and supplies in one transient, with no operating point. Command benches fail on a fallback. match powers up in a transient too, after two mismatch samples at slow_cold fell back. The DC decks fail when the filter resistors carry more than 100 uV. The fallback came from singular matrices at the ladder's resistor nodes during gmin stepping, not from the switch tree, whose nodes always have one switch on.
     - drift 1.23 to 2.14% (cold_high), no fallback note in the sign-off run
   * - F4
     - With the loop opened at ag and the start-up removed, the only crossing was the working point, since MP3's leakage (9.6 pA at tt, 0.77 nA at fast_hot) had nothing to pull it out of a.
     - zero_state missed by the design
     - A saturating sink of about 40 nA on a (MN6), biased from an rhigh-fed diode so that it is there from 0.2 V of supply. It moves the output by under 0.1%.
     - zero_state 2e-7 uA at tt. zero_state_corners holds at tt and fast_hot but misses at slow_cold and cold_high with the core extracted, where the DC sweep jumps to the working point at 3.07 V although the open-loop sweep finds a stable zero state. It stood on the pending list until the continuation measure of V5 closed it. startup_dc 7.57 uA and more, ramp_5us 7.3 to 13.0 us
   * - F5
     - The strike plan missed nodes that are not drains: tap, the ladder tree's outputs and the floating n-well of MPCA.
     - coverage gap
     - Every source diffusion off the supplies and off its own body, and every PMOS well off vdd, well to substrate, is struck too. Partners are found by net, so that the plan holds on the extracted core.
     - strike bench, 94 struck nodes listed by name in its output
   * - F6
     - The loop was judged at the reset code only, and code 31 at slow_cold left 2.6 dB of loop gain.
     - regulation lost at the top of the range
     - The loop bench runs codes 0, 16 and 31, and loop_pm takes the worst. At code 31 a sits high on the string (x is 1.86 times the tap voltage), so MP3 is left 0.19 V at slow_cold and leaves saturation. Not mended: a slow part trims to a low code (about code 4), and every part's trimmed code is held over -40 to 85 C and 3.0 to 3.6 V by the drift row.
     - loop_pm 59.6 deg at worst; at slow_cold code 31 the loop gain is 2.7 dB and MP3's source-drain voltage 0.19 V
   * - F7
     - The deck generators had no short tests, so a swapped strike source, a doubled gain or a late trim window passed.
     - measurements unguarded
     - Tests on the generated text.
     - pytest: strike source drain to bulk for an NMOS and well to drain for a PMOS, gain equal to the share, pulse integral 0.21 and 0.41 pC, each code's window inside its own hold, tempco failing without its corner and off 27 C
   * - F8
     - The README's end-code drift did not reproduce, the ladder bench used an old ratio, and the toggle bench biased the shifters from a resistor.
     - documentation and bench hygiene
     - The drift figures name their run. The ladder bench is retired, since the trim bench runs the ladder at all 32 codes in the whole circuit. The toggle bench runs the real core.
     - README, toggle bench
   * - F9
     - The standing-current sources MP13 and MP14 put unpartnered p+ drains on c and on the pull node, so a strike wholly on one of them is mirrored onto pb with nothing to cancel it.
     - the worst strike in the core is now one that SNACC creates
     - Not mended. They are the worst nodes at 0.21 pC: 1.40% on the sinks and 191 mV on pb at tt, against 1.24% and 167 mV for the worst node of the copy with its cancellation disabled (x), with 0 ns outside 5%. A drawing that puts each beside a finger of MP4, so that it shares its charge with pb, is the next step. Mended later: MP13 and MN16 became partners drawn beside MP4 and MN2 (review of the release, V1), and their unfaced ends were closed by the notched merge (review of the hardness change, W1, W2 and X2).
     - strike bench, per-node list

Review of the trim logic, the model and the product bench
---------------------------------------------------------

The register, the model and the product bench were read again once they ran, against the plan's rules for the logic and the product bench. The figures come from the sign-off run of the CI run that the README names, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - rst_n and load are single nets into all three copies. A transient of a few hundred picoseconds on rst_n clears every copy at once, so a part trimmed to code 4 at slow_cold returns to code 16, 30.5% high, until the host loads the code again. A transient on load across a clock edge loads whatever code_in holds.
     - loses the trim until the next load
     - Not mended in the register at the time, whose interface has one reset and one load. Mended later (review of the hardness change, W4 and X4): each copy filters its own reset and loads only when two successive samples of code_in agree, and the datasheet's host rules keep code_in at the current code between loads.
     - logic bench, row logic_pin_glitches (0 in the CI run that the README names)
   * - L2
     - The logic bench simulates the synthesised netlist without delays, because Icarus refuses the kit's cell models with their specify paths, so a hold race between a copy and its voter would pass it.
     - hides a timing fault
     - Timing is judged by the flow on the routed register at the slow and fast corners, each loaded alone, with a 5% derate.
     - rows flow_setup_slow, flow_setup_fast, flow_hold_slow, flow_hold_fast
   * - L3
     - The kit's DRC deck, run by the flow on the routed 109 um block, flags 13 density rules (global and 800 um windows of Activ, GatPoly and Metal1 to Metal5) even with the platform's metal fill.
     - chip-level rules that no block can meet alone
     - The flow script prints them as density_rules_open and leaves them out of flow.violations, which counts every routing, antenna and other DRC marker. The chip's fill must meet them.
     - flow bench, figure density_rules_open (printed, not judged)
   * - P1
     - At tt the production routine picks code 16, the reset code, so the product bench's load through trim_ctrl changes no pin there.
     - would hide a broken load at the typical corner
     - The other corners load codes 4, 28 and 21, and the bench reads every pin back against the picked code. A short test loads codes 21 and 10 through the co-simulated register.
     - row main_corners at slow_cold, fast_hot and cold_high; the product bench's short tests

Review of the release
---------------------

The released circuit was read again with scratch copies of the CI run's decks, and the plan was then read once more against the release's logs and netlists. Each case below is mended in this change unless it says otherwise. The figures in "Covered by" come from the CI run that the README names, with bias_core extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - SNACC's standing-current devices had no partner and were the worst strike nodes of the circuit: MP14 on the pull node, MP13 on c and MN16 on d moved pb by 184, 191 and 178 mV at tt against 167 mV for the worst node of the copy with its cancellation disabled.
     - the hardening made the worst case worse
     - MP14, MN15 and the pull node are gone. MP13 (p+ drain on c) and a new MN16 with its gate on tap (n+ drain on d) are partners, drawn beside MP4 and MN2. MN16 is sized so that MP11 returns what MN8 takes from pb, within 11 nA at every corner.
     - strike benches (three parts), rows snacc_worst_ratio, snacc_worst_ratio_ladder and snacc_worst_ratio_shifters at 1.02
   * - V2
     - The SNACC rows judged one order of the split. With 70% on the partner, pb moved further hardened than disabled (80.4 against 61.2 mV for MP12a at tt), and two of the four strikes repeated the other two on the same nets.
     - the quoted benefit was one-sided
     - Each guarded pair (MP4 with its partners on c, MN2 with its partners on d) is struck in both orders on both copies. Each ratio is the worse order hardened over the worse order disabled, worst pair.
     - snacc bench, rows snacc_peak_ratio, snacc_time_ratio and their 0.41 pC stretch rows
   * - V3
     - ramp_5us and ramp_1ms passed a core that never starts, because settling was measured against the last sample (0.38 and 0.01 us with the start-up held off at slow_cold).
     - a row that could not fail on its own failure
     - The settle measure is an error when the final mean of the sinks is under 5 uA.
     - short tests with a dead-core and a working waveform; rows ramp_5us and ramp_1ms
   * - V4
     - Every finger was drawn drain-left, so each partner's drain faced its core device's source, and the 70/30 share had no support in the drawing.
     - the technique had no support in the layout
     - Alternate fingers are mirrored, and every partner drain faces a drain on pb at 0.21 um, the least Activ space. The layout build measures each pair on the GDS and fails on a partner drain that faces none. The thesis gives no share for facing drains, so the datasheet states 70/30 as an assumption.
     - bias_core rows unfaced_drains, drain_space_pb_c, drain_space_pb_d
   * - V5
     - zero_state_corners missed at slow_cold and cold_high, while operating points seeded from the solution below held the zero state and a 1 ms ramp held it too. The DC sweep left a branch held only by picoampere conductances.
     - blocked sign-off, not silicon
     - The arm without the start-up is a continuation of seeded operating points, from 0 to 3.6 V and back, with a step halved wherever Newton fails from its seeds. The open-loop pull at 0.1 V and the barrier at ag at 3.3 V are printed beside it. A planted fault with MN6's gate on vss fails zero_state.
     - rows zero_state and zero_state_corners, fault zero_state_sink_off
   * - V6
     - Synthesis shared one NAND of load and code_in per bit across the three copies. One upset on it across a clock edge rewrote every copy for good (10 of 280 single-net flips on the routed netlist).
     - defeated the hardening in orbit
     - Each copy, with its own load multiplexer, voter and buffers of rst_n and load, is a kept module, and the pin voter is kept apart.
     - logic bench, rows logic_bench and logic_lasting_flips, fault load_mux_shared
   * - V7
     - The logic bench simulated a synthesis of its own, not the flow's netlist.
     - the netlist that is built was never simulated
     - The bench runs the flow and simulates the routed netlist as well as the RTL. It also flips every net of the routed netlist, high and low, across a rising clock with load low at five codes, and counts codes at the pins that differ a clock after the flip.
     - row logic_lasting_flips (1,040 flips)
   * - V8
     - flow.derate_pct was read from the constraint file and still read 5 with the derate removed.
     - a row that could not fail
     - The derate is measured in the timing run, from the slowest and fastest register paths timed with and without it.
     - row flow_derate; a scratch run without the derate lines read 0
   * - V9
     - model.err_pct and the flow's violation counts had no short tests, and the density filter dropped any rule whose description held "chip area", Pad.d1R included.
     - measures unguarded
     - Both are functions with short tests. The density rules are left out by their 13 names, and every other rule counts.
     - pytest
   * - Q3
     - The stock flow buffered every input port, and one buffer on rst_n drove the reset of all three copies.
     - one strike cleared every copy
     - DONT_BUFFER_PORTS is set, the per-copy buffers are kept by the flow, and the flow script fails on any cell outside a copy with loads in more than one copy, traced through every cell outside the copies (clock-tree cells excepted).
     - flow bench; short tests on small netlists

Review of the hardness change
-----------------------------

The drawn core, the strike benches, the register and the measures were read again after the hardness change, with scratch decks built from the CI run's extracted cells and routed netlist (W1 to W10), and the changed plan was then read against the specification with small runs of its own (X1 to X4). Each case below is mended in this change. The figures in "Covered by" come from the CI run that the README names (commit 698c2d4), with bias_core extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Half of the drain on pb had no partner. MP4's third drain faced a dummy's source and its fourth faced MP13's 0.3 um drain, so 9.7 of MP4's 20 um, and of MN2's, were unguarded. 100% of a strike there moved pb 210 mV at tt, above the 167 mV of the worst node of the disabled copy, and the benches never struck there.
     - the technique guarded half the sensitive drain, and the SNACC rows could not see it
     - MP12a and MN7a are four 5 um fingers, one facing each finger of MP4 and MN2, 19.16 um in total in the schematic. Every drain on pb is faced over its whole length across 0.21 um.
     - bias_core row unfaced_drain_length, 0 um; snacc_peak_ratio 0.80 to 0.83 and snacc_worst_ratio 1.002 to 1.004 with the plan taken from the drawing
   * - W2
     - The partner drains were twice as long as the drains they faced, so a strike on a partner's unfaced end landed on c or d alone and moved pb 191.5 mV at tt (c) and 175.8 mV (d), against 167 mV disabled.
     - the fault of the review of the release (V1) returned by another route
     - Each partner finger is as long as the drain that it faces. The strike plan strikes any unfaced length with the whole charge. Fed the measure of the old drawing (39.4 um unfaced), the plan strikes the four unfaced lengths, which move pb 211.4, 200.7, 191.3 and 175.9 mV on today's circuit at tt against 114.7 mV for the worst faced pair (scratch sign-off run of the snacc bench with the old drawing's plan, core extracted).
     - test of the strike plan on the old drawing's measure (tests/cases); snacc and strike benches
   * - W3
     - The drain check asked only whether some drain on pb faced each partner drain. It never asked whether each drain on pb was faced, nor compared lengths, so the drawing of W1 and W2 passed it.
     - a sign-off row that could not fail on its own fault
     - The layout build measures both ways: for every drain piece on pb, c and d, the length of its facing side that no drain of the paired net faces within 0.21 um, printed for each net. A row holds their sum at 0 um, beside the spacing rows.
     - row unfaced_drain_length; short tests on drawn cases (a faced pair, a drain on pb facing a dummy, a partner longer than its drain, each in both orders); planted fault partner_finger_dummy, caught at 5 um
   * - W4
     - rst_n, load and code_in were shared by the three copies on the routed netlist. rst_n low for 300 ps between clock edges set code 10 to 16 in every copy, load high for 1 ns with code_in at its complement set 10 to 21, and code_in[0] flipped across a load edge set 10 to 11.
     - one pin transient left the part untrimmed (-23% to +30%) until the next load
     - Each copy filters its own reset through ten sg13g2_dlygate4sd3_1 and an or2, kept through the flow, and loads only when two successive samples of code_in agree. The host holds load for two clocks and code_in at the current code between loads (datasheet, trim section).
     - logic bench: pin glitches on the routed netlist with the flow's delays at the fast and slow corners, row logic_pin_glitches 0; reset pulses ignored up to 2.5 ns and taken from 2.75 ns at the fast corner; planted fault reset_filter_bypassed, caught with 352 changes
   * - W5
     - Copies of one bit abutted in the placement, and the three reset buffers sat in one row, so one strike shared by two neighbouring cells, which the project's own 70/30 share assumes, upset two copies: copies 2 and 0 of the local reset low for 300 ps set the code to 16.
     - the voter's independent copies were not independent in the drawing
     - Each copy is placed in a region of its own, 10 um from the others, through the stock flow's before-placement hook. The flow script reads the least distance between cells of different copies from the placed design.
     - row flow_copy_spacing, 13.44 um (copy 0's and copy 1's voters); short tests of the distance, in both orders and with abutting cells
   * - W6
     - The flip figure read only the pins, and the code was reloaded before each flip, so a copy left wrong for good was never counted: with copy 0 never rewritten from its vote, lasting_flips stayed 0.
     - a latent error could pass as no error
     - lasting_flips also counts any copy that differs from the wanted code three clocks after a flip ends, and the flips are forced across falling edges too, where load and code_in are sampled.
     - row logic_lasting_flips, 0 of 4,500 flips
   * - W7
     - The sharing check trusted instance-name prefixes and skipped cells without an output, so copy 0's load buffer driving every copy's multiplexer, or an antenna diode on rst_n, passed it.
     - a check that could miss its own fault
     - The check, now in a module of its own beside the flow script, judges every cell that is not a register by the copies whose registers its fan-out reaches, by connectivity, and fails on a diode on a net that reaches more than one copy.
     - short tests with copy 0's load buffer driving every copy and with a diode on rst_n; flow bench on the routed register
   * - W8
     - The zero state's open-loop pull and barrier were printed, never judged, and only at 3.3 V. With MN6's gate on vss they read -0.037 nA and 0 V, and only the start-up figure failed.
     - a stability claim with no row
     - Pull and barrier at ag at the corner's own supply and at 3.6 V, the pull read halfway between the zero state and the barrier, held by project rows at 10 nA and 0.2 V.
     - rows zero_state_pull (162 to 289 nA) and zero_state_barrier (0.44 to 0.66 V)
   * - W9
     - The ramp settle measure accepted a ramp that ended in a wrong state: zero until 8 us after the origin, then settled at 5.2 uA, read 17.2 us against 20.
     - low: main and product catch a wrong value at full supply, not one that only a ramp makes
     - Each ramp deck runs the main bench's power-up after its ramp, and the final mean is held within 1% of it.
     - rows ramp_5us_final, ramp_5us_late_final and ramp_1ms_final, under 5e-7% in magnitude; the case above reads -48.0% in a short test
   * - W10
     - The documents described a circuit that was gone (MP14, four partners, 30 nA standing currents, a core of 13,390 um²), the datasheet's model table and trim paragraph came from an older circuit, and the crossings were not rerun after the redraw.
     - documents untrue; corners not closed
     - The README, the datasheet and this review describe the circuit that is built. The datasheet's model table and trim paragraph are generated by ``doc/characteristics.py`` from the CI run. The crossings were rerun on this circuit.
     - ``make crossings`` (every row met at every crossing, doc/crossings.rst); the datasheet's generator; core area 15,784 um² from the sign-off run of bias_core
   * - X1
     - The stock flow's placement step removed the delay cells of a reset filter, and the logic bench ran without delays, so a 0.3 ns and a 1.5 ns reset pulse both reset with the filter or without it. The planned fault could not fail.
     - high
     - keep.tcl protects the filter cells, and the flow script fails if the routed netlist holds fewer filter cells than the RTL. The timing run writes an SDF at the fast and slow corners, and the glitch cases run in Icarus with -gspecify -ginterconnect -Tmax and $sdf_annotate.
     - flow bench (33 filter cells routed); short tests that one reset pulse resets without the delays and not with them; planted fault reset_filter_bypassed
   * - X2
     - MP13 and MN16 drawn as fingers of their own inside a faced span left 0.54 um of the pb drain unfaced, and extending a partner's diffusion to reach them left a stub on c or d.
     - medium
     - A notched merge at the row's end: one drain strip over the full 5 um, its channel split into 4.16 um of the partner and 0.3 um of the standing-current device, whose long channel runs out past the row's end. The standing currents are unchanged.
     - row unfaced_drain_length, 0 um; strike plan from the drawing
   * - X3
     - At fast_hot with the NMOS threshold 0.2 V lower, the zero state's barrier at ag was 0.126 V at 3.6 V with MN6 at 1u/2u, against 0.2 V, while a pull read at a fixed 0.1 V passed.
     - medium
     - MN6 at 8u/2u (0.31 uA at tt, operating point at 100 us of a scratch copy of the CI run's main deck at tt, core extracted), and the pull read halfway to the barrier. The output at tt moves by about -0.36%, a sixth of a trim step. The rows go to the total-dose corners when they are built.
     - scratch sign-off run of the zerostate bench at fast_hot with sg13g2_hv_nmos_vfbo 1.2226 and sg13g2_hv_pmos_vfbo 0.8134 on today's circuit: barrier 0.2522 V, pull 269 nA; open-loop sweeps of that corner kept as test cases
   * - X4
     - code_in[0] flipped for 1 ns across a load edge changed the code from 10 to 11 until the next load. Holding code_in at the current code helps only between loads.
     - medium (rare)
     - Each copy loads only when two successive samples of code_in agree, half a clock apart, with load held for two clocks. The glitch cases flip code_in across load edges.
     - logic bench, row logic_pin_glitches; product bench with load held two clocks

Total dose
----------

The release's review found total dose uncovered (V10), and the review of the plan after the release found two faults in the planned fix (Q1, Q4). Each is built in the total-dose change. The figures in "Covered by" come from the CI run that the README names, with bias_core extracted, in ``signoff/dose.toml`` for the total-dose corners and ``signoff/welmir.toml`` for the locked ones, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V10
     - A 0.2 V lower NMOS threshold moved the current at the reset code by -33% at tt. With the thresholds shifted at the extremes the trim bench read -50.8% untrimmed at tid_fast_hot and +67.9% at tid_slow_cold, beyond the five-bit range, and the toggle bench found 30 wrong shifter outputs at tid_slow_cold with vdd at 3.6 V.
     - the product's own later requirement
     - Two total-dose corners in a configuration of their own. A six-bit code over a 64-tap string (ratio 1.019) with the reset code at 28, centred at tt, leaving codes to spare at both total-dose corners. Level shifters with 20u/0.45u pull-downs and 10 um loads. The threshold deck holds each shift within 10 mV of its intended sign and size.
     - dose rows at tid_fast_hot and tid_slow_cold (shifts, untrimmed, trim_error, trim_step, drift, main_corners, model, zero state, ramps, loop, compliance, trim_toggle, iq); the misses at the reset code at tid_fast_hot and at code 63 at tid_slow_cold are on the pending list
   * - Q1
     - A longer string raises x at every code (x/tap = R_total/R_tap), leaving MP3 in triode at slow_cold's reset code and at tid_slow_cold, where the loop's phase margin still reads well.
     - high
     - Switches from x to every fourth tap, each closed at every code at or above its tap, keep x within 1.12 times the tap at every code, with steps at the bypass boundaries 0.05% larger than the rest. Taps 16, 32 and 48 alone left x at 1.45 times the tap and steps of up to 2.92% at the boundaries. The compensation on a was doubled to 2.7 pF, since with MP3 saturated the loop at tid_slow_cold's reset code (16 uA) kept 39.8 deg on 1.35 pF. The loop bench prints the DC loop gain at both end codes, the reset code and the trimmed code, and a row holds it at 20 dB.
     - loop bench, rows loop_pm and loop_dc_gain in both configurations; 5.7 dB at code 63 at tid_slow_cold stays on the pending list with its three attempts
   * - Q4
     - At tid_slow_cold the shifters' 2u/0.45u pull-downs had no overdrive left, so no shifter left its power-up state, and a strike that flipped a latch left it flipped until power was cycled.
     - high
     - Pull-downs of 20u/0.45u and loads of 10 um, all sg13_hv. A thin-oxide pull-down under an hv cascode on vddd failed the same way until the cascode was 20u wide. The shifters flip at tid_slow_cold down to vddd 0.95 V.
     - toggle bench, row trim_toggle at vdd 3.6 V in both configurations; shifter_strike deck (0.41 pC on out, outb and the input inverter of every shifter, in both input states), row shifter_strike_stuck at slow_cold and tid_slow_cold at 3.0 and 3.6 V
