#!/usr/bin/env python3
"""Transient benches of stim8, each a deck written from a schedule of pin changes and judged from its
waveforms."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dac_state  # noqa: E402
import wrdata  # noqa: E402

CHANNELS = 8
BITS = 9
LSB = 2e-6
FULL_SCALE = 511
PHASE = 50e-6
EDGE = 5e-9
LEVELS = ["stim_bias_generator8.spice", "stim_core.spice", "stim_channel.spice", "stim8.spice"]

# crosstalk: victims in one long anodic phase, aggressors out of phase, one event every 7 us
VICTIMS = {0: 127, 3: 255, 4: 383, 7: 511}
AGGRESSORS = {1: {"code": 63}, 2: {"code": 0}, 5: {"code": 127}, 6: {"code": 255, "chan_enable": 0}}
EVENTS = [
    (7e-6, 1, "code", 64, "code 63 to 64"),
    (14e-6, 2, "code", 127, "code 0 to 127"),
    (21e-6, 5, "code", 511, "code 127 to 511"),
    (28e-6, 6, "chan_enable", 1, "chan_enable rising at code 255"),
    (35e-6, 6, "chan_enable", 0, "chan_enable falling at code 255"),
]
VICTIM_PHASE_START = 0.3e-6
CROSSTALK_STOP = 41.2e-6
REFERENCE = (-1.5e-6, -0.2e-6)
SPAN = 6e-6
PERSISTENT = 1e-6
LEAD = 2e-6

# wake-up: final current 13 to 16 us after the release, in two halves
SETTLE_BAND = 2e-6
FINAL = (13e-6, 16e-6)
DRIFT = 0.5e-6


class BenchError(RuntimeError):
    pass


def bits(code):
    if not 0 <= code <= FULL_SCALE:
        raise BenchError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in range(BITS)]


class Schedule:
    """Logic levels of every pin over time: initial levels and changes at given times."""

    def __init__(self, enable=1):
        self.initial = {"enable": enable}
        self.changes = {}
        for channel in range(CHANNELS):
            self.set_channel(channel, chan_enable=1, anodic=0, cathodic=0, code=0)

    def set_channel(self, channel, **levels):
        for name, value in levels.items():
            if name == "code":
                for bit, level in enumerate(bits(value)):
                    self.initial[f"code_{channel}_{bit}"] = level
            else:
                self.initial[f"{name}_{channel}"] = value

    def change(self, time, pin, value, channel=None):
        if channel is None:
            self.changes.setdefault(pin, []).append((time, value))
        elif pin == "code":
            for bit, level in enumerate(bits(value)):
                self.changes.setdefault(f"code_{channel}_{bit}", []).append((time, level))
        else:
            self.changes.setdefault(f"{pin}_{channel}", []).append((time, value))

    def source(self, pin):
        """A pwl from 0 V to vlogic with 5 ns edges, holding each level until its next change."""
        level = self.initial[pin]
        points = [f"0 {{{level}*vlogic}}"]
        for time, value in sorted(self.changes.get(pin, [])):
            if value == level:
                continue
            points.append(f"{time:.9g} {{{level}*vlogic}} {time + EDGE:.9g} {{{value}*vlogic}}")
            level = value
        if len(points) == 1:
            return f"{{{level}*vlogic}}"
        return "pwl(" + " ".join(points) + ")"


def pin_order():
    pins = ["enable"]
    for channel in range(CHANNELS):
        pins += [f"chan_enable_{channel}", f"anodic_{channel}", f"cathodic_{channel}"]
        pins += [f"code_{channel}_{bit}" for bit in range(BITS)]
        pins += [f"ela_{channel}", f"elb_{channel}"]
    return pins


def harness(schedule):
    lines = ["* supplies and reference",
             "vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {vlogic}", "vavss avss 0 0",
             "iref 0 iref 2u", "riref iref 0 1g", "ciref iref 0 1p", "",
             "* logic inputs through 1 kohm"]
    for pin in pin_order():
        if pin.startswith("el"):
            continue
        lines.append(f"v{pin} drive_{pin} 0 {schedule.source(pin)}")
        lines.append(f"r{pin} drive_{pin} {pin} 1k")
    lines += ["", "* electrodes, current sensed at ela"]
    for channel in range(CHANNELS):
        lines.append(f"vsense_{channel} ela_{channel} load_a_{channel} 0")
        lines.append(f"rload_{channel} load_a_{channel} load_b_{channel} 3k")
        lines.append(f"cload_{channel} load_b_{channel} elb_{channel} 1u")
    pins = pin_order()
    lines.append("xdut avdd dvdd avss iref " + " ".join(pins[:1]))
    for channel in range(CHANNELS):
        lines.append("+ " + " ".join(pins[1 + 14 * channel:1 + 14 * (channel + 1)]))
    lines[-1] += " stim8"
    return "\n".join(lines) + "\n"


def deck(title, schedule, vectors, stop, header, netlist):
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {os.path.join(dac_state.ROOT, 'spice', name)}" for name in LEVELS]
    control = [".control", "set num_threads=1", "save " + " ".join(vectors),
               f"tran 20n {stop:.9g} 0 100n", "set wr_singlescale", "set wr_vecnames",
               "wrdata wave.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join([title] + includes + [".options klu reltol=1e-4 method=gear rshunt=1e12", harness(schedule)] + control) + "\n"


def simulate(folder, name, title, schedule, vectors, stop, header, netlist):
    """Runs one deck in its own folder and returns its log and its waveform as {vector: array}."""
    folder = os.path.join(folder, name)
    os.makedirs(folder, exist_ok=True)
    text = deck(title, schedule, vectors, stop, header, netlist)
    log = dac_state.run_deck(folder, f"{name}.sp", text, name)
    return log, read_wave(os.path.join(folder, "wave.txt"), vectors)


def read_wave(path, vectors):
    try:
        with open(path) as handle:
            table = wrdata.parse_wave(handle.read(), ["time"] + list(vectors), path)
    except (OSError, wrdata.WaveError) as error:
        raise BenchError(str(error)) from None
    return {name: table[:, index] for index, name in enumerate(["time"] + list(vectors))}


def cumulative(time, current):
    return np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))


def charge(time, current, begin, end):
    """Charge from begin to end, trapezoidal and interpolated at both ends."""
    if begin < time[0] or end > time[-1] or end < begin:
        raise BenchError(f"window {begin:.4g} to {end:.4g} s lies outside the run")
    total = cumulative(time, current)
    return float(np.interp(end, time, total) - np.interp(begin, time, total))


def mean(time, current, begin, end):
    return charge(time, current, begin, end) / (end - begin)


def event_errors(time, current, event, code, span=SPAN, lead=LEAD):
    """Charge errors, in % of a 50 us phase at code, of the phases that an event at time event disturbs:
    one that ends 0 to 2 us after it (the worst of those), one that starts 0 to 2 us after it (the worst)
    and one that holds it in its middle. The undisturbed current is the mean just before the event; the
    current left changed at the end of the span is taken to last to the end of the phase."""
    reference = mean(time, current, event + REFERENCE[0], event + REFERENCE[1])
    change = current - reference
    start = event + REFERENCE[1]
    stop = event + span
    lasting = mean(time, change, stop - PERSISTENT, stop)
    full = code * LSB * PHASE
    offsets = np.linspace(0.0, lead, 21)
    ending = [charge(time, change, start, event + offset) for offset in offsets]
    starting = [charge(time, change, event + offset, stop) + lasting * (PHASE - (stop - event - offset))
                for offset in offsets]
    middle = charge(time, change, start, stop) + lasting * (PHASE / 2 - (stop - event))
    worst = lambda values: max(values, key=abs)
    return {"end": 100 * worst(ending) / full, "before": 100 * worst(starting) / full, "mid": 100 * middle / full}


def crosstalk(folder, header, netlist):
    schedule = Schedule()
    for channel, code in VICTIMS.items():
        schedule.set_channel(channel, code=code)
        schedule.change(VICTIM_PHASE_START, "anodic", 1, channel)
    for channel, levels in AGGRESSORS.items():
        schedule.set_channel(channel, **levels)
    for time, channel, pin, value, _ in EVENTS:
        schedule.change(time, pin, value, channel)
    vectors = [f"i(vsense_{channel})" for channel in VICTIMS]
    log, wave = simulate(folder, "crosstalk", "stim8 crosstalk: victims in a phase, one aggressor event every 7 us",
                         schedule, vectors, CROSSTALK_STOP, header, netlist)
    sys.stdout.write(log)
    for time, channel, _, _, what in EVENTS:
        for victim, code in VICTIMS.items():
            errors = event_errors(wave["time"], wave[f"i(vsense_{victim})"], time, code)
            for placement, value in errors.items():
                print(f"channel {channel} {what} at {time * 1e6:g} us, victim channel {victim} at code {code}, "
                      f"phase {placement}")
                print(f"crosstalk_pct = {value:.6g}")


def settle_time(time, current, release, band=SETTLE_BAND):
    """Time from release until the current stays within band of its final value, the mean 13 to 16 us after
    release; the run length after release when that final value still drifts or no current flows."""
    early = mean(time, current, release + FINAL[0], release + sum(FINAL) / 2)
    late = mean(time, current, release + sum(FINAL) / 2, release + FINAL[1])
    final = 0.5 * (early + late)
    if abs(late - early) > DRIFT or final < 0.5 * FULL_SCALE * LSB:
        return time[-1] - release, final
    outside = np.flatnonzero((np.abs(current - final) > band) & (time >= release))
    leave = time[outside[-1]] if outside.size else release
    return leave - release, final


def wakeup(folder, header, netlist):
    every = Schedule(enable=0)
    for channel in range(CHANNELS):
        every.set_channel(channel, code=FULL_SCALE, anodic=1)
    every.change(1e-6, "enable", 1)
    one = Schedule()
    for channel in range(CHANNELS):
        one.set_channel(channel, code=FULL_SCALE)
        one.change(VICTIM_PHASE_START, "anodic", 1, channel)
    one.set_channel(0, chan_enable=0)
    one.change(4e-6, "chan_enable", 1, 0)
    vectors = [f"i(vsense_{channel})" for channel in range(CHANNELS)]
    cases = [("wakeup_all", "stim8 wakeup: enable rises with all eight channels at code 511 in a phase", every, 1e-6,
              range(CHANNELS)),
             ("wakeup_channel", "stim8 wakeup: channel 0 enabled at code 511 in a phase, the rest awake", one, 4e-6,
              [0])]
    with ThreadPoolExecutor(len(cases)) as pool:
        jobs = [pool.submit(simulate, folder, name, title, schedule, vectors, release + FINAL[1] + 0.2e-6, header,
                            netlist) for name, title, schedule, release, _ in cases]
        results = [job.result() for job in jobs]
    for (name, _, _, release, channels), (log, wave) in zip(cases, results):
        sys.stdout.write(log)
        for channel in channels:
            settle, final = settle_time(wave["time"], wave[f"i(vsense_{channel})"], release + EDGE / 2)
            print(f"{name}: channel {channel} final current {final:.7g} A")
            print(f"settle_us = {settle * 1e6:.4g}")
            if name == "wakeup_all":
                print(f"function_pct = {100 * (final / (FULL_SCALE * LSB) - 1):.4g}")


def supply_means(wave, begin, end):
    """Mean supply current less delivered current, the delivered current and the current unaccounted for
    against AVSS (IREF enters at its own pin), all in A, over begin to end."""
    time = wave["time"]
    avdd = -mean(time, wave["i(vavdd)"], begin, end)
    dvdd = -mean(time, wave["i(vdvdd)"], begin, end)
    avss = mean(time, wave["i(vavss)"], begin, end)
    load = sum(mean(time, wave[f"i(vsense_{channel})"], begin, end) for channel in range(CHANNELS))
    return avdd + dvdd - load, load, avss - (avdd + dvdd + 2e-6)


QUIESCENT_WINDOWS = [
    ("every channel awake at code 0, no phase", (2e-6, 4e-6), "idle"),
    ("every channel in an anodic phase at code 511", (8e-6, 10e-6), "phase"),
    ("every channel disabled, the bias generator awake", (13e-6, 15e-6), "idle"),
]


def window_state_right(state, load):
    if state == "idle":
        return abs(load) < 1e-6
    return load > 0.9 * CHANNELS * FULL_SCALE * LSB


def quiescent(folder, header, netlist):
    schedule = Schedule()
    for channel in range(CHANNELS):
        schedule.change(4.5e-6, "code", FULL_SCALE, channel)
        schedule.change(5e-6, "anodic", 1, channel)
        schedule.change(10.2e-6, "anodic", 0, channel)
        schedule.change(10.5e-6, "code", 0, channel)
        schedule.change(11e-6, "chan_enable", 0, channel)
    vectors = ["i(vavdd)", "i(vdvdd)", "i(vavss)"] + [f"i(vsense_{channel})" for channel in range(CHANNELS)]
    log, wave = simulate(folder, "quiescent", "stim8 quiescent: supply current awake in three states", schedule,
                         vectors, 15.2e-6, header, netlist)
    sys.stdout.write(log)
    for what, (begin, end), state in QUIESCENT_WINDOWS:
        supply, load, unaccounted = supply_means(wave, begin, end)
        print(f"{what}: delivered {load:.6g} A, unaccounted {unaccounted:.3g} A")
        if not window_state_right(state, load) or abs(unaccounted) > 1e-6:
            print("the window is not in its state or misses current")
            supply = 1.0
        print(f"supply_ua = {supply * 1e6:.6g}")


def powerdown(folder, header, netlist):
    schedule = Schedule()
    for channel in range(CHANNELS):
        schedule.set_channel(channel, code=FULL_SCALE, anodic=1)
    schedule.change(1e-6, "enable", 0)
    vectors = ["i(vavdd)", "i(vdvdd)", "v(xdut.enable_hv)"] + [f"i(vsense_{channel})" for channel in range(CHANNELS)]
    log, wave = simulate(folder, "powerdown", "stim8 powerdown: supply current 10 us after enable falls", schedule,
                         vectors, 16e-6, header, netlist)
    sys.stdout.write(log)
    time = wave["time"]
    halves = [(11e-6, 13.5e-6), (13.5e-6, 16e-6)]
    supplies = [-mean(time, wave["i(vavdd)"] + wave["i(vdvdd)"], begin, end) for begin, end in halves]
    window = time >= halves[0][0]
    enable_high = np.max(wave["v(xdut.enable_hv)"][window])
    electrode = max(np.max(np.abs(wave[f"i(vsense_{channel})"][window])) for channel in range(CHANNELS))
    print(f"supply current {supplies[0]:.4g} A and {supplies[1]:.4g} A, enable_hv at most {enable_high:.3g} V, "
          f"electrode current at most {electrode:.3g} A")
    if enable_high > 1.0 or electrode > 1e-6:
        print("the window is not in power-down")
        supplies = [1.0]
    print(f"supply_ua = {max(supplies) * 1e6:.6g}")


BENCHES = {"crosstalk": crosstalk, "wakeup": wakeup, "quiescent": quiescent, "powerdown": powerdown}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise BenchError(f"usage: stim8_transient.py {'|'.join(BENCHES)}")
    BENCHES[argv[1]](os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, dac_state.SimulationError, OSError, KeyError) as error:
        print(f"stim8_transient: {error}", file=sys.stderr)
        sys.exit(1)
