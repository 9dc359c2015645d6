Crossings of MOS and passive corners
====================================

The locked corners pair each MOS extreme with one passive extreme. Slow MOS goes with low R and C and fast MOS with high R and C, so that the two corners bound the untrimmed current. The specification's ranges allow the other pairings as well, and a block can fail at one of them while both locked corners pass. Before the corners are closed, each block's shortest bench therefore runs once at every crossing. The crossings are kept out of CI in their own configuration, which includes the sign-off configuration and adds the corners below.

``make crossings`` runs them, two simulations at a time, writes ``build/crossings/results.csv`` and rewrites the results section of this document. Every result is kept, misses and runs that gave no value included.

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

.. crossings results start

Every figure below comes from the schematic.
These files changed while the runs went on, so the results mix two versions: build/netlist/snacc.spice.

loop (core)
~~~~~~~~~~~

``signoff sim crossings/welmir.toml loop --corner CORNER --samples 0 -j 1 --out build/crossings/loop.CORNER``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - cold_high
     - cold_low
     - hot_high
     - hot_low
     - typical_high
     - typical_low
   * - loop_pm
     - at least 45
     - 61.5625 deg
     - 58.2806 deg
     - 66.8384 deg
     - 63.2155 deg
     - 62.5736 deg
     - 59.0736 deg

zerostate (core)
~~~~~~~~~~~~~~~~

``signoff sim crossings/welmir.toml zerostate --corner CORNER --samples 0 -j 1 --out build/crossings/zerostate.CORNER``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - cold_high
     - cold_low
     - hot_high
     - hot_low
     - typical_high
     - typical_low
   * - zero_state
     - at most 0.1
     - 7.35992 uA, missed
     - 9.8531 uA, missed
     - 7.5645 uA, missed
     - 11.0426 uA, missed
     - 8.35208 uA, missed
     - 12.191 uA, missed
   * - startup_dc
     - at least 5
     - 8.82643 uA
     - 12.9393 uA
     - 7.56185 uA
     - 11.0405 uA
     - 8.35005 uA
     - 12.1896 uA

trim (trim ladder and level shifters)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim crossings/welmir.toml trim --corner CORNER --samples 0 -j 1 --out build/crossings/trim.CORNER``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - cold_high
     - cold_low
     - hot_high
     - hot_low
     - typical_high
     - typical_low
   * - untrimmed
     - no limit
     - -10.3007 %
     - 30.749 %
     - -23.1318 %
     - 12.376 %
     - -16.5603 %
     - 21.781 %
   * - trim_error
     - at least -2, at most 2
     - 0.326 %
     - -0.4465 %
     - 0.817 %
     - 0.186 %
     - -0.1167 %
     - -0.8306 %
   * - trim_step
     - at most 2.5
     - 2.2705 %
     - 2.332 %
     - 2.2931 %
     - 2.3618 %
     - 2.2817 %
     - 2.3486 %

toggle (trim ladder and level shifters)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim crossings/welmir.toml toggle --corner CORNER --samples 0 -j 1 --out build/crossings/toggle.CORNER``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - cold_high
     - cold_low
     - hot_high
     - hot_low
     - typical_high
     - typical_low
   * - trim_toggle
     - at most 0
     - 0
     - not measured
     - 0
     - 0
     - 0
     - 0

- trim_toggle at cold_low: 1 of 1 runs gave no value: at cold_low vdd=3.6, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000226344, timestep = 1.25e-18: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/crossings/toggle.cold_low/spec/toggle/cold_low_vdd_3.6/run.log

filter (mirror and filter)
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim crossings/welmir.toml filter --corner CORNER --samples 0 -j 1 --out build/crossings/filter.CORNER``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - cold_high
     - cold_low
     - hot_high
     - hot_low
     - typical_high
     - typical_low
   * - filter_tau
     - at most 3
     - 2.19417 us
     - 1.31538 us
     - 1.66068 us
     - 1.00589 us
     - 1.88974 us
     - 1.13889 us
   * - filter_tau_cold_high
     - at most 3
     - 2.19417 us
     - 1.31538 us
     - 1.66068 us
     - 1.00589 us
     - 1.88974 us
     - 1.13889 us

compliance (bank)
~~~~~~~~~~~~~~~~~

``signoff sim crossings/welmir.toml compliance --corner CORNER --samples 0 -j 1 --out build/crossings/compliance.CORNER``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - cold_high
     - cold_low
     - hot_high
     - hot_low
     - typical_high
     - typical_low
   * - compliance
     - at most 1
     - 0.214153 %
     - 0.160469 %
     - 0.202262 %
     - 0.146733 %
     - 0.204691 %
     - 0.150948 %

ramp5u (whole circuit from power-up)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim crossings/welmir.toml ramp5u --corner CORNER --samples 0 -j 1 --out build/crossings/ramp5u.CORNER``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - cold_high
     - cold_low
     - hot_high
     - hot_low
     - typical_high
     - typical_low
   * - ramp_5us
     - at most 20
     - 12.82 us
     - 7.182 us
     - 9.271 us
     - 5.081 us
     - 10.99 us
     - 6.19 us
   * - ramp_5us_cold_high
     - at most 20
     - 12.82 us
     - 7.182 us
     - 9.271 us
     - 5.081 us
     - 10.99 us
     - 6.19 us

Misses
~~~~~~

- zero_state at cold_high, missed on the schematic: 7.35992 uA (at most 0.1) at cold_high (``signoff sim crossings/welmir.toml zerostate --corner cold_high --samples 0 -j 1 --out build/crossings/zerostate.cold_high``)
- zero_state at cold_low, missed on the schematic: 9.8531 uA (at most 0.1) at cold_low (``signoff sim crossings/welmir.toml zerostate --corner cold_low --samples 0 -j 1 --out build/crossings/zerostate.cold_low``)
- zero_state at hot_high, missed on the schematic: 7.5645 uA (at most 0.1) at hot_high (``signoff sim crossings/welmir.toml zerostate --corner hot_high --samples 0 -j 1 --out build/crossings/zerostate.hot_high``)
- zero_state at hot_low, missed on the schematic: 11.0426 uA (at most 0.1) at hot_low (``signoff sim crossings/welmir.toml zerostate --corner hot_low --samples 0 -j 1 --out build/crossings/zerostate.hot_low``)
- zero_state at typical_high, missed on the schematic: 8.35208 uA (at most 0.1) at typical_high (``signoff sim crossings/welmir.toml zerostate --corner typical_high --samples 0 -j 1 --out build/crossings/zerostate.typical_high``)
- zero_state at typical_low, missed on the schematic: 12.191 uA (at most 0.1) at typical_low (``signoff sim crossings/welmir.toml zerostate --corner typical_low --samples 0 -j 1 --out build/crossings/zerostate.typical_low``)
- trim_toggle at cold_low, not measured: 1 of 1 runs gave no value: at cold_low vdd=3.6, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000226344, timestep = 1.25e-18: trouble with node "vdd", tran simulation(s) aborted and 1 more; see build/crossings/toggle.cold_low/spec/toggle/cold_low_vdd_3.6/run.log (``signoff sim crossings/welmir.toml toggle --corner cold_low --samples 0 -j 1 --out build/crossings/toggle.cold_low``)

.. crossings results end
