"""Loop gain of a fully differential loop from two probes, one in each path.

Each path is broken by a series voltage source (amplifier side a, load side b) and fed by a current
source into its load side.  Injected in antiphase the probes give the differential loop, in phase
the common-mode loop.  From the voltage run Tv = -va / vb, from the current run Ti = ia / ib, and
the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook's double injection, as in Tian's
method).  The vectors are ap an bp bn (node voltages) and iap ian (currents through the voltage
probes from b to a).  Several named probe pairs (one loop in several configurations, or a loop
probed in both modes) print their own margins and, under --name, the least of them.
"""

import argparse
import cmath
import math
import sys

from measure import wrdata

VECTORS = ("ap", "an", "bp", "bn", "iap", "ian")


class LoopError(Exception):
    pass


def _load(path):
    names, columns = wrdata.read(path)
    table = {name.lower(): column for name, column in zip(names, columns)}
    missing = [name for name in VECTORS if name not in table]
    if missing:
        raise LoopError(f"{path}: missing {', '.join(missing)}")
    if not all(isinstance(table[name][0], complex) for name in VECTORS):
        raise LoopError(f"{path}: the probe vectors are not complex (not an AC run)")
    return columns[0], table


def _mode_parts(table, mode):
    sign = -1 if mode == "dm" else 1
    va = [(p + sign * n) / 2 for p, n in zip(table["ap"], table["an"])]
    vb = [(p + sign * n) / 2 for p, n in zip(table["bp"], table["bn"])]
    ia = [(p + sign * n) / 2 for p, n in zip(table["iap"], table["ian"])]
    return va, vb, ia


def loop_gain(voltage_file, current_file, mode):
    """Return (frequencies, T) for mode 'dm' or 'cm'."""
    if mode not in ("dm", "cm"):
        raise LoopError(f"unknown mode {mode}")
    frequencies, voltage_run = _load(voltage_file)
    frequencies_i, current_run = _load(current_file)
    if len(frequencies) != len(frequencies_i) or any(
            abs(f - g) > 1e-9 * f for f, g in zip(frequencies, frequencies_i)):
        raise LoopError("the two runs have different frequencies")

    va, vb, _ = _mode_parts(voltage_run, mode)
    _, _, ia = _mode_parts(current_run, mode)
    gains = []
    for a_voltage, b_voltage, a_current in zip(va, vb, ia):
        # the injected current is 1 A in each path, so what the load side takes is 1 - ia
        if abs(b_voltage) == 0 or abs(1 - a_current) == 0:
            raise LoopError("a probe reads zero: the injection did not reach the loop")
        voltage_gain = -a_voltage / b_voltage
        current_gain = a_current / (1 - a_current)
        gains.append((voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2))
    return frequencies, gains


def unwrapped_phase(gains):
    """Phase in degrees, continuous, starting inside (-180, 180]."""
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)
    return phases


def margins(frequencies, gains):
    """Phase margin at every unity-gain crossing: a list of (frequency, margin in degrees)."""
    if abs(gains[0]) <= 1:
        raise LoopError(f"loop gain {abs(gains[0]):.3g} at {frequencies[0]:g} Hz, below one at the lowest frequency")
    phases = unwrapped_phase(gains)
    crossings = []
    for index in range(len(gains) - 1):
        low, high = math.log(abs(gains[index])), math.log(abs(gains[index + 1]))
        if (low > 0) != (high > 0):
            weight = low / (low - high)
            log_f = math.log(frequencies[index]) + weight * (math.log(frequencies[index + 1]) - math.log(frequencies[index]))
            phase = phases[index] + weight * (phases[index + 1] - phases[index])
            margin = 180 + phase
            margin -= 360 * math.floor((margin + 180) / 360)
            crossings.append((math.exp(log_f), margin))
    if not crossings:
        raise LoopError("the loop gain never falls to one in the frequency range")
    return crossings


def worst_margin(crossings):
    """The crossing with the least phase margin."""
    return min(crossings, key=lambda crossing: crossing[1])


def probe_margin(name, mode, voltage_file, current_file):
    """Worst crossing of one probe pair: (name, frequency, margin, low-frequency gain, crossings)."""
    frequencies, gains = loop_gain(voltage_file, current_file, mode)
    crossings = margins(frequencies, gains)
    frequency, margin = worst_margin(crossings)
    return name, frequency, margin, abs(gains[0]), len(crossings)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("voltage_file", nargs="?")
    parser.add_argument("current_file", nargs="?")
    parser.add_argument("--mode", choices=("dm", "cm"))
    parser.add_argument("--probe", nargs=4, action="append", default=[],
                        metavar=("NAME", "MODE", "VOLTAGE_FILE", "CURRENT_FILE"),
                        help="one probe pair of several; the worst margin is printed under --name")
    parser.add_argument("--name", default="phase_margin_deg", help="figure name to print")
    args = parser.parse_args(argv)

    if args.probe and (args.voltage_file or args.mode):
        parser.error("give either one pair of files with --mode or --probe pairs, not both")
    if not args.probe and not (args.voltage_file and args.current_file and args.mode):
        parser.error("a pair of files with --mode, or at least one --probe")
    names = [probe[0] for probe in args.probe]
    if len(set(names)) != len(names):
        parser.error("two probes share a name")
    for probe in args.probe:
        if probe[1] not in ("dm", "cm"):
            parser.error(f"probe {probe[0]}: unknown mode {probe[1]}")

    try:
        if args.probe:
            results = [probe_margin(*probe) for probe in args.probe]
        else:
            results = [probe_margin(args.mode, args.mode, args.voltage_file, args.current_file)]
    except (LoopError, wrdata.WaveformError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    # a single pair is named by its mode, as the differential loop bench has always printed it
    for name, frequency, margin, low_gain, count in results:
        if args.probe:
            print(f"{name}_pm_deg = {margin:.3f}")
        print(f"{name}_crossover_mhz = {frequency / 1e6:.4f}")
        print(f"{name}_low_frequency_gain_db = {20 * math.log10(low_gain):.3f}")
        print(f"{name}_crossings = {count}")
    worst = min(results, key=lambda result: result[2])
    print(f"{args.name} = {worst[2]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
