stim: 9-bit current-sink stimulator
====================================

stim is the current sink of a cochlear-implant stimulator on SKY130. It sinks code × 2 µA (code 0 to 511, so 2 µA to 1022 µA in 2 µA steps) through a biphasic H-bridge into an electrode of 1 to 3 kΩ in series with a 1 µF double-layer capacitance. Between pulse trains it is held in a power-down state, from which it wakes up within the specification's 10 µs. All errors are untrimmed.

The sink is a switchable multi-bias active-cascode DAC. Seven binary-weighted nMOS branches of 1 to 64 unit devices share the drain node VX. The gate of each branch is switched to a low bias line VBL when its bit is 0 and to a high line VBH when it is 1. The two upper code bits move both lines over four levels VB1 to VB4, at which one unit carries 1, 2, 3 and 4 ILSB, and a compensation unit M7 on VBL makes segment s start at 128·s·ILSB. Each level is set by a replica of five units and its own amplifier loop. The output cascode MA, driven by amplifier A1, holds VX at VREF (about 0.3 V). MA sits in an isolated p-well with its body on VX, so its impact-ionization current stays inside the loop.

Every analog device is a g5v0d10v5 transistor on AVDD. The control inputs are 1.8 V logic on DVDD and are level-shifted to AVDD inside the macro.

Block diagram
-------------

::

    DVDD domain        AVDD domain
    enable      ──► level shifter ──► stim_enable (DVDD valid) ──► enable_hv ──► stim_bias, Ab1..Ab4
                                                                     │
    stim_channel                                                     ▼
    chan_enable ──► level shifter ─────────────────────────────► stim_and ──► chan_enable_hv (switches, A1, MA, bridge)
    code[8:0]   ──► 9 × level shifter ──► stim_switches ──► gate0..6, gate_low
    anodic      ──► level shifter ──┐
    cathodic    ──► level shifter ──┴──► stim_bridge: ELA, ELB ◄── electrode
                                            │ OUT
                   VREF ──► A1 ──► MA (stim_output): OUT ─► VX ─► M0..M7 (stim_array) ─► AVSS

    bias generator
    IREF ──► stim_bias ──► 5k·ILSB ──► MR1..MR4 ◄─ Ab1..Ab4 + line buffers ─► VB1..VB4 ──► stim_switches
                 │ VREF, bias0           (drain1..drain4, in stim_array)
                 └──────────► A1

stim_sink is one channel (stim_channel) on the bias generator, with the channel's chan_enable tied to DVDD inside the macro. The bias generator and stim_enable will be shared by the channels of the eight-channel macro; each channel owns its level shifters, stim_switches, stim_array with the replicas, A1 with MA, and stim_bridge, and ignores its code and phase inputs while enable_hv or its chan_enable is low.

In the anodic phase the bridge connects ELA to AVDD and ELB to OUT. In the cathodic phase it connects ELB to AVDD and ELA to OUT. While the macro is enabled and no phase is on, a dummy path in stim_bridge carries the sink current from AVDD into OUT, so every phase starts with the sink settled. That current is drawn from AVDD without reaching the electrode, so the code is held at 0 outside a pulse and set a settle interval before its first phase (see Operation).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - avdd
     - supply
     - AVDD
     - Analog supply of the sink, the bridge and the level shifters' outputs.
   * - dvdd
     - supply
     - DVDD
     - Logic supply of the input level shifters. enable_hv is held low while DVDD is below about 1 V.
   * - avss
     - ground
     - both
     - Common ground of both domains.
   * - iref
     - input, current
     - AVDD
     - LSB reference current, 2 µA sourced into the pin. In power-down it flows to AVSS inside the macro.
   * - enable
     - input
     - DVDD
     - High wakes the macro. Low is power-down, in which every bias line is held at AVSS and every bridge switch is open.
   * - anodic
     - input
     - DVDD
     - Anodic phase: ELA to AVDD, ELB to the sink.
   * - cathodic
     - input
     - DVDD
     - Cathodic phase: ELB to AVDD, ELA to the sink.
   * - code0 to code8
     - input
     - DVDD
     - Sink code, code0 the least significant bit. The sink current is code × IREF.
   * - ela
     - analog
     - AVDD
     - Electrode terminal A.
   * - elb
     - analog
     - AVDD
     - Electrode terminal B.

The macro is the SPICE subcircuit stim_sink (spice/stim_sink.spice), with the pins in the order avdd, dvdd, avss, iref, enable, anodic, cathodic, code0 to code8, ela, elb.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 8 25

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - AVDD
     - 4.5
     - 5.0
     - 5.5
     - V
     -
   * - DVDD
     - 1.6
     - 1.8
     - 1.95
     - V
     - logic inputs swing to DVDD
   * - Temperature
     - −10
     - 25
     - 85
     - °C
     -
   * - IREF
     - 1.6
     - 2
     - 2.4
     - µA
     - sets ILSB
   * - Electrode access resistance
     - 1
     -
     - 3
     - kΩ
     - in series with the capacitance
   * - Electrode double-layer capacitance
     -
     - 1
     -
     - µF
     -
   * - Phase length
     -
     - 50
     -
     - µs
     -
   * - OUT during a phase
     - 0.6
     -
     - AVDD
     - V
     - compliance of the sink

Every figure below is simulated at three corners of process, supply and temperature. The testbenches source IREF through 1 GΩ in parallel with 1 pF and drive every logic input through 1 kΩ with 5 ns edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - AVDD
     - DVDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 5.0 V
     - 1.8 V
     - 25 °C
     - typical
   * - ss_cold
     - ss
     - 4.5 V
     - 1.6 V
     - −10 °C
     - high
   * - ff_hot
     - ff
     - 5.5 V
     - 1.95 V
     - 85 °C
     - low

At code 511 the electrode takes about 3.1 V at the end of a 50 µs phase into 3 kΩ and 1 µF, which leaves OUT above the 0.6 V compliance floor at 4.5 V. The pulse figure shows OUT during both phases.

Electrical characteristics
--------------------------

Every bench of the sink simulates the schematic netlists of the leaf cells with the drawn unit array (stim_array) extracted by Magic with its capacitance and wire resistance (RC). The sign-off tables call these figures schematic, because every other block is. The rest of the macro is not drawn, so no figure comes from an extracted layout of the whole macro. The model rows come from the Python model of code errors, and the sequencer rows from its RTL in Icarus and its gate-level netlist after the stock OpenROAD flow.

The limits are the specification's, and the rows marked as project rows are the project's own. A stretch row is printed and gates nothing.

.. include:: characteristics.rst

Linearity
~~~~~~~~~

The DNL and endpoint INL are taken over all 512 codes with OUT held at 0.6 V and at AVDD. The LSB is the endpoint LSB, (I(511) − I(0)) / 511, so the INL is zero at codes 0 and 511. The model's curve at each corner comes from the model bench at that corner.

.. image:: datasheet_linearity.png
   :width: 100%

Under mismatch the INL at the segment steps is set by the five-unit replicas and the IREF input mirror, not by the units. Over 20 samples at tt it goes beyond ±2 LSB (Matching table). That project row is not met, and its three recorded attempts are in the failure log.

Output resistance
~~~~~~~~~~~~~~~~~

The output resistance is taken by an AC analysis at each DC point of OUT, at codes 64 and 511. OUT = 0.6 V is the low end of the compliance, where MA has the least voltage across it. The table gives the lowest point of each corner.

.. image:: datasheet_output_resistance.png
   :width: 100%

Biphasic pulse
~~~~~~~~~~~~~~

The pulse bench drives the macro from the sequencer, co-simulated in Icarus on a 1 MHz clock, whose outputs reach the pins through bridges with 5 ns edges and 1 kΩ. In the first case a start request wakes the sink, and 14 cycles after enable, the sequencer's least wake-up wait, it drives two 50 µs phases at code 511, anodic first, with 5 µs between them, into 3 kΩ and 1 µF. The second case runs a train of two cathodic-first pulses of 20 µs phases with only the dead time of one cycle between the phases and the least rest of 6 cycles between the pulses, which keeps the bench short and weighs the phase edges more than 50 µs phases would. Both are judged by the same rows, and only the first is plotted. A third case runs a train like the second, anodic first, at code 448 and then code 16, so the code moves from 448 to 16 on one edge, 5 cycles before the second pulse. Only charge_balance judges it, because the function rows hold code 511. Its second pulse misses the stretch limit, with 0.111 % between the phases at tt and 0.127 % at ss_cold, because the electrode floats between pulses at the common-mode voltage that the previous phase left, and the first phase charges the bridge's electrode nodes from there through the electrode (about 1 pC, see the failure log). Two more cases run the first phase of the first case alone at codes 0 and 191, and with the first case they give the pulse INL against the DC INL.

.. image:: datasheet_pulse.png
   :width: 100%

Wake-up
-------

When enable rises, stim_bias starts the IREF mirror and the four replica loops, which charge their bias lines, and A1 brings VX to VREF. The wake-up time runs from the enable pin to the last time the load current is more than 1 LSB from its final value, which is its mean from 40 to 60 µs after enable, at code 511 into 3 kΩ and 1 µF. The bias start-up time runs from enable until every bias level stays within 0.5 mV of its final value.

.. image:: datasheet_wakeup.png
   :width: 100%

The wakeup bench asserts the anodic phase 1 µs before enable, so the load sees the whole start-up. The load current overshoots its final value while the loops settle. Its peak and the charge delivered above the final current are in the table of characteristics. With no phase asserted during the wake-up, the sink current flows through the dummy path of the bridge instead of the electrode, so the first phase should start only after the wake-up time (see Operation). The sequencer keeps the code at 0 through most of its wake-up wait, so it wakes with less load on the bias lines than this bench.

Operation
---------

Power-up
~~~~~~~~

AVDD and DVDD can come up in either order. While DVDD is below the level at which every level shifter can flip, stim_enable holds enable_hv low, so a shifter that settles high without DVDD cannot drive current into the electrode. enable, anodic and cathodic should be held low until both supplies are up.

Pulse train
~~~~~~~~~~~

#. Raise enable with code 0 and both phase inputs low.
#. Set the code of the pulse at least the settle interval (5 µs) before its first phase, and no earlier than the wake-up time after enable.
#. Assert the first phase for the phase length, then release it.
#. After the interphase gap, assert the other phase for the same length, with the code unchanged.
#. At least one clock cycle after the second phase is released, set the code back to 0.
#. Repeat from step 2 for every pulse of the train, then drop enable to return to power-down.

The code must be 0 whenever the macro is awake outside a pulse. While no phase is on, the dummy path of stim_bridge carries the whole code current from AVDD into OUT, which keeps the sink settled for the next phase but is drawn from the supply without reaching the electrode. During the settle interval and the gap the macro therefore draws code × ILSB from AVDD on top of its quiescent current, for example 1022 µA more at code 511. At code 0 with no phase on it draws its quiescent current alone, 282.5 µA at tt (quiescent bench, schematic with the array RC, CI run of commit 5427682). In the pulse bench at tt in the same run the second pulse of the two-pulse train at code 511 draws 58.7 nC from AVDD over its 47 µs window and delivers 40.8 nC to the electrode.

The sequencer follows these rules. It keeps the code at 0 through the wake-up wait and every rest, loads each pulse's code SETTLE = 5 cycles before its first phase, holds it through the gap and clears it DEAD = 1 cycle after the second phase. Its first phase comes WAKE_MIN = 14 cycles after enable at the least, which is 14 µs at a 1 MHz clock. The settle interval was sized at ss_cold, where MA's gate and the bias lines come within 0.5 mV of their final values 3 µs after a change from code 0 to 511 and within 0.1 mV 2 µs after a change from 448 to 16 (scratch transients with no phase on, outside CI, schematic with the array RC; the first on the files of commit 1c5b6c5, as the failure log records). The wake-up wait was sized at the low end of IREF (next section).

anodic and cathodic must never be high together. A change of code during a phase has not been simulated.

IREF range
~~~~~~~~~~

ILSB follows IREF, and so does every bias current of the sink, so the wake-up is slowest at the low end of IREF. The project row wakeup_iref_low holds the wake-up at code 511 into 3 kΩ and 1 µF with IREF at 1.6 µA at ss_cold to the sequencer's least wait of 14 µs; it takes 10.2 µs (CI run of commit 5427682, schematic with the array RC). IREF above 2 µA speeds every bias current up and has not been simulated beyond the corners' nominal 2 µA.

Loss of DVDD
~~~~~~~~~~~~

If DVDD falls below about 1 V while the macro is enabled, stim_enable drops enable_hv, so the level shifters cannot hold the last code and phase on the electrode. The electrode current from 10 µs after DVDD crosses 1 V is in the table of characteristics.

Phase sequencer
---------------

The phase sequencer is the SystemVerilog module stim_sequencer on sky130_fd_sc_hd. It runs from the system clock with an asynchronous active-low reset and drives enable, the phase inputs and the code of the macro. A rising edge on start begins a train of biphasic pulses. The module has three parameters, WAKE_MIN = 14, DEAD = 1 and SETTLE = 5, all in clock cycles.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - width
     - meaning
   * - clk
     - input
     - 1
     - clock, 1 MHz from the bench
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - start
     - input
     - 1
     - a rising edge starts a train while busy is low
   * - cathodic_first
     - input
     - 1
     - the cathodic phase leads every pulse of the train when high
   * - train
     - input
     - 8
     - pulses in the train (0 gives one pulse)
   * - wake_cycles
     - input
     - 8
     - cycles from enable to the first phase, raised to WAKE_MIN
   * - phase_cycles
     - input
     - 8
     - length of each phase (0 gives one cycle)
   * - gap_cycles
     - input
     - 8
     - cycles added to DEAD between the two phases of a pulse
   * - rest_cycles
     - input
     - 8
     - cycles between pulses, raised to DEAD
   * - code_in
     - input
     - 9
     - code of the next pulse
   * - enable
     - output
     - 1
     - powers the sink up, high for the whole train
   * - anodic
     - output
     - 1
     - anodic phase
   * - cathodic
     - output
     - 1
     - cathodic phase
   * - code
     - output
     - 9
     - code to the DAC, steady through every pulse and 0 outside pulses
   * - busy
     - output
     - 1
     - a train is running, equal to enable

The clock edge that accepts start also samples train, wake_cycles, phase_cycles, gap_cycles, rest_cycles and cathodic_first, which are then held for the whole train. A rising edge of start while busy is high is ignored, and so is a start that is already high when reset is released.

.. list-table:: Timing, in clock cycles
   :header-rows: 1

   * - from
     - to
     - cycles
   * - first clock edge with start high after it was low, while idle
     - enable and busy asserted, code held at 0
     - 0 (same edge)
   * - enable asserted
     - first phase asserted
     - max(wake_cycles, WAKE_MIN)
   * - code loaded from code_in
     - first phase of the same pulse asserted
     - SETTLE
   * - phase asserted
     - phase released
     - max(phase_cycles, 1)
   * - first phase released
     - second phase asserted
     - DEAD + gap_cycles
   * - second phase released
     - code cleared to 0
     - DEAD
   * - second phase released
     - first phase of the next pulse asserted
     - max(rest_cycles, DEAD + SETTLE)
   * - second phase of the last pulse released
     - enable and busy released
     - DEAD

A train of N pulses therefore keeps enable high for max(wake_cycles, WAKE_MIN) + N·(2·max(phase_cycles, 1) + DEAD + gap_cycles) + (N − 1)·max(rest_cycles, DEAD + SETTLE) + DEAD cycles. The code is 0 whenever enable is high outside a pulse, and a pulse's code is held from SETTLE cycles before its first phase to DEAD cycles after its second. When the rest is exactly DEAD + SETTLE, the clear and the next load fall on the same edge, and the code moves straight from one pulse's code to the next. With the defaults and the 1 MHz clock the first phase comes at least 14 µs after enable and 5 µs after its code.

WAKE_MIN must exceed SETTLE, and DEAD and SETTLE must be at least 1, because the counter loads subtract one from them.

The rows of the self-checking bench, the reset test in Icarus and the flow are in the Sequencer table of the characteristics. The pulse bench runs the sequencer in Icarus through ngspice's d_cosim together with the transistor-level macro, so the function rows at every corner are judged with the logic in the loop.

Model of code errors
--------------------

The Python model predicts the sink current of every code from per-branch and per-segment simulations at each corner. Its DNL and endpoint INL at each corner, and its largest INL difference from a transistor sweep at tt, are in the Model table of the characteristics. The model's curves are drawn over the transistor sweeps in the linearity figure.

Layout
------

Only the unit array is drawn. It holds the 148 active units (M0 to M7 and four replicas of five units) common-centroid in 8 rows of 27 units with a ring of dummies, and it is 176.6 µm by 227.0 µm (0.040 mm²). The other blocks are schematics, so the area of the whole macro is not known. The array passed DRC and LVS in its own configuration (signoff/stim_array.toml, SIGNOFF PASS) in the CI run of commit 5427682 that the README records. Its bench array_ratio and its extracted figures are in the description of the array layout.

.. image:: datasheet_layout.png
   :width: 70%

Not covered
-----------

The following were not simulated, and no figure above stands for them:

- an extracted layout of the whole macro, or of any block but the unit array;
- a change of code during a phase;
- mismatch at corners other than tt, or more than 20 samples;
- noise.
