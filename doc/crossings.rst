Crossings of MOS and passive corners
====================================

The locked corners pair each MOS extreme with one passive extreme. Slow MOS goes with low R and C and fast MOS with high R and C, so that the two corners bound the untrimmed current. The specification's ranges allow the other pairings as well, and a block can fail at one of them while both locked corners pass. Before the corners are closed, each block's shortest bench therefore runs once at every crossing. The crossings are kept out of CI in their own configuration, which includes the sign-off configuration and adds the corners below.

``make crossings`` runs them, two simulations at a time, keeps each run's output under ``build/crossings/`` and writes the lines that signoff printed for each row, word for word, into the results section of this document. Every result is kept, misses and runs that gave no value included, and the command exits non-zero when any run does.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature
     - vdd
     - R, C and HBT
     - vddd
   * - cold_high
     - slow
     - -40 C
     - 3.0 V
     - wcs (high)
     - 1.08 V
   * - cold_low
     - slow
     - -40 C
     - 3.0 V
     - bcs (low)
     - 1.08 V
   * - hot_high
     - fast
     - 85 C
     - 3.0 V
     - wcs (high)
     - 1.08 V
   * - hot_low
     - fast
     - 85 C
     - 3.0 V
     - bcs (low)
     - 1.08 V
   * - typical_high
     - typical
     - 27 C
     - 3.3 V
     - wcs (high)
     - 1.2 V
   * - typical_low
     - typical
     - 27 C
     - 3.3 V
     - bcs (low)
     - 1.2 V

cold_high is also a corner of the sign-off configuration, where it holds the filter and settling rows. The fast crossings sit at the low supply, where the fast MOS has least headroom. The design has no HBT, so the HBT corner only follows the passives.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - What it shows at a crossing
   * - bias_core
     - loop, zerostate
     - phase margin at codes 0, 16 and 31; the zero state without the start-up and the least current with it
   * - ladder and level shifters
     - trim, toggle
     - the current at all 32 codes, the best code and the largest step; every shifter output after power-up without vddd and after each bit flips
   * - mirror and filter
     - filter
     - the filter time constant with its bank load
   * - bank
     - compliance
     - each sink's deviation while its column swings from 0.5 to 2.8 V
   * - the whole circuit
     - ramp5u
     - settling after a 5 us supply ramp, with vddd late

Each bench is judged by the rows of the sign-off configuration that read it. Note the following:

- ``--corner`` replaces every row's own corners, so rows held to one corner in sign-off (zero_state at tt, filter_tau_cold_high and ramp_5us_cold_high at cold_high) are judged at every crossing here.
- Rows with a fixed operating point keep it. The trim rows run at 27 C and 3.3 V, so their crossing is one of process and passives only, and trim_toggle runs at 3.6 V.
- Mismatch rows are left out (``--samples 0``), and stretch rows are printed without a limit.

Results
-------

Every run simulates bias_core extracted from its drawing and the other blocks from their schematics (signoff prints "on the schematic" because not every cell is drawn).

A first pass, before the repairs of the zero state and of SNACC were complete, found two faults, and both were mended:

- zero_state missed at all six crossings (7.4 to 12.2 uA) with an intermediate SNACC. The saturating sink on a and the separate sweep of each arm followed.
- trim_toggle gave no value at cold_low, and at the locked slow_cold, because the 1 ms power-up stopped with 'timestep too small' at 226 us once the toggle bench ran the real core. Its step is now held to 0.2 us.

A second pass found the loop's operating point at typical_high falling back to a transient, caught by the bench's own check on the filter resistors. Operating points now get 500 Newton iterations and a 1 TOhm shunt on every node.

The last run, below, misses zero_state at cold_high and cold_low, as the sign-off run misses zero_state_corners at cold_high and at slow_cold (the same MOS, temperature, supply and passives as cold_low). That row is on the pending list with its analysis. Every other row is met at every crossing.

.. crossings results start

Written by crossings/run.py from its last run.

::

   $ signoff sim crossings/welmir.toml trim --corner cold_high --samples 0 -j 1 --out build/crossings/trim.cold_high
   row untrimmed, measured on the schematic: -10.4152 % (no limit) at cold_high temp=27 vdd=3.3
   row trim_error, met on the schematic: 0.195 % (at least -2, at most 2) at cold_high temp=27 vdd=3.3
   row trim_step, met on the schematic: 2.2694 % (at most 2.5) at cold_high temp=27 vdd=3.3
   exit 0

   $ signoff sim crossings/welmir.toml trim --corner cold_low --samples 0 -j 1 --out build/crossings/trim.cold_low
   row untrimmed, measured on the schematic: 30.531 % (no limit) at cold_low temp=27 vdd=3.3
   row trim_error, met on the schematic: -0.6071 % (at least -2, at most 2) at cold_low temp=27 vdd=3.3
   row trim_step, met on the schematic: 2.3314 % (at most 2.5) at cold_low temp=27 vdd=3.3
   exit 0

   $ signoff sim crossings/welmir.toml trim --corner hot_high --samples 0 -j 1 --out build/crossings/trim.hot_high
   row untrimmed, measured on the schematic: -23.2594 % (no limit) at hot_high temp=27 vdd=3.3
   row trim_error, met on the schematic: 0.639 % (at least -2, at most 2) at hot_high temp=27 vdd=3.3
   row trim_step, met on the schematic: 2.2915 % (at most 2.5) at hot_high temp=27 vdd=3.3
   exit 0

   $ signoff sim crossings/welmir.toml trim --corner hot_low --samples 0 -j 1 --out build/crossings/trim.hot_low
   row untrimmed, measured on the schematic: 12.135 % (no limit) at hot_low temp=27 vdd=3.3
   row trim_error, met on the schematic: -0.0259 % (at least -2, at most 2) at hot_low temp=27 vdd=3.3
   row trim_step, met on the schematic: 2.3613 % (at most 2.5) at hot_low temp=27 vdd=3.3
   exit 0

   $ signoff sim crossings/welmir.toml trim --corner typical_high --samples 0 -j 1 --out build/crossings/trim.typical_high
   row untrimmed, measured on the schematic: -16.6827 % (no limit) at typical_high temp=27 vdd=3.3
   row trim_error, met on the schematic: -0.2695 % (at least -2, at most 2) at typical_high temp=27 vdd=3.3
   row trim_step, met on the schematic: 2.2801 % (at most 2.5) at typical_high temp=27 vdd=3.3
   exit 0

   $ signoff sim crossings/welmir.toml trim --corner typical_low --samples 0 -j 1 --out build/crossings/trim.typical_low
   row untrimmed, measured on the schematic: 21.55 % (no limit) at typical_low temp=27 vdd=3.3
   row trim_error, met on the schematic: -1.0146 % (at least -2, at most 2) at typical_low temp=27 vdd=3.3
   row trim_step, met on the schematic: 2.3474 % (at most 2.5) at typical_low temp=27 vdd=3.3
   exit 0

   $ signoff sim crossings/welmir.toml ramp5u --corner cold_high --samples 0 -j 1 --out build/crossings/ramp5u.cold_high
   row ramp_5us, met on the schematic: 12.93 us (at most 20) at cold_high
   row ramp_5us_cold_high, met on the schematic: 12.93 us (at most 20) at cold_high
   exit 0

   $ signoff sim crossings/welmir.toml ramp5u --corner cold_low --samples 0 -j 1 --out build/crossings/ramp5u.cold_low
   row ramp_5us, met on the schematic: 7.309 us (at most 20) at cold_low
   row ramp_5us_cold_high, met on the schematic: 7.309 us (at most 20) at cold_low
   exit 0

   $ signoff sim crossings/welmir.toml ramp5u --corner hot_high --samples 0 -j 1 --out build/crossings/ramp5u.hot_high
   row ramp_5us, met on the schematic: 9.428 us (at most 20) at hot_high
   row ramp_5us_cold_high, met on the schematic: 9.428 us (at most 20) at hot_high
   exit 0

   $ signoff sim crossings/welmir.toml ramp5u --corner hot_low --samples 0 -j 1 --out build/crossings/ramp5u.hot_low
   row ramp_5us, met on the schematic: 5.263 us (at most 20) at hot_low
   row ramp_5us_cold_high, met on the schematic: 5.263 us (at most 20) at hot_low
   exit 0

   $ signoff sim crossings/welmir.toml ramp5u --corner typical_high --samples 0 -j 1 --out build/crossings/ramp5u.typical_high
   row ramp_5us, met on the schematic: 11.13 us (at most 20) at typical_high
   row ramp_5us_cold_high, met on the schematic: 11.13 us (at most 20) at typical_high
   exit 0

   $ signoff sim crossings/welmir.toml ramp5u --corner typical_low --samples 0 -j 1 --out build/crossings/ramp5u.typical_low
   row ramp_5us, met on the schematic: 6.347 us (at most 20) at typical_low
   row ramp_5us_cold_high, met on the schematic: 6.347 us (at most 20) at typical_low
   exit 0

   $ signoff sim crossings/welmir.toml toggle --corner cold_high --samples 0 -j 1 --out build/crossings/toggle.cold_high
   row trim_toggle, met on the schematic: 0 (at most 0) at cold_high vdd=3.6
   exit 0

   $ signoff sim crossings/welmir.toml toggle --corner cold_low --samples 0 -j 1 --out build/crossings/toggle.cold_low
   row trim_toggle, met on the schematic: 0 (at most 0) at cold_low vdd=3.6
   exit 0

   $ signoff sim crossings/welmir.toml toggle --corner hot_high --samples 0 -j 1 --out build/crossings/toggle.hot_high
   row trim_toggle, met on the schematic: 0 (at most 0) at hot_high vdd=3.6
   exit 0

   $ signoff sim crossings/welmir.toml toggle --corner hot_low --samples 0 -j 1 --out build/crossings/toggle.hot_low
   row trim_toggle, met on the schematic: 0 (at most 0) at hot_low vdd=3.6
   exit 0

   $ signoff sim crossings/welmir.toml toggle --corner typical_high --samples 0 -j 1 --out build/crossings/toggle.typical_high
   row trim_toggle, met on the schematic: 0 (at most 0) at typical_high vdd=3.6
   exit 0

   $ signoff sim crossings/welmir.toml toggle --corner typical_low --samples 0 -j 1 --out build/crossings/toggle.typical_low
   row trim_toggle, met on the schematic: 0 (at most 0) at typical_low vdd=3.6
   exit 0

   $ signoff sim crossings/welmir.toml zerostate --corner cold_high --samples 0 -j 1 --out build/crossings/zerostate.cold_high
   row zero_state, missed on the schematic: 8.83466 uA (at most 0.1) at cold_high
   row startup_dc, met on the schematic: 8.83429 uA (at least 5) at cold_high
   row zero_state_corners, missed on the schematic: 8.83466 uA (at most 0.1) at cold_high
   exit 1

   $ signoff sim crossings/welmir.toml zerostate --corner cold_low --samples 0 -j 1 --out build/crossings/zerostate.cold_low
   row zero_state, missed on the schematic: 12.9484 uA (at most 0.1) at cold_low
   row startup_dc, met on the schematic: 12.9479 uA (at least 5) at cold_low
   row zero_state_corners, missed on the schematic: 12.9484 uA (at most 0.1) at cold_low
   exit 1

   $ signoff sim crossings/welmir.toml zerostate --corner hot_high --samples 0 -j 1 --out build/crossings/zerostate.hot_high
   row zero_state, met on the schematic: 3.49743e-05 uA (at most 0.1) at hot_high
   row startup_dc, met on the schematic: 7.56905 uA (at least 5) at hot_high
   row zero_state_corners, met on the schematic: 3.49743e-05 uA (at most 0.1) at hot_high
   exit 0

   $ signoff sim crossings/welmir.toml zerostate --corner hot_low --samples 0 -j 1 --out build/crossings/zerostate.hot_low
   row zero_state, met on the schematic: 3.47866e-05 uA (at most 0.1) at hot_low
   row startup_dc, met on the schematic: 11.0467 uA (at least 5) at hot_low
   row zero_state_corners, met on the schematic: 3.47866e-05 uA (at most 0.1) at hot_low
   exit 0

   $ signoff sim crossings/welmir.toml zerostate --corner typical_high --samples 0 -j 1 --out build/crossings/zerostate.typical_high
   row zero_state, met on the schematic: 1.94191e-07 uA (at most 0.1) at typical_high
   row startup_dc, met on the schematic: 8.35746 uA (at least 5) at typical_high
   row zero_state_corners, met on the schematic: 1.94191e-07 uA (at most 0.1) at typical_high
   exit 0

   $ signoff sim crossings/welmir.toml zerostate --corner typical_low --samples 0 -j 1 --out build/crossings/zerostate.typical_low
   row zero_state, met on the schematic: 1.94149e-07 uA (at most 0.1) at typical_low
   row startup_dc, met on the schematic: 12.1971 uA (at least 5) at typical_low
   row zero_state_corners, met on the schematic: 1.94149e-07 uA (at most 0.1) at typical_low
   exit 0

   $ signoff sim crossings/welmir.toml loop --corner cold_high --samples 0 -j 1 --out build/crossings/loop.cold_high
   row loop_pm, met on the schematic: 62.766 deg (at least 45) at cold_high; 3 values from 62.766 to 77.328
   exit 0

   $ signoff sim crossings/welmir.toml loop --corner cold_low --samples 0 -j 1 --out build/crossings/loop.cold_low
   row loop_pm, met on the schematic: 59.5634 deg (at least 45) at cold_low; 3 values from 59.563 to 121.53
   exit 0

   $ signoff sim crossings/welmir.toml loop --corner hot_high --samples 0 -j 1 --out build/crossings/loop.hot_high
   row loop_pm, met on the schematic: 67.8365 deg (at least 45) at hot_high; 3 values from 67.837 to 80.657
   exit 0

   $ signoff sim crossings/welmir.toml loop --corner hot_low --samples 0 -j 1 --out build/crossings/loop.hot_low
   row loop_pm, met on the schematic: 64.5407 deg (at least 45) at hot_low; 3 values from 64.541 to 77.968
   exit 0

   $ signoff sim crossings/welmir.toml loop --corner typical_high --samples 0 -j 1 --out build/crossings/loop.typical_high
   row loop_pm, met on the schematic: 63.6287 deg (at least 45) at typical_high; 3 values from 63.629 to 79.123
   exit 0

   $ signoff sim crossings/welmir.toml loop --corner typical_low --samples 0 -j 1 --out build/crossings/loop.typical_low
   row loop_pm, met on the schematic: 60.4554 deg (at least 45) at typical_low; 3 values from 60.455 to 76.431
   exit 0

   $ signoff sim crossings/welmir.toml compliance --corner cold_high --samples 0 -j 1 --out build/crossings/compliance.cold_high
   row compliance, met on the schematic: 0.213244 % (at most 1) at cold_high
   exit 0

   $ signoff sim crossings/welmir.toml compliance --corner cold_low --samples 0 -j 1 --out build/crossings/compliance.cold_low
   row compliance, met on the schematic: 0.159677 % (at most 1) at cold_low
   exit 0

   $ signoff sim crossings/welmir.toml compliance --corner hot_high --samples 0 -j 1 --out build/crossings/compliance.hot_high
   row compliance, met on the schematic: 0.201329 % (at most 1) at hot_high
   exit 0

   $ signoff sim crossings/welmir.toml compliance --corner hot_low --samples 0 -j 1 --out build/crossings/compliance.hot_low
   row compliance, met on the schematic: 0.145981 % (at most 1) at hot_low
   exit 0

   $ signoff sim crossings/welmir.toml compliance --corner typical_high --samples 0 -j 1 --out build/crossings/compliance.typical_high
   row compliance, met on the schematic: 0.20376 % (at most 1) at typical_high
   exit 0

   $ signoff sim crossings/welmir.toml compliance --corner typical_low --samples 0 -j 1 --out build/crossings/compliance.typical_low
   row compliance, met on the schematic: 0.150179 % (at most 1) at typical_low
   exit 0

   $ signoff sim crossings/welmir.toml filter --corner cold_high --samples 0 -j 1 --out build/crossings/filter.cold_high
   row filter_tau, met on the schematic: 2.19474 us (at most 3) at cold_high
   row filter_tau_cold_high, met on the schematic: 2.19474 us (at most 3) at cold_high
   exit 0

   $ signoff sim crossings/welmir.toml filter --corner cold_low --samples 0 -j 1 --out build/crossings/filter.cold_low
   row filter_tau, met on the schematic: 1.31566 us (at most 3) at cold_low
   row filter_tau_cold_high, met on the schematic: 1.31566 us (at most 3) at cold_low
   exit 0

   $ signoff sim crossings/welmir.toml filter --corner hot_high --samples 0 -j 1 --out build/crossings/filter.hot_high
   row filter_tau, met on the schematic: 1.66138 us (at most 3) at hot_high
   row filter_tau_cold_high, met on the schematic: 1.66138 us (at most 3) at hot_high
   exit 0

   $ signoff sim crossings/welmir.toml filter --corner hot_low --samples 0 -j 1 --out build/crossings/filter.hot_low
   row filter_tau, met on the schematic: 1.00623 us (at most 3) at hot_low
   row filter_tau_cold_high, met on the schematic: 1.00623 us (at most 3) at hot_low
   exit 0

   $ signoff sim crossings/welmir.toml filter --corner typical_high --samples 0 -j 1 --out build/crossings/filter.typical_high
   row filter_tau, met on the schematic: 1.89041 us (at most 3) at typical_high
   row filter_tau_cold_high, met on the schematic: 1.89041 us (at most 3) at typical_high
   exit 0

   $ signoff sim crossings/welmir.toml filter --corner typical_low --samples 0 -j 1 --out build/crossings/filter.typical_low
   row filter_tau, met on the schematic: 1.13922 us (at most 3) at typical_low
   row filter_tau_cold_high, met on the schematic: 1.13922 us (at most 3) at typical_low
   exit 0


.. crossings results end
