Welmir datasheet
================

Welmir is a radiation-hardened bias-current generator for the pixel columns of a space-grade image sensor, in IHP SG13G2 on a 3.0 to 3.6 V supply. It makes one 10 uA reference, trims it with a 6-bit code held in a voted register, and hands it to eight cascoded column-bias sinks. The reference is a threshold-referenced bootstrap source whose bias line is hardened by Sensitive Node Active Charge Cancellation (SNACC), after R. W. Blaine, *The Design of Single-Event Hardened Bias Circuits* (chapters III to V).

Every analog device is an sg13_hv MOS, an rhigh or rppd resistor or a cap_cmim capacitor of the kit. The trim register uses the kit's 1.2 V standard cells.

Block diagram
-------------

::

   vdd ────────────────────────────────────────────────────────────────────────────────────
     ┌──────────── bias_core ───────────┐ pb  ┌────────┐ nref ┌────────┐ ng ┌──────────┐
     │ bootstrap    snacc      startup  │────▶│ mirror │─────▶│ filter │───▶│ bank     │──▶ col0..col7
     │ MN1 MN2      MN7a/b MN8 MN9 MS1  │     │        │ ncas │ RC     │ nc │ 8 sinks  │    (10 uA each)
     │ MP3 MP4 CC   MP10 MP11 MP12a/b   │     │        │─────▶│        │───▶│          │
     └───────┬───────────┬──────────────┘     └────────┘      └────────┘    └──────────┘
             │ x         │ tap
     ┌───────┴───────────┴─┐ g0..g5, g0b..g5b ┌──────────────────┐ trim0..5 ┌───────────┐
     │ ladder: 64 taps,    │◀─────────────────│ level_shifter x6 │◀─────────│ trim_ctrl │◀── clk rst_n
     │ 6-level switch tree,│    (0 to vdd)    └──────────────────┘ (vddd)   │ (voted)   │    load code_in
     │ x bypassed to taps  │                                                └───────────┘
     └─────────────────────┘
   vss ─────────────────────────────────────────────────────────────────────────────── vddd

Operation
---------

MN2 follows node a onto x, the top of a 64-tap resistor string, and the selected tap drives MN1's gate. The loop settles where the current times the resistance below the tap equals MN1's gate-source voltage, I = Vgs1(I, T)/R_tap(code, T). MP4 is the diode at pb, MP3 returns the current to a, and a 2.7 pF cap_cmim on a sets the loop's dominant pole. Every segment of the string is the same series blend of 45% rhigh and 55% rppd, so that the resistor's drift cancels that of MN1's gate voltage at every code.

A cascoded PMOS copy of pb drives an NMOS diode of the sink's own unit (nref) and a wide-swing cascode bias (ncas). Both pass through an rhigh and cap_cmim low-pass (1.51 us at tt, filter bench in the table below) to the gates of the eight cascoded sinks, which take their current from the column lines.

The core has a zero state of its own. A saturating sink on a (MN6, 0.31 uA at tt, operating point at 100 us of a scratch copy of the CI run's main deck at tt, core extracted) holds it at zero current without its start-up. It is sized so that the open loop keeps a barrier of at least 0.2 V at ag with the NMOS threshold 0.2 V lower at fast_hot, where the leakage that MP3 returns to a is largest. The start-up branch injects into a while pb sits near vdd and turns itself off once the loop conducts.

SNACC guards every drain on pb. Each core device on pb (MP4, MN2) and each SNACC device on pb (MP11, MN8) has off partners of its own type drawn beside it in the same well: MP12a and MP13 beside MP4, MN7a and MN16 beside MN2, MP12b beside MP11 and MN7b beside MN8. Every drain on pb faces a partner drain over its whole length across 0.21 um, and every partner drain faces a drain on pb over its whole length. MP12a and MN7a are four fingers, one facing each finger of MP4 and MN2, and MP13 and MN16 share the drain strip of the last partner finger, split from it by a notch in the channel, so that their long channels run out past the row's end. The charge that a partner collects is mirrored 1:1 back onto pb in the opposite sense, by MN9 and MN8 for the PMOS drains and by MP10 and MP11 for the NMOS drains. Each mirror carries a standing current, so that it already conducts when a strike arrives: MP13 copies pb into c (37.6 nA), and MN16 copies MN1 from tap out of d (75.5 nA, both from the operating point at 100 us of a scratch copy of the CI run's main deck at tt, core extracted), so that MP11 returns what MN8 draws from pb.

Trim
----

A higher code selects a lower tap, so the current rises with the code. The string's taps are in a ratio of 1.019, which gives a current step of 2.1 to 2.4%. Code 28 is the reset code. It is centred at the typical corner and placed so that the code range re-centres both total-dose corners with codes to spare (see Total dose). From the trim and product benches of the CI run that the README names, core extracted:

.. include:: tables/trim.rst

A six-level tree of sg13_hv switches connects the tap to MN1's gate and carries no DC current, so its on-resistance moves neither the drift nor the line sensitivity. x would sit at R_total/R_tap times the tap voltage, almost twice it at the reset code, and leave MP3 no headroom at the high codes and at -40 C. Switches from x to every fourth tap (4u/0.45u) therefore close at every code at or above their tap and bypass the unused top of the string. They carry the loop current but sit above the selected tap, so their resistance moves x and not the current, and x stays within 1.12 times the tap voltage (loop bench at code 63 at tid_slow_cold, CI run at 9b8e8f5, core extracted). Six level shifters take the 1.2 V code to the 3.3 V switch gates. Each is a cross-coupled latch of two sg13_hv NMOS pull-downs (20u/0.45u) and two 10 um long PMOS loads and draws no static current. The pull-downs are sized to overpower the loads at 3.6 V with the NMOS threshold 0.2 V higher at ss, -40 C and vddd 1.08 V, where they are left with no overdrive. Nothing reloads a shifter's latch, and the same margin returns a latch that a strike has flipped to the state of its input. Without vddd the shifters power up in the state of a low input, and shifters 2 to 4 drive their switch pairs crossed (trim2 to trim4 are active low), so a part whose logic supply arrives late also sits at code 28.

The code is held by trim_ctrl, a register on vddd in the kit's standard cells. It keeps three copies of the code. Each copy has its own voter and load multiplexer and is rewritten from its own vote at every clock, and a fourth voter drives the pins. Each voter is kept as a hierarchy of its own through synthesis, so that the three copy voters are never merged. One upset in a copy, or on a copy's voter across a clock edge, never reaches the pins and is gone after the next clock. A glitch on the output voter reaches the pins for its own duration only.

The three copies share only their pins, and each copy guards itself against a transient on them. It filters its own reset through a chain of ten delay cells and a gate, kept through the flow, so that a short low pulse on rst_n resets nothing and a longer one resets every copy to the reset code, 28. It samples load and code_in at the falling clk and loads at the next rising clk only if load is high at both and code_in is the same, so that a transient shorter than half a clock can't make a load. The placement keeps every cell of one copy at least 10 um from the cells of the other copies (13.4 um in the CI run), so that no two copies are neighbours, as a voter of independent copies assumes.

.. list-table:: trim_ctrl ports
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - up to 50 MHz. It must run while the part is in use, since the copies are rewritten at every edge
   * - rst_n
     - input, active low
     - asynchronous reset of every copy to code 28, through a filter in each copy. A low pulse of up to 2.5 ns at the flow's fast corner (6.25 ns at its slow corner) is ignored, and one of 2.75 ns (6.5 ns) or longer resets (logic bench of the CI run, routed netlist with the flow's delays)
   * - load
     - input
     - loads code_in at a rising clk when load was high and code_in the same at the falling clk before it
   * - code_in[5:0]
     - input
     - trim code, 0 to 63
   * - trim[5:0]
     - output
     - the code with bits 2, 3 and 4 inverted (code XOR 011100), so that the reset code 28 sets every pin low. They drive the pins trim0 to trim5

The host keeps to four rules:

- Hold rst_n low for at least 10 ns to reset, longer than the 6.5 ns that the filter needs at the slow corner.
- Hold load high for two clocks, with code_in steady at the new code from before the first falling clk to after the second rising clk.
- Hold code_in at the current code between loads, so that a spurious load, or a transient on load, writes the same code again.
- Keep clk running while the part is in use.

The logic bench drives pin transients on the routed netlist with the flow's delays at its fast and slow corners: rst_n low and load high for 0.3, 1 and 2 ns, a spurious clk pulse, and code_in flipped for 1 ns across a load edge, each across either clock edge and in either clock phase, at four codes. With the host keeping these rules none of them changes the code at the pins, or in any copy three clocks later (row logic_pin_glitches, 0 in the CI run).

Production trim
^^^^^^^^^^^^^^^

The code is chosen from one measurement. The part is powered at the reset code at 27 C and 3.3 V, the mean of the eight sink currents is measured, and the production routine (``model/trim_routine.py``) picks

   code = 28 + round(ln(10 uA / I_measured) / ln(1.0218)),

where 1.0218 is the model's mean current ratio of one code step at the typical corner (model_step_pct 2.1768 from ``signoff sim signoff/welmir.toml model --corner tt`` on the 64-tap ladder with a bypass at every fourth tap, core extracted). A current beyond either end of the range is clamped to code 0 or 63, and the routine says so. The codes that it picks at the four sign-off corners are given above. The product bench loads each through trim_ctrl, holding load for two clocks as the host does, and reads the sinks at the corner's own temperature and supply (row main_corners).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Pin
     - Type
     - Description
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vddd
     - supply
     - 1.08 to 1.32 V, trim logic and level shifters
   * - vss
     - ground
     -
   * - trim0, trim1, trim5
     - input, vddd levels
     - code bits 0, 1 and 5, from trim_ctrl
   * - trim2 .. trim4
     - input, vddd levels, active low
     - complements of code bits 2 to 4
   * - col0 .. col7
     - output
     - column-bias sinks of 10 uA, each into its own column line

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Condition
     - Min
     - Max
     - Note
   * - vdd
     - 3.0 V
     - 3.6 V
     -
   * - vddd
     - 1.08 V
     - 1.32 V
     - may arrive after vdd
   * - Junction temperature
     - -40 C
     - 85 C
     -
   * - Column line voltage
     - 0.5 V
     - 2.8 V
     - compliance range of each sink
   * - Column load
     -
     -
     - benches load each sink with 2 kOhm of rppd between two 1 pF cap_cmim halves, to 1.5 V
   * - vdd ramp
     - 5 us
     - 1 ms
     - settling is given from the moment vdd reaches 3.0 V
   * - trim_ctrl clock
     -
     - 50 MHz
     -

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run -j 8`` on the two configurations, in the CI run (``bash .ci/run``) that the README names, on a clean clone. bias_core is simulated extracted from its drawing (Magic's capacitance extraction) in every row, and the other analog blocks from their schematics with the kit's junction areas and estimated wire loads. Min and max span the corners that the row runs at, which the conditions name: the three locked corners (tt at 27 C and 3.3 V, slow_cold with slow MOS, low R and C at -40 C and 3.0 V, fast_hot with fast MOS, high R and C at 85 C and 3.6 V), and, for most rows, cold_high (slow MOS, high R and C, -40 C, 3.0 V). Rows over mismatch include every sample. The limit column gives the specification's limit, or the project's own for the rows that it adds. The table is generated from the run's values by ``doc/characteristics.py``. This table and the model table below are still those of the five-bit circuit (CI run at commit 698c2d4), because the six-bit circuit's CI run at commit 9b8e8f5 failed at cold_high. The trim paragraph, the strike tables and the total-dose table come from that later run.

.. include:: tables/electrical.rst

The model (``model/welmir_model.py``) solves I = Vgs1(I, T)/R_tap(code, T) with parameters fitted to block simulations at each corner: MN1's gate voltage in place against current, temperature and supply, the ladder's resistance against temperature at every code, the mirror and sink ratios with the column's output conductance, and the noise of the core and of one sink's chain. Its bench runs those blocks, then the whole circuit trimmed at 27 C and 3.3 V from -40 to 85 C at 3.0, 3.3 and 3.6 V, and prints the model's own figures beside the transistors' (model bench of the same run, core extracted):

.. include:: tables/model.rst

x sees a shorter string once a bypass above the selected tap closes, at every fourth code. This lowers a, and with it MN1's drain voltage and MP3's headroom, so the current gains a little more than a normal step there (about 0.05%, trim bench). The bench reads from the ladder run where the string on x changes, and MN1's gate voltage and the chain ratio are fitted once for each of the sixteen strings. A code takes the fit of its own string.

The model takes the threshold shifts from the corner that it was fitted at as parameters, shift_n for the NMOS threshold and shift_p for the magnitude of the PMOS threshold. shift_n moves Vgs1 by the same amount at every current, so a lower NMOS threshold lowers the current. shift_p enters no term, because it moves MP3 and MP4 alike, and the mirror's copy of pb with them, so it cancels in both ratios to first order. What remains of it lowers the current at the reset code, 27 C and 3.3 V, by 0.105% at tid_fast_hot and 0.088% at tid_slow_cold (a scratch copy of the model bench's dose deck at each total-dose corner with the NMOS factor put back alone, core extracted). At a total-dose corner the bench reads the flat-band factors that the corner sets, measures both shifts on lone devices of MN1's and MP4's sizes at 27 C with those factors and with the kit's 1.0, and prints the change of the current at the reset code, 27 C and 3.3 V, from the corner without its shifts to the corner with them. model_dose_shift_pct is the model's prediction from the fits of the shifted corner, and transistor_dose_shift_pct comes from two power-ups of the whole circuit in one run, the second with both factors put back to 1.0. At a corner without a shift both are printed as 0. The bench's mean step (model_step_pct, with transistor_step_pct beside it) is taken over the codes around the reset code whose core current at 27 C and 3.3 V lies inside the fitted currents, from step_first_code to step_last_code. The span at each corner is in the model bench's log of the CI run.

The model's records of the current at every code, at every 5 C from -40 to 85 C and at 3.0, 3.3 and 3.6 V, and its noise spectrum, are in ``doc/records`` (``make model-records``, from the model benches of ``signoff sim`` at each locked corner on the same circuit). At the trimmed code over that range the model gives an error from 10 uA of -0.65% to +0.69% at tt (code 17), -0.55% to +1.01% at slow_cold (code 5) and -1.32% to +0.16% at fast_hot (code 28) (model figures, records made at commit 698c2d4). The trimmed part therefore holds well inside ±8% of 10 uA.

Radiation
---------

A strike is a double-exponential current (10 ps rise, 200 ps fall) whose charge is the LET over a 1 um collection length, at 97 MeV cm²/mg for 1 pC/um, so 0.21 pC is an LET of 20.4 MeV cm²/mg. Where a junction has a partner it is split 70% to the struck junction and 30% to the partner, in the junction's own sense, and then 30% and 70%. A junction with no partner takes all of it. Strikes fire after a settled start and each run observes 20 us.

The 70/30 share is an assumption of this design. *The Design of Single-Event Hardened Bias Circuits* interleaves the partners for the most common charge collection (chapter V, "Circuit Design") but gives no share and no spacing for facing drains. In the drawn core every partner drain (MP12a, MP12b and MP13 on c, MN7a, MN7b and MN16 on d) faces a drain on pb at 0.21 um, the least Activ space, and every drain on pb, c and d is faced over its whole length: the layout build measures on the GDS the length of each drain's facing side that no drain of the paired net faces, and reads 0 um on every net. The strike plan is taken from that measure: each faced pair is struck in both orders, and an unfaced length would take the whole charge.

The first table gives pb after a strike centred on each guarded pair in both orders, hardened and with the cancellation disabled (c held to vss and d to vdd, the same extracted netlist): the peak, then the time that pb stays outside 10% of MP4's source-gate voltage. Each cell reads hardened / disabled. A strike centred on the partner moves pb further hardened than disabled, so each SNACC ratio takes the worse order of each copy.

.. include:: tables/drains.rst

The second gives the worst strike over every struck node of the circuit ahead of the filter (every drain and source off the supplies, and every well off vdd), in three parts (core, ladder, shifters and mirror): the largest excursion of any sink, its time outside 5% and the largest pb peak. In both copies the worst pb node is x, the top of the string, which neither guards. At 0.41 pC the sinks' worst is the mirror's nref diode, which SNACC does not cover.

.. include:: tables/worst.rst

Total dose is covered in its own section below.

Total dose
----------

A threshold-referenced source moves with its threshold. The current is I = Vgs1/R_tap, and Vgs1 is about 0.45 to 0.7 V, so a 0.2 V shift of the NMOS threshold moves the untrimmed current by a third to a half. We cover total dose with two project corners, each a locked extreme with the thick-oxide thresholds shifted by 0.2 V through the kit's flat-band factors (sg13g2_hv_nmos_vfbo and sg13g2_hv_pmos_vfbo, set after the kit's library call):

- tid_fast_hot is fast_hot (ff, 85 C, 3.6 V, high R and C) with the NMOS threshold 0.2 V lower and |Vtp| 0.2 V higher, as charge trapped in the oxide shifts both. It gives the lowest current.
- tid_slow_cold is slow_cold (ss, -40 C, 3.0 V, low R and C) with both thresholds 0.2 V higher, as interface traps come to dominate the NMOS shift. It gives the highest current and the hardest flip of the level shifters.

These two are the ends of the current's spread, so every other combination of process, dose sign and temperature lies between them for the trim range. They are held by ``signoff/dose.toml``, whose rows are the counterparts of the locked rows with the same limits, and whose threshold deck holds each shift within 10 mV of its intended sign and size. From the CI run that the README names, core extracted:

.. include:: tables/dose.rst

The dose shift in the last row is the untrimmed error at the total-dose corner less that of the same corner without the dose, both at 27 C and 3.3 V. At tid_slow_cold the production routine picks code 4, the code nearest 10 uA. At tid_fast_hot it picks code 61, two codes above the code nearest 10 uA (59, at -0.87%), because its step of 1.0218 is the typical corner's mean step and the steps there are larger (2.30% on average from code 28 to 61), so the re-trimmed part reads 10.38 uA, 3.8% high, at 27 C and 3.3 V (trim and product benches of the CI run at commit 90183ed, core extracted). What the dose costs is at power-up: the register resets to code 28 at every power-up, and at tid_fast_hot code 28 runs at about 4.5 uA until the host reloads its code. The start-up and ramp rows there read that current against the 5 uA floor by which their benches recognise a started core, and they are on the pending list. The core does start there, and holds its zero state without the start-up. At tid_slow_cold the top codes draw over three times the nominal current, more than MP3 can carry on 3.0 V at -40 C, and the loop's DC gain at code 63 is on the pending list too. The codes that the part uses there hold.

The six-bit code was sized for these corners. The reset code is 28 so that tid_fast_hot (which needs about 31 codes above it) and tid_slow_cold (about 24 below it) both keep codes to spare at their end, and the taps' ratio of 1.019 keeps the step under 2.4% at the top codes of tid_fast_hot, where the step grows because Vgs1 is small. The level shifters' pull-downs are 20u/0.45u, all sg13_hv, so that they still overpower their loads at tid_slow_cold with vdd at 3.6 V.

In orbit the part is re-trimmed by the production routine unchanged, from one measurement of the mean sink current at the reset code, at any temperature in range. The routine takes that measurement as the current at 27 C and 3.3 V, so a measurement away from 27 C adds the reset code's drift to the code's error. At tid_fast_hot the reset code reads 4.90 uA at 27 C and 3.3 V (trim bench) and 4.46 uA at 85 C and 3.6 V (final mean of the 5 us ramp bench), 8.9% less or about four steps, so from a measurement at 85 C the routine clamps the code to 63, which reads 8.6% high at 27 C and 3.3 V. Where the re-trimmed part is read away from 27 C, the drift of its own code adds as well: up to 4.99% at tid_fast_hot at the code nearest 10 uA (tempco bench, against 5.12% in the table's earlier run). These figures are from the CI run at commit 90183ed, core extracted. The host makes the measurement through the column readout:

- It resets the register or loads code 28, and waits 100 us for the filter to settle.
- It deselects every pixel row, so that each column line carries its sink's current alone, and reads each of the eight columns through the readout's own calibrated column load.
- It passes the mean of the eight to the routine, loads the code that the routine returns, and keeps that code for every later power-up, since the register resets to code 28.

The measurement must be good to about 0.5%, a quarter of a step, and its error adds to the routine's own error above. The host re-trims once a month, which is far more often than a 0.2 V shift accrues, and whenever its dark frames show the mean column current more than 1% off.

Not covered: the real relation between dose and threshold shift in this kit's thick oxide, which the specification fixes at 0.2 V in each direction, and field-oxide leakage, which a threshold shift does not model and which would add a leakage path beside the string, the switches and the sinks.

Changes from the published circuit
----------------------------------

The published circuit is a bootstrap current source in 90 nm bulk CMOS at 26 uA, hardened by SNACC on its bias line (*The Design of Single-Event Hardened Bias Circuits*, chapter V).

- It becomes sg13_hv devices at 10 uA on 3.3 V, because the column bias runs from the analog supply.
- The loop gets a compensating capacitor on a and its own break point (MN2's gate is the pin ag inside the core), so that its phase margin and DC gain are shown at both end codes, the reset code and the trimmed code on the extracted core.
- The resistor is a blend of rhigh and rppd, so that its drift cancels the threshold's, and it carries a 6-bit tap trim that adds no switch resistance to the current path and spans the total-dose corners.
- A filtered, cascoded bank of eight sinks replaces the single mirrored output. The filter takes what SNACC leaves of a strike, and a 4 pF capacitor keeps a strike on the nref diode small-signal.
- The cancellation mirrors carry a standing current of 38 to 76 nA at tt, set by partners of their own, because thick-oxide thresholds near 0.7 V leave an unbiased mirror off for the first nanosecond of a strike. Without it, a 0.21 pC strike on MP4's drain was cut only to 85% of the disabled copy's pb peak, and one on MN2's not at all.
- The core has a defined zero state (a saturating sink on a), so that start-up never depends on leakage.
- Charge sharing is simulated by splitting each strike 70/30, in place of the bias-dependent, TCAD-calibrated model of the thesis.
- The trim code is held in a voted register with three self-correcting copies.

Plots
-----

Each plot is made by ``doc/plots.py`` (``make plots``) from the run folders of the CI run at commit 51cb0d8 (six-bit circuit, bias_core extracted). Each names its bench and corners in its footnote.

.. figure:: plot_tempco.png

   Trimmed current against temperature at each corner (tempco bench, best code, line at 3.3 V and band over 3.0 to 3.6 V).

.. figure:: plot_trim.png

   Mean sink current against trim code at each corner, 27 C and 3.3 V (trim bench).

.. figure:: plot_trim_dose.png

   Mean sink current against trim code at each total-dose corner (dashed) beside the same corner without the dose, 27 C and 3.3 V (trim bench of both configurations).

.. figure:: plot_strike.png

   A 0.21 pC strike on MP4's drain at tt: pb and the worst sink, hardened and with the cancellation disabled (strike bench).

.. figure:: plot_loop.png

   Loop gain and phase at codes 0, 28 and 63 and the trimmed code at tt (loop bench).

.. figure:: plot_ramp5u.png

   Mean sink current after a 5 us supply ramp, from vdd reaching 3.0 V (ramp5u bench).

.. figure:: plot_ramp1m.png

   Mean sink current after a 1 ms supply ramp (ramp1m bench).

.. figure:: bias_core_layout.png

   The drawn core, 15,784 um² (116.48 by 135.51 um, sign-off run of bias_core in the CI run): bootstrap, SNACC devices interleaved with the drains that they guard, and the start-up, in their guard rings.

Open items
----------

What the specification asks and the design does not yet meet is listed here and in the sign-off's pending list.

- The 0.41 pC SNACC time ratio (a stretch row of the project) reads 0.38 to 0.46 against its 0.35 at tt, fast_hot and cold_high over both orders of the split, and 0.33 at slow_cold (CI run at 51cb0d8, core extracted).
- The distribution (mirror, filter and bank) is not drawn yet and is simulated from its schematics.
- At tid_fast_hot the reset code runs at about 4.5 uA, under the 5 uA floor of the start-up and ramp rows, until the host reloads its code (startup_dc, ramp_5us, ramp_1ms and their final means in the total-dose configuration).
- At tid_slow_cold the DC loop gain at code 63, a code that the part never uses there, is 5.7 dB against 20 dB (loop_dc_gain in the total-dose configuration).
- Power-down is not built yet.
