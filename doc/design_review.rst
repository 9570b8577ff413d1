Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and the plan, and a second set of cases was worked through the plan later. Each finding below was worked as a concrete case, the plan was changed where it held, and no limit was eased. The last column names the run or test that covers the finding, or the part it comes with.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Impact ionization in MA at code 511 and OUT at AVDD puts several percent of the drain current into the body. With the body on AVSS that current bypasses VX and the loop, and the output resistance falls to tens of kilohms.
     - fatal
     - MA sits in an isolated p-well with its body on VX, so the substrate current returns into VX. stim_output has an avdd port for the deep n-well.
     - Row output_resistance at every corner, OUT from 0.6 V to AVDD. The comparison with the body on AVSS is the make target ``rout-body-avss``, outside CI, recorded in the README.
   * - R2
     - A single-unit replica passes its mismatch to all 127 units of its level, which puts the median die above 2 LSB of endpoint INL.
     - serious
     - The plan's 5 by 5 series-parallel replica failed in simulation (see the failure log). Each replica is five parallel units at a unit's own bias, so its mismatch is the unit's divided by the square root of five.
     - The model's record of endpoint INL over 20 mismatch samples at tt (``make mismatch-inl``, README): the standard deviation of the largest INL magnitude is 1.51 LSB, against the plan's budget of 0.7 LSB, which five-unit replicas do not meet.
   * - R3
     - Each replica loop has two high-impedance nodes (VBk and drainK) and no compensation, so its phase margin is 0 to 10 degrees.
     - serious
     - A compensation network between VBk and drainK in stim_bias, sized with the line loaded by the replica gates alone and by all 128 unit gates.
     - Row replica_stability (bench replica_loop) at every corner, and row wakeup.
   * - R4
     - A replica amplifier with swapped inputs latches VBk at a rail within a microsecond, which a plain "within 0.5 mV of final" settling test passes.
     - serious
     - bias_startup prints the run length instead of the settling time unless every drainK ends within 10 mV of VREF and VB1 < VB2 < VB3 < VB4.
     - Planted fault ``replica_inputs_swapped``, which row bias_startup catches at every corner: with the line drivers of stim_bias, drain4 runs to about 3 V instead of VREF, so the drain check fails (``signoff sim`` on a patched copy).
   * - R5
     - Benches drove the _hv inputs of stim_dac from the 1.8 V supply, so at ss_cold the gate switches never close and the rows measure nothing.
     - serious
     - Every stim_dac bench drives the _hv inputs from AVDD through 1 kohm with 5 ns edges.
     - Each stim_dac bench logs VX and VREF in its enabled state.
   * - R6
     - Exchanging the gates of one M5 and one M6 unit leaves an isomorphic netlist, so the planted layout fault escapes LVS.
     - serious
     - The layout fault puts one M6 unit on gate5 (63 and 33 devices).
     - Planted fault m6_unit_on_gate5 in signoff/stim_array.toml, a patch to the layout script that LVS catches.
   * - R7
     - M7 on the wrong line adds exactly 1 ILSB at every code and moves no row.
     - serious
     - The second circuit fault holds the gate switch of branch 1 on VBL.
     - Planted fault ``branch1_on_vbl``, which project row model_dnl catches at every corner: the model's branch-1 current drops to zero and its DNL reaches -2.0 and +2.0 LSB (``signoff sim`` on a patched copy, tt and ff_hot).
   * - R8
     - With AVDD up and DVDD absent the shifters settle by mismatch, so enable_hv and a phase can come up high with a random code and drive DC into the electrode.
     - serious
     - stim_enable holds enable_hv low until DVDD is valid, and stim_bridge opens every switch without enable_hv.
     - Rows power_sequence_electrode and power_sequence_supply at every corner.
   * - R9
     - Vdsat grows hot, because mobility falls with temperature, so the 0.2 V Vdsat limits must hold at 85 C, not at -10 C.
     - minor
     - Unit and MA sizes are set at 85 C.
     - Row output_resistance at OUT = 0.6 V, ff_hot.
   * - R10
     - stim_bridge had no enable_hv and stim_output no avdd, so an asserted phase closed S1 and S4 in power-down and MA's gate could not be clamped.
     - minor
     - enable_hv reaches stim_bridge, and avdd reaches stim_output.
     - Row powerdown, run with code 511 and the anodic phase asserted.
   * - C1
     - ss, -10 C, AVDD up, DVDD at 0, with the enable and phase shifters latched high. DVDD rises slowly. A detector that lets go near 1 V releases enable_hv while the shifters' 5 V pull-downs cannot yet overpower the latched pMOS, so up to 1 mA of DC flows through the electrode.
     - serious
     - DVDD-valid comes from a deliberately weaker replica shifter, which flips only after the real shifters can.
     - Rows power_sequence_electrode and power_sequence_supply at every corner. The bench starts every level shifter latched in the state that drives the electrode, ramps AVDD over 1 ms with DVDD at 0, then ramps DVDD over 1 ms with every input low. The enable shifter flips at 0.88 to 1.03 V of DVDD and the ready replica at 1.31 to 1.36 V.
   * - C2
     - The rows for DNL, INL and output resistance ask for the extracted array, but they stand in a configuration of kind models and pass on the schematic. Metal resistance in the units' AVSS path but not the replicas' would leave about 2 LSB of endpoint INL unseen.
     - serious
     - linearity and output_resistance will be run at every corner with the extracted array and its wire resistance, against the same limits.
     - The array is drawn, and every bench of signoff/stim.toml simulates it extracted with its capacitance and wire resistance. Rows dnl, inl and output_resistance at every corner, and row array_ratio of signoff/stim_array.toml.
   * - R11
     - A point of the linearity sweep costs about 1 s, because signoff runs ngspice in HSPICE compatibility mode, in which every dc point is a cold operating point, and a cold point of stim_dac ends in gmin stepping. On a loaded machine all three linearity runs reached their 30 minute limit.
     - serious
     - Bisected at tt with the direct Newton attempt restored. The array, the switches, stim_output and the OTA alone converge directly. The cascoded current legs of stim_bias and of the amplifiers cycle by tens of volts between iterations from ngspice's initial junction voltages, and at low codes with OUT at AVDD so does A1 with MA's gate. Every dc bench of stim_dac now first solves one operating point of its own (code 64, gmin stepping) and starts every point from nodesets of the nodes of stim_bias, the five amplifiers, MA's gate and VX (benches/dac_state.py). ngspice applies nodesets at every point of a dc sweep. Every point then converges directly in about 30 iterations, with the tolerances unchanged. The sparse solver is kept, because KLU with the nodesets failed every homotopy at one point at ff_hot (see the failure log).
     - The dc benches of signoff/stim.toml at every corner and in every mismatch sample (linearity prints how many points fell back to gmin stepping, none at tt), and the tests of benches/dac_state.py. The seconds a point are in the README.
   * - R12
     - A pulse at code 127 (tt, 3 kohm and 1 uF) delivered 256.6 and 257.2 uA, 1.3 to 1.6 LSB above the DC transfer. The settled phase current was 253.77 uA, within 0.12 LSB of 127 x 2 uA, so the DC transfer was right and the excess was a charge of about 170 pC at the start of each phase, when OUT and VX came up from 0 V.
     - serious
     - The dummy path of R17 keeps OUT and the sink settled between phases.
     - Project row pulse_transfer at every corner, from the first phase of three cases of the pulse bench at codes 0, 191 and 511: endpoint INL at code 191 of the phase mean against that of the settled phase current, within 0.25 LSB (0.345 LSB before the dummy path, 0.0053 LSB after it, tt).
   * - R13
     - With a phase asserted when enable rises (wakeup bench, code 511 into 3 kohm and 1 uF, schematic with the array RC, signoff sim at tt on commit b63bda6 with the peak printed), the load current overshoots to 1374 uA against 1021 uA final, and 0.55 nC flows above the final current. While VBk is still below threshold the Miller capacitor lifts drainK, and the loop then holds VBk about 30 mV high until the replica has discharged drainK.
     - serious
     - Each drainK capacitor at 60 % and each Miller capacitor at 1.2 times its former area, which brings the peak to 1222 uA at tt and the wake-up to 7.58 us, with the phase margin and the wake-up at ss_cold improved (schematic with the array RC, CI run of commit 6431e0b, and the failure log). The rest does not reach the electrode, because the sequencer asserts no phase before max(wake_cycles, WAKE_MIN) cycles after enable rises, and holds the code at 0 until SETTLE cycles before the first phase (WAKE_MIN = 14 and SETTLE = 5 cycles of the 1 MHz clock since R23 and R24; WAKE_MIN was 10 cycles when this fix was made).
     - The wakeup bench prints the peak load current and the charge above the final current at every corner, which the datasheet lists. Rows wakeup, replica_stability and bias_startup at every corner. The sequencer bench checks the cycles from enable to the first phase against its reference model, and the pulse bench runs the sequencer in the loop at every corner.
   * - R14
     - 20 fixed-seed mismatch samples at tt (schematic, OUT at 0.6 V): endpoint INL at codes 128, 256 and 384 from -4.3 to +4.7 LSB, standard deviation 1.77 LSB, 14 of 60 values outside 2 LSB. A replica's error is a gain error of every unit on its level, and the binding INL row runs without mismatch.
     - serious
     - Not fixed. The IREF input mirror was rebuilt (W = 4, L = 20) and the spread fell only to 1.66 LSB. Ten-unit replicas gave 1.21 LSB at 378 uA of quiescent current, over the 300 uA limit. Code 384 needs about 0.13 % on each of levels 3 and 4, which takes about 100 units a replica and 2 mA (failure log, three attempts). The drawn array keeps five-unit replicas.
     - Project row inl_level_mismatch (20 samples, against the specification's 2 LSB), pending with its best figure.
   * - R15
     - AVDD up, DVDD and every input falling 15 µs into an anodic phase at code 511 (tt). The keepers hold every shifter and the ready latch clears only by leakage, so 1021 µA still flows 1 ms later.
     - serious
     - stim_enable pulls a detector node up while enabled and holds it low from DVDD. Below about 1 V of DVDD the node clears the ready latch, so enable_hv falls within a microsecond. The power-up behaviour of C1 is kept, because ready still rises only at 1.31 to 1.36 V.
     - Row dvdd_loss_electrode at every corner, with DVDD falling over 1 µs and over 100 µs. Rows power_sequence_electrode, power_sequence_supply, quiescent and powerdown.
   * - R16
     - In the same samples the endpoint LSB spans 1.873 to 2.188 uA, standard deviation 3.79 %, worst +9.4 %. The IREF input mirror (W = 8, L = 2) sat below threshold, where its matching does not improve with width.
     - serious
     - MNR and MNP at W = 4, L = 20, the OTA and follower biases on their own diode fed from the pMOS mirror, so the long devices carry no large gate load. The spread falls to 0.92 % (worst +1.21 %, -1.79 %), short of the 0.5 % target. With the array's wire resistance the same samples give 0.76 % (CI run of commit cc46ab9). A stacked input mirror drawn in the schematic gave 0.62 %, because the replicas, offsets and pMOS outputs alone give about 0.5 % (see the failure log).
     - Project row full_scale_mismatch (20 samples, against the specification's 5 %). The 0.5 % target stays pending as full_scale_spread.
   * - R17
     - Code 511 with the cathodic phase 20 ns after the anodic one (tt). With no phase on, OUT and VX fall to 0 V and A1 drives MA's gate to AVDD, so each phase starts unsettled and the two phases differ by 0.31 %.
     - serious
     - A dummy path in stim_bridge carries the sink current from AVDD into OUT while neither low-side switch is on, switched by the low-side drives themselves.
     - The second case of the pulse bench, two cathodic-first pulses with no gap beyond the sequencer's dead time of one clock cycle, judged by rows function, function_typical and charge_balance at every corner. Row wakeup.
   * - R18
     - MA's p-well junction is an ideal capacitor (CDPW), which the specification allows only as a wire load.
     - minor
     - None yet. The PDK's pw2dn junction model has a series resistance of about 1e-12 ohm that breaks KCL at VX with or without a series resistor, and the diodes whose series resistance can be set are other junctions (see the failure log).
     - Listed in signoff/pending as pwell_junction.
   * - R19
     - At ss_cold (4.5 V, -10 C) the input mirror cascode MNCP of stim_bias sits in its linear region with 3 mV across it, because the pMOS diode pair MPR and MPRC holds pcas at 0.74 V, and ncasp then follows pcas instead of being held by MNCP. MNP stays saturated with 0.48 V of margin, and the MNP to MNR ratio stays within about 0.3 % of nominal. Found in the operating points of the stacked-mirror trial (code 511, OUT at 0.6 V, committed stim_bias schematic, array RC, scratch decks on the signoff header of each corner).
     - minor
     - None yet. MNCP's gate bias must come down, or the drop across MPR and MPRC must shrink, so that MNCP keeps its saturation voltage at every corner.
     - Rows function at ss_cold (0.47 %, against 0.13 % at tt) and bias_startup, wakeup and replica_loop at ss_cold, which are met. Listed in signoff/pending as input_cascode_headroom.
   * - R20
     - The model of code errors lies above stim_dac at the segment end points by 0.020, 0.040 and 0.089 LSB at codes 255, 383 and 511 at tt (0.149 LSB at ff_hot; model against the schematic with the array RC, signoff sim of the model bench at commit 5a15e86). Each branch is simulated alone, so a loss that grows with the total current, such as a source resistance shared by the units, is not in its parameters.
     - minor
     - None. The endpoint INL removes most of it, and the model's INL stays within 0.034 LSB of the transistor sweep at tt (CI run of commit 6431e0b).
     - Row model_agreement at tt (bench model, largest difference between model and transistor INL over 512 codes).
   * - R21
     - The architecture buffers the sequencer's outputs into the level shifters with transistor-level sky130_fd_sc_hd cells. The pulse bench drives the macro's logic pins from the co-simulated sequencer through bridges with 5 ns edges and the same 1 kohm source as every other bench, and no standard cell is simulated at transistor level.
     - minor
     - None. The macro's inputs see the same edges and source impedance as in the benches of the sink. The sequencer's cells are judged by the flow's timing at the slow and fast corners.
     - The pulse bench at every corner (rows function, function_typical and charge_balance), and rows sequencer_slack and sequencer_routing.
   * - R22
     - The sequencer's counter loads subtract one from DEAD, so DEAD = 0 would wrap them, and train = 0 gives one pulse.
     - minor
     - DEAD is a parameter of at least 1, and the datasheet and README give both rules.
     - The sequencer bench runs DEAD = 1 and DEAD = 3, and checks every train length it draws against its reference model.
   * - R23
     - With enable high and no phase on, at code 511, the macro draws 1303 uA at tt and 1309 uA at ff_hot beyond the delivered and reference current (OUT at 4.4 to 4.9 V; a review case on the transistors with the sequencer's old code rule), against the specification's 300 uA quiescent limit, because the dummy path of stim_bridge carries the whole code current from AVDD through MA and the array whenever neither low-side switch is on. The quiescent bench averaged only inside an anodic phase, where the dummy path is off, and the sequencer held the pulse code through the wake-up wait, every gap and every rest, so a train of ten pulses at code 511 with 50 us phases and 100-cycle rests drew about 1.3 uC to deliver 1.02 uC (estimate from that current and the train's timing).
     - serious
     - The sequencer keeps the code at 0 whenever enable is high outside a pulse, loads each pulse's code SETTLE = 5 cycles before its first phase and clears it DEAD cycles after the second, and the least rest is DEAD + SETTLE. The datasheet's Operation gives the same rule, so every phase still starts settled (R12, R17). The settle interval comes from a transient at ss_cold with no phase on, in which MA's gate and the bias lines came within 0.5 mV of their final values 3 us after a change from code 0 to 511.
     - Row quiescent at tt, now judged awake at code 0 with no phase on (282.52 uA) and in the phase at code 511 (282.58 uA), signoff sim of the quiescent bench at commit 7f88c5c, schematic with the array RC. The pulse bench prints each pulse's AVDD charge beside its delivered charge (58.7 nC drawn for 40.8 nC delivered by the second pulse of the train at tt). The sequencer bench checks the code against its reference model in every cycle, and row pulse_transfer (0.0055 LSB at tt, 0.0029 LSB at ss_cold) that the phases still start settled. The CI run of commit 5427682 gives the same quiescent figures. The settle interval and the gap remain states in which the dummy path carries the code current without delivering it, for 5 us before each pulse and for the gap between its phases (1022 uA at code 511); the datasheet's Operation states it, and the pulse bench's AVDD charge of each pulse counts the part of it that falls inside the pulse's window.
   * - R24
     - With IREF at 1.6 uA (20 % low) at ss_cold the wakeup bench settled in 10.27 us, against 8.03 us at 2 uA, because every bias current scales with IREF, while the sequencer asserted the first phase exactly WAKE_MIN = 10 cycles after enable.
     - minor
     - WAKE_MIN is 14 cycles, and the datasheet gives IREF as 1.6 to 2.4 uA.
     - Project row wakeup_iref_low: the wakeup bench at IREF 1.6 uA at ss_cold, at most 14 us (10.23 us, signoff sim at ss_cold, commit 7f88c5c, schematic with the array RC). The sequencer bench checks the wait from enable to the first phase against its reference model.
   * - R25
     - Two anodic-first pulses of 20 us phases with gap and rest of the least length, the code changed on the edge that releases the first pulse: 448 to 16 at ss_cold left the second pulse's phases 0.112 % apart, and no bench changed the code.
     - minor
     - Not fixed. The pulse bench has a code-change case (448, then 16 five cycles before the second pulse). With R23's settle interval the second pulse's phases still differ by 0.111 % at tt and 0.127 % at ss_cold, while 2 us after the change MA's gate is within 0.03 mV (tt) and 0.04 mV (ss_cold) of its value at the phase's start. The cause is the electrode, which floats between pulses at the common-mode voltage that the last phase left (3.65 V after code 448 and 5.26 V after code 16 at tt, from which a third pulse at code 16 balances within 0.0054 %; scratch ``signoff sim`` of the code_change case alone at tt and ss_cold, and of the same case with a third pulse at code 16 at tt, on a copy of commit d954e4b whose deck also prints MA's gate and the electrode, schematic with the array RC), so about 1 pC enters through it at the start of the first phase; the bridge has to hold the electrode's common mode between pulses (failure log).
     - The pulse bench's code_change case at every corner, judged by the stretch row charge_balance, which gates nothing: 0.111 % at tt, 0.127 % at ss_cold and 0.0958 % at ff_hot in the CI run of commit 5427682 (schematic with the array RC). Listed in signoff/pending as charge_balance_code_change. A pulse whose phases are not both within 5 % of its case's code prints 1e6 %, so the case fails if code 16 is never loaded. This was run once, by ``signoff sim`` at tt on a scratch copy of commit 5a58f60 whose sequencer bench holds code 448 (pulse 2 printed 1e6 %); no planted bug in CI repeats it.
   * - R26
     - Every substrate tap of the drawn array but the one below the centre column is an island of tap diffusion and li with no contact to metal, so the p-substrate under all 216 sites is tied to avss through one contact. DRC's tap distance rule is geometric and LVS sees one substrate node, so both pass. In the RC extraction the units' substrate terminals lie 1,191 to 2,627 ohm from the avss port.
     - serious for the drawn block
     - Every tap has its mcon to a metal1 strip along its tap row, the nine strips hang off one metal1 trunk at the right edge, and the tree joins the avss spine at exactly one point below the centre column, so no source current flows in it and it closes no loop with the source metal. The gate tracks moved 0.9 µm down the channel to make room.
     - drc and lvs of stim_array (``signoff run signoff/stim_array.toml``, SIGNOFF PASS at commit aa16b72). The RC extraction holds 2,400 resistors against 1,799 before, with every source resistance unchanged (207.2 ohm worst from a unit's source to a replica's source) and the substrate terminals 86.5 to 107.0 ohm from the port (layout/avss_resistance.py). The test of the tap tree on the drawn GDS (tests/test_array_taps.py) fails on the old layout, where 288 of 289 taps have no contact.
   * - R27
     - The train case's first-phase window in the pulse deck ended at the first phase plus 4 us, which took in 3 us of the next phase when the gap is zero (868 uA against 1021 uA settled at tt). No row read it.
     - minor
     - pulse_run.py takes each first-phase mean from the phase drives in the deck's waveform, from the start of the first phase to the start of the next one.
     - tests/test_pulse_run.py (a window that ends at the next phase, garbled and missing waveforms). The train's first phase reads -1020.64 uA against -1020.71 uA settled at tt (signoff sim of the pulse bench, commit 7f88c5c, schematic with the array RC).
   * - R28
     - An aggressor's code change 63 to 64 moves M6's 64 gates (about 14 pF) from AVSS to VB1 and draws 12.7 pC from the line, and chan_enable draws about 26 pC. With 12 µA followers a victim at code 127 loses about 128 pC against the 12.7 pC of 0.1 % of its phase. The dip area is the charge over the driver's output conductance, so more line capacitance does not help.
     - serious
     - Each channel holds its level nodes on precharge lines PRE1 to PRE4 while its gates move (stim_line_select, stim_precharge_buffer): a precharge interval starts at every change of the shifted code and at chan_enable, the gate switches get the code and the enable only after the nodes have left the VB lines, and chan_enable falling opens the nodes from the lines before the gates are pulled down. Line drivers of at least 1 mS belong to the generator for eight channels, which is not in the project yet.
     - Row stim8_crosstalk (benches/stim8_transient.py crosstalk) and the planted fault no_precharge in tests/cases/stim8.toml, not run yet because the generator for eight channels is missing. The kick bench of two channels on the single generator (``make stim8-kick``) compares the precharge with the fault; its figures are not recorded yet.
   * - R29
     - AVSS as a bus along the row lets a far channel's current raise the sources of every channel nearer the pad: about 1.3 LSB of crosstalk at code 255 with a 100 µm metal5 bus, on top of the array's own source tree.
     - serious
     - AVSS is a star in spice/stim8.spice: the generator at the star point, the replica block and each channel on a branch of its own of metal4 and metal5, widths chosen for equal resistance (doc/stim8.rst). The distance from the replica block to the farthest array is given as an unmodelled gradient.
     - Row stim8_crosstalk_dc (benches/stim8_run.py crosstalk) in tests/cases/stim8.toml, not run yet.
   * - R30
     - Eight channels multiply the replica loop's gmR and the line capacitance by eight, so gF·CdK must grow 64 times, and today's generator alone makes stim8 about 160 µA a channel before any driver grows.
     - serious
     - Line drivers of at least 1 mS, gF·CdK at least 64 times the single loop's, a quiescent budget of 2000 µA; part of the generator for eight channels, which is not in the project yet.
     - Rows stim8_replica_stability, stim8_line_conductance and stim8_quiescent in tests/cases/stim8.toml, not run yet.
   * - R31
     - The four replica amplifiers' offsets (3.5 to 5 mV) and the pMOS outputs of the replica currents do not average over channels, so the INL spread stays near 1.0 LSB however many replica units there are.
     - serious
     - Replica amplifiers of at most 1 mV offset (σ) and the eightfold pMOS outputs as separate instances; part of the generator for eight channels, which is not in the project yet.
     - Rows stim8_replica_offset and stim8_inl_mismatch with its standard deviation (stretch row stim8_inl_mismatch_sigma) in tests/cases/stim8.toml, not run yet.
   * - R32
     - One channel costs about 2.5 s a simulated microsecond idle and 8 s under CI load, so a 62 µs wake-up or a 70 µs crosstalk run of eight channels would take 40 to 70 minutes a corner.
     - serious
     - A 5 µs transient of eight channels was timed first (README, Run cost): about 10 s a microsecond with the array extracted with its capacitance. The dc benches start every point from nodesets of their own operating point, the transient benches start from an operating point and judge their wake-up windows only where the wake-up is the figure, and one crosstalk run carries four victims through fifteen event placements.
     - The run cost table of the README, which waits for the complete macro.
   * - R33
     - With 3 kΩ on OUT, MA's output conductance lets the level lines' resonance reach A1's crossover, 24 to 42° at code 511 (array RC).
     - serious
     - 8 kΩ in series with CC.
     - Row cascode_stability, OUT through 1 and 3 kΩ.
