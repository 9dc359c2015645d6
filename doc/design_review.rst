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
     - loop bench with Tian's probe between a and ag (schematic); the extracted core is not drawn yet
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
     - Each copy gets its own voter and load multiplexer, kept apart through synthesis, with a further voter for the output. The rule is written into the pending trim_ctrl item.
     - not yet covered: the logic is not built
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
