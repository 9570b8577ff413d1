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

With MA's p-well junction drawn as the kit's diode (diode_pw2nd_05v5, anode on VX, cathode on AVDD), stim_dac sank 17 µA at code 0 with every unit off (op at tt), and the current changed to 14.7 µA when zero-volt probes were added around MA. The probes showed 14.7 µA entering MA's drain and 40 pA leaving its source and body, so the solution broke KCL. The kit's diode models carry a series resistance of about 1e-12 ohm, whose conductance makes the node VX ill-conditioned, and the parasitic pw2dn model behaves the same. Fix: the junction is drawn as its capacitance (0.15 pF from VX to AVDD at 4.7 V of reverse bias), and its leakage of a few pA is left out. The offset is gone (40 pA at code 0, 1.998 µA a step at codes 0 to 20, tt).

Level shifter without DVDD
--------------------------

With AVDD up and DVDD at 0, AVDD drew 3.69 mA at tt and 1.94 mA at ss_cold (power_sequence bench, ``signoff sim signoff/stim.toml power_sequence --corner tt``). Without DVDD both input pull-downs of a level shifter are off, so the low node of its latch is held by nothing. That node leaked to about 2.3 V, and the output inverter on it conducted in each of the twelve shifters. Fix: a minimum nMOS keeper (W = 0.42, L = 1) from each latch node to AVSS, gated by the other node, so the latch holds both rails without DVDD. A flip still starts when an input pull-down overcomes the pMOS that is on, so the ready replica of stim_enable still flips after the shifters. With DVDD absent, AVDD now draws 7.1 nA at tt, 2.2 nA at ss_cold and 29 nA at ff_hot.

=======  ============================  ===================
corner   enable shifter flips at DVDD  ready rises at DVDD
=======  ============================  ===================
tt       0.97 V                        1.34 V
ss_cold  1.03 V                        1.31 V
ff_hot   0.88 V                        1.36 V
=======  ============================  ===================

Wake-up time
------------

wakeup.settle_us is 24.7 µs at tt, 29.3 µs at ss_cold and 20.8 µs at ff_hot, against the specification's 10 µs (wakeup bench at each corner). The load current follows the bias lines, which settle about 25 µs after enable at tt. On the way the load current overshoots to 1.36 mA at ff_hot (powerdown bench, awake part). Open: the settling and the overshoot of the bias generator.

Charge of the first phase
-------------------------

pulse.charge_mismatch_pct is 2.74 % at tt, 4.32 % at ss_cold and 0.96 % at ff_hot, against the stretch goal of 0.1 % (pulse bench at each corner). The anodic phase starts 14 µs after enable, while the bias lines are still settling, and carries 2.9 % (tt), 4.1 % (ss_cold) and 1.4 % (ff_hot) more than 1022 µA. The cathodic phase is within 0.1 %, 0.4 % and 0.4 % of it, which is the settled full-scale error at each corner. The anodic error at ss_cold leaves 0.9 % of margin on pulse.error_pct. With both phases moved 30 µs later, after the bias lines have settled, the same deck at tt gives 0.0088 % of mismatch (1022.89 and 1022.98 µA), so the balance itself holds. Open: this follows the wake-up time.
