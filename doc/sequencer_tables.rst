Sequencer ports and timing
==========================

stim_sequencer (rtl/stim_sequencer.sv) has three parameters, WAKE_MIN (default 14), DEAD (default 1) and SETTLE (default 5), all in clock cycles. Every output is driven by a flip-flop that is cleared by the asynchronous reset.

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
