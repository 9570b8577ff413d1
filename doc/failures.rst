Design failures
===============

Each entry names what failed, its cause and the fix. Figures come from schematic simulations at the corner given.

Series-parallel replica
-----------------------

The first array held each replica MRk as a 5 by 5 series-parallel composite of 25 units, which has the unit's W/L at 25 times its area. In a DC comparison at equal gate voltage and 0.3 V of drain voltage (tt, at -10, 25 and 85 C), the composite carried 0.81 to 0.89 of one unit's current in strong inversion and 1.09 in weak inversion. The body effect of the stacked devices, whose sources sit above AVSS, is modelled per device, while a single unit folds it into its bulk-charge factor, so the kit's model does not treat the stack as one long device. Every unit on a level would have carried about 1.2 times its replica's current, which is a 20 % gain error at full scale, and the ratio moved by 2 % from level to level, which is several LSB of endpoint INL. A single long device (W = 100, L = 20) came within 1 to 6 % of the unit, still too far apart for a replica.

Fix: each replica is five units in parallel, every one at a unit's own gate, source, drain and body voltages, and drainK carries 5·k·ILSB. The replica then matches a unit by construction. Its mismatch is the unit's divided by the square root of five instead of by five, so the budget of 0.7 LSB for the spread of endpoint INL over mismatch samples is not expected to hold. That record belongs to the model, which is not built yet, and it stays on the pending list.
