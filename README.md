# stim: 9-bit current-sink stimulator macro

stim is the current sink of a cochlear-implant stimulator on SKY130. It sinks code × 2 µA (code 0 to 511, so 2 µA to 1022 µA) through a biphasic H-bridge into a 1 to 3 kΩ electrode with a 1 µF double-layer capacitance, with a power-down state between pulse trains and a defined wake-up. Every analog device is a g5v0d10v5 on AVDD (4.5 to 5.5 V), and the control inputs are 1.8 V logic on DVDD.

The sink is a switchable multi-bias active-cascode DAC, after the current source of Guo, Lee and Loizou (A 9-Bit Configurable Current Source with Enhanced Output Resistance for Cochlear Stimulators, section II.A). Seven binary-weighted nMOS branches of 1 to 64 unit devices share the drain node VX. A branch gate is switched to a low bias line VBL when its bit is 0 and to a high line VBH when it is 1, and the two upper code bits move both lines over four replica levels VB1 to VB4, at which one unit carries 1, 2, 3 and 4 ILSB. A compensation unit M7 on VBL makes segment s start at 128·s·ILSB. The output cascode MA, driven by amplifier A1, holds VX at VREF, and sits in an isolated p-well with its body on VX so that its impact-ionization current stays inside the loop.

```
 DVDD domain        AVDD domain
 enable      ──► level shifter ──► stim_enable (DVDD valid) ──► enable_hv ──► stim_bias, Ab1..Ab4
                                                                   │
 stim_channel                                                      ▼
 chan_enable ──► level shifter ───────────────────────────────► stim_and ──► chan_enable_hv (switches, A1, MA, bridge)
 code[8:0]   ──► 9 × level shifter ──► stim_switches ──► gate0..6, gate_low
 anodic      ──► level shifter ──┐
 cathodic    ──► level shifter ──┴──► stim_bridge: ELA, ELB ◄── electrode
                                          │ OUT
                 VREF ──► A1 ──► MA (stim_output): OUT ─► VX ─► M0..M7 (stim_array) ─► AVSS

 bias generator
 IREF ──► stim_bias ──► 5k·ILSB ──► MR1..MR4 ◄─ Ab1..Ab4 + line buffers ─► VB1..VB4 ──► stim_switches
              │ VREF, bias0          (drain1..drain4, in stim_array)
              └──────────► A1
```

stim_sink is one stim_channel on the bias generator, with the channel's chan_enable tied to DVDD. The channel holds everything that a channel of the eight-channel macro will own: its level shifters, stim_switches, stim_array with the replicas MR1 to MR4, A1 with MA, and stim_bridge. stim_enable and the bias generator stim_bias_generator (stim_bias with the replica amplifiers Ab1 to Ab4) lie outside it and will be shared. The replica drains drain1 to drain4 are channel ports, because the replicas of the single channel sit in its own array and close the replica loops. stim_and wakes the channel's switches, A1, MA's gate clamp and bridge only while enable_hv and the shifted chan_enable are both high, so a channel ignores its phase and code inputs whenever either is low. The switches, the array, A1 and stim_output form stim_core, which stim_channel shares with stim_dac, the sink core of the dc benches with inputs on AVDD.

stim_enable holds enable_hv low until DVDD is high enough for every level shifter to flip, and drops it within a microsecond once DVDD falls below about 1 V while the macro is enabled, because the shifters would otherwise hold their last code and phase. While enable is high and no phase is on, a dummy path in stim_bridge carries the sink current from AVDD into OUT, so every phase starts with the sink settled, with or without a gap before it. That current is drawn from AVDD without reaching the electrode, so the code is held at 0 whenever the macro is awake outside a pulse and set 5 µs before the pulse's first phase (the datasheet's Operation).

## Results

The figures below come from `signoff run signoff/stim.toml` at commit c35205c on 8 cores. In that run the model bench stopped for a missing Python package of requirements.txt, so its rows come from `signoff sim signoff/stim.toml model` at every corner at the same commit, and of the three planted faults that run caught two; branch1_on_vbl, which the model bench judges, could not be. `.ci/run` in a clean clone of commit 0fffced with an empty HOME gave the same figures for every row of signoff/stim.toml, caught all three faults, and ended SIGNOFF PASS for signoff/stim_array.toml with its fault caught. Every block of the macro is its schematic netlist except stim_array, which is the drawn array extracted by Magic with its capacitance and wire resistance (RC) in every bench. The model rows are figures of the Python model, and the sequencer rows come from its RTL in Icarus and from its routed netlist. The rows follow the datasheet's table of characteristics (doc/characteristics.rst, made from the same run by `make datasheet`), which also gives the minimum, typical and maximum over the corners. The limits are the specification's, locked in signoff/stim.limits.toml, and the project's own rows are marked own.

| parameter (row) | bench | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| **Transfer** | | | | | | |
| DNL (dnl) | linearity | within ±0.8 LSB | −0.00303 to 0.000885 | −0.00330 to 0.000916 | −0.00260 to 0.00133 | LSB |
| Endpoint INL (inl) | linearity | within ±2 LSB | 0 to 0.0256 | −0.0000113 to 0.0239 | −0.00898 to 0.00398 | LSB |
| Output resistance, least (output_resistance) | output_resistance | at least 50 MΩ | 3125 | 6240 | 707 | MΩ |
| Phase current error (function, function_typical) | pulse | at most 5 % | 0.134 | 0.474 | 0.0934 | % |
| OUT at the end of a phase at code 511, least | pulse |  | 1.79 | 1.30 | 2.29 | V |
| Anodic against cathodic charge, pulses at codes 511 and 448 (charge_balance, stretch) | pulse | at most 0.1 % | 0.00397 | 0.00244 | 0.00437 | % |
| Anodic against cathodic charge, code 16 after code 448 (charge_balance, stretch) | pulse | at most 0.1 % | 0.115 | 0.128 | 0.101 | % |
| Pulse INL against DC INL (pulse_transfer, own) | pulse | within ±0.25 LSB | 0.00542 | 0.00304 | 0.0122 | LSB |
| **Matching, 20 samples at tt** | | | | | | |
| DNL at the carries (dnl_carry_mismatch) | carry_mismatch | at least −0.9 LSB | −0.213 to 0.387 |  |  | LSB |
| DNL at the segment steps (dnl_segment_mismatch, stretch) | segment_mismatch | at least −0.9 LSB | −0.0419 to 0.0382 |  |  | LSB |
| Endpoint INL at the segment steps (inl_level_mismatch, own) | level_mismatch | within ±2 LSB | −5.16 to 5.78 |  |  | LSB |
| Full-scale error (full_scale_mismatch, own) | level_mismatch | within ±5 % | −1.43 to 1.55 |  |  | % |
| **Wake-up and supply** | | | | | | |
| Wake-up time (wakeup) | wakeup | at most 10 µs | 7.32 | 7.52 | 6.71 | µs |
| Wake-up time with IREF at 1.6 µA (wakeup_iref_low, own) | wakeup | at most 14 µs |  | 9.59 |  | µs |
| Wake-up peak load current | wakeup |  | 1209 | 1204 | 1205 | µA |
| Wake-up charge above the final current | wakeup |  | 0.477 | 0.514 | 0.387 | nC |
| Bias start-up (bias_startup) | bias_startup | at most 10 µs | 6.68 | 7.88 | 5.90 | µs |
| Quiescent supply current, awake at code 0 with no phase on and in a phase at code 511 (quiescent) | quiescent | at most 300 µA | 282.5 and 282.6 |  |  | µA |
| Power-down supply current (powerdown) | powerdown | at most 1 µA |  |  | 0.0525 | µA |
| Electrode current at power-up (power_sequence_electrode, own) | power_sequence | at most 1 µA | 0.0000318 | 0.0000682 | 0.0000120 | µA |
| Supply current at power-up (power_sequence_supply, own) | power_sequence | at most 1 µA | 0.00232 | 0.00142 | 0.0494 | µA |
| Electrode current after DVDD loss (dvdd_loss_electrode, own) | dvdd_loss | at most 1 µA | 0.00140 | 0.000888 | 0.000529 | µA |
| **Stability** | | | | | | |
| Active-cascode loop phase margin (cascode_stability) | cascode_loop | at least 45° | 72.2 | 93.3 | 56.3 | ° |
| Replica loop phase margin (replica_stability) | replica_loop | at least 45° | 85.8 | 69.0 | 81.5 | ° |
| **Model** | | | | | | |
| Model DNL (model_dnl, own) | model | within ±0.8 LSB | −0.0150 to 0.000427 | −0.0142 to 0.00306 | −0.0182 to 0.000720 | LSB |
| Model against transistor INL (model_agreement) | model | at most 0.25 LSB | 0.0341 |  |  | LSB |
| **Sequencer** | | | | | | |
| Bench failures (sequencer_bench) | sequencer | at most 0 | 0 |  |  |  |
| Unknown outputs after reset (sequencer_reset) | sequencer | at most 0 | 0 |  |  |  |
| Worst slack, slow and fast corners (sequencer_slack) | sequencer_flow | at least 0 ns | 0.0831 |  |  | ns |
| Routing and DRC violations (sequencer_routing) | sequencer_flow | at most 0 | 0 |  |  |  |

Each figure is the worst at its corner, or the range where a row has both bounds. Over the 20 samples the full-scale error has a standard deviation of 0.76 %, and the endpoint INL at codes 127, 128, 255, 256, 383 and 384 one of 1.98 LSB, with 29 of 120 values outside 2 LSB. Both are set by the IREF input mirror and the five-unit replicas (doc/failures.rst).

The row cascode_stability is judged on the A1 loop rebuilt from the leaves with the bias generator driving the level lines (benches/cascode_loop.sp), at codes 1, 64 and 511 with OUT at 0.6 V and at AVDD, held by a source and reaching it through the electrode's 1 and 3 kΩ. The least margin at each corner is at code 511 with OUT at 0.6 V through 3 kΩ, and the gain margin is at least 11.6 dB at tt, 8.9 dB at ss_cold and 14.1 dB at ff_hot. The second pulse of the code-change case misses the stretch row charge_balance at every corner, at ff_hot by 0.001 % (signoff/pending).

That run took 53.7 minutes on 8 cores, with the model bench stopping at its start, and with no more than 8 ngspice processes of its own at once: signoff runs up to 5 bench commands at once (`make test` sets `-j 5`), and a bench command runs its first ngspice process on its own and every further one in one of 3 shared slots (benches/dac_state.py, STIM_NGSPICE_SLOTS), so the commands that start several processes (linearity, the model and the pulse bench) wait for a slot instead of loading the machine twice over. Its longest run is the pulse bench, 477 µs of simulated time a corner over five cases.

Every dc bench of the sink first solves one operating point and starts every cold dc point from nodesets of the bias generator, the amplifiers, MA's gate and VX (benches/dac_state.py), because ngspice in HSPICE mode solves every dc point from its initial junction voltages, from which the cascoded legs do not converge. No point of the linearity sweep falls back to gmin stepping at any corner. A linearity point then costs 0.67 s at tt on one ngspice process with the array's wire resistance and 0.37 s with its capacitance only (scratch sweep of codes 192 to 255 at both OUT levels on the netlists of a whole run of signoff/stim.toml, lightly loaded machine), against 4.6 and 2.2 s before. The benchmark of 0.3 s a point is not met (signoff/pending), because each of the about 30 Newton iterations of a point costs about 20 ms with the resistor network of the array. The worst avss resistance from a unit's source to a replica's source in the RC extraction is 207 Ω, of which about 103 Ω lies between each source terminal and its via stack in every unit alike (layout/avss_resistance.py).

With MA's body on AVSS instead of VX (`make rout-body-avss`, schematic, the comparison for the isolated p-well) the output resistance falls to 7.7 kΩ at tt, 18.5 kΩ at ss_cold and 3.9 kΩ at ff_hot.

Open in signoff/pending: the charge balance of a pulse after a code change (R25, the stretch row charge_balance, listed under charge_balance_code_change), the endpoint INL of the level mismatch row and the full-scale spread target, both set by the five-unit replicas, the cost of a linearity point, which the array's tap tree made about 13 % dearer, MA's p-well junction, which is drawn as a capacitor instead of the PDK's junction model, whose series resistance of about 1e-12 ohm breaks KCL at VX, and the headroom of the input cascode at ss_cold.

## Model of code errors

The model under model/ builds the sink current at every code from currents simulated at the same corner. A code in segment s puts each branch M0 to M6 on VBH (level s + 1) when its bit is set and on VBL (level s) when it is clear, and M7 on VBL, where level 0 is AVSS and level k is VBk. The model adds the currents of the eight branches at those levels. Each branch current is moved from the VX of its own run to the VX of the code by the units' drain conductance at that level, and the VX of the code follows its total current through the output cascode's finite gain.

The bench model (benches/model_run.py) simulates the parameters through the leaves at each corner:

| run | netlist | what it gives |
|---|---|---|
| segment end points | stim_dac, codes 0, 127, 128, 255, 256, 383, 384 and 511 | sink current and VX, the leakage of every unit on AVSS at code 0 |
| one run a level, VB1 to VB4 | stim_dac with stim_core rebuilt, xswitches' vb1 input on VBk and its vb2 input on AVSS | each branch alone at VBk (codes 1 to 64), M7 alone at VBk (code 255), VX at each |
| drain conductance | the same run, code 64, with VX moved by ±20 mV through a probe in A1's reference input | relative conductance of the units at VBk |
| transistor sweep, tt only | stim_dac, codes 0 to 511 in four ranges | the transistor INL that the model is compared with |

The rebuilt stim_core keeps the instances and names of spice/stim_core.spice, so the nodesets of benches/dac_state.py fit and a mismatch sample draws the same devices in every run. In segment 0 the switches take VBL from AVSS and VBH from the vb1 input, and in segment 1 VBL from the vb1 input and VBH from the vb2 input, so a segment-0 code with one bit set leaves that branch alone on VBk and code 255 leaves M7 alone on it. Every OUT is 0.6 V. The bench prints the model's DNL and endpoint INL (codes 0 and 511 as endpoints) at every corner, and at tt the largest difference between model and transistor INL. It writes model_transfer.txt (code, model current and, at tt, transistor current) into its run folder.

Figures of `signoff sim signoff/stim.toml model` at each corner at commit 5a15e86, with the drawn array extracted with RC and the other blocks as schematics. The first two rows are figures of the model, the third compares it with the transistor sweep.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model_dnl (own), the model's DNL | within ±0.8 LSB | −0.0150 to +0.0004 LSB | −0.0142 to +0.0031 LSB | −0.0182 to +0.0007 LSB |
| model INL, no row | | −0.0193 to +0.0011 LSB | −0.0153 to +0.0053 LSB | −0.0633 to 0 LSB |
| model_agreement, model against transistor INL | at most 0.25 LSB | 0.0341 LSB (code 323) | | |

The transistor INL of that sweep lies from 0 to +0.0256 LSB. The bench took 125 s at tt (four ngspice processes, 7 CPU-minutes), 48 s at ss_cold and 29 s at ff_hot, on a lightly loaded machine, plus about 25 s of extraction that signoff adds. No point fell back to gmin stepping. At the segment end points the model lies above stim_dac by 0.020 LSB at code 255, 0.040 LSB at code 383 and 0.089 LSB at code 511 (tt, 0.149 LSB at ff_hot). The branches alone do not see a loss that grows with the total current, and the unit current of M6 at VB4 being 0.02 % below that of M0 points to a shared source resistance. The model does not include one.

The planted fault tests/faults/branch1_on_vbl.patch labels the drain of branch 1's high-side gate switch gate_low instead of vbh, so gate1 stays on VBL. On a patched copy the model's branch-1 current is zero at every level, M7's run carries three units, and the model's DNL reaches −2.004 to +2.012 LSB at tt and −2.005 to +2.014 LSB at ff_hot, so row model_dnl fails. The model still agrees with the transistor INL of the patched sink within 0.034 LSB at tt.

### Endpoint INL over mismatch

`make mismatch-inl` runs the model bench without its transistor sweep over 20 fixed-seed mismatch samples at tt (configuration tests/cases/mismatch_inl.toml, `signoff sim --samples 20 -j 4`, one ngspice process a sample), and `python3 -m model.record` prints the worst endpoint INL of each sample and their spread. The record below comes from that target at commit 142b6d8, with the drawn array extracted with RC and the other blocks as schematics, and took 6.6 minutes. In every sample the model lies within 0.095 LSB of the simulated segment end points of the same sample.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| worst INL, LSB | +3.679 | −2.441 | −2.249 | +1.052 | −1.071 | −5.183 | +1.374 | −2.842 | +2.796 | −2.594 |

| sample | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| worst INL, LSB | −4.053 | +5.755 | −1.658 | −0.778 | −1.920 | −0.663 | +3.540 | +1.689 | +5.179 | −2.769 |

Over the 20 samples max |INL| has a worst of 5.755 LSB, a median of 2.517 LSB and a standard deviation of 1.506 LSB, and 12 samples exceed the specification's 2 LSB. With five-unit replicas the standard deviation of max |INL| is about twice the plan's budget of 0.7 LSB, and the median die misses 2 LSB. The project row inl_level_mismatch stays pending for the same cause (doc/failures.rst).

## Crossings

Before the corners were closed, the shortest bench of each block was run once at the crossings of the specification's ranges that the three sign-off corners leave out (`make crossings`, configuration tests/cases/crossings.toml, schematic, at commit b21381f). Every figure is the worst over the bench's cases. Every block works and every figure meets its row's limit there. The IREF input mirror and the bias of the OTAs and followers in stim_bias changed after that run, and it was not repeated, except for cascode_loop, whose row comes from the bench with the electrode's resistance on OUT (`signoff sim tests/cases/crossings.toml cascode_loop` on the files of commit c35205c). The slow and cold corner with high resistors and capacitors is the sign-off corner ss_cold.

| bench | figure | limit | ss_cold_low | ss_hot_low | ff_hot_low | ff_hot_high |
|---|---|---|---|---|---|---|
| replica_loop | phase margin | at least 45° | 58.4° | 67.5° | 57.9° | 67.3° |
| cascode_loop | phase margin | at least 45° | 59.1° | 88.6° | 60.8° | 88.2° |
| bias_startup | settling | at most 10 µs | 4.88 µs | 5.12 µs | 5.24 µs | 4.76 µs |
| power_sequence | electrode current | at most 1 µA | 7.1e-5 µA | 8.0e-6 µA | 4.7e-6 µA | 2.8e-5 µA |
| power_sequence | supply current | at most 1 µA | 0.0011 µA | 0.0054 µA | 0.024 µA | 0.036 µA |
| powerdown | supply current | at most 1 µA | 0.0093 µA | 0.016 µA | 0.047 µA | 0.053 µA |
| pulse | phase current error | at most 5 % | 0.44 % | 0.13 % | 0.088 % | 0.062 % |
| pulse | charge mismatch (stretch) | at most 0.1 % | 0.00088 % | 0.0023 % | 0.0054 % | 0.0020 % |

| corner | transistors | AVDD | DVDD | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_low | ss | 4.5 V | 1.6 V | −10 °C | low |
| ss_hot_low | ss | 4.5 V | 1.6 V | 85 °C | high |
| ff_hot_low | ff | 4.5 V | 1.6 V | 85 °C | low |
| ff_hot_high | ff | 5.5 V | 1.95 V | 85 °C | high |

## Sequencer

stim_sequencer is the logic that drives the macro's enable, phase and code inputs from a 1 MHz clock. A rising edge of start wakes the sink, waits for the bias to settle, runs a train of biphasic pulses and powers the sink down again. It has three parameters, WAKE_MIN (default 14), DEAD (default 1) and SETTLE (default 5), in clock cycles. Every output is driven by a flip-flop that the asynchronous reset clears.

| port | direction | width | meaning |
|---|---|---|---|
| clk | input | 1 | clock, 1 MHz from the bench |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | a rising edge starts a train while busy is low |
| cathodic_first | input | 1 | the cathodic phase leads every pulse of the train when high |
| train | input | 8 | pulses in the train (0 gives one pulse) |
| wake_cycles | input | 8 | cycles from enable to the first phase, raised to WAKE_MIN |
| phase_cycles | input | 8 | length of each phase (0 gives one cycle) |
| gap_cycles | input | 8 | cycles added to DEAD between the two phases of a pulse |
| rest_cycles | input | 8 | cycles between pulses, raised to DEAD |
| code_in | input | 9 | code of the next pulse |
| enable | output | 1 | powers the sink up, high for the whole train |
| anodic | output | 1 | anodic phase |
| cathodic | output | 1 | cathodic phase |
| code | output | 9 | code to the DAC, steady through every pulse and 0 outside pulses |
| busy | output | 1 | a train is running, equal to enable |

The clock edge that accepts start also samples train, wake_cycles, phase_cycles, gap_cycles, rest_cycles and cathodic_first, which are then held for the whole train. A rising edge of start while busy is high is ignored, and so is a start that is already high when reset is released.

| from | to | cycles |
|---|---|---|
| first clock edge with start high after it was low, while idle | enable and busy asserted, code held at 0 | 0 (same edge) |
| enable asserted | first phase asserted | max(wake_cycles, WAKE_MIN) |
| code loaded from code_in | first phase of the same pulse asserted | SETTLE |
| phase asserted | phase released | max(phase_cycles, 1) |
| first phase released | second phase asserted | DEAD + gap_cycles |
| second phase released | code cleared to 0 | DEAD |
| second phase released | first phase of the next pulse asserted | max(rest_cycles, DEAD + SETTLE) |
| second phase of the last pulse released | enable and busy released | DEAD |

The code is 0 while enable is high outside a pulse, because the dummy path of stim_bridge carries the whole code current whenever no phase is on. Each pulse's code is loaded SETTLE cycles before its first phase and held through the gap until DEAD cycles after its second phase. When the rest is exactly DEAD + SETTLE, the clear and the next load fall on the same edge. WAKE_MIN must exceed SETTLE, and DEAD and SETTLE must be at least 1.

The testbench (benches/sequencer/tb_stim_sequencer.sv) compares every output at every cycle with a reference model and checks the phase order, the dead time and the lengths of each interval from the outputs alone. It runs 13 directed trains and 300 fixed-seed random trains, with the inputs changed while a train runs and resets placed inside trains, once with the default parameters and once with WAKE_MIN = 4, DEAD = 3 and SETTLE = 3. The reset test (tb_stim_sequencer_reset.sv) starts with every input unknown and counts every output bit that is X or Z, under reset and after its release. benches/sequencer_run.py runs both in Icarus and prints the sum of their failures and the unknown outputs. The planted fault tests/faults/no_dead_time.patch removes the dead time between the phases.

The pulse bench (benches/pulse_run.py) runs the sequencer together with the transistor-level macro. Icarus simulates it inside ngspice through d_cosim (benches/pulse_sequencer.sv sets its inputs for each case), the bench supplies the 1 MHz clock, the reset and the start request, and dac_bridge outputs with 5 ns edges drive the macro's pins through 1 kΩ, as in every other bench of the macro (benches/sink_core.inc). Its first case is one anodic-first pulse of 50 µs phases with a gap of 4 cycles, 14 cycles after enable, and the second a train of two cathodic-first pulses of 20 µs phases with no gap and the least rest. The third is a train of two anodic-first pulses like the second, the first at code 448 and the next at code 16, so the code moves straight from 448 to 16 five cycles before the second pulse. Two more run the first phase of the first case alone at codes 0 and 191. Each case runs on its own ngspice process. Rows function and function_typical judge every pulse at code 511, charge_balance every pulse of the first three cases, at every corner, and the project row pulse_transfer compares the phase mean with the settled current of the first phase at codes 0, 191 and 511. The mean of the first phase is taken from its start to the start of the next phase, and the settled current over the 10 µs that end 1 µs before the phase does (pulse_run.py, from the waveform that the deck writes). For every pulse the bench also prints the charge delivered to the electrode and the charge drawn from AVDD over the same window. The second pulse of the code-change case misses charge_balance (0.115 % at tt, 0.128 % at ss_cold and 0.101 % at ff_hot), which stands in signoff/pending with its cause.

flow/sequencer_flow.py takes the RTL through the stock OpenROAD flow on sky130_fd_sc_hd (configuration flow/sequencer.mk, constraints flow/sequencer.sdc) in the run folder, with the slow (ss, −40 °C, 1.60 V) and fast (ff, 100 °C, 1.95 V) Liberty corners, a 1000 ns clock, a fixed router seed and at most 20 detailed routing iterations. The slow library is the slowest one at the 1.60 V logic supply of the ss_cold corner, because these cells are slower cold than hot at that supply, and the fast one is the fastest at 1.95 V. OpenSTA then times the routed netlist with the parasitics that OpenRCX extracted at the flow's single RC corner, one Liberty corner at a time, with delays derated by 0.95 early and 1.05 late. The script counts the detailed router's DRC violations on the final database, the nets that break the antenna rule and the unrouted signal nets.

| row | bench | limit | figure |
|---|---|---|---|
| sequencer_bench | sequencer | at most 0 failures | 0 |
| sequencer_reset | sequencer | at most 0 unknown outputs | 0 |
| sequencer_slack | sequencer_flow | at least 0 ns | 0.083 ns (hold, fast corner) |
| sequencer_routing | sequencer_flow | at most 0 violations | 0 |

These figures come from `signoff sim` of the sequencer and sequencer_flow benches on the RTL of commit a2546f5, the benches on the RTL and the flow on the routed layout with extracted parasitics. The worst setup slack is 795.7 ns at the slow corner, where the constraints give 200 ns of every input and output path to the logic outside. The layout is 110 by 110 µm with 62 flip-flops and 1260 instances, fill and taps included. The sequencer bench takes 6 s and the flow bench 2.5 minutes on two cores.

## Eight channels (stim8)

stim8 is the multi-channel version of the sink: eight channels (stim_channel) side by side that share one bias generator, one replica block and one DVDD-valid enable, so that they can stimulate one at a time or at once. doc/stim8.rst gives its pins, floor plan, wire network and area. The single channel stim_sink stays the signed-off macro of the specification.

```
 enable ──► level shifter ──► stim_enable ──► enable_hv ──► stim_bias_generator8 ──► VB1..VB4, PRE1..PRE4, VREF, bias0_0..7
                                                                  ▲ drain1..4
                                                   stim_replica (40 units a level)
 channel k (k = 0..7), on its own AVSS branch of the star:
 chan_enable_k, code_k, anodic_k, cathodic_k ──► stim_channel ◄── VBk, PREk, VREF, bias0_k along the row
                                                      └──► ela_k, elb_k
```

A group of gates that joins a level line takes its charge from the line driver, and every other channel on the line loses current until the driver has repaid it. Each channel therefore holds its four level nodes on the precharge lines PRE1 to PRE4 while its gates move: stim_line_select starts a precharge interval at every change of the shifted code and at chan_enable, passes the code and the enable to the gate switches only after the level nodes have left the VB lines, and joins the nodes to the lines once the gates are precharged. stim_precharge_buffer drives each precharge line from its VB line. In stim_sink the precharge lines are tied to VB1 to VB4, so the single channel works as before.

The following parts are in the project: the channel with its precharge (stim_line_select, stim_precharge_buffer), the top level spice/stim8.spice with the AVSS star and the lines along the row as estimated wire loads, the floor plan and area script (`make stim8-floorplan`), the dc benches of crosstalk and matching (benches/stim8_run.py), the transient benches of crosstalk, wake-up with the function of all eight, quiescent and power-down current (benches/stim8_transient.py), the kick bench of two channels on the single generator (`make stim8-kick`), and the configuration tests/cases/stim8.toml with the rows below. The bias generator for eight channels (stim_bias_generator8 with its line drivers, low-offset replica amplifiers and replica loops) and the replica block stim_replica are not in the project yet, so stim8 cannot be simulated here, no row below has a figure, and the configuration stays out of signoff/ and out of CI until they are. signoff/pending lists it.

| row | bench | limit |
|---|---|---|
| stim8_function | stim8_wakeup | each channel within ±5 % of 1022 µA, all eight at code 511 in a phase, every corner |
| stim8_crosstalk_dc | stim8_crosstalk_dc | within ±0.5 LSB, every corner |
| stim8_crosstalk | stim8_crosstalk | within ±0.1 % of a 50 µs phase at the victim's code, every corner |
| stim8_channel_match | stim8_matching | within ±1 %, 20 samples at tt |
| stim8_inl_mismatch | stim8_matching | within ±2 LSB, 20 samples at tt, with its standard deviation printed against 1.0 LSB |
| stim8_wakeup | stim8_wakeup | at most 10 µs, every corner |
| stim8_replica_stability | stim8_replica_loop | at least 45°, every corner |
| stim8_line_conductance | stim8_replica_loop | at least 1 mS, every corner |
| stim8_replica_offset | stim8_replica_offset | standard deviation at most 1 mV, 20 samples at tt |
| stim8_quiescent | stim8_quiescent | at most 2400 µA at tt |
| stim8_powerdown | stim8_powerdown | at most 8 µA at ff_hot |

The crosstalk bench keeps the four victims (codes 127, 255, 383 and 511) in one long anodic phase and lets the four aggressors make one event every 7 µs: code changes 63 to 64, 0 to 127 and 127 to 511, and chan_enable rising and falling at code 255. The bench integrates each victim's current less its mean just before the event over the span of a 50 µs phase that ends 0 to 2 µs after the event, starts 0 to 2 µs after it, or holds it in its middle, and takes the worst of each. A change still present 6 µs after the event is taken to last to the end of the phase. One run thus covers the four victim codes, the three placements and the five events, instead of a run a phase. The planted fault tests/faults/no_precharge.patch, which keeps the precharge interval from starting, is entered in tests/cases/stim8.toml against stim8_crosstalk and touches no bench of signoff/stim.toml.

### Run cost

A 5 µs transient of eight of today's channels on the single generator, every channel in an anodic phase at code 511, took 56 s for its operating point (gmin stepping) and 50 s for the transient with a 100 ns step limit, about 10 s a simulated microsecond, on one ngspice process at tt with up to four other runs on the machine; a quiet 20 µs run took 5.4 s a microsecond. The array drawn and extracted with its capacitance cost about the same as its schematic, and with its wire resistance the run spent about 8 minutes, extraction included, before its transient began, so the stim8 benches simulate the array extracted with its capacitance (the single channel's rows judge its wire resistance). These are scratch runs of a stand-in of stim8 built from today's blocks, outside the project. The CPU minutes of each stim8 bench are not measured yet, because the macro is not complete.

## Cells

| cell | view | ports |
|---|---|---|
| stim_sink | SPICE, spice/stim_sink.spice | avdd dvdd avss iref enable anodic cathodic code0..code8 ela elb |
| stim8 | SPICE, spice/stim8.spice | avdd dvdd avss iref enable, and for k = 0..7 chan_enable_k anodic_k cathodic_k code_k_0..code_k_8 ela_k elb_k |
| stim_channel | SPICE, spice/stim_channel.spice | avdd dvdd avss enable_hv chan_enable anodic cathodic code0..code8 vb1..vb4 pre1..pre4 drain1..drain4 vref bias0 ela elb |
| stim_bias_generator | SPICE, spice/stim_bias_generator.spice | avdd avss enable_hv iref vref vb1..vb4 bias0 drain1..drain4 |
| stim_core | SPICE, spice/stim_core.spice | avdd avss enable_hv code0_hv..code8_hv vb1..vb4 drain1..drain4 vref bias0 out |
| stim_dac | SPICE, spice/stim_dac.spice | avdd avss iref enable_hv code0_hv..code8_hv out |
| stim_array | xschem, Magic layout (layout/stim_array.tcl) | vx gate0..gate6 gate_low vb1..vb4 drain1..drain4 avss |
| stim_switches | xschem | avdd avss enable_hv code0_hv..code8_hv vb1..vb4 gate0..gate6 gate_low |
| stim_ota | xschem | avdd avss enable_hv ibias inp inn out |
| stim_bias | xschem | avdd avss enable_hv iref vref drain1..drain4 amp1..amp4 vb1..vb4 bias0..bias4 |
| stim_output | xschem | avdd avss enable_hv gate out vx |
| stim_bridge | xschem | avdd avss enable_hv anodic_hv cathodic_hv ela elb out |
| stim_level_shifter | xschem | dvdd avdd avss in out out_b |
| stim_enable | xschem | avdd avss dvdd enable_shifted enable_hv |
| stim_and | xschem | avdd avss a b out |
| stim_line_select | xschem | avdd avss enable_hv code0_hv..code8_hv code0_hv_b..code8_hv_b vb1..vb4 pre1..pre4 enable_core code0_core..code8_core level1..level4 |
| stim_precharge_buffer | xschem | avdd avss enable_hv ibias in out |
| stim_sequencer | SystemVerilog, rtl/stim_sequencer.sv | clk rst_n start cathodic_first train wake_cycles phase_cycles gap_cycles rest_cycles code_in enable anodic cathodic code busy |

stim_sink contains stim_enable, stim_bias_generator and one stim_channel, and stim_dac contains stim_bias_generator and stim_core, so both simulate the same bias generator from one file. ngspice draws each device's mismatch in netlist order, so stim_bias_generator and stim_core keep the order of the bias generator, the switches, the array, A1 and stim_output that stim_dac had before the channel was split off, and a mismatch sample of stim_dac draws the same values as before (all 134 DNL values of carry_mismatch over 20 samples at tt equal at commits 1c5b6c5 and 1087b86, schematic with the array RC), and with stim_bias_generator in its own file carry_mismatch gives again −0.213407 LSB at sample 5 and 0.38729 LSB at its extremes over the same 134 values (signoff sim at tt on the files of commit b6db453). The leaf schematics are under design/ and are netlisted into build/ by the Makefile. The array is drawn by a Magic Tcl script into build/stim_array.gds (doc/stim_array_layout.rst). Benches are plain ngspice decks under benches/. The dc decks of the sink run through benches/dc_run.py, which first writes their nodesets, and the linearity deck through benches/linearity_run.py, which also runs it in four code ranges on two processes. The pulse bench runs its deck through benches/pulse_run.py, once for each case of the sequencer.

## Use

Two commands set up and check the project on a new machine:

    make          # netlists the leaves, draws the array and runs the pulse bench at the typical corner
    make test     # the Python packages of requirements.txt, the measurement tests, then signoff run on signoff/stim_array.toml and signoff/stim.toml

`.ci/run` installs what they need and runs `make test`. Runs too long for CI are make targets whose results are recorded above:

| target | what it runs |
|---|---|
| `make crossings` | the shortest bench of each block at the crossing corners |
| `make rout-body-avss` | output_resistance with MA's body on AVSS |
| `make replica10`, `make mirror-stack` | the level mismatch bench with ten-unit replicas and with a stacked input mirror |
| `make sequencer` | the sequencer's Icarus benches and its flow, as in CI but on their own |
| `make mismatch-inl` | the model's endpoint INL over 20 mismatch samples at tt |
| `make stim8` | tests/cases/stim8.toml, once the generator for eight channels is in the project |
| `make stim8-kick` | the kick bench of two channels on the single generator, with the precharge and on a copy with tests/faults/no_precharge.patch |
| `make stim8-floorplan` | the area estimate, wire tables and floor plan figure of doc/stim8.rst |
| `make datasheet RUN=folder LABEL="words"` | the table of characteristics and the plots of the datasheet from a whole run of signoff/stim.toml |

The project needs the sign-off command `signoff` and Magic, which are installed on the design machines. It runs every bench at the corners of the locked limits and compares each figure with its limit. Only a last line of SIGNOFF PASS means signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Documents

- doc/datasheet.rst: the datasheet, with its generated table (doc/characteristics.rst) and plots.
- doc/design_review.rst: the review findings and what covers each.
- doc/failures.rst: design failures met so far, with cause and fix.
- doc/stim_array_layout.rst: floor plan, wiring and extracted figures of the unit array.
- doc/stim8.rst: pins, floor plan, wire network and area of the eight-channel macro.
- doc/sequencer_tables.rst: the sequencer's port and timing tables, in the datasheet's format.
