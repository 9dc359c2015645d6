Design failures
===============

Each entry gives what failed, its cause and the fix or the next step. Each figure names the run that made it. Up to the entries on the drawn core every figure is from the schematic. From there on the sign-off runs simulate bias_core extracted from its drawing, and each entry says which it used. "Sign-off run" is `signoff run -j 8 signoff/welmir.toml`; "signoff sim" is `signoff sim signoff/welmir.toml BENCH --corner ...`. Runs marked as scratch decks were made while designing and are not in the project.

No zero-current state without the start-up (zero_state)
--------------------------------------------------------

- First cut, attempt 1 (signoff sim of zerostate at tt). Without the start-up the core current rose with the supply from 0.5 V (6.6 nA) and reached 9.94 uA against 0.1 uA. Removing the SNACC devices and lowering gmin to 1e-18 gave the same currents to four digits.
- First cut, attempt 2. A second sweep falling from 3.6 V with every node of the arm hinted into its zero state converged to the conducting branch again (9.94 uA).
- First cut, attempt 3 (scratch transient deck). On a 5 us ramp the same circuit stayed at 1.6 pA for 40 us at tt, and the first cut concluded that the DC sweep could not land in a zero state that existed.
- Cause, found by opening the loop at ag and forcing a through a 0 V source (scratch decks at tt and fast_hot): the only crossing was the working point. With V(ag) at 0 the circuit pushed 9.6 pA (tt) and 0.77 nA (fast_hot) into a, from MP3's leakage, and nothing pulled it out, because MN1 sits at V(tap) = 0. The core had no zero state, and the sweep was right.
- Fix: MN6 sinks about 40 nA from a in weak inversion, biased by the MN5 diode. The open-loop sweep now finds a stable crossing at 0 V, an unstable one at 0.45 V (tt) and 0.32 V (fast_hot) and the working point. The output moves by 0.03 to 0.10% (scratch decks at the four corners).
- The first sink fed MN5 from a long PMOS with its gate on vss. The zero state was stable at full supply, yet zerostate still read 9.94 uA at tt, because at 0.15 to 0.5 V of supply the MOS-fed hold node lagged vdd by about 0.22 V and the core's only equilibrium conducted (scratch open-loop decks at those supplies). MN5 is now fed from a 2.2 MOhm rhigh, and the zero state exists from 0.2 V of supply.
- With both arms in one sweep the tt sweep jumped from fA to 6.4 uA between 1.60 and 1.62 V, where a step hit Newton's iteration limit and restarted from gmin stepping. Each arm now has its own supply and is swept alone with 200 iterations a step, and the start-up of the second arm is held off through its own gate node, so that both arms are the same netlist. zero_state then read 2e-7 uA at tt, and zero_state_corners held at the four corners on the schematic (signoff sim of zerostate with --schematic).

zero_state_corners at the cold corners with the core extracted
---------------------------------------------------------------

- The sign-off run with the drawn core reads 12.95 uA at slow_cold and 8.84 uA at cold_high, against 0.1 uA, while tt (2e-7 uA) and fast_hot (3.5e-5 uA) hold (`signoff run -j 8 signoff/welmir.toml`). At slow_cold the sweep without the start-up sits at 5 fA up to 3.06 V, with pb 0.48 V below vdd, and lands on the working point at 3.08 V, with no rise before the jump.
- The zero state is there at that corner. With the loop opened at ag on the extracted core at slow_cold and 3.3 V, the crossings are a stable one at 5 mV (38 nA of net pull at 0.1 V), an unstable one at 0.585 V and the working point at 2.26 V. A 200 us supply ramp of the same arm stays at zero current up to 3.55 V (scratch decks from the run folder of the sign-off).
- Attempt 1: a sweep step of 10 mV in place of 20 mV. The jump stays at the same supply and the same current.
- Attempt 2: the iteration limit at 20 and at 1000, gmin 1e-15, abstol 1e-15, vntol 1e-9 and a 100 GOhm shunt, one at a time. Every variant lands on 12.9484 uA.
- Attempt 3: the narrower NMOS mirror of the first repair (MN9, MN8, MN7b, MN15, MN16 at 2u/1u), drawn and extracted. slow_cold then holds (6e-9 uA) but cold_high still misses (8.84 uA), and snacc_peak_ratio misses at fast_hot (0.87). The wider mirror was kept.
- Attempt 4, once the rest of the specification was built (scratch copies of the CI run's slow_cold deck, sweep without the start-up alone). Up to the jump every node moves smoothly: at 3.06 V a sits at 14 uV, pb 0.48 V below vdd, the hold node at 0.669 V. The supply of the jump follows the solver, not the circuit: 3.08 V with 20 mV steps, 2.535 V with 5 mV steps and 2.70 V with KLU. With 100 steps of the older gmin stepping the sweep holds the zero state up to 3.2 V, but that method restarts from a gmin large enough to tie every node to ground, so it favours the zero state by construction and was not taken into the bench.
- In the same copy, a 1 ms supply ramp from 0 to 3.6 V with the start-up held off (0.2 us steps, no operating point) keeps the core current under 30 pA all the way up and for 200 us at 3.6 V at slow_cold, with the core extracted. The zero state holds at every supply in a transient. The row's DC sweep was kept as its measure.
- The row stood on the pending list with its figure until the measure was taken as a continuation of seeded operating points (review of the release, V5), which holds the zero state at every corner. The sweep's jump with no precursor, at a supply that moves with the step size and the linear solver, where the open-loop sweep finds a stable zero state with a 0.585 V barrier, points at the DC continuation, not at the circuit, but this was not proven.

SNACC that did not cancel
-------------------------

- In the first cut a 0.21 pC strike on MP4's drain moved pb by 85% of the disabled copy's peak, and one on MN2's drain by 100%. MP10 and MP11 (20u/1u) loaded d so heavily that the partner's charge moved it only to about threshold, and the mirrors were off when the strike arrived.
- The mirrors were made small (about 2u) and given a standing current copied from pb. A standing current of 0.35 uA gave 1 to 2% sigma of output error over mismatch and up to 0.9% systematic error, from the two paths' different drain voltages, and cancelled no better than 15 to 30 nA (scratch snacc and mismatch runs). It is 30 nA.
- With a 2u/1u PMOS mirror the MN2 side still read 0.83 at tt against 0.85 (scratch snacc run). The PMOS length went to 0.6u, and the schematic read 0.76 with its wire-load estimates.
- On the extracted core the same circuit read 0.879 at tt (signoff sim of snacc at tt). c and d carry about 35 fF of wiring in the drawing against 8 fF estimated. A schematic with 35 fF on c and d reproduced 0.879. The mirrors are now wider and as short as the kit allows (MP10, MP11 6u/0.4u, MN9, MN8 4u/0.5u, partners alike), and the estimates of c and d are 35 fF. The extracted core reads 0.76 to 0.79 (sign-off run).
- At 0.41 pC the time ratio (a stretch row) reads 0.36 to 0.48 against 0.35 with the core extracted (sign-off run), while the peak ratio holds at 0.70 to 0.72. The mirrors shorten pb's excursion less once the strike is twice as large. The cause was not traced further, and the row is printed as missed.

Level shifter output left floating on a slow ramp without vddd
--------------------------------------------------------------

- The first shifter set its power-up state by capacitor coupling and size asymmetry alone. On a 1 ms vdd ramp at tt with vddd at 0 V, outb rose but out settled at 0.91 V instead of 0 V (scratch power-up deck of the shifter alone).
- Cause: with vddd absent both pull-downs are off, so out is set only by the balance of off-state leakage between MP2 and MN2, and a 1 ms ramp is too slow for the coupling capacitors to hold it.
- Fix: a weak keeper MK2 (W 0.5u L 2u, gate on outb, drain on out) holds out low whenever outb is high. It turns off before MP2 conducts during a flip, so it neither fights MN1 nor draws static current. Both ramps now pass at every corner (toggle bench in the sign-off run, 0 failures at all four corners).

PMOS cascode bias too low at slow_cold
--------------------------------------

- In the first mirror every PMOS body sat on vdd. At ss, -40 C and 3.0 V the body effect on the upper of the two stacked diodes pulled the cascode gate bias down to 0.32 V, and MNP sat at the edge of triode (4.82 uA instead of 5 uA), in a scratch deck of the mirror with a stand-in for the core.
- Fix: the bodies of MPD2 and MPCA are tied to their own sources. The bias rose to 0.67 V with the real core (scratch deck at slow_cold), and MPA works at MP4's source-drain voltage by construction.

Trim step above 2.5% with a 2.34% resistance step
-------------------------------------------------

- The first ladder used a resistance ratio of 2.05^(1/31) between taps. The trim bench then read steps of 2.66 to 2.70% at all three corners against 2.5%, and a current span of 2.25 instead of 2.05 (signoff sim of trim at tt, slow_cold and fast_hot).
- Cause: I = Vgs1(I)/R, and Vgs1 rises with the current, so the current moves by about 1.16 times the resistance step at MN1's inversion level.
- Fix: the resistance ratio is 1.0202, and the nominal current steps are 2.29 to 2.33% (signoff sim of trim at tt, slow_cold and fast_hot).

Trim search landing in the zero state
-------------------------------------

- With only pb seeded, the fresh operating point at each code fell into the zero state in 4 of 60 mismatch runs (2.6e-8 uA at code 13 of one tt sample, signoff sim of trim with 20 samples), and the bench stopped, as it must.
- Fix: the bench first solves the reset code and seeds every node of the sweep from that working point.
- That exposed a second fault. With every node seeded, the sign-off run read a step of 5.9% at fast_hot without mismatch and up to 9.2% in one tt sample, always a single code out of line. At that code the same deck, rerun from the sample's own folder, gave 14.12, 13.10 and 14.12 uA under three sets of ngspice tolerances, and the voltage drops across a few rppd pieces of the ladder differed by up to 5% between adjacent codes while no switch carried current. A fresh operating point at a new code is not reliable with the kit's resistor model in this circuit.
- Fix: the trim bench now steps the codes in one transient, as a host would load them, holding each for 20 us (about nine filter time constants at the slowest corner) and reading the last 2 us. Steps are 2.27 to 2.39% at tt, slow_cold and fast_hot over 20 mismatch samples each (sign-off run). The tempco bench has since done the same (see the drift entry below).

Strike on the nref diode
------------------------

- At 0.41 pC the worst drain was the mirror's nref diode (MNR, MNCR). The sinks stayed outside 5% for 422 to 945 ns at the three corners (signoff sim of strike at tt, slow_cold and fast_hot).
- Cause: with about 1.3 pF of gate on nref, the strike pulled nref far enough to cut the diode off, and the 10 uA branch needed about 40 ns to restore the charge, a disturbance far larger than the filter can absorb.
- Fix: a 4 pF cap_cmim on nref keeps the strike small-signal. At tt the worst sink now moves 1.24% at 0.21 pC and 2.43% at 0.41 pC, with 0 ns outside 5% (signoff sim of strike at tt; the sign-off run gives at most 2.78% at fast_hot).

zerostate sweep stalling at -40 C
---------------------------------

- In the first sign-off run the zerostate DC sweep at slow_cold ran for over 9 minutes without finishing. At -40 C the nodes of the idle arm are nearly floating at low supply, and Newton wandered to resistor voltages beyond the kit model's limits.
- Fix: a 1 TOhm shunt on every node of the deck (.option rshunt), which adds at most 3.6 pA. The sweep now takes 58 s at slow_cold (signoff sim of zerostate).

Drift at cold_high taken from a false operating point
-----------------------------------------------------

- The first tempco bench solved one operating point for every temperature and supply. At cold_high, best code 21, the point at -10 C and 3.0 V read 9.480 uA where a transient reads 9.977 uA, and the row read 5.80% (sign-off run of the first cut).
- Cause: gmin and source stepping failed (the log names a singular matrix at ladder nodes mid13 and mid14, between rhigh and rppd pieces, with the kit resistor model beyond its vmax), and ngspice fell back to a short transient that left the filter unsettled. ng sat 6.1 mV below nref although the filter resistor carries no DC current.
- Fix: trim and tempco no longer take any operating point. Each run powers the part up from 0 V at the reset code (5 us ramp, 30 us settled) and steps the codes, or the codes and then the supply, in one transient, 20 us a step. The command benches fail on any log that shows the transient fallback. cold_high now reads 1.92% (signoff sim of tempco at cold_high, schematic core). The DC decks (match, filter, noise, compliance, loop) print the drop across the filter resistors and fail above 100 uV. It reads 0.002 to 0.004 uV at tt.

Trim toggle stalling on the 1 ms ramp at -40 C
----------------------------------------------

- Once the toggle bench ran the ladder from the real core in place of a resistor-fed stand-in, its 1 ms power-up at slow_cold, and at the crossing with low passives, stopped with 'timestep too small' at 226 us, near 0.8 V of the ramp (signoff sim of toggle at slow_cold).
- Cause: at -40 C and under 1 V the core's nodes are nearly floating and the default step grew past what Newton could follow. A 1 TOhm shunt on every node did not help.
- Fix: the 1 ms run holds its step to 0.2 us. It passes at slow_cold with 0 failures in 55 s (signoff sim of toggle at slow_cold, schematic core).

Strike on a shorted well junction
---------------------------------

- Once the strike bench took source diffusions too, the first run stopped because the strike on the source of the mirror's MPA, whose source and well are one net, moved that node by 1e-7 mV (signoff sim of strike at tt).
- Cause: a source tied to its own body is a shorted junction, which collects nothing.
- Fix: such a diffusion is not struck, and the well strike of that device covers the node (schematic core).

Drawing the core
----------------

- The 0.3 um wide start-up NMOS left Metal1 areas under 0.09 um2 on their contacts (M1.d), because the generator's contact strip is small at that width. Every strip now gets a Metal1 extension.
- Each ring sized to its own group left a thick-oxide marker of 0.84 um along a lone ring side (TGO.f, 0.86 um), since the kit's ring is 0.3 um of diffusion. Each ring is widened inwards to 0.4 um.
- The widening brought the n-well that Magic grows 0.62 um around the n+ ring within 0.58 um of the outer substrate ring placed 1.6 um out (NW.f1). The outer ring now sits 2.0 um out.
- The kit's rhigh generator, asked for a 17-leg snake, stopped with 'Empty stack', because its snake routine pops one box more than it pushes. The script pushes two boxes before the call.
- The same routine leaves out the 0.28 um of poly between the last leg and its contact, so the far contact was open and its pSD did not cover the head. The script paints that poly at both ends.
- Magic wrote the resistor without nSD (7/0) and EXTBlock (111/0), and neither the kit's deck nor Magic's own GDS reader then saw an rhigh. `layout/rhigh_layers.py`, run after Magic by the same make rule, copies the resistor's pSD outline onto both layers.
- With MP13 and MP14 in one row the cell grew to 15,661 um2. They were then stacked, and the cell was 13,390 um2. MP14 is gone since the review of the release, and later drawings changed the area again (see the datasheet).
- Each was found by `signoff run signoff/bias_core.toml --only drc,lvs` or in a scratch Magic run of the generator, and the full run of that configuration now ends in SIGNOFF PASS.

Loop operating point falling back at a crossing
-----------------------------------------------

- At the crossing of typical MOS with high passives the loop bench stopped on its own check: the filter resistors carried 4.1 mV, because the operating point of the three copies had failed gmin and source stepping and fallen back to a transient (make crossings, loop at typical_high). The code 31 current read 11.72 uA there, against 11.61 uA from a converged operating point.
- Cause: Newton needed more than ngspice's default 100 iterations for the operating point of the whole circuit from its seeds, and each stepping method gave up on the same limit.
- Fix: every simulation of the sign-off runs with 500 operating-point iterations (itl1). The same deck then converges by gmin stepping, and loop_pm reads 63.8 deg there (signoff sim of loop at typical_high in the crossings configuration).
- In the next sign-off run the same fallback struck the loop bench at tt (`signoff run -j 8 signoff/welmir.toml`), with 500 iterations, 1000 or 200 alike. The extracted core holds a node joined only by capacitors, the body of the rhigh RS, which Magic extracts as a net of its own. A 1 TOhm shunt from every node to ground (rshunt), which adds at most 3.6 pA, gives it a DC path, and the loop bench's operating point then converges at the four corners (signoff sim of loop, 59.6 to 68.4 deg).

Start-up sweep falling back at cold_high
----------------------------------------

- In the clean-clone CI run the sweep with the start-up at cold_high met startup_dc (8.83 uA), but one of its 20 mV steps had failed gmin and source stepping and fallen back to a transient, and signoff noted it (`bash .ci/run`).
- Fix: that arm is swept in 10 mV steps. At the four corners it then converges at every step with no fallback and reads the same least current (scratch reruns of the CI run's decks).

Trim register voting merged away by synthesis
---------------------------------------------

- With the voter as a plain module and only the copy registers marked keep, `synth -flatten` merged the three copies and all four voters into one 5-bit register with no vote at all (11 cells, yosys on a scratch copy of the register without its attributes).
- Fix: the voter module keeps its hierarchy and each of its four instances is marked keep. The netlist then holds 15 flip-flops, four voters and 110 cells, and the flow script fails if the synthesised netlist has fewer than 20 voted bits or 15 registers.

Trim register bench and the kit's cell models
---------------------------------------------

- Icarus evaluates the expression of a `force` once, so the first testbench held the output voter at a stale value while a load changed the code during a glitch, and reported 102 false failures (vvp of the RTL bench). The bench now forces a net that follows the copies.
- Icarus refuses the kit's cell models ("ifnone with an edge-sensitive path is not supported"). The logic bench strips those specify paths from a copy of the models in its run folder, so the netlist is simulated without delays. Timing is judged by the flow.
- The kit's DRC deck, run by the flow on the routed register, flags 13 density rules of Activ, GatPoly and Metal1 to Metal5 (global and 800 um windows) with the platform's metal fill. A 109 um block cannot meet a chip's density alone, so the flow script prints them as density_rules_open and leaves them out of flow.violations, which counts routing, antenna and every other DRC marker (python3 flow/run.py). The chip's fill must meet them.

Product bench and its co-simulated register
-------------------------------------------

- The first product deck stopped with "Unable to find definition of model sg13g2_hv_pmos_psp" because a .spiceinit written into its run folder replaced the sign-off's own, which loads the kit's compiled models (signoff sim of product at tt). The bench writes none.
- A d_cosim instance whose compiled register is missing left ngspice waiting for a simulator that never starts, when run from a script. The bench now checks that iverilog wrote the register, closes ngspice's input, treats the co-simulation's own error messages as failures and stops the run after 480 s.

Model parameters from the block runs
------------------------------------

- Holding MN1's gate with a source to read its gate voltage in place made the MN2, MP4 and MP3 loop positive feedback. The operating point pinned a at 3.2 V (19.7 uA, MP3 in triode) and each temperature's sweep fell back to a transient (scratch deck from the model bench's run folder at tt). The block run now servos MN1's gate to hold a at a target voltage, with the real string on x, and sweeps the target.
- The first fit of MN1's gate voltage was 4.0 mV off, because points with only 0.3 V across MP3 were in it and the gate voltage falls 2 to 3 mV at 18 uA as MP3 leaves saturation. Points with less than 0.5 V of headroom are left out, and the fit is within 0.7 to 1 mV (signoff sim of model at tt).
- A replica MP4 diode fed from an ideal current gave a mirror ratio of 1.0004, and the model then read 9.921 uA at code 16 where the circuit gives 9.902 uA, because MP4 in place also carries the imbalance of the SNACC standing currents. The ratio is now taken with the mirror chain hanging on the core's own pb.
- The first .noise deck aborted, because its input source had no AC value, and its spectrum could not be written, because the current plot after .noise holds only the totals. The source has `ac 1` and the deck returns to the spectrum's plot before writing it.
- A slip in the ladder's rhigh share was tried first as the planted circuit fault. A share of 0.045 in place of 0.45 moved the model's fitted share to 0.040 and its drift from 1.35% to 7.25%, but the drift row read 7.33% at tt and 6.85% at cold_high, inside its 8% (scratch copy, signoff sim of tempco). The model predicts the row fails only above a share of about 0.9. The planted fault is the tap ratio entered as the current step (1.023 in place of 1.0202), which moves the model's step from 2.29% to 2.61% and fails trim_step at every corner (2.59 to 2.65%, scratch copy, signoff sim of trim with --samples 0).

Faults found when the change was read again
-------------------------------------------

- The full short-test run failed the product bench's test of a missing production routine, which passed alone. The product bench put the routine's folder on Python's search path and imported it by name, so a routine already imported by another test answered. The bench now loads the routine from its file, and the test needs no path surgery.
- The compensation capacitor on a was described as 2 pF in its schematic comment and in the README. A 30 x 30 um cap_cmim is 1.35 pF (ngspice AC run of the kit's model at typical). The comment and the documents now say 1.35 pF. The circuit and its loop figures are unchanged.

Standing currents after the pull node went
------------------------------------------

- With MN16's gate moved to tap (W 0.3u L 10u, sized as a 1/330 copy of MN1), the schematic's main bench read +0.11% at tt against -0.98% before (signoff sim of main with --schematic). MN16 drew 28 nA from d and MP11 returned 31 nA to pb, but MN8 took 90 nA from pb, over twice MN9's 38 nA, because a 0.5 um hv NMOS at pb's drain voltage has a strong drain-induced shift. The release had balanced this by structure, with MN15 and MN16 matched to MN9 and MN8.
- Lengthening the NMOS mirror to 1 um or 2 um cut the shift but left 10 to 38 nA of imbalance and a slower mirror (scratch decks from the main bench's run folders at the four corners).
- Fix: MN16 at W 0.3u L 5u, about 80 nA, so that MP11 returns what MN8 takes. The imbalance is 3.9, 3.5, -0.1 and 10.7 nA at tt, slow_cold, fast_hot and cold_high on the schematic, and 3.3, 3.1, -0.7 and 10.3 nA with the redrawn core extracted. Over 30 mismatch samples at tt it is 4.3 nA mean with a sigma of 20.8 nA, about 0.2% of the output and common to all eight sinks (scratch decks from the match bench's run folders, extracted).

Zero-state continuation
-----------------------

- The first continuation, seeded operating points in 0.1 V steps rising to 3.6 V and falling back, held the zero state at slow_cold and cold_high on the release's extracted core (6.3e-9 uA), where the DC sweep had missed, but jumped at tt at 3.3 V to 9.935 uA (scratch worktree of the release with the new bench, signoff sim of zerostate at the four corners).
- Cause: Newton did not converge from the 3.2 V solution, with 500 or 5000 iterations, gmin 1e-15, vntol 1e-4 or abstol 1e-10 alike, and the dynamic gmin stepping that followed landed on the working point. Seeded with the zero state at 3.3 V itself, found by a transient operating point, Newton converged at once (0.18 pA). The zero state is there, and the 0.1 V step was too long for Newton from the seeds.
- Fix: a step whose Newton iteration fails from its seeds is halved, down to 1.6 mV, and only there is the stepped solution taken. A branch that truly ends fails at every step, so a core without a zero state still leaves it. With the redrawn core extracted the continuation then reads 1.2e-8 to 3.3e-5 uA at the four corners, with 73 or 74 operating points each (signoff sim of zerostate).
- The start-up arm was tried as the same continuation. In the conducting branch at slow_cold and cold_high the seeded operating points failed every stepping method near 2.04 V and fell back to a transient, and at cold_high a fresh operating point fell back too. The start-up arm keeps the DC sweep in 10 mV steps, which converges at every step at the four corners.
- The planted fault (MN6's gate on vss) first gave zero_state no value, and signoff did not count it as caught: in the faulted copy the start-up arm's DC sweep fell back to a transient (10 mV, 5 mV and 20 mV steps and itl2 of 1000 alike), so the bench stopped (CI run on a clean clone, fault zero_state_sink_off). Fix: where a step of that sweep falls back, the start-up arm is taken again as a continuation of seeded operating points in 20 mV steps over the supply range. The faulted copy then reads 9.95 uA without the start-up, an open-loop pull of -0.037 nA at 0.1 V (a pushed up) and no barrier, and 9.94 uA with it (signoff sim of zerostate at tt on a patched copy). The circuit as built never reaches the second method.

Facing drains in the drawn core
-------------------------------

- Drains facing at 0.21 um, the least Activ space, left each drain's via pad 0.19 um from the facing drain's Metal2 (M2.b, 8 places). The vias of facing drains are moved 0.05 um outward.
- The first facing drawing missed snacc_peak_ratio at fast_hot (0.856 against 0.85, 0.837 at tt), because pb coupled 21.4 fF to c and 15.0 fF to d (2.6 and 10.6 fF in the release). About 6 fF came from the facing drains' metal, and the rest from pb's row tracks and trunk beside those of c and d. pb now takes the track next to each row with the group's supply below it, and its trunk stands between those of vss and vdd. The coupling fell to 8.5 and 7.5 fF and the row reads 0.79 to 0.82 at the four corners (signoff sim of snacc, extracted).
- A four-finger MP4 and MN2 were needed to give MP13 and MN16 a drain to face beside MP12a's and MN7a's two fingers. Width, length and the partners are unchanged, and the spare drains face dummies.
- The new rows of drain spacing first printed no value, because signoff refuses a command bench that never reads its netlist. The drain script checks the netlist for the top cell, as the rule script does.

Single-event benches over both orders
-------------------------------------

- The strike bench's partner rule took only devices with their gate on a supply, so MP13, whose gate is on pb, took its whole strike on c. Partners are now found by type and net: a device of the guarded drain's type with one diffusion on the partner net and the other on a supply. MN9 and MP10, of the other type, keep their whole strikes.
- The disabled copy dropped every strike centred on c or d, so it never saw the partner order. Those strikes are kept and read on pb.
- The snacc bench struck MP4 and MP11, and MN2 and MN8, on the same nets and printed the same figures twice. Each pair is struck once in each order.
- At 0.21 pC the partner order alone is worse hardened than disabled (mp4: 86.1 against 65.2 mV at tt on the schematic), which is why each ratio takes the worse order of each copy.

Trim register copies
--------------------

- With a buffer cell on rst_n and load inside each copy, the product bench, which compiles the register alone with no cell library, stopped on the unknown sg13g2_buf_1. The buffers are instantiated under SYNTHESIS only, and are plain assignments otherwise.
- Icarus refuses to force one bit of a vector and evaluates a forced bit-select once, so each flipped bit of the flip bench is forced through a net of its own.
- A sharing check that traced only through buffers and inverters passed the planted shared load multiplexer, because its NAND feeds per-copy gates that also sit outside the copies. It was seen only because the flip bench counted 29 lasting flips. The check now traces through every cell outside the copies.

Drains faced over their whole length
------------------------------------

- The drain check measured only the space from each drain to the nearest drain of its paired net, so a drain on pb facing a dummy and a partner drain twice as long as the core drain it faced both passed. Measured both ways by length, the two-finger partners left 39.4 um unfaced: 9.7 um of p+ and 9.7 um of n+ on pb, 10 um on c and 10 um on d (drain measure of that drawing, kept as a test case). MP12a and MN7a now have four fingers, one facing each finger of MP4 and MN2, with MP13 and MN16 merged into the last one, and the measure reads 0 um on every net.
- The snacc and strike benches paired pb with c and d by net name, so no unfaced length was ever struck alone. Both now take their plan from the drain measure. Fed the measure of the old drawing, they strike those four lengths with the whole charge, beside the faced pairs in both orders. On today's circuit at tt, 0.21 pC there moves pb 211.4 mV (p+ on pb), 200.7 mV (n+ on pb), 191.3 mV (c) and 175.9 mV (d), against 114.7 mV for the worst faced pair, and the snacc rows fail (scratch signoff sim of snacc with the old drawing's plan, core extracted).
- The snacc measures would have stopped on a strike on c or d alone, because the disabled copy holds those nets and its pb does not move, which reads as a strike that missed. A whole strike now lets the disabled copy stand still, and its peak ratio is printed as 999, a failing stand-in for a node that only the hardened copy has.
- The drain tests drew bare diffusion. The measure finds a drain's facing side from its gate, so every case stopped with a piece that touches no gate. Each case is now drawn as source, gate and drain.
- After the redraw two planted faults on the core applied only with offsets of 10 and 119 lines. Their context was regenerated.

Zero-state barrier with the NMOS threshold lowered
--------------------------------------------------

- With MN6 at 1u/2u the open-loop barrier at ag read 0.126 V at fast_hot with the NMOS threshold 0.2 V lower (sg13g2_hv_nmos_vfbo 1.2226, sg13g2_hv_pmos_vfbo 0.8134), against 0.2 V, while the pull read halfway to the barrier was 28.0 nA (signoff sim of zerostate at fast_hot with those parameters, core extracted).
- Cause: a lower threshold raises MN2's leakage, which MP3 returns to a, and MN6 at about 40 nA barely out-pulled it.
- Fix: MN6 at 8u/2u, 0.31 uA at tt (operating point at 100 us of a scratch copy of the CI run's main deck at tt, core extracted after the redraw). The barrier at the same scratch corner is 0.252 V and the pull 269 nA. The output at tt moves from -1.35% to -1.71% (signoff sim of main, extracted), about a sixth of a trim step, and the 5 us ramp still settles in 8.76 us at tt and 12.95 us at cold_high.
- Rerun on the redrawn core at the same scratch corner: barrier 0.2522 V, pull 269 nA. The same run reads startup_dc 4.45 uA against its 5 uA there, because the reset code sits about 50% low at that corner until the part is re-trimmed. It is left to the total-dose corners, whose rows run after the re-trim.
- At slow_cold with the NMOS threshold 0.2 V higher (sg13g2_hv_nmos_vfbo 0.7774, sg13g2_hv_pmos_vfbo 0.8134) the open-loop sweep at 3.0 V fell back to a transient, so the bench stopped. A fresh operating point with ag held at 0.364 V or 0.37 V converges, but from 0.365 to at least 0.366 V every stepping method fails, and the transient that follows leaves c at 0.30 V against 0.088 V and a loop current of 13 pA against 17 fA on either side. Most currents of this state are femtoamperes, under the 2.3 pA that the 1 TOhm shunt draws from pb. Seeding the sweep from the continuation's zero state, itl2 of 200 and 1000, abstol of 1e-14 and 1e-15, steps of 2.5 mV and 1 mV, and a falling sweep all met the same window. KLU converges at 0.3655 V but falls back at two other points of the same sweep (scratch decks from the bench's run folder). Read from the sweep that fell back, the barrier is 0.862 V there with a pull of 243 nA, and the sweep at 3.6 V, which converged at every point, reads 0.875 V and 311 nA. Not mended: the total-dose corners need an open loop that converges at every point before their zero-state rows can run.

Ramp settling that ended in a wrong state
-----------------------------------------

- The ramp benches judged only the settling time and a final current above 5 uA, so a waveform at zero until 8 us after the origin and then settled at 5.2 uA read about 12.6 us against 20 us and passed (test case of the settle script).
- Fix: each ramp deck runs the main bench's power-up after its ramp, in the same deck, and the final mean over the last 10 us of each ramp is held within 1% of that settled mean. The case above reads -48.0%. The circuit reads under 1e-6% at the four corners (signoff sim of ramp5u and ramp1m, extracted).

Trim register against its pins
------------------------------

- Once load and code_in were sampled on the falling edge as well, the flow's derate figure read 0.37% against its 5% bar. The slowest register path now starts at a falling-edge register, and its arrival carried the 10 ns of the launching edge, which no derate touches. The arrival is now taken from the launching clock edge, and the derate reads 5% again.
- Icarus's $sdf_annotate found none of the filter's cells while they were built by a generate loop (names such as chain[0].delay) or as an array of instances (delay[0]), and the glitch cases ran without the filter's delays. The delay cells and the code_in buffers are now instantiated one by one.
- OpenSTA writes the conditions of the multiplexer's select paths without parentheses and with a single &, and Icarus's reader rejects them and then stops reading the rest of the file. The bench puts every condition in parentheses with logical operators before annotating.
- Icarus can't insert a wire delay on a bit of a port vector into a cell's input ("Could not insert intermodpath" for two of the three code_in buffers of each bit, and for copy 1's voter when the planted fault fed it from the trim pins). Each such wire delay, a few to 45 ps, is added to the paths of the cell that it feeds, from that pin. Any other complaint of the SDF reader, apart from the unsupported timing checks, now fails the bench, since a delay left out is a delay of zero.
- With the flow's keep script requiring the per-copy input buffers, the planted shared load multiplexer, which has none, would have stopped the flow and left the flip row with no figure. The script now requires the filter cells alone.
- The first planted bypass of the filter fed rst_n to both inputs of each filter's gate. rst_n then had nine loads, all protected from removal, and the stock flow's global placement stopped when it could not buffer the net (RSZ-3006). Tying the gate's other input low instead stopped the same step while it buffered the gate's output (RSZ-2008, wire step options empty). The planted bypass now feeds the end of the chain to both inputs of the gate, so that the filter only delays rst_n. It reads 352 pin glitch changes, and the register as built reads 0.

Documents after the hardness change
-----------------------------------

- The datasheet's strike plot looked for the strike waveforms in the campaign's old folder, and for the strike whose first source lands on pb. Once the plan came from the drawing, the campaign wrote into strike_core with the partner's share first, and ``make plots`` stopped with no strike found. It now takes the one 0.21 pC strike with 70% on the p+ drains of pb, by its gain, with short tests that it picks that order and fails on none or two.
- The datasheet's model records in ``doc/records`` were from the circuit before MN6 was widened. ``make model-records`` was rerun, and the datasheet's trimmed error over temperature and supply now quotes them.


Six-bit trim at the total-dose corners
--------------------------------------

The figures below come from ``signoff sim`` of the named bench at the named corner, of ``signoff/welmir.toml`` or ``signoff/dose.toml``, on the schematic with bias_core extracted.

- Bypass at taps 16, 32 and 48 only (2u/0.45u switches, string ratio 1.0202). The trim bench read steps of 2.47 to 2.69% at every code that closes a bypass (15 to 16, 31 to 32, 47 to 48) at tt, slow_cold, fast_hot and tid_fast_hot, and 2.92% from code 47 to 48 at tid_slow_cold, against 2.5%, while the other steps were 2.21 to 2.46%. Cause: closing a bypass drops x by up to a third of the tap voltage, a follows x down, and the extra source-drain voltage on MP3 and the smaller one on MN1 raise the current by 0.2% (0.65% at tid_slow_cold, where MP3 is near the edge of saturation at 30 uA). Fix: a bypass at every fourth tap, so x sits at most three segments above the tap (x/tap at most 1.12 with the switches) and the steps at the boundaries are 0.05% larger than the rest (2.21 to 2.51% at the total-dose corners).
- With the steps smooth, the largest step was 2.51% at the top codes of tid_fast_hot, where Vgs1 is small and the current step grows. Fix: resistance ratio 1.019 for 1.0202. The largest step is 2.36% there and 2.30% at the locked corners, and the range still reaches 10 uA at both total-dose corners with three to five codes to spare (code 60 picked at tid_fast_hot, code 6 at tid_slow_cold, product bench).
- With the bypass at 16, 32 and 48 the loop at tid_slow_cold's reset code (16.2 uA, 3.0 V, -40 C) read 14.9 dB of DC gain, with MP3 at 0.255 V, and its phase margin read a reassuring 62.5 deg. With a bypass at every fourth tap MP3 has 0.60 V and the gain is 42.8 dB, but the phase margin fell to 39.8 deg against 45, because the gain is back and the current is 60% above the 10 uA for which the compensation was sized. Fix: the compensation on a doubled to 2.7 pF (a 60 by 30 um cap_cmim in the drawn core, since the SNACC groups beside it leave no room for a larger square). The margin is 57.4 deg there, and core_loop_pm still holds in the sign-off run of bias_core.
- The planted fault cc_decade_small no longer applied once the compensation was redrawn, and the bias_core run failed on it. It was regenerated for a decade below the new value (0.27 pF).
- The loop bench's single operating point for three codes fell back to a transient at tid_fast_hot, and with pb alone seeded it failed at code 0 (2.3 uA). Seeding eight nets of each copy from a power-up transient still lost code 28, and a filter drop of 0.6 to 1.6 mV that the failed operating points showed was first taken for leakage; once the operating point converged the drop was 2 uV. Fix: each code runs in a deck of its own, seeded with every node of a 60 us power-up at that code (ngspice's wrnodev), and the drop check stays at 0.1 mV.
- The 1 ms ramp stopped at tid_slow_cold ('timestep too small' near 1.2 V of vdd), and so did the toggle bench's 1 ms ramp with its step held to 0.2 us (near 1.3 V) and 0.1 us (near 3.0 V). A reltol of 1e-3, a gear order of 2 and a gmin of 1e-11 stalled at the same point (scratch copies of the toggle deck at tid_slow_cold). With the step held to 0.2 us the 1 ms ramp bench runs to the end, and the toggle bench needs 50 ns. Both benches now hold those steps.
- The zero-state open loop at 3.0 V fell back to a transient at tid_slow_cold, as the scratch run of the hardness change had found. The open loop is taken again as a slow ramp of ag (0.1 V/s) wherever the DC sweep falls back, and reads a barrier of 0.854 V and a pull of 243 nA there.
- The threshold deck's second operating point, after the factors are put back to 1.0 and the circuit reset, lost the vectors of the first. The first thresholds are kept as variables.
- In the first CI run of the total-dose configuration the model bench ran past its ten minutes at both total-dose corners, fitting the core once for each of the sixteen strings that x can see (a bypass closes at every fourth code). The core is now fitted on every fourth string (codes 0, 16, 32 and 48), and a code between takes the fit below it. The model row holds at 0.11% at tt on the fitted strings (signoff sim of model at tt).
- The rows that miss at the total-dose corners first named their attempts inline as out_of_reach records, which the sign-off reads as files and failed on. The attempts are kept in this document and the rows stand on the pending list.
- In the second CI run the zero-state start-up arm stopped at tid_slow_cold: from 2.4 V the continuation doubled its step to 2.5 V, where Newton, every stepping method and the transient fallback all failed, and the run's error ended the bench. The continuation now halves a step whose run fails outright as it does one whose Newton iteration fails. With that the arm still stopped at 2.405 V, where the branch folds: every step down to the least one failed, and a fresh operating point there and at 2.45 V converged only by the transient fallback (scratch copies of the bench's step decks). Where the least step fails, the start-up arm now starts again from every node of a power-up of the whole circuit to that supply, and reads 16.34 uA at tid_slow_cold (signoff sim of zerostate there).
- In the same run the compliance sweep's operating point fell back to a transient at tid_fast_hot with pb alone seeded, and its filter check stopped it, where the same deck had converged before the level shifters were resized. The sweep now starts from every node of a power-up at the reset code, as the loop bench does, and the compliance bench is a command of its own.
- The trim bench held each code for 20 us, nine filter time constants, and with 64 codes it and the benches that share its schedule took the CI run past its time. Each code is held 12 us, five and a half time constants at cold_high, which leaves 0.01% of a step.

Level shifters at tid_slow_cold
-------------------------------

- With 2u/0.45u pull-downs the toggle bench found 30 wrong shifter outputs at tid_slow_cold with vdd at 3.6 V (signoff sim of toggle on the five-bit circuit): at ss, -40 C and vddd 1.08 V with the NMOS threshold 0.2 V higher the pull-downs have no overdrive left and cannot overpower the 5 um loads. Fix: 20u/0.45u pull-downs in two fingers sharing one drain, and 10 um loads. The toggle bench reads 0 at tt, slow_cold, fast_hot, cold_high and both total-dose corners at 3.6 V and at each corner's own supply, and at tid_slow_cold the shifters still flip with vddd lowered to 0.95 V (not at 0.92 V). With 20u pull-downs and 5 um loads they reached only 1.0 V (scratch decks).
- A thin-oxide pull-down (sg13_lv_nmos 2u/0.13u) under an sg13_hv cascode with its gate on vddd failed the same way at tid_slow_cold and 3.6 V (out at 7.5 mV in place of high): the cascode has the same lack of overdrive as the old pull-down, and it flipped only once the cascode was 20u wide (scratch deck). The shifter stays all sg13_hv.
- The shifter strike deck at 3.0 V alone reads 0 latches left flipped on the five-bit circuit at tid_slow_cold, and 3 at 3.6 V, so the row runs at both supplies.
- The deck's first strike source, an exponential source with 1 ns steps, delivered 31% more charge than 0.41 pC (0.536 V on 1 pF), and this ngspice rejects td on a PWL current source. The strike is a PWL source with its corners offset by the strike time, which the solver hits exactly (0.4098 V on 1 pF).
- The first deck struck shifter 0 alone, which drives the most tree switches. The six shifters drive different loads once the bypass switches hang on g2 to g5 and not on their complements, so g5b is the lightest node. Every node of every shifter is now struck, and no latch stays flipped at slow_cold and tid_slow_cold at 3.0 and 3.6 V.

Six-bit register and product bench
----------------------------------

- The product bench's co-simulated register failed its short tests once trim_ctrl had six bits ("mismatched XSPICE/co-simulator input counts: 8/9"), because the bench still bridged five code pins and inverted only the top pin. It takes its pin count and inversion mask from the bench's deck module now.

DC loop gain at code 63 at tid_slow_cold (loop_dc_gain, pending)
-----------------------------------------------------------------

- Attempt 1, bypass at taps 16, 32 and 48: code 63 draws 29.8 uA at 3.0 V and -40 C with both thresholds 0.2 V higher, x sits at 1.45 times the tap, MP3 has 31 mV, and the DC loop gain is -25.9 dB (loop bench at tid_slow_cold).
- Attempt 2, a 4u/0.45u bypass at every fourth tap: x at 1.12 times the tap, MP3 at 0.26 V, 2.1 dB at 35.1 uA.
- Attempt 3, with the ratio at 1.019 and the compensation at 2.7 pF: 5.7 dB at 33.8 uA, MP3 at 0.29 V.
- Cause: the code range has to span -51% (tid_fast_hot) to +66% (tid_slow_cold) untrimmed, so the top code at tid_slow_cold draws 3.4 times the nominal current. There MN1's gate sits at 1.07 V and MN2 needs about 1.5 V more, so a reaches 2.7 V on a 3.0 V supply even with x on the tap, and MP3 cannot stay saturated. The code that the routine picks there (6) has 43.8 dB and the reset code 42.8 dB. Reaching 20 dB at code 63 needs a wider MN2 or a lower-Vdsat MP3 and MP4 in the drawn core. It stays in the pending list with its best figure.

Start-up and ramps at tid_fast_hot at the reset code (startup_dc, ramp_5us, ramp_1ms, pending)
------------------------------------------------------------------------------------------------

- Attempt 1, as built: the reset code gives 4.48 uA of core current at 85 C and 3.6 V with the NMOS threshold 0.2 V lower (zerostate bench, startup_dc), and both ramps settle at a final mean of 4.46 uA, which the settle check takes for a core that has not started (its floor is 5 uA). The core does start: without the start-up the zero state holds (2.8e-3 uA) and the barrier is 0.240 V, and after the reload the product bench reads -3.35% at code 60.
- Attempt 2, the reset code moved up within main_typical: the step at tt is about 2.2%, and tt reads -1.51% at code 28, so code 30 is the highest code with tt inside ±3%. At tid_fast_hot it gives about 4.46 x 1.023^2 = 4.67 uA (main and trim benches), still under 5 uA.
- Attempt 3, the reset code's current made less dose-sensitive: the current at the reset code is Vgs1/R_tap by construction, and a 0.2 V lower threshold takes 55% of it at 85 C. No placement of the taps changes that ratio, and a source less sensitive to the threshold is another architecture.
- Not mended: at every power-up at that corner the part runs at about 4.5 uA until the host reloads its code. The rows stay in the pending list with their best figures, and the datasheet says so.

CI time and the cold corner on the six-bit circuit (open)
---------------------------------------------------------

- The CI run at commit 9b8e8f5 (bash .ci/run on a clean clone) ended in SIGNOFF PASS for bias_core and SIGNOFF OPEN for the total-dose configuration (only the rows on the pending list open), but welmir.toml failed at cold_high, and the run took 3,116 s against 30 minutes. The planted faults of both locked configurations were all caught. The spec stage of welmir.toml alone took 2,146 s and that of the total-dose configuration 637 s.
- Cause of the time: the 64-tap string (128 kit resistors with internal nodes), its 126 tree switches and 56 bypass switches about double the netlist of every whole-circuit bench, and the trim sweep has twice the codes. The trim bench's runs summed to 4,372 s in welmir.toml and 1,913 s in the total-dose configuration, the zero-state bench to 1,238 s and 530 s, the model bench to 1,533 s and 499 s, and the toggle bench with its 50 ns step to 796 s and 285 s, with eight benches and the model's own three processes sharing eight cores.
- At cold_high the zero-state bench ran past its ten minutes under that load, and the model bench's noise run fell back to a transient with pb alone seeded. The noise run is now seeded from a power-up at its own code, temperature and supply, and the model row reads 0.097% at cold_high (signoff sim of model at cold_high). The zero-state bench is allowed 15 minutes.
- The CI run at 51cb0d8 with these mended ended in SIGNOFF PASS for welmir and bias_core and SIGNOFF OPEN for the total-dose configuration, in 2,981 s. Taken so far against the time: the trim sweep holds each code 12 us and takes steps of up to 1 us (figures within 0.005% of the 0.2 us run at tt), and the total-dose configuration takes 10 mismatch samples. Not enough: the next step is to make the whole-circuit benches cheaper to simulate, for example a ladder model of the string for the benches that do not judge the ladder itself, and to run the configurations side by side.
- The CI runs at 90183ed and 3148912, which change no circuit, bench or row from 51cb0d8, failed in welmir.toml on time-outs, in 3,873 s and 4,188 s. strike_ladder ran past its 15 minutes at every corner, with half of its twelve jobs unfinished, since each job took about five and a half minutes while every bench shared the cores, and the zero-state bench at cold_high ran past its 15 minutes about four fifths through its continuation. The model bench's longest run was 499 s against its ten minutes. strike_ladder and the zero-state bench are now allowed 30 minutes and the model bench 15. The benches themselves are unchanged. The CI run at 2b5dbb9 passed in 3,992 s, with strike_ladder's longest run at 956 s and the zero-state bench's at 982 s.

Start-up method in the zero-state log
-------------------------------------

- The zero-state bench printed "start-up arm by sweep" at slow_cold, cold_high and tid_slow_cold in the CI run at 2b5dbb9, where the start-up sweep had fallen back to a transient, been refused and been retaken as a continuation. The loop over the open-loop runs reused the name of the start-up's method, so the log named the last open-loop method. The figure itself came from the continuation. The method now has a name of its own, and a short test holds the two apart. Rerun at slow_cold (signoff sim of zerostate, core extracted): "start-up arm by continuation", start_ua 12.88 uA as before.
