Design failures
===============

Each entry gives what failed, its cause and the fix or the next step. Figures are from the schematic.

No zero-current state without the start-up (zero_state)
--------------------------------------------------------

- Attempt 1 (zerostate bench at tt). Without the start-up the core current rises with the supply from 0.5 V (6.6 nA) and reaches 9.94 uA, so the row reads 9.94 uA against 0.1 uA. The DC sweep never sits in a zero state. At 0.5 V, pb is held near 0 V by MP4 and a follows vdd, so the sweep is on the conducting branch from its first points. Removing the SNACC devices and lowering gmin to 1e-18 gave the same currents to four digits, so neither the SNACC leakage into pb nor the simulator's conductances cause it.
- Cause: MN2 sees the full supply across its drain while MN1 sees only a, so MN2's sub-threshold current exceeds what MN1 can sink at zero gate drive, and the loop has no equilibrium near zero current in this kit's models.
- Next step: the start-up stays, because a leakage start is slow and poorly modelled. The row stays on the pending list with its figure.
