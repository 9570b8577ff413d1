stim8: eight channels on one bias generator
===========================================

stim8 is the eight-channel version of the stim current sink. Eight channels (stim_channel), each with its own level shifters, gate switches, unit array, A1 with MA and H-bridge, share one bias generator (stim_bias_generator8), one replica block (stim_replica) and one DVDD-valid enable (a level shifter and stim_enable, as in stim_sink). A channel runs while enable and its own chan_enable are high, on its own or together with the others. The macro is the SPICE subcircuit stim8 in spice/stim8.spice, which also holds the estimated wire loads of the floor plan below.

The bias generator drives VB1 to VB4 from the 40-unit replicas of the replica block, and the precharge lines PRE1 to PRE4 from VB1 to VB4. Both sets of lines, VREF and enable_hv run along the row to every channel, and each channel's A1 takes its bias current from an output of its own (bias0_0 to bias0_7). The replicas inside each channel's array carry no current in stim8: their drains are tied to the channel's own AVSS branch and they serve as dummies.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 56

   * - Pin
     - Direction
     - Domain
     - Function
   * - avdd
     - supply
     - AVDD
     - Analog supply of every channel and of the bias generator.
   * - dvdd
     - supply
     - DVDD
     - Logic supply of the input level shifters. enable_hv is held low while DVDD is below about 1 V.
   * - avss
     - ground
     - both
     - Common ground, the star point of the AVSS network.
   * - iref
     - input, current
     - AVDD
     - LSB reference current, 2 µA sourced into the pin, shared by all channels.
   * - enable
     - input
     - DVDD
     - High wakes the bias generator. Low is power-down for the whole macro.
   * - chan_enable_k
     - input
     - DVDD
     - High wakes channel k (A1, switches and bridge) while enable is high.
   * - anodic_k, cathodic_k
     - input
     - DVDD
     - Phases of channel k, as anodic and cathodic of stim_sink.
   * - code_k_0 to code_k_8
     - input
     - DVDD
     - Sink code of channel k, code_k_0 the least significant bit.
   * - ela_k, elb_k
     - analog
     - AVDD
     - Electrode terminals of channel k.

The pins are in the order avdd, dvdd, avss, iref, enable, then for k = 0 to 7 chan_enable_k, anodic_k, cathodic_k, code_k_0 to code_k_8, ela_k and elb_k.

Floor plan
----------

The floor plan below is an estimate for the wire network and the area, and nothing of stim8 beyond the unit array is drawn. The channels stand side by side at a pitch of 220 µm, the unit array's width of 176.6 µm with the bridge and the spacing beside it. Channels 0 to 3 lie left of a centre slot of 400 µm and channels 4 to 7 right of it. The centre slot holds the bias generator, the replica block and the enable, and the AVSS star point, which is the avss pin, lies at its foot. Each array sits at the foot of its channel's column, with the switches, A1, MA, the bridge and the level shifters above it. The lines run along the row in a channel of 40 µm above the columns, and the AVSS branches in a band below them.

The replica block lies at the centre of the row, 970 µm from the centres of the farthest arrays (channels 0 and 7) and about 790 µm from their near edges. A process gradient over that distance shifts the farthest channels' units against the replicas. The kit's mismatch models hold no gradient, so this term is unmodelled, and no figure below includes it.

Wire network
------------

AVSS is a star. The bias generator returns at the star point itself, and the replica block and every channel return through branches of their own, so no channel's current flows where another channel or the replicas take their source potential. Each branch must stay at or below 150 mΩ and within 10 % of the others. A channel's array, the dummy replicas in it and every other block of the channel share the channel's branch. Each branch is metal4 and metal5 of equal width strapped together. It runs from the star point along the band below the row and rises at its channel into the foot of the array, where the array's own metal5 spine begins. The branches of the nearest channels run on top, so that no branch crosses another, and the widths are chosen for equal resistance.

VB1 to VB4 run on metal4, and PRE1 to PRE4, VREF and enable_hv on metal3, all 2 µm wide. Each is a ladder of π sections, one from the centre to channels 3 and 4 (310 µm) and one for each further pitch (220 µm). Each channel's bias0 wire runs on its own from the generator to the channel's A1, as one π section of its length along the row.

The resistors are the kit's metal resistor models (sky130_fd_pr__res_generic_m3, m4 and m5), so the wire resistance follows each corner's resistor setting and the temperature. Their sheet resistances are 46, 46 and 27.5 mΩ per square at 27 °C (high 53, 53 and 32, low 39, 39 and 22), with a first-order temperature coefficient of 3.42e-3 /K for metal3 and metal4 and 3.5e-3 /K for metal5 (the PDK's libs.tech/combined/continuous/parameters_res_nom.spice, parameters_res_high.spice, parameters_res_low.spice and models_resistors.spice). The capacitance to the substrate comes from the area and fringe figures of the PDK's Magic extraction rules (libs.tech/magic/sky130A.tech, nominal): 12.37 aF/µm² and 40.99 aF/µm for metal3, 8.42 aF/µm² and 36.68 aF/µm for metal4. It is the same at every corner.

The network leaves out the resistance of AVDD and DVDD, the coupling between neighbouring lines and the vias. The dc benches below extract the array with its capacitance only, so they also leave out the array's own source metal.

The resistance of each AVSS branch at the three corners and the resistance and capacitance of each line are counted with the area (next section). At 85 °C with high resistors, a crossing outside the three corners, every branch is about 40 % above its figure at tt, about 196 mΩ, and so beyond 150 mΩ. The branches still move together there, so the channels keep their match, but each channel's own bow grows with its branch.

Area
----

The area estimate is the device area of the netlists times 1.5. The device area of a transistor is its gate area plus its drain and source areas (ad and as), and that of a MIM capacitor or a poly resistor its W times L, each times its multiplier. ``make stim8-floorplan`` counts it from build/*.spice and spice/*.spice with layout/stim8_floorplan.py, which writes the area table, the AVSS branch table and the line table into doc/stim8_area.rst and the floor plan figure into doc/stim8_floorplan.png. The drainK MIM capacitors of the replica loops are part of the bias generator. The script needs the netlists of stim_bias_generator8 and stim_replica, so neither file has been written yet, and no area figure is given here.

The AVSS star costs metal as well as devices. Its band holds about 0.72 mm² of metal4 and as much metal5 and reaches about 380 µm below the row, so the row, its bus channel and the band fill a rectangle of about 2160 by 750 µm (1.63 mm²). Only blocks wired in metal3 and below can sit under the band, and MIM capacitors cannot, because their top plates need metal4.

DC benches
----------

Two dc benches run the whole of stim8 with its wire network. The unit array is the drawn one, extracted with its capacitance, and every other block is its schematic. Every channel is enabled in its anodic phase with 3 kΩ from ela_k to elb_k and no capacitor, so each operating point is the settled state of a phase. The logic inputs are held at DVDD or 0 through 1 kΩ, and each channel's code bits come from a code source of its own through 1 kΩ. The sink current of a channel is the current into ela_k, and the LSB is 2 µA.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Bench
     - Points
     - Figures
   * - stim8_crosstalk_dc
     - channel 0 (the end of the row) and channel 3 (next to the star point) each at codes 127, 255 and 511 while the other seven are at code 0 and at code 511, 11 points
     - crosstalk_lsb, the victim's current with the other seven at 511 less that at 0, in LSB
   * - stim8_matching
     - all eight channels at codes 0, 127, 128, 255, 256, 383, 384 and 511, 8 points
     - match_pct, each channel's full scale I(511) − I(0) against the mean of the eight, in %, and inl_lsb, each channel's endpoint INL at codes 127, 128, 255, 256, 383 and 384 against its own endpoint LSB

``python3 benches/stim8_run.py crosstalk`` and ``python3 benches/stim8_run.py matching`` run them as signoff commands. The deck writes each point's code levels and currents to points.txt, and the script checks that every point solved at the codes it set before it prints the figures.

In ngspice's HSPICE mode every operating point is solved from cold, and a cold operating point of stim8 ends in gmin stepping. The script therefore first solves one operating point with every channel at code 255 (benches/stim8_state.sp) and writes nodesets of the bias generator, the lines, the enable and its shifter, and in every channel A1, MA's gate, VX, the shifters of chan_enable and the phases, the enable gate and the bridge's drivers and latches. Every point of the bench starts from them. The code shifters, the gate switches, OUT and the bridge's dummy path are left to Newton, because they follow the code.

The decks also put 1 TΩ from every node to ground (rshunt), the size of gmin, so that Newton settles the nodes that only leakage holds, such as the stacked gates of the bridge. The shunts move no channel's current by as much as 1 nA (0.0005 LSB). Newton needs both. With the bias and amplifier nodes alone and no shunts, every point at ff_hot and the points with the other channels at 511 at ss_cold ended in gmin stepping, and with the channels' logic and bridge added but no shunts, the points at tt did. Both decks use the KLU solver, because Sparse 1.3 spent most of each point reordering the matrix.

No figure of these benches on the finished bias generator and replica block has been recorded yet.
