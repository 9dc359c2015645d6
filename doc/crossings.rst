Crossings of MOS and passive corners
====================================

The locked corners pair each MOS extreme with one passive extreme. Slow MOS goes with low R and C and fast MOS with high R and C, so that the two corners bound the untrimmed current. The specification's ranges allow the other pairings as well, and a block can fail at one of them while both locked corners pass. Before the corners are closed, each block's shortest bench therefore runs once at every crossing. The crossings are kept out of CI in their own configuration, which includes the sign-off configuration and adds the corners below.

``make crossings`` runs them, two simulations at a time (``crossings/run.py --jobs N`` for more), keeps each run's output under ``build/crossings/`` and writes the lines that signoff printed for each row, word for word, into the results section of this document. Every result is kept, misses and runs that gave no value included, and the command exits non-zero when any run does.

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
     - phase margin at codes 0, 16 and 31; the zero state without the start-up, the open loop's pull and barrier at ag at the corner's supply and at 3.6 V, and the least current with the start-up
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
     - settling after a 5 us supply ramp, with vddd late, and the final mean against a settled power-up in the same deck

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

The zero-state run of that time missed zero_state at cold_high and cold_low, as the sign-off run then missed zero_state_corners at cold_high and at slow_cold. The continuation measure of the zero state (design review, review of the release, V5) closed both.

The last run, below, is on the circuit of the review of the hardness change: the core redrawn with every drain on pb faced over its whole length, MN6 at 8u/2u, and the zero-state and ramp rows that the review added (``crossings/run.py --jobs 8``, 42 runs in 123 s at commit 698c2d4, with no netlist or bench changed during the runs). Every row is met at every crossing, and no run gave no value. The least margins are the loop's phase margin (58.6 deg at cold_low), startup_dc (7.53 uA at hot_high), the zero state's pull (162 nA at cold_high) and its barrier (0.43 V at hot_high).

.. crossings results start

Written by crossings/run.py from its last run.

::

   $ signoff sim crossings/welmir.toml trim --corner cold_high --samples 0 -j 1 --out build/crossings/trim.cold_high
   row untrimmed, measured on the schematic: -11.0407 % (no limit) at cold_high temp=27 vdd=3.3
   row trim_error, met on the schematic: -0.501 % (at least -2, at most 2) at cold_high temp=27 vdd=3.3
   row trim_step, met on the schematic: 2.2709 % (at most 2.5) at cold_high temp=27 vdd=3.3
   exit 0

   $ signoff sim crossings/welmir.toml trim --corner cold_low --samples 0 -j 1 --out build/crossings/trim.cold_low
   row untrimmed, measured on the schematic: 29.436 % (no limit) at cold_low temp=27 vdd=3.3
   row trim_error, met on the schematic: 0.78 % (at least -2, at most 2) at cold_low temp=27 vdd=3.3
   row trim_step, met on the schematic: 2.3343 % (at most 2.5) at cold_low temp=27 vdd=3.3
   exit 0

   $ signoff sim crossings/welmir.toml trim --corner hot_high --samples 0 -j 1 --out build/crossings/trim.hot_high
   row untrimmed, measured on the schematic: -23.7511 % (no limit) at hot_high temp=27 vdd=3.3
   row trim_error, met on the schematic: 0.019 % (at least -2, at most 2) at hot_high temp=27 vdd=3.3
   row trim_step, met on the schematic: 2.2932 % (at most 2.5) at hot_high temp=27 vdd=3.3
   exit 0

   $ signoff sim crossings/welmir.toml trim --corner hot_low --samples 0 -j 1 --out build/crossings/trim.hot_low
   row untrimmed, measured on the schematic: 11.241 % (no limit) at hot_low temp=27 vdd=3.3
   row trim_error, met on the schematic: -0.847 % (at least -2, at most 2) at hot_low temp=27 vdd=3.3
   row trim_step, met on the schematic: 2.3646 % (at most 2.5) at hot_low temp=27 vdd=3.3
   exit 0

   $ signoff sim crossings/welmir.toml trim --corner typical_high --samples 0 -j 1 --out build/crossings/trim.typical_high
   row untrimmed, measured on the schematic: -17.2425 % (no limit) at typical_high temp=27 vdd=3.3
   row trim_error, met on the schematic: -0.9286 % (at least -2, at most 2) at typical_high temp=27 vdd=3.3
   row trim_step, met on the schematic: 2.2819 % (at most 2.5) at typical_high temp=27 vdd=3.3
   exit 0

   $ signoff sim crossings/welmir.toml trim --corner typical_low --samples 0 -j 1 --out build/crossings/trim.typical_low
   row untrimmed, measured on the schematic: 20.555 % (no limit) at typical_low temp=27 vdd=3.3
   row trim_error, met on the schematic: 0.402 % (at least -2, at most 2) at typical_low temp=27 vdd=3.3
   row trim_step, met on the schematic: 2.3507 % (at most 2.5) at typical_low temp=27 vdd=3.3
   exit 0

   $ signoff sim crossings/welmir.toml ramp5u --corner cold_high --samples 0 -j 1 --out build/crossings/ramp5u.cold_high
   row ramp_5us, met on the schematic: 12.95 us (at most 20) at cold_high
   row ramp_5us_cold_high, met on the schematic: 12.95 us (at most 20) at cold_high
   row ramp_5us_final, met on the schematic: 1.144e-09 % (at least -1, at most 1) at cold_high
   row ramp_5us_late_final, met on the schematic: 4.159e-10 % (at least -1, at most 1) at cold_high
   exit 0

   $ signoff sim crossings/welmir.toml ramp5u --corner cold_low --samples 0 -j 1 --out build/crossings/ramp5u.cold_low
   row ramp_5us, met on the schematic: 7.326 us (at most 20) at cold_low
   row ramp_5us_cold_high, met on the schematic: 7.326 us (at most 20) at cold_low
   row ramp_5us_final, met on the schematic: 0 % (at least -1, at most 1) at cold_low
   row ramp_5us_late_final, met on the schematic: 7.821e-09 % (at least -1, at most 1) at cold_low
   exit 0

   $ signoff sim crossings/welmir.toml ramp5u --corner hot_high --samples 0 -j 1 --out build/crossings/ramp5u.hot_high
   row ramp_5us, met on the schematic: 9.467 us (at most 20) at hot_high
   row ramp_5us_cold_high, met on the schematic: 9.467 us (at most 20) at hot_high
   row ramp_5us_final, met on the schematic: 2.673e-09 % (at least -1, at most 1) at hot_high
   row ramp_5us_late_final, met on the schematic: 1.471e-08 % (at least -1, at most 1) at hot_high
   exit 0

   $ signoff sim crossings/welmir.toml ramp5u --corner hot_low --samples 0 -j 1 --out build/crossings/ramp5u.hot_low
   row ramp_5us, met on the schematic: 5.313 us (at most 20) at hot_low
   row ramp_5us_cold_high, met on the schematic: 5.313 us (at most 20) at hot_low
   row ramp_5us_final, met on the schematic: 0 % (at least -1, at most 1) at hot_low
   row ramp_5us_late_final, met on the schematic: 0 % (at least -1, at most 1) at hot_low
   exit 0

   $ signoff sim crossings/welmir.toml ramp5u --corner typical_high --samples 0 -j 1 --out build/crossings/ramp5u.typical_high
   row ramp_5us, met on the schematic: 11.15 us (at most 20) at typical_high
   row ramp_5us_cold_high, met on the schematic: 11.15 us (at most 20) at typical_high
   row ramp_5us_final, met on the schematic: 1.088e-08 % (at least -1, at most 1) at typical_high
   row ramp_5us_late_final, met on the schematic: 2.051e-08 % (at least -1, at most 1) at typical_high
   exit 0

   $ signoff sim crossings/welmir.toml ramp5u --corner typical_low --samples 0 -j 1 --out build/crossings/ramp5u.typical_low
   row ramp_5us, met on the schematic: 6.376 us (at most 20) at typical_low
   row ramp_5us_cold_high, met on the schematic: 6.376 us (at most 20) at typical_low
   row ramp_5us_final, met on the schematic: 0 % (at least -1, at most 1) at typical_low
   row ramp_5us_late_final, met on the schematic: 8.295e-09 % (at least -1, at most 1) at typical_low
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
   row zero_state, met on the schematic: 1.244e-08 uA (at most 0.1) at cold_high
   row startup_dc, met on the schematic: 8.818 uA (at least 5) at cold_high
   row zero_state_corners, met on the schematic: 1.244e-08 uA (at most 0.1) at cold_high
   row zero_state_pull, met on the schematic: 161.9 nA (at least 10) at cold_high
   row zero_state_barrier, met on the schematic: 0.6451 V (at least 0.2) at cold_high
   exit 0

   $ signoff sim crossings/welmir.toml zerostate --corner cold_low --samples 0 -j 1 --out build/crossings/zerostate.cold_low
   row zero_state, met on the schematic: 1.244e-08 uA (at most 0.1) at cold_low
   row startup_dc, met on the schematic: 12.92 uA (at least 5) at cold_low
   row zero_state_corners, met on the schematic: 1.244e-08 uA (at most 0.1) at cold_low
   row zero_state_pull, met on the schematic: 267.5 nA (at least 10) at cold_low
   row zero_state_barrier, met on the schematic: 0.6648 V (at least 0.2) at cold_low
   exit 0

   $ signoff sim crossings/welmir.toml zerostate --corner hot_high --samples 0 -j 1 --out build/crossings/zerostate.hot_high
   row zero_state, met on the schematic: 3.061e-05 uA (at most 0.1) at hot_high
   row startup_dc, met on the schematic: 7.529 uA (at least 5) at hot_high
   row zero_state_corners, met on the schematic: 3.061e-05 uA (at most 0.1) at hot_high
   row zero_state_pull, met on the schematic: 235.4 nA (at least 10) at hot_high
   row zero_state_barrier, met on the schematic: 0.4294 V (at least 0.2) at hot_high
   exit 0

   $ signoff sim crossings/welmir.toml zerostate --corner hot_low --samples 0 -j 1 --out build/crossings/zerostate.hot_low
   row zero_state, met on the schematic: 3.059e-05 uA (at most 0.1) at hot_low
   row startup_dc, met on the schematic: 10.97 uA (at least 5) at hot_low
   row zero_state_corners, met on the schematic: 3.059e-05 uA (at most 0.1) at hot_low
   row zero_state_pull, met on the schematic: 388.8 nA (at least 10) at hot_low
   row zero_state_barrier, met on the schematic: 0.4593 V (at least 0.2) at hot_low
   exit 0

   $ signoff sim crossings/welmir.toml zerostate --corner typical_high --samples 0 -j 1 --out build/crossings/zerostate.typical_high
   row zero_state, met on the schematic: 1.827e-07 uA (at most 0.1) at typical_high
   row startup_dc, met on the schematic: 8.332 uA (at least 5) at typical_high
   row zero_state_corners, met on the schematic: 1.827e-07 uA (at most 0.1) at typical_high
   row zero_state_pull, met on the schematic: 223.1 nA (at least 10) at typical_high
   row zero_state_barrier, met on the schematic: 0.544 V (at least 0.2) at typical_high
   exit 0

   $ signoff sim crossings/welmir.toml zerostate --corner typical_low --samples 0 -j 1 --out build/crossings/zerostate.typical_low
   row zero_state, met on the schematic: 1.827e-07 uA (at most 0.1) at typical_low
   row startup_dc, met on the schematic: 12.15 uA (at least 5) at typical_low
   row zero_state_corners, met on the schematic: 1.827e-07 uA (at most 0.1) at typical_low
   row zero_state_pull, met on the schematic: 368.4 nA (at least 10) at typical_low
   row zero_state_barrier, met on the schematic: 0.5698 V (at least 0.2) at typical_low
   exit 0

   $ signoff sim crossings/welmir.toml loop --corner cold_high --samples 0 -j 1 --out build/crossings/loop.cold_high
   row loop_pm, met on the schematic: 61.6542 deg (at least 45) at cold_high; 3 values from 61.654 to 76.356
   exit 0

   $ signoff sim crossings/welmir.toml loop --corner cold_low --samples 0 -j 1 --out build/crossings/loop.cold_low
   row loop_pm, met on the schematic: 58.6353 deg (at least 45) at cold_low; 3 values from 58.635 to 118.93
   exit 0

   $ signoff sim crossings/welmir.toml loop --corner hot_high --samples 0 -j 1 --out build/crossings/loop.hot_high
   row loop_pm, met on the schematic: 67.2241 deg (at least 45) at hot_high; 3 values from 67.224 to 79.969
   exit 0

   $ signoff sim crossings/welmir.toml loop --corner hot_low --samples 0 -j 1 --out build/crossings/loop.hot_low
   row loop_pm, met on the schematic: 63.9811 deg (at least 45) at hot_low; 3 values from 63.981 to 77.39
   exit 0

   $ signoff sim crossings/welmir.toml loop --corner typical_high --samples 0 -j 1 --out build/crossings/loop.typical_high
   row loop_pm, met on the schematic: 62.9362 deg (at least 45) at typical_high; 3 values from 62.936 to 78.303
   exit 0

   $ signoff sim crossings/welmir.toml loop --corner typical_low --samples 0 -j 1 --out build/crossings/loop.typical_low
   row loop_pm, met on the schematic: 59.8223 deg (at least 45) at typical_low; 3 values from 59.822 to 75.626
   exit 0

   $ signoff sim crossings/welmir.toml compliance --corner cold_high --samples 0 -j 1 --out build/crossings/compliance.cold_high
   row compliance, met on the schematic: 0.214315 % (at most 1) at cold_high
   exit 0

   $ signoff sim crossings/welmir.toml compliance --corner cold_low --samples 0 -j 1 --out build/crossings/compliance.cold_low
   row compliance, met on the schematic: 0.160827 % (at most 1) at cold_low
   exit 0

   $ signoff sim crossings/welmir.toml compliance --corner hot_high --samples 0 -j 1 --out build/crossings/compliance.hot_high
   row compliance, met on the schematic: 0.203009 % (at most 1) at hot_high
   exit 0

   $ signoff sim crossings/welmir.toml compliance --corner hot_low --samples 0 -j 1 --out build/crossings/compliance.hot_low
   row compliance, met on the schematic: 0.147564 % (at most 1) at hot_low
   exit 0

   $ signoff sim crossings/welmir.toml compliance --corner typical_high --samples 0 -j 1 --out build/crossings/compliance.typical_high
   row compliance, met on the schematic: 0.204835 % (at most 1) at typical_high
   exit 0

   $ signoff sim crossings/welmir.toml compliance --corner typical_low --samples 0 -j 1 --out build/crossings/compliance.typical_low
   row compliance, met on the schematic: 0.151289 % (at most 1) at typical_low
   exit 0

   $ signoff sim crossings/welmir.toml filter --corner cold_high --samples 0 -j 1 --out build/crossings/filter.cold_high
   row filter_tau, met on the schematic: 2.19408 us (at most 3) at cold_high
   row filter_tau_cold_high, met on the schematic: 2.19408 us (at most 3) at cold_high
   exit 0

   $ signoff sim crossings/welmir.toml filter --corner cold_low --samples 0 -j 1 --out build/crossings/filter.cold_low
   row filter_tau, met on the schematic: 1.31526 us (at most 3) at cold_low
   row filter_tau_cold_high, met on the schematic: 1.31526 us (at most 3) at cold_low
   exit 0

   $ signoff sim crossings/welmir.toml filter --corner hot_high --samples 0 -j 1 --out build/crossings/filter.hot_high
   row filter_tau, met on the schematic: 1.66014 us (at most 3) at hot_high
   row filter_tau_cold_high, met on the schematic: 1.66014 us (at most 3) at hot_high
   exit 0

   $ signoff sim crossings/welmir.toml filter --corner hot_low --samples 0 -j 1 --out build/crossings/filter.hot_low
   row filter_tau, met on the schematic: 1.00553 us (at most 3) at hot_low
   row filter_tau_cold_high, met on the schematic: 1.00553 us (at most 3) at hot_low
   exit 0

   $ signoff sim crossings/welmir.toml filter --corner typical_high --samples 0 -j 1 --out build/crossings/filter.typical_high
   row filter_tau, met on the schematic: 1.88966 us (at most 3) at typical_high
   row filter_tau_cold_high, met on the schematic: 1.88966 us (at most 3) at typical_high
   exit 0

   $ signoff sim crossings/welmir.toml filter --corner typical_low --samples 0 -j 1 --out build/crossings/filter.typical_low
   row filter_tau, met on the schematic: 1.13876 us (at most 3) at typical_low
   row filter_tau_cold_high, met on the schematic: 1.13876 us (at most 3) at typical_low
   exit 0


.. crossings results end
