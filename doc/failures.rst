Design failures
===============

Each entry names what failed, its cause and the fix. Figures come from schematic simulations at the corner given.

Series-parallel replica
-----------------------

The first array held each replica MRk as a 5 by 5 series-parallel composite of 25 units, which has the unit's W/L at 25 times its area. In a DC comparison at equal gate voltage and 0.3 V of drain voltage (tt, at -10, 25 and 85 C), the composite carried 0.81 to 0.89 of one unit's current in strong inversion and 1.09 in weak inversion. The body effect of the stacked devices, whose sources sit above AVSS, is modelled per device, while a single unit folds it into its bulk-charge factor, so the kit's model does not treat the stack as one long device. Every unit on a level would have carried about 1.2 times its replica's current, which is a 20 % gain error at full scale, and the ratio moved by 2 % from level to level, which is several LSB of endpoint INL. A single long device (W = 100, L = 20) came within 1 to 6 % of the unit, still too far apart for a replica.

Fix: each replica is five units in parallel, every one at a unit's own gate, source, drain and body voltages, and drainK carries 5·k·ILSB. The replica then matches a unit by construction. Its mismatch is the unit's divided by the square root of five instead of by five, so the budget of 0.7 LSB for the spread of endpoint INL over mismatch samples is not expected to hold. That record belongs to the model, which is not built yet, and it stays on the pending list.

Replica loop driving the bias line directly
-------------------------------------------

In the first stim_bias each replica amplifier drove its bias line VBk itself, with a Miller capacitor and a nulling resistor from VBk to drainK. The line carries 6 to 38 pF of unit gates, the amplifier's folded output delivers about 7.5 µA, and its gm (about 53 µS) was close to the replica's, so level 1 needed 146 pF of Miller capacitance for 45 degrees of margin and VB4 took 17.5 µs to settle after enable at tt, against the 5 µs share of the 10 µs wake-up. Fix: a source follower in stim_bias drives each line, the amplifier drives only the follower's gate, and the Miller network sits between that gate and drainK.

OTA gain at a low output
------------------------

The first OTA (input pair W = 10, L = 2) had 62.7 dB of DC gain at tt and 61.8 dB at ff_hot with its output at 0.6 V, against 70 dB. The output resistance of the g5v0d10v5 nMOS collapses below about 0.5 V of Vds, 10 to 15 times lower at 0.3 V than at 1 V, and a 0.6 V output leaves about 0.3 V each to the sink and its cascode. Wider, longer or lower-biased sinks and cascodes did not help. Fix: the input pair runs in weak inversion (W = 40, L = 1), which raises gm about 3.5 times.

A1 loop without compensation
----------------------------

With only MA's gate capacitance (about 0.3 pF) on A1's output, the active-cascode loop crossed over at 24 to 42 MHz with -20 to -53 degrees of phase margin. Fix: a 3 pF MIM capacitor from MA's gate to AVSS in stim_output, which puts the crossover near 5 MHz with 67 to 80 degrees at every corner.

Slow OTA start
--------------

The OTA's sink diode charged about 4 pF of sink gate area from half the bias current, and its fold nodes floated to AVDD in power-down, so the amplifier started slowly. Fix: sinks of W = 20, L = 2 (the gain is limited by the output resistance above, not by the sinks) and power-down pull-downs on the fold nodes.

Low-side bridge switch
----------------------

An nMOS low-side switch with its gate at AVDD cannot pass 1 mA once OUT is above about 2.7 V at ss_cold (2.5 kΩ at 3 V), because its threshold rises with the source voltage. Fix: a pMOS of W = 200 µm in parallel with each low-side nMOS, which holds the low side under 39 Ω from 0.6 to 4 V at every corner.

Break-before-make
-----------------

Taking the break-before-make interlock straight from the last drivers left only 1.4 to 2.5 ns between one phase's switches opening and the other's closing. Fix: each phase waits for the other phase's driver through two long-channel inverters (L = 10 and L = 4 µm), which gives at least 5 ns at every corner.

DVDD-valid replica at ff_hot
----------------------------

After DVDD was removed, the ready latch of stim_enable never cleared at ff_hot, because the off-leakage of its pull-down (W = 1.5, L = 0.5) beat that of the clearing pMOS. Fix: clearing pMOS W = 10, pull-down W = 3, L = 1, which clears in 0.8 to 3 ms.

Input inverter leakage
----------------------

The 1.8 V input inverter of the level shifter at L = 0.15 drew 53 nA from DVDD per shifter at ff_hot with its input high. Fix: L = 0.5, which leaves a few pA.

P-well junction diode of MA
---------------------------

With MA's p-well junction drawn as the kit's diode (diode_pw2nd_05v5, anode on VX, cathode on AVDD), stim_dac sank 17 µA at code 0 with every unit off (op of a scratch deck on the stim_dac bench harness, schematic, tt), and the current changed to 14.7 µA when zero-volt probes were added around MA. The probes showed 14.7 µA entering MA's drain and 40 pA leaving its source and body, so the solution broke KCL. The kit's diode models carry a series resistance of about 1e-12 ohm, whose conductance makes the node VX ill-conditioned, and the parasitic pw2dn model behaves the same. Fix: the junction is drawn as its capacitance (0.15 pF from VX to AVDD at 4.7 V of reverse bias), and its leakage of a few pA is left out. The offset is gone (40 pA at code 0 and 1.998 µA a step over codes 0 to 20, dc sweep of the same scratch deck, tt).

Level shifter without DVDD
--------------------------

With AVDD up and DVDD at 0, AVDD drew 3.69 mA at tt and 1.94 mA at ss_cold (power_sequence bench, ``signoff sim signoff/stim.toml power_sequence --corner tt``). Without DVDD both input pull-downs of a level shifter are off, so the low node of its latch is held by nothing. That node leaked to about 2.3 V, and the output inverter on it conducted in each of the twelve shifters. Fix: a minimum nMOS keeper (W = 0.42, L = 1) from each latch node to AVSS, gated by the other node, so the latch holds both rails without DVDD. A flip still starts when an input pull-down overcomes the pMOS that is on, so the ready replica of stim_enable still flips after the shifters. With DVDD absent, AVDD now draws 7.1 nA at tt, 2.2 nA at ss_cold and 29 nA at ff_hot.

=======  ============================  =====


corner   enable shifter flips at DVDD  ready rises at DVDD
=======  ============================  ===================
tt       0.97 V                        1.34 V
ss_cold  1.03 V                        1.31 V
ff_hot   0.88 V                        1.36 V
=======  ============================  ===================

Wake-up time
------------

wakeup.settle_us is 24.7 µs at tt, 29.3 µs at ss_cold and 20.8 µs at ff_hot, against the specification's 10 µs (wakeup bench at each corner). The load current follows the bias lines, which settle about 25 µs after enable at tt. On the way the load current overshoots to 1.36 mA at ff_hot (powerdown bench, awake part). Fix: the replica loops of stim_bias were rebuilt (see the entries on the replica loop below), and the wakeup bench now gives 6.06 µs at tt, 5.67 µs at ss_cold and 7.06 µs at ff_hot.

Charge of the first phase
-------------------------

pulse.charge_mismatch_pct is 2.74 % at tt, 4.32 % at ss_cold and 0.96 % at ff_hot, against the stretch goal of 0.1 % (pulse bench at each corner). The anodic phase starts 14 µs after enable, while the bias lines are still settling, and carries 2.9 % (tt), 4.1 % (ss_cold) and 1.4 % (ff_hot) more than 1022 µA. The cathodic phase is within 0.1 %, 0.4 % and 0.4 % of it, which is the settled full-scale error at each corner. The anodic error at ss_cold leaves 0.9 % of margin on pulse.error_pct. With both phases moved 30 µs later, after the bias lines have settled, the same deck at tt gives 0.0088 % of mismatch (1022.89 and 1022.98 µA), so the balance itself holds. Fix: it followed the wake-up time. With the rebuilt bias generator the pulse bench at tt gives 0.016 % of mismatch and errors of 0.26 and 0.27 %.

Replica loop slewing through its Miller capacitor
-------------------------------------------------

With the follower-buffered loop, bias_startup printed settle_us = 25.3 at tt (a 30 µs run of the previous stim_bias), against a 5 µs share of the wake-up. On the 13 µs deck of the current bench the same revision prints 12 µs at tt, because the replica drains are still away from VREF at the end of the run. Each amplifier output rose about 2 V from AVSS, and a Miller capacitor is charged by the swing of the amplifier output minus that of drainK, here 1.7 V across 40 pF from the 4.5 µA that the folded cascode can deliver. The 40 to 60 pF on each drainK added to it. With the input pair in weak inversion, that charging time is set by the swing and the loop crossover alone, so a smaller capacitor with more amplifier current gives no gain.

Fix: a pMOS source follower (MSk, 2 µA from the pMOS mirror) is placed between the amplifier output and the gate of the line follower MFk. The amplifier output then sits 0.1 to 0.25 V below VBk (0.68 to 0.96 V over the corners) instead of about 1.2 V above it, and the Miller capacitor swings by about 0.5 V. The replica amplifiers run at 2 µA and the followers at 12 µA. bias_startup then gives 3.99 µs at tt, 4.35 µs at ss_cold and 4.06 µs at ff_hot.

Small Miller capacitor without a drain capacitor
------------------------------------------------

An AC analysis of one replica loop rebuilt from the leaves with ideal bias currents (tt, Miller capacitor of 2 to 10 pF, no capacitor on drainK) crossed 0 dB at 20 to 60 MHz with no phase margin in every case but loop 1 with no unit gate. The follower pole (MFk into 28 pF of line with 128 gates, 0.7 to 1.2 MHz) sits inside the local loop that the Miller capacitor closes around the follower and the replica, and that local loop crosses over at the replica's gm over the drainK capacitance. Fix: each drainK keeps a MIM capacitor scaled with the replica's gm (20, 30, 45 and 60 pF for levels 1 to 4), which brings the local crossover down to the follower pole.

Drain capacitors at half their value
------------------------------------

The first replica_loop run of the new loop gave 11.5 to 22 degrees at tt with 128 gates on the line. The drainK capacitors had been drawn for 1 fF/µm², while the kit's MIM capacitor gives 2 fF/µm² (a 100 by 150 µm device is 30 pF), so they held half the intended value. Fix: the sizes were recomputed from a simulation of the device.

Replica amplifier at 1 µA
-------------------------

In a transient of one loop with ideal sources (tt, 128 gates), an amplifier biased at 1 µA left its output still for 1.2 µs after its input had moved, because its sink and cascode bias gates charge from half the bias current. Fix: 2 µA, which keeps the four amplifiers and followers within the current budget.

Level shift too deep for the amplifier
--------------------------------------

With MSk at W = 1, L = 4 and 2 µA, the output of Ab1 sat at 0.19 V at ff_hot (operating point of one loop with ideal sources), where the folded cascode's sink and cascode leave saturation, and drain1 was 2.6 mV from VREF. At W = 1, L = 2 and 1 µA it sat at 0.60 V at ff_hot, where the OTA's DC gain is 68.4 dB (open-loop AC of stim_ota at 2 µA), against 70 dB. Fix: W = 6, L = 2 at 2 µA (see the next entries), which puts Ab1's output at 0.68 V at ff_hot with 70.2 dB of gain, and above 0.77 V at tt and ss_cold.

Loop 1 and loop 2 with 128 gates at ff_hot
------------------------------------------

With a 10 pF Miller capacitor and 25 kΩ in every loop, replica_loop gave 40.3 degrees at ff_hot for loop 1 with 128 gates (drainK capacitor 30 pF) and 38.5 degrees once that capacitor was 20 pF. A 12.8 pF Miller capacitor in every loop gave 56.3 degrees, but bias_startup then took 5.71 µs at ss_cold. Level 1 has the lowest replica gm, so its local loop is the least damped. Fix: 12.8 pF for loop 1, 10 pF for loops 2 to 4 and 20 kΩ in each, which gives at least 54.5 degrees at ff_hot, 63.1 at tt and 68.6 at ss_cold in the final design.

VREF decoupling at ss_cold
--------------------------

With the final loops and the 3.2 pF VREF decoupling capacitor, bias_startup took 5.39 µs at ss_cold. VREF charges from 2 µA into 150 kΩ and that capacitor, and the replica drains, and with them the bias levels, follow its tail. Fix: 0.8 pF, which gave 4.43 µs at ss_cold.

DC sweep cost of the level shift
--------------------------------

The pathological dynamic gmin stepping at every DC point of stim_dac grew worse with the new line drivers. A sweep of the code over three points (scratch deck on the bench harness, tt, reltol 1e-5) took about 3700 Newton iterations and 3.6 s a point with the level shift biased at 1 µA, against about 530 iterations and 1.3 s a point for the previous stim_bias. The count fell with the bias of the level shift alone, to about 1900 iterations a point at 2 µA and 1300 at 5 µA, while its geometry at equal current made no difference. At 2 µA, with MSk widened to W = 6 to keep the amplifier output at 0.68 V at ff_hot, the sweep still took about 2000 iterations and 2.2 s a point, which put a 512-code linearity run at about 37 minutes a corner. Fix: 5 µA (MPSk W = 2.5, L = 5) with MSk at W = 15, which keeps the amplifier output at 0.69 V at ff_hot (op of the bias_startup deck). With the options of the linearity bench a point then takes 0.75 s at tt, against 1.3 s at 2 µA (scratch sweep over ten codes). bias_startup becomes 4.81, 4.91 and 5.53 µs and the smallest replica_loop margin 63.7, 69.4 and 55.6 degrees at tt, ss_cold and ff_hot. The root cause of the gmin stepping is still open.

A1 loop at code 1
-----------------

With 3 pF from MA's gate to AVSS, cascode_loop gave 34.6 degrees at tt, 35.8 at ss_cold and 34.0 at ff_hot for code 1 (crossover 3.3 MHz), against 45. At code 1 MA carries 2 µA, so its gm over the capacitance of VX puts a pole near the crossover. The earlier figure of 67 to 80 degrees had been taken with the kit's junction diode on VX, whose series resistance of about 1e-12 ohm also spoils the AC solution there: the same bench on the earlier stim_output, diode and 3 pF, gives 68.3 degrees at code 1 at tt. Fix: 12.8 pF (80 by 80 µm MIM), which moves the crossover to 1.3 MHz and gives 60.8, 62.7 and 59.2 degrees (cascode_loop at tt, ss_cold and ff_hot). The whole-macro wake-up grew from 4.4 to 6.1 µs at tt, 5.1 to 6.0 µs at ss_cold and 4.5 to 7.1 µs at ff_hot (wakeup bench).

Gmin stepping at every dc point
-------------------------------

Every dc point of stim_dac ends in dynamic gmin stepping. At tt a point took about 1250 Newton iterations and 2.1 s with ngspice's default options (140 points in 5 minutes of ``signoff sim signoff/stim.toml linearity --corner tt``), which put the 1025 points of the linearity bench at about 37 minutes a corner against a budget of 12.

The first account of this failure blamed a continuation from the previous sweep point, and trials with itl2, with looser tolerances and with nodesets were read as attempts to mend that continuation. signoff runs ngspice in HSPICE compatibility mode, in which a dc sweep solves every point as a cold operating point and never continues from the previous one, so no continuation ran in any of those trials. Their figures are void as evidence about a continuation. Where itl2 moved the cost, it did so because dynamic gmin stepping takes itl2 as the iteration limit of each of its steps (codes 60 to 64 at tt: 5096 iterations with itl2 = 25 and 10849 with itl2 = 10, gminfactor 3, scratch deck on the bench harness).

The benches also deselect ngspice's transient fallback with ``optran 0 1 1 0 0 0``. The first field of that command is the initial Newton attempt, so it switches the direct attempt off as ``noopiter`` does, and every point went straight to gmin stepping by design of the bench.

The direct attempt was then restored (``optran 1 0 0 0 0 0``, itl1 = 300) and the netlist bisected block by block at tt. The array, the gate switches, stim_output and one stim_ota (open loop and as a follower) each converge directly in 4 to 132 iterations. stim_bias fails. Its Newton iteration does not creep, it cycles: the midpoints of the cascoded current legs (ncasbK between MNBk and MNCBk, pdrainK between MPk and MPCk, and pvref) jump by tens to hundreds of volts from one iteration to the next (ncasb0 at -20 V and -116 V in two successive iterations), while the rest of the circuit stays put. A leg of five devices (the stacked IREF diode, MNEB0, MNCB0 and MNB0, bias0 held at 4 V) reproduces it. That leg converges in 14 iterations once its enable switch MNEB0 is wide enough for its 16 uA (W = 8, L = 1 or W = 6, L = 0.8), and in 350 to 420 iterations through the transient fallback at its drawn W = 4, L = 1. With every series enable switch of stim_bias at W = 20, L = 0.5 the IREF chain with its replica mirror converges directly in 24 iterations, but the whole stim_dac still does not: the same cycle moves into the OTA bias legs (bias0 to bias4 through the OTAs' pMOS diodes), the replica drains and the four replica amplifiers, and the point still ends in gmin stepping with 1613 iterations against 1493. Shorting the enable switches outright gives the same. Nodesets were then tried on a loop of ``op`` commands (scratch deck, tt), in the belief that ngspice applies them to an operating point but not to a dc sweep point. With nodesets on every node taken from the solution at code 200, codes 191, 192, 254 and 255 converged directly, but codes 128 to 133 of the same segment still needed gmin stepping, because the gate lines of the branches that switch sat at the other level. With the gate lines and the switch nodes left free and every other node set, all ten codes converged directly in about 43 iterations each, but a point then took 0.7 to 0.8 s, no less than a point of gmin stepping. That figure held the set-up of a whole new analysis for every ``op`` command, and was wrongly read as the cost of the Newton run.

The cost of a point was therefore taken to be set by dynamic gmin stepping, and the bench kept the settings that make it cheapest (no direct attempt, itl2 = 25, gminfactor = 3). Scratch sweeps of twenty codes (100 to 119, tt, the bench's options) took about 1000 iterations and 1.7 s a point before the array was drawn and 1150 iterations and 2.2 s a point with the array extracted with its capacitance. With itl2 = 50, gminfactor = 6 or 10, or the KLU solver the cost moved by less than 15 %. The tolerances stay at reltol = 1e-5, abstol = 1e-12 and vntol = 1e-7. A cold operating point that converges directly would need every cascoded leg of stim_bias and of the OTAs to converge from ngspice's initial junction voltages, which is still open.

The short itl2 is not safe everywhere. In mismatch sample 14 of carry_mismatch and segment_mismatch (tt) the cold solution at code 0 with OUT at AVDD, where the cascode loop is open, failed dynamic gmin stepping, true gmin stepping and source stepping. ngspice then took the state after its default 10 us transient as the operating point, with 25 uA at code 0 and a full scale 2.4 % below the one at OUT = 0.6 V, and printed a carry DNL of 0.31 LSB where the sample has 0.28 LSB. Fix: every stim_dac dc bench deselects that fallback, so a point that no homotopy solves fails its row, and the mismatch and output resistance benches keep itl2 = 200, which solves that point.

Fix, after a second look: ngspice loads nodesets whenever it starts a dc solution from its initial junction voltages, which in HSPICE mode is every point of a dc sweep. A dc sweep that held the 108 nodes of stim_bias and the five amplifiers at their values from one operating point took about 30 Newton iterations a point at codes 4 to 511 with OUT at 0.6 V, against about 1150 of gmin stepping (scratch sweeps, tt, array extracted with its capacitance), and a sweep of 20 points converged to within 0.4 nA of the gmin-stepping solution. Codes 0 to 3 with OUT at 0.6 V and codes 0 to 30 with OUT at AVDD still fell back to gmin stepping. There, with little current in MA, A1's nodes cycled from fold1 at -15 V to mirror at -52 V once released (``optran 1 0 0 0 0 0`` on one code, which prints the last node voltages). Held at the same operating point, MA's gate and VX let every code converge directly. Every dc bench of stim_dac now runs through benches/dc_run.py or benches/linearity_run.py, which solve one operating point at code 64 with gmin stepping and write the nodesets of those nodes into the bench's folder. A point that Newton misses still falls back to gmin stepping, and the linearity bench prints how many did. A linearity point then cost 0.37 s at tt with the capacitance extracted and 0.67 s with the wire resistance as well, with no fallback (one ngspice process, codes 192 to 255 at both OUT levels, on the netlists of a whole run of signoff/stim.toml), so the sweep with the array's wire resistance runs in CI too.

KLU does not serve these nodesets. With ``.options klu`` the sweep of codes 128 to 255 at ff_hot (whole run of signoff/stim.toml in the working copy, array extracted with its capacitance) failed its first point in every homotopy, direct, dynamic and true gmin stepping and source stepping, while the sparse solver solved every point of the same deck directly. With the array's wire resistance KLU fell back to gmin stepping at 24 to 32 of 32 points where the sparse solver fell back at none (scratch sweeps of 16 codes at both OUT levels, tt). The benches keep ngspice's sparse solver.

Two other routes to a cheap point were tried first and dropped. Source stepping alone (``optran 0 0 1 0 0 0``, itl2 = 10, 25 and 100) failed at codes 100 to 104 (scratch deck, tt). A transient staircase of the code, 5 µs a code with the bits as pulse sources, cost 0.75 s a code and still drifted by 0.05 LSB in the last microsecond of each step after glitches from 86 to 249 µA at a carry (codes 96 to 111, tt, array extracted with its capacitance), so it would need far longer steps to reach the accuracy of the dc sweep.

Cold solutions in mismatch samples
----------------------------------

With the rebuilt bias generator, mismatch samples 6 and 9 of carry_mismatch and segment_mismatch (tt, ``--samples 20``) failed every homotopy at a cold solution, so two of twenty runs gave no value. The benches held gmin at 1e-15, below ngspice's default. Fix: gmin = 1e-12, which solves both samples (the same decks run by hand) and moves their carry DNL by less than 3e-6 LSB. reltol, abstol and vntol are unchanged.

DVDD lost during a phase
------------------------

With AVDD up and DVDD falling from its full level to 0 V in 1 µs, 15 µs into an anodic phase at code 511 with every logic input following DVDD, the electrode still carried 1021.1 µA 60 µs later (dvdd_loss bench, tt, schematic). The nMOS keepers hold every level shifter in its last state once both input pull-downs are off, and the ready latch of stim_enable cleared only through the leakage of its clearing pMOS, in 0.8 to 3 ms. Fix: a detector node in stim_enable is pulled up by a long pMOS (W = 0.42, L = 20) only while enable_b is low, and held at AVSS by an nMOS gated by DVDD. Below about 1 V of DVDD the node rises and an nMOS clears the ready latch, so enable_hv falls. The pull-up draws about 4 µA, and only while the macro is enabled, so the power-down current does not change. enable_hv now falls at 1.01 V of DVDD at tt, 1.04 V at ss_cold and 1.03 V at ff_hot, below the 1.31 to 1.36 V at which ready rises at power-up, and the electrode current from 10 µs after DVDD crosses 1 V is below 1e-5 µA at every corner. With DVDD falling over 100 µs instead, enable_hv falls at 0.97 V at tt, 1.02 V at ss_cold and 0.90 V at ff_hot, 5.2 µs after DVDD crossed 1 V at ff_hot, and the electrode current from 10 µs after the crossing is at most 0.0024 µA (second case of the dvdd_loss bench).

Phase after no interphase gap
-----------------------------

A biphasic pulse at code 511 whose cathodic input rose 20 ns after the anodic input fell gave 0.303 % of charge mismatch at tt (pulse bench, second case, schematic), against the stretch goal of 0.1 %. With enable high and no phase on, nothing fed the sink, so OUT and VX fell to 0 V and A1 drove MA's gate to AVDD. Every phase then started with MA's gate far from its operating point and peaked at 1.58 mA, the first phase after a 10 µs gap included. Fix: a dummy path of two series pMOS switches (W = 20, L = 0.5) in stim_bridge carries the sink current from AVDD into OUT while neither low-side switch is on. Their gates are the low-side drives themselves, so the dummy opens on the same edge that closes a low-side switch. The two overlap for the length of an edge. A gap would let the full sink current discharge OUT within nanoseconds. The pulse bench now gives a mismatch of 0.0006 % at tt, 0.0008 % at ss_cold and 0.0042 % at ff_hot in both cases, and a peak electrode current of 1.07 mA at tt.

P-well junction as the kit's device
-----------------------------------

MA's p-well to deep n-well junction (21 by 36 µm) was tried again as the kit's device, in a scratch deck with the anode at 0.3 V and the cathode at 5 V (op and ac at 1 MHz, tt). The parasitic pw2dn junction model gives 0.162 pF, close to CDPW, but its model fixes rs at 900e-12 over an area given in µm², which is 1.2e-12 ohm for this well. The reverse current came out as 30.5 µA (2^-15 A) instead of picoamperes, because a current through 1e12 S is resolved only in steps of that size at a node near 0.3 V. A kit resistor (res_high_po, W = 0.69, L = 2) between the anode node and the junction does not isolate the error, which then flows through the resistor as 37.4 µA. Only the n+ to p-well and p+ to n-well diodes (pw2nd_05v5, pd2nw_05v5) let the instance set their series resistance (rs_int). pw2nd_05v5 with rs_int = 0 leaks 5.9 pA, but it is a different junction with 0.426 pF at this area. The capacitor therefore stays, and the deviation is listed as pending.

Avss port at the edge of the array
----------------------------------

The first drawn array took its avss port on a metal4 strap at the bottom edge, with metal3 rows and metal4 straps in every column. array_ratio (tt, extracted) gave -0.33 % for M0 and -0.35 % for M1 against the mean unit, within the 0.5 % row but with little margin, because releasing a branch lowers the current in the shared path to the port and so raises every other unit. The replicas were within 0.01 %, since they share that path. Fix: metal5 rows over every row of units, joined by a metal5 spine through the centre that carries the port, which gave -0.035 % worst at tt.

Size of the extracted array
---------------------------

With the generator's own guard ring around every unit and avss as a mesh of metal3 rows, metal4 straps in every column and a metal5 plane, ``signoff extract signoff/stim_array.toml stim_array`` wrote 107,083 resistors, 103,933 of them on avss. Every loop of li, tap diffusion and metal is reduced to dense links between device terminals. Shared tap strips in place of the rings brought this to 10,691, and with metal5 rows and metal4 straps in every third column it was still 6,071, at which the first operating point of output_resistance (tt, extracted) took about 2 minutes. Fix: avss and vx are drawn as trees. Every source climbs on its own via stack to its metal5 row, the rows meet in the spine, the vx rows meet in one wide metal4 strap down the centre column, and the taps are separate islands that meet only in the substrate. The extraction holds 1,799 resistors on 850 nodes, and array_ratio stays within 0.13 % at every corner. One operating point of stim_dac at code 511 (scratch deck on the bench harness, tt) still takes about 12 ms a Newton iteration against 2.6 ms on the schematic and 2.7 ms with the array extracted without resistance, so the resistor network itself, whose roughly 680 device terminals are all kept, sets the cost. The trees cut that operating point from about 2 minutes to 30 s, and the rest of the cost is open.

Full-scale and INL spread under mismatch
----------------------------------------

Over 20 mismatch samples at tt (level_mismatch, schematic, ``signoff sim signoff/stim.toml level_mismatch --corner tt --samples 20 -j 2``) the endpoint LSB lay between 1.873 and 2.188 µA, a full-scale error of -6.4 to +9.4 % with a standard deviation of 3.79 %. The endpoint INL at codes 128, 256 and 384 lay between -4.3 and +4.7 LSB, with a standard deviation of 1.77 LSB over the 60 values (1.05, 1.68 and 2.31 LSB at the three codes), and 14 of the 60 values were outside the specification's 2 LSB.

The terms were separated by reading the mirror currents and the replica drain voltages in the operating point of each sample, together with the sink current at codes 0, 128, 256, 384 and 511. The gain of level k is the product of the IREF input mirror (MNP against MNR), the pMOS output k (MPk against MPR), and the replica with the array units and the amplifier offsets.

==================================  ==========================  ===============================
term                                standard deviation          share of INL at code 384 (σ)
==================================  ==========================  ===============================
IREF input mirror                   3.4 %                       none, common to every level
pMOS outputs MP1 to MP4             0.10 to 0.17 % per level    0.41 LSB
replicas, units and offsets         0.44 to 0.60 % per level    1.96 LSB
==================================  ==========================  ===============================

The input mirror units (W = 8, L = 2 at 1 µA) have their gates at 0.82 V, below threshold. The kit's model gives each device a threshold mismatch of 8.2 mV·µm over the square root of its area, and in weak inversion the current follows it by about 2 % per mV. The replica offsets (drainK against VX) have a standard deviation of 3.5 to 5 mV and move the level gain by about 0.035 % per mV.

Fix: MNR and MNP are W = 4, L = 20. In strong inversion the current mismatch of a mirror falls with its length and with the square root of its current, and does not depend on its width. At that length the 76 units on nmirror would have slowed the start-up, so the OTA and follower biases (MNB0 to MNB4, MNF1 to MNF4) take their gate from a diode of their own (MNBD, W = 8, L = 2, six units), which the pMOS mirror feeds with 6 µA through MPB and MPBC. The same run then gives a full-scale error of -1.79 to +1.21 % with a standard deviation of 0.92 %, and INL at the segment starts of -3.1 to +5.6 LSB with a standard deviation of 1.66 LSB (1.06, 1.61 and 2.15 LSB at the three codes), 11 of 60 outside 2 LSB. The remaining full-scale terms are the input mirror (0.58 %), replica 4 with its offset (0.43 %) and MP4 (0.18 %). The INL spread is still set by the replicas (2.07 LSB at code 384, against 0.39 LSB from the pMOS outputs). The goals of 0.5 % and 0.7 LSB are missed. Quiescent current is 278.4 µA at tt. bias_startup grew from 4.81 to 6.51 µs at tt, and wakeup is 7.36, 7.81 and 7.87 µs at tt, ss_cold and ff_hot. replica_loop gives at least 63.3 degrees at tt.

Ten-unit replicas
-----------------

With ten units in each replica and the replica currents doubled (MP1 to MP4 and MPC1 to MPC4 at twice their units), on a variant netlist of stim_array and stim_bias (``make replica10``, tt, schematic, 20 samples), the full-scale error lay between -1.33 and +1.60 % with a standard deviation of 0.69 %. The INL at the segment starts had a standard deviation of 1.21 LSB (0.73, 1.30 and 1.50 LSB at codes 128, 256 and 384), with 8 of 60 values outside 2 LSB. The quiescent current rose to 378.2 µA at tt, against the specification's 300 µA, because the replicas draw 200 µA instead of 100 µA. The drainK capacitors were not rescaled to the doubled replica gm, so the variant is for DC figures only.

The replica term falls with the square root of 1/n + 1/128 for n units, and a spread of 0.7 LSB at code 384 needs about 0.13 % on each of levels 3 and 4. At 0.43 % for five units that takes about 100 units per replica and 2 mA of replica current, so the goal cannot be reached with unit replicas within the quiescent limit.

Stacked input mirror
--------------------

With MNR and MNP each drawn as two stacked W = 4, L = 20 devices, on a variant netlist of stim_bias (``make mirror-stack``, tt, schematic, 20 samples, five-unit replicas), the full-scale error lay between -1.29 and +0.67 % with a standard deviation of 0.48 %, which meets the 0.5 % goal on these samples with little margin. The INL at the segment starts had a standard deviation of 1.85 LSB (0.64, 1.95 and 2.50 LSB at codes 128, 256 and 384), with 15 of 60 values outside 2 LSB, because the input mirror is common to every level and the replicas still set the INL. The stack doubles the gate area on nmirror and raises its voltage, so start-up and the headroom of MNCP at ss_cold have not been checked, and the schematic keeps the single L = 20 devices.

For the committed design, replica_loop gives at least 63.3, 69.1 and 55.1 degrees and bias_startup 6.51, 6.65 and 6.44 µs at tt, ss_cold and ff_hot.

Stacked input mirror in the schematic
-------------------------------------

MNR and MNP were then drawn in stim_bias itself as two stacked W = 4, L = 20 devices each. Over 20 mismatch samples at tt, with the array extracted with its capacitance and wire resistance (``signoff sim signoff/stim.toml level_mismatch --corner tt --samples 20 -j 2``), the full-scale error lay between -1.23 and +1.78 % with a standard deviation of 0.62 %, against 0.78 % for the single L = 20 devices in the same configuration. The INL at the segment starts had a standard deviation of 1.82 LSB. The input mirror term, taken from the ratio of the MNP and MNR currents in the operating point of each sample at code 511, fell from 0.53 to 0.27 %. The rest, from the replicas, the amplifier offsets, the array and MP1 to MP4, had a standard deviation of 0.49 and 0.54 % in the two runs. Adding instances changes the draws of every device after stim_bias, so the 0.48 % of the variant netlist was a favourable draw. Result: no change to the input mirror alone can meet the 0.5 % goal with five-unit replicas. The stack also raised nmirror by 0.16 V at tt and left MNCP with 10 mV above its saturation voltage, so the schematic keeps the single devices. bias_startup, wakeup, replica_loop and quiescent met their limits with the stack.

Linearity sweep beyond its time limit
-------------------------------------

At 2.2 s a point with the array extracted with its capacitance, and 4.6 s a point with its wire resistance (KLU, eleven codes from 0 to 511, tt), the 1024 points of the linearity bench take about 38 and 80 minutes a corner on one process, against the bench's limit of 30 minutes. Fix: no circuit change made a cold operating point converge directly (see the entry on gmin stepping), so the bench runs its deck in four code ranges on four ngspice processes at once and joins the two sweeps before DNL and INL are taken. Every point is a cold operating point in either case, so the figures do not depend on the split. The signoff configuration of the sink simulates the array with its extracted capacitance, and output_resistance with the wire resistance as well runs as a make target (3125 MOhm at tt, 6240 MOhm at ss_cold and 707 MOhm at ff_hot, ``make rc-runs``). The linearity sweep with the wire resistance was not run until the nodesets of the entry on gmin stepping made a point about seven times cheaper. The split stays, every bench of the sink now simulates the array with its wire resistance, and the make target rc-runs is gone.

The first run of the split bench in a clean clone failed the code ranges 128 to 255 and 384 to 511 at tt and ff_hot with "sweep did not run", while their sweeps had 128 rows. The check compared the sweep's length with a vector of the constant plot, which ngspice evaluates against the sweep's scale and which then held for some ranges only (a resistor deck reproduced it for 128 to 255 and not for 0 to 127). Fix: the expected length enters the check as text.

Load current overshoot at wake-up
---------------------------------

With the anodic phase asserted 1 µs before enable, the wakeup bench drove a load current of 1374 µA at tt, 4.2 µs after enable, against 1020.7 µA final, and delivered 0.55 nC above the final current (1352 µA at ss_cold, 1370 µA at ff_hot). Every bias line rose 27 to 32 mV above its final level between 2 and 5 µs. While VBk is still below threshold, the amplifier output climbs and the Miller capacitor lifts drainK with it, to 0.70 V on drain1 and 0.87 V on drain4 against a VREF of 0.3 V. The loop then holds VBk high until the replica has discharged the drainK capacitor, and every unit on that level carries the excess.

Scratch copies of the signoff runs of wakeup (tt, ss_cold, ff_hot), bias_startup (ss_cold) and replica_loop (ff_hot) on commit b63bda6, schematic with the capacitors edited in the netlist and the array RC, gave at tt:

.. list-table::
   :header-rows: 1

   * - drainK capacitor, Miller capacitor
     - peak
     - charge above final
     - wake-up
     - result
   * - 20 to 60 pF, 12.8 and 10 pF (committed)
     - 1374 µA
     - 0.55 nC
     - 7.42 µs
     - replica_loop 55.2 degrees at ff_hot
   * - half, unchanged
     - 1223 µA
     - 0.40 nC
     - 8.01 µs
     - not kept, slower
   * - 35 %, unchanged
     - 1174 µA
     - 0.31 nC
     - 8.09 µs
     - replica_loop 33.5 degrees at ff_hot, against 45
   * - unchanged, half the area
     - 1511 µA
     - 1.40 nC
     - 21.2 µs
     - fails the wake-up
   * - unchanged, 1.4 times the area
     - 1287 µA
     - 0.66 nC
     - 7.69 µs
     - more charge
   * - 60 %, 1.4 times the area
     - 1200 µA
     - 0.50 nC
     - 7.85 µs
     - bias_startup 8.90 µs at ss_cold, wake-up 8.70 µs at ss_cold
   * - 60 %, 1.2 times the area
     - 1222 µA
     - 0.48 nC
     - 7.58 µs
     - kept

Fix: each drainK capacitor is 60 % of its former area (12, 18, 27 and 36 pF) and each Miller capacitor 1.2 times (15.5 pF for loop 1, 11.9 pF for loops 2 to 4). In the same scratch runs the peak falls to 1214 µA at ss_cold and 1222 µA at ff_hot, the wake-up is 8.00 µs at ss_cold and 7.75 µs at ff_hot (8.17 and 7.95 µs before), replica_loop gives at least 81.7 degrees at ff_hot, and bias_startup at ss_cold grows from 6.64 to 7.88 µs. About a fifth of the overshoot remains, because drainK must still be lifted by the Miller capacitor while VBk is below threshold. The sequencer waits at least ten clock cycles after enable before the first phase, so the overshoot flows through the dummy path of stim_bridge and never reaches the electrode.

CI beyond its 30 minutes
------------------------

With the model bench, the sequencer's flow and the co-simulated pulse bench added, `.ci/run` in a clean clone took 36.7 minutes on 8 cores (223 CPU-minutes, commit 5291d47). signoff starts the benches in the order of the rows, the locked rows first, so the bench pulse_transfer of a project row started 19 minutes in and ran alone for its last 8 minutes. The pulse bench then took codes 0 and 191 as two more sequencer cases and code 511 from its first case, so that pulse_transfer's own bench was dropped, and the model's sweep ran in eight ranges on eight processes. The next run took 36.1 minutes and 269 CPU-minutes (commit 575fa21), because the pulse bench now started only 9 minutes in, behind the linearity and mismatch samples, and up to 20 processes shared the 8 cores.

The cold operating point of one mismatch sample, run by itself, took 15.9 CPU-seconds, against 20.5 s with four copies at once, 22.2 s with eight and 27.0 s with sixteen, so ngspice loses more than a third of its speed when the machine is loaded twice over. Fix: linearity runs its four code ranges on two processes a corner and the model its sweep on four, which keeps the load near the core count, and the pulse bench waits only WAKE_MIN = 10 cycles before the first phase, with a gap of 4 cycles in its first case, so its longest run is 119 µs instead of 135 µs. The run of commit 6431e0b then took 29.3 minutes and 212 CPU-minutes, with the pulse bench starting 6 minutes in.

Pulse windows of a train
------------------------

The first run of the pulse bench with the sequencer in the loop (signoff sim at tt, schematic with the array RC) printed an anodic mean of 76 uA in the first pulse of the two-pulse train and 1965 uA in the second, and failed rows function and charge_balance. Each pulse's window was centred on the pulse instead of reaching from the middle of the rest before it to the middle of the rest after it, so the second pulse took part of the first one's charge. Fix: the windows start and end half a rest away from the pulses, and both pulses then give 1020.7 uA in each phase.

Floating substrate taps
-----------------------

In the first drawn array every substrate tap but the one below the centre column was an island of tap diffusion and li with no contact to metal, so the p-substrate under all 216 sites was tied to avss through one contact. The taps had been left as islands to keep loops of li and tap diffusion out of the resistance extraction (Size of the extracted array, above). Neither check could see it, because LU.2 in both DRC decks measures only the distance from diffusion to tap diffusion, and netgen finds one substrate node however weakly it is tied. In the extraction the units' substrate terminals lay 1,191 to 2,627 Ω from the avss port (``layout/avss_resistance.py`` on the netlist of ``signoff run signoff/stim_array.toml`` at commit 1c5b6c5). Fix: every tap has its mcon to a metal1 strip, one strip for each of the nine tap rows, the strips hang off one metal1 trunk at the right edge, and the tree joins the avss spine only at the centre tie. The gate tracks moved 0.9 µm down the channel to make room for the strips above the gate stubs. With the tree (commit e6e2f59) the substrate terminals lie 86.5 to 107.0 Ω from the port, the source resistances are unchanged (207.2 Ω from a unit's source to a replica's source), and the extraction grows from 1,799 to 2,400 resistors, almost all of the new ones links that Magic draws between the substrate terminals and the tree, so a point of the linearity sweep costs about 13 % more (codes 128 to 255 at tt, both layouts side by side). ``tests/test_array_taps.py`` finds 288 of the 289 taps without a contact in the old layout.

Supply current between phases
-----------------------------

With enable high and no phase on, the dummy path of stim_bridge carries the whole code current from AVDD into OUT, and the sequencer held the pulse code from enable to the end of the train. At code 511 the macro therefore drew about 1.3 mA through every wake-up wait, gap and rest, against the specification's 300 µA quiescent limit, and the quiescent bench did not see it because it averaged only inside an anodic phase. Fix: the sequencer keeps the code at 0 outside pulses and loads each pulse's code SETTLE = 5 cycles before its first phase, holding it through the gap until DEAD cycles after the second phase. The settle interval comes from a transient at ss_cold with no phase on (schematic with the array RC, working copy of commit 1c5b6c5), in which MA's gate and VB4 were within 0.5 mV of their final values 3 µs after a change from code 0 to 511 and within 0.05 mV after 4 µs. The quiescent bench now also averages awake at code 0 with no phase on, and gives 282.52 µA there and 282.58 µA in the phase at code 511 (signoff sim at tt, files of commit 7f88c5c, schematic with the array RC). In the pulse bench at tt on the same files, the second pulse of the two-pulse train draws 58.7 nC from AVDD over its 47 µs window to deliver 40.8 nC.

Wake-up wait against IREF
-------------------------

The sequencer asserted the first phase exactly WAKE_MIN = 10 cycles after enable. Every bias current of the sink scales with IREF, so with IREF 20 % low the wake-up at code 511 into 3 kΩ and 1 µF takes 10.23 µs at ss_cold, against 8.03 µs at 2 µA (wakeup bench, signoff sim at ss_cold, files of commit 7f88c5c, schematic with the array RC). Fix: WAKE_MIN is 14 cycles, the datasheet gives IREF as 1.6 to 2.4 µA, and the project row wakeup_iref_low holds the wake-up at 1.6 µA at ss_cold to 14 µs.

First-phase window read into the next phase
-------------------------------------------

The pulse deck took the first phase's mean from its start to 4 µs after its nominal end. With no gap beyond the dead time of one cycle, that window took in 3 µs of the second phase, and the train case's first phase read 868 µA against 1021 µA settled at tt. No row read that case's first phase, so nothing failed. Fix: pulse_run.py takes the mean from the phase drives in the deck's waveform, from the start of the first phase to the start of the next one (or the end of the run). The train case's first phase now reads −1020.64 µA against −1020.71 µA settled at tt and −1017.17 µA against −1017.19 µA at ss_cold (signoff sim of the pulse bench, files of commit 7f88c5c, schematic with the array RC).

Charge balance after a code change
----------------------------------

The settle interval did not restore the balance of a pulse that follows a code change. Two anodic-first pulses of 20 µs phases with no gap beyond the dead time and the least rest, the first at code 448 and the second at code 16, give 0.111 % between the second pulse's phases at tt, 0.127 % at ss_cold and 0.096 % at ff_hot, against the stretch limit of 0.1 % (pulse bench, signoff sim at tt and ss_cold on the files of commit 7f88c5c, and the same case alone at ff_hot, schematic with the array RC). A one-cycle rest without a settle interval had given 0.112 % at ss_cold, so the five cycles of settling changed nothing. In a scratch case of two pulses at code 16 at tt, the first pulse after the wake-up differs by 0.135 % and the second by 0.003 %. The excess is about 1 pC in the first 0.3 µs of the first phase. Its cause is the floating electrode. While no phase is on, ELA and ELB float at the common-mode voltage that the last phase left, 3.38 V after power-up, 3.65 V after a pulse at code 448 and 5.26 V after a pulse at code 16 at tt (3.00 V and 3.05 V for the first two at ss_cold), and the first phase moves both terminals from there, so the parasitic capacitance of the bridge's electrode nodes is charged through the electrode by an amount that depends on the previous code. 2 µs after the change from 448 to 16, MA's gate was within 0.026 mV at tt and 0.034 mV at ss_cold of its value at the start of the second pulse, so the sink had settled, and a third pulse at code 16, which starts from 5.26 V, balances within 0.0054 % at tt. These scratch figures come from `signoff sim` of the pulse bench with one case each, the code_change case at tt and ss_cold, the same case with a third pulse at code 16, and two pulses at code 16, at tt, on a copy of commit d954e4b whose deck also prints MA's gate and the electrode (schematic with the array RC). Not fixed: the bridge has to hold the electrode's common mode between pulses. The case stays in the pulse bench, and its miss of row charge_balance is listed in signoff/pending (next note).

Stretch row on the pending list
-------------------------------

The miss of the code-change case was first listed in signoff/pending under the locked key of charge_balance. That row is a stretch row, which signoff prints and never fails, so in the CI run of commit 5427682 signoff found nothing failing under the pending row, rejected it, and ended SIGNOFF FAIL with every other failing item on the list. Fix: the miss stands under the project's own key charge_balance_code_change, and the run of commit 2ca74ec ended SIGNOFF OPEN.

Datasheet from the first run with the repairs
---------------------------------------------

doc/datasheet.py stopped three times on the CI run of commit 5427682: on the row wakeup_iref_low, whose values are written at "ss_cold iref_current=1.6u"; on the pulse log, whose phase-end lines now name the pulse's code; and on the quiescent row, which now has two values at tt. Fix: the script reads a row's bench setting and holds it to the row's own, reads OUT at the end of a phase from the pulses at code 511 alone, takes the greater quiescent value, and has a table line for wakeup_iref_low, each with tests in tests/test_datasheet.py.

Pulse bench with the channel's precharge
----------------------------------------

With stim_line_select in the channel, the pulse bench of signoff/stim.toml did not finish within signoff's 30 minutes at tt (1831 s, on a machine that other runs loaded), where the same bench without it took 1671 s. The five cases run at once, and the longest sets the time. Fix: the bench is allowed 45 minutes (``minutes = 45`` in signoff/stim.toml); its figures are judged as before.

Operating point of eight channels
---------------------------------

A transient bench of stim8 solved its operating point through gmin stepping and source stepping, both of which failed, and then through ngspice's transient operating point, which can leave a level shifter or the precharge timer of a channel in an arbitrary state (scratch run of the crosstalk bench at tt on eight channels with the precharge, on today's generator as a stand-in for the generator of eight channels). Nodes held only by off transistors leave Newton nothing to settle them. Fix: the transient decks of benches/stim8_transient.py shunt every node with 1 TΩ (``rshunt``) and use the KLU solver, after which the same operating point converged in dynamic gmin stepping; the dc benches of benches/stim8_run.py shunt their nodes the same way and start every point from nodesets of their own operating point.

Dc points of eight channels
---------------------------

A dc point of stim8 started from nodesets of the bias and amplifier nodes took 60 to 87 s with ngspice's Sparse 1.3 solver, most of it in reordering the matrix, and a point at code 0 had not finished after more than five minutes (tt, eight of today's channels on today's generator as stand-ins). Fix: the KLU solver, 18 to 24 s and 43 to 77 iterations a point on a lightly loaded machine. With the bias and amplifier nodesets alone, every point at ff_hot and the points with the other seven channels at code 511 at ss_cold still ended in gmin stepping. Nodesets of the channels' logic and bridge fixed those corners but made tt miss, because some nodes are held only by leakage. Fix: 1 TΩ shunts on every node (``rshunt``), which move no current by more than 1 nA; every point of the crosstalk bench then converged at the three corners. ngspice's notes on standard error also broke into the printed point records at ss_cold and ff_hot, so each point is written to a file of its own with ``print >>``.

Starting point of the channel with its precharge
------------------------------------------------

With stim_line_select in every channel, the dc benches' first cold operating point fails gmin and source stepping at tt and ff_hot after 300 to 370 s, even with nodesets of the logic's resting levels, and a transient start (optran over 10 and 40 µs) leaves the A1 loops unsettled (VX at 0.6 mV after 10 µs and 0.32 V after 40 µs, against 0.30 V). From nodesets of today's channel's analog nodes and the selector's resting levels, each point then converges in 42 to 46 iterations. Not fixed: the dc benches need a starting point that solves with the new channel (scratch runs of the stand-in stage at tt and ff_hot).

Level kick without and with the precharge
-----------------------------------------

Two channels on today's single-channel generator, with the four precharge buffers driving PRE1 to PRE4 and current sinks standing in for the eight-channel generator's bias outputs (benches/stim8_kick.sp, ``make stim8-kick``; "without" is the same bench on a copy with tests/faults/no_precharge.patch). The victim is at code 127 in a phase; the dip area is on VB1 and the charge error is taken over 2 µs after the event, against 12.7 nC for 0.1 % of a 50 µs phase.

.. list-table::
   :header-rows: 1

   * - event, corner
     - dip without (mV·µs)
     - error without
     - dip with (mV·µs)
     - error with
   * - code 63 to 64, tt
     - 38.5
     - −20.1 pC (0.159 %)
     - 0.29
     - −0.58 pC (0.005 %)
   * - chan_enable rising, tt
     - 32.2
     - −25.9 pC (0.204 %)
     - 0.68
     - −1.43 pC (0.011 %)
   * - code 63 to 64, ss_cold
     - 28.1
     - −29.0 pC (0.230 %)
     - 0.02
     - 0.001 pC
   * - chan_enable rising, ss_cold
     - 35.1
     - −41.8 pC (0.331 %)
     - 0.40
     - −0.63 pC (0.005 %)

chan_enable falling gives the same figures with and without (0.27 mV·µs at tt), because the lines are opened before the gates are pulled down in both. The figures at ff_hot are not valid: with two channels' gates on VB1, today's generator rings at about 0.5 MHz for about 10 µs at tt and ss_cold and falls into a limit cycle at ff_hot (VB1 from 678 to 808 mV), with or without the precharge logic. Switching a channel's A1 on or off also kicks the shared VREF (+83 to +89 mV at chan_enable rising), which moves VB1 by about 10 mV and leaves 42 to 60 µA peaks on the victim with or without the precharge. These figures come from scratch runs of the kick bench on branch commits 0332d59 and 0856538; they are not from stim8, whose generator is not in the project.

Precharge logic, first versions
-------------------------------

A timer pMOS of L = 40 µm is longer than the g5v0d10v5 model allows, and ngspice found no model for it; the timer uses two devices of L = 20 µm in series. At chan_enable rising the line request first closed the line switches before the precharge started, so the bare level nodes joined VB1 (a 7 mV dip, the victim from 254 to 208 µA at tt); the request now also waits for the delayed enable. A line switch of W = 10 µm took the single replica loop's margin from 76.1 to 66.9 degrees at ss_cold (a scratch copy of the replica_loop bench with the switch in the loop); at W = 40 µm it is 72.7 degrees, within 0.8 degrees of the original at tt and ff_hot. The first precharge interval of 0.6 to 0.8 µs was shorter than the 0.94 to 1.37 µs that eight channels' gates need on one precharge line; it is now 1.42 to 1.94 µs. The first detector with XOR gates (233 MOS a channel) made the benches about 1.5 times slower; the present one has 129 MOS, but each input change is still three events (the shifter, the delayed core input and the switch-over), and the powerdown bench takes 8168 solver iterations against 5624 before (tt).

Active-cascode loop with the electrode on OUT
---------------------------------------------

The cascode_loop bench held OUT with an ideal source and drove the unit gates from diode-connected stand-ins, so it never saw the electrode or the level lines. Rebuilt with the bias generator and stim_switches, and with OUT reaching its level through 1 or 3 kΩ, it gave 31.8 degrees at tt, 42.1 at ss_cold and 24.4 at ff_hot for code 511 with OUT at 0.6 V through 3 kΩ (signoff sim of cascode_loop at each corner on the previous stim_output, array RC). With OUT held the same case had 72.7, 79.5 and 67.2 degrees, code 1 stayed at 54 to 60 degrees and code 64 above 74.

At OUT = 0.6 V, MA has 0.3 V across it and an output conductance of about 0.9 mS, so 3 kΩ on its drain lowers its effective transconductance at VX about 3.8 times. VX then follows the level lines more closely through the array's gate-drain capacitance and transconductance, and the lines' resonance with their drivers, near 1.8 MHz, falls on A1's crossover at 1.3 to 1.5 MHz. In a scratch copy of stim_dac with A1's input brought out (tt, schematic, code 511, 3 kΩ), the loop's phase at 1.78 MHz dropped from -110 to -145 degrees. Holding VB1 to VB4 with ideal sources at their operating points brought the margin from 34.1 to 82.7 degrees, while an ideal VREF (39.4) or an ideal A1 bias (34.1) did not.

Three changes were tried in that scratch copy. MA at L = 1 µm (W = 600 µm) reached only 41.2 degrees at tt. CC of 25.5 pF gave at least 74.9 degrees in every case but halved the crossover to 0.7 to 0.8 MHz, which slows the loop that the wake-up budget counts on. A resistor in series with CC adds a zero near the crossover without slowing it. With the array RC at ff_hot, 6 kΩ gave 51.4 degrees, 8 kΩ 60.4 and 10 kΩ 68.4, but with 10 kΩ the loop gain flattens near 0 dB above the zero and crosses over at 10 to 35 MHz at ss_cold.

Fix: RZ of 8 kΩ (res_high_po, W = 0.69 µm, L = 15.9 µm) in series with CC in stim_output. cascode_loop now gives at least 72.2 degrees at tt, 93.3 at ss_cold and 56.3 at ff_hot over its 18 cases, with gain margins of at least 11.6, 8.9 and 14.1 dB (signoff sim at each corner, array RC). At ff with AVDD at 4.5 V, 85 °C, ff_hot's passives and IREF at 2.4 µA, the same case went from 21.0 to 59.9 degrees (scratch, array RC). A code step from 510 to 511 at tt with OUT at 0.6 V through 3 kΩ now stays within 10 % of the step from 0.45 µs after it, against 0.86 µs before, with two half-cycles above 10 % instead of three, but the first 50 ns reach 26 % of the step instead of 14 % (scratch transient, schematic). In the whole run of signoff/stim.toml at commit c35205c the wake-up became 7.32, 7.52 and 6.71 µs at tt, ss_cold and ff_hot (7.62 µs at tt and 8.01 µs at ss_cold in the CI run of commit a657326), and the code-change case of the stretch row charge_balance moved from 0.0958 % (the earlier table of the README) to 0.101 % at ff_hot, so it now misses at every corner (signoff/pending). The wake-up with IREF at 1.6 µA became 9.59 µs at ss_cold (10.2 µs in the earlier table of the README), and the phase current error stayed within 0.002 % of that table.

Model iteration at a code with no current
-----------------------------------------

With the planted fault branch1_on_vbl, codes 0 and 2 carry only leakage (about 0.66 nA), where VX moves steeply with the current, and the model's fixed-point iteration for the sink current alternated between two values 3e-12 apart (relative) at ff_hot, so it never met its relative tolerance of 1e-12 and the model bench stopped (CI run of commit 757491d, whose netlist differs from the previous one only by A1's compensation resistor, which carries no dc current). Fix: model/code_errors.py iterates with its own loop and also accepts a step of at most 1e-15 A (about 5e-10 LSB). On the files of that run the model gives the same DNL as before at tt and ff_hot without the fault, and -2.005 to +2.014 LSB at ff_hot with it. The model no longer uses scipy.
