Unit array layout
=================

The unit array stim_array is drawn in Magic by ``layout/stim_array.tcl``, which places copies of one unit from the kit's nfet_g5v0d10v5 generator (W = 20 µm, L = 4 µm, one finger, no guard ring of its own) and draws straight gate, drain and source tracks between them. ``make layout`` writes the flat cell to ``build/stim_array.gds`` and prints the floor plan. Every other block of the sink stays schematic.

.. image:: stim_array_layout.png
   :width: 100%

Floor plan
----------

The 148 active units (M0 to M7 and four replicas of five units) fill 6 rows of 25 sites, and a ring of dummies surrounds them, so every active unit has a unit on each side. Two more dummies fill the outermost inner sites. The array is 8 rows by 27 units at a pitch of 5.71 µm by 28.2 µm, and 176.6 µm by 227.0 µm overall.

Every site is paired with its mirror through the array centre. M0 and M7 take the central pair, the fifth units of the replicas take the next two pairs, and the remaining pairs are dealt nearest first to the group with the largest remaining share, which interleaves the branches and spreads each one evenly from the centre outwards.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Centroid from the array centre
   * - M1 to M6, dummies
     - 2 to 64, 68
     - 0
   * - M0, M7
     - 1 each
     - 14.1 µm below and above (half a row)
   * - MR1 to MR4
     - 5 each
     - 1.14 µm across and 2.82 µm along the rows

The number of units in a replica is the variable ``replica_units`` at the top of the script. The schematic follows it by hand: the bus widths of MR1 to MR4 and the mult of MD, which must equal the dummy count that ``make layout`` prints.

Wiring
------

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Port label
   * - gate0 to gate6, gate_low, vb1 to vb4
     - metal2 track for each net in the channel above every row, metal3 riser at the left edge
     - metal3, foot of the riser
   * - vx
     - metal3 band over every row, one 3.7 µm metal4 strap down the centre column
     - metal4, top of the strap
   * - drain1 to drain4
     - metal3 track over every row, metal4 riser at the right edge
     - metal4, foot of the riser
   * - avss
     - via stack from every source to a 7.6 µm metal5 row, rows joined by a 6 µm metal5 spine through the centre column
     - metal5, centre of the spine

Avss and vx are trees with no loop, because Magic's resistance extraction turns every loop of metal, li or tap diffusion into dense links between device terminals, and every dc point of the sink solves that network.

The substrate taps are squares of 0.5 µm at a pitch of 5 µm in one row below the array and one above every row of units, within the 15 µm of LU.2 from every unit. Every tap has its licon, li and mcon, and the taps of a row share a metal1 strip. The strip runs above the gate stubs, so the gate tracks start 10.7 µm above the unit centre to leave it room. The nine strips hang off one metal1 trunk at the right edge, and this tap tree meets avss only at the foot of the spine, through the via stack of one more tap below the centre column. No source current flows in the tap tree, and it closes no loop with the source metal.

Results
-------

``signoff run signoff/stim_array.toml`` passes DRC in the kit's KLayout deck and in Magic's full rules, matches the schematic in netgen and catches the planted fault (one M6 unit on gate5). The extracted netlist holds 216 devices, 2,400 resistors and 602 capacitors on 865 nodes, against 1,799 resistors on 850 nodes while every tap but the centre one was an island of its own (``signoff run signoff/stim_array.toml``, the netlist that pex writes, at commit 1c5b6c5 and at commit e6e2f59). The tap tree and the units' substrate terminals form 42 of the nodes and 601 of the resistors, which Magic links almost all to one another, and they meet the rest of avss in one node.

Bench array_ratio holds every gate at 0.95 V and every drain at 0.3 V (VREF). A branch current is the drop in the vx current when that branch alone is released, so it includes the change in the shared avss drop, and a replica current is read on its own drain. Each is compared with its unit count times the mean unit (the vx current over 128).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean unit
     - M0 to M6
     - MR1 to MR4
   * - tt
     - 7.08 µA
     - -0.067 % to -0.014 %
     - 0.006 % to 0.020 %
   * - ss_cold
     - 3.47 µA
     - -0.041 % to -0.001 %
     - -0.001 % to 0.009 %
   * - ff_hot
     - 12.94 µA
     - -0.125 % to -0.064 %
     - 0.043 % to 0.057 %

With the extracted array in place of the schematic, output_resistance gives 3,121 MΩ at its worst point at tt (3,179 MΩ on the schematic) and bias_startup 4.83 µs (4.74 µs). Every dc point costs about four times as long as on the schematic, so output_resistance takes 9.1 minutes at tt against 2.5.

The tap tree leaves the sink's dc figures as they were. At tt, with the other blocks as schematics, linearity gives a DNL of -0.00303 to +0.00089 LSB and an endpoint INL of 0 to 0.0256 LSB, within 0.00001 LSB of the same bench on the layout of commit 1c5b6c5, and output_resistance gives 3,125 MΩ at its worst point, as in the CI run of commit 6431e0b (``signoff sim signoff/stim.toml linearity --corner tt`` and ``output_resistance``, commit e6e2f59). A point of the sweep costs about 13 % more with the tree. Run side by side on one ngspice process each, codes 128 to 255 at both OUT levels took 237.8 s with the tree and 210.5 s with the islands (the decks of those two linearity runs, at a machine load of about five), and the linearity logs gave 0.62 to 0.94 s a point against 0.54 to 0.72 s. It does move three figures of transient and small-signal benches, by the difference between the CI run of commit 5427682 and runs of the same benches on the channel level without the tree (schematic with the array RC): the wake-up at tt from 7.59 to 7.35 µs and at ff_hot from 7.74 to 7.43 µs, the power-down current at ff_hot from 0.060 to 0.0625 µA, and the least replica loop margin at ss_cold, loop 2 with all 128 unit gates on its line, from 73.8° to 69.0°, with its gain margin unchanged at 8.55 dB.

``layout/avss_resistance.py`` reads the extracted netlist and gives the avss resistance between sources (``python3 layout/avss_resistance.py build/extracted/stim_array.spice`` after ``signoff extract signoff/stim_array.toml stim_array``). About 103 Ω of it lies between each source terminal and its via stack, where Magic puts the terminal at one point of the 20 µm source strip, and it is the same in every unit. The metal beyond differs by less than 0.6 Ω from source to source. The figures come from the extraction of commit e6e2f59, and all but the last are the same with the taps as islands, where the substrate terminals lay 1,191 to 2,627 Ω from the port.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - worst unit to replica source resistance
     - 207.2 Ω
   * - unit sources to the avss port
     - 103.15 Ω to 103.68 Ω
   * - replica sources to the avss port
     - 103.16 Ω to 103.58 Ω
   * - spread of source potentials, 8 µA in every unit
     - 108 µV
   * - mean unit minus mean replica source potential
     - 2.8 µV
   * - substrate terminals to the avss port
     - 86.5 Ω to 107.0 Ω
