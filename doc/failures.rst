Design failures
===============

Each entry gives what failed, its cause and the fix or the next step. Figures are from the schematic.

No zero-current state without the start-up (zero_state)
--------------------------------------------------------

- Attempt 1 (zerostate bench at tt). Without the start-up the core current rises with the supply from 0.5 V (6.6 nA) and reaches 9.94 uA, so the row reads 9.94 uA against 0.1 uA. The DC sweep never sits in a zero state. At 0.5 V, pb is held near 0 V by MP4 and a follows vdd, so the sweep is on the conducting branch from its first points. Removing the SNACC devices and lowering gmin to 1e-18 gave the same currents to four digits, so neither the SNACC leakage into pb nor the simulator's conductances cause it.
- Cause: at a supply of a few hundred millivolts every device conducts below threshold, MP4 holds pb near 0 V and a follows vdd, so the DC solution grows continuously into the working point. The zero state is a separate solution that the DC continuation never reaches.
- Attempt 2. A second sweep falling from 3.6 V, after a reset and with every node of the arm without start-up hinted into its zero state (.nodeset pb at 3.6 V, a, x, tap and the bank lines at 0 V), converged to the conducting branch again (9.94 uA at tt).
- Attempt 3 (transient, not a sign-off bench). The same circuit without the start-up, on a 5 us supply ramp, stays at 1.6 pA for 40 us at tt and at 16 fA at slow_cold, so the zero state exists and the start-up is needed for fast ramps. A DC sweep cannot land in it, because its continuation from 0 V follows the conducting branch and a fresh operating point at full supply finds the conducting branch too.
- Next step: the start-up stays, because a leakage start is slow and poorly modelled. The row stays on the pending list with its figure.
