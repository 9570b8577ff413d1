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

Gmin stepping at every dc point
-------------------------------

Every dc sweep point of stim_dac fails to converge from the solution of the previous point, even when the swept source changes nothing, and ngspice then falls back to a cold Newton attempt of up to itl1 iterations and to dynamic gmin stepping from 1e-3 S. At tt this took about 1250 Newton iterations and 2.1 s a point (140 points in 5 minutes of ``signoff sim signoff/stim.toml linearity --corner tt``), which puts the 1025 points of the linearity bench at about 37 minutes a corner against a budget of 12.

The cause is not found. A reduced case built from the IREF input chain of stim_bias (the stacked nMOS diode, the ten W = 8 µm output units and their ten cascodes, the enable switch and the stacked pMOS diodes, each unit a kit device of its own) fails at every point in the same way. It still fails with reltol = 1e-2, abstol = 1e-6 and vntol = 1e-3, with itl2 = 5000, with bypass on or off, with other pivtol, pivrel and gminfactor values and with the junction parameters of the pMOS devices or of the input diodes removed, so the continuation is a Newton limit cycle rather than a tolerance problem. It disappears when the junction parameters are removed from the ten output unit drains alone or from the ten cascode sources alone, which are the two junction sets on the node between them, while halving or doubling those areas or removing only the area or only the perimeter changes nothing. It also disappears when a single rough ``.nodeset`` lets the first point of the sweep converge without gmin stepping. The full stim_dac is not cured that way, because a first point reached from nodesets of every node (6 iterations) is still followed by gmin stepping at the next codes.

Fix: the linearity bench skips the cold attempt (``noopiter``), gives up the failed continuation after 25 iterations (``itl2 = 25``) and steps gmin by a factor of 3 (``gminfactor = 3``). A point then takes about 280 iterations at tt, 320 at ss_cold and 250 at ff_hot. The tolerances stay at reltol = 1e-5, abstol = 1e-12, vntol = 1e-7 and gmin = 1e-15, and codes 60 to 70 gave the same sink current within 0.1 pA as with the original options at tt, and the same with itl2 = 50 and 25 at ss_cold and ff_hot. The 32 array dummies are now one kit device with mult = 32, which removes 31 of the 676 MOSFETs. The convergence of stim_bias itself is still open.

The short itl2 is not safe everywhere. In mismatch sample 14 of carry_mismatch and segment_mismatch (tt) the cold solution at code 0 with OUT at AVDD, where the cascode loop is open, failed dynamic gmin stepping, true gmin stepping and source stepping. ngspice then took the state after its default 10 µs transient as the operating point, with 25 µA at code 0 and a full scale 2.4 % below the one at OUT = 0.6 V, and printed a carry DNL of 0.31 LSB where the sample has 0.28 LSB. Fix: every stim_dac dc bench deselects that fallback (``optran 0 1 1 0 0 0``), so a point that no homotopy solves fails its row, and the mismatch and output resistance benches keep itl2 = 200, which solves that point. With these settings sample 14 gives 0.278 LSB at both OUT levels, but the same cold solution fails in sample 12 (``signoff sim signoff/stim.toml carry_mismatch --corner tt --samples 20 -j 1``), so the carry row stays unmeasured in one sample of 20. Sample 12 solved at both levels with itl2 = 25, with the same full scale at both. The cold solution at code 0 with OUT at AVDD is still open.
