Sequencer ports and timing
==========================

stim_sequencer (rtl/stim_sequencer.sv) has two parameters, WAKE_MIN (default 10) and DEAD (default 1), both in clock cycles. Every output is driven by a flip-flop that is cleared by the asynchronous reset.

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
     - code to the DAC, steady through every pulse and 0 while idle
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
     - enable and busy asserted, code loaded from code_in
     - 0 (same edge)
   * - enable asserted
     - first phase asserted
     - max(wake_cycles, WAKE_MIN)
   * - phase asserted
     - phase released
     - max(phase_cycles, 1)
   * - first phase released
     - second phase asserted
     - DEAD + gap_cycles
   * - second phase released
     - code loaded from code_in for the next pulse
     - 0 (same edge)
   * - second phase released
     - first phase of the next pulse asserted
     - max(rest_cycles, DEAD)
   * - second phase of the last pulse released
     - enable and busy released, code cleared to 0
     - DEAD

A train of N pulses therefore keeps enable high for max(wake_cycles, WAKE_MIN) + N·(2·max(phase_cycles, 1) + DEAD + gap_cycles) + (N − 1)·max(rest_cycles, DEAD) + DEAD cycles. Because the code of every pulse after the first is loaded at the start of the rest before it, the sink has max(rest_cycles, DEAD) cycles to settle on a new code before the next phase. With the defaults and the 1 MHz clock the first phase comes at least 10 µs after enable, which is the wake-up time that the specification allows the sink.
