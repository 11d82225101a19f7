import argparse
import bisect
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

GATE = re.compile(r"(?:.*\.)?xseg(\w+)\.g([1-4])")
PHASES = {1: (1, 3), 2: (2, 4)}
# the middle switches conduct from their lower terminal, which can fall below ground
TERMINALS = {2: ("cft", "vout"), 3: ("cfb", "vout")}


class DeadTimeError(Exception):
    pass


def find_segments(vectors):
    segments = {}
    for name in vectors:
        match = GATE.fullmatch(name)
        if match:
            segments.setdefault(name[:-len(".g1")], set()).add(int(match.group(2)))
    if not segments:
        raise DeadTimeError("no power switch gates (xsegK.g1 to g4) in the raw file")
    for segment, gates in sorted(segments.items()):
        absent = sorted({1, 2, 3, 4} - gates)
        if absent:
            raise DeadTimeError(f"segment {segment} lacks gate vectors " + ", ".join(f"g{gate}" for gate in absent))
    return sorted(segments)


def on_intervals(time, margin):
    on = margin > 0
    edges = np.flatnonzero(on[1:] != on[:-1])
    fraction = -margin[edges] / (margin[edges + 1] - margin[edges])
    crossings = time[edges] + fraction * (time[edges + 1] - time[edges])

    # an interval open at either end of the record runs to infinity
    bounds = list(crossings)
    if on[0]:
        bounds.insert(0, -np.inf)
    if on[-1]:
        bounds.append(np.inf)
    return list(zip(bounds[0::2], bounds[1::2]))


def merge(intervals):
    merged = []
    for begin, finish in sorted(intervals):
        if merged and begin <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(finish, merged[-1][1]))
            continue
        merged.append((begin, finish))
    return merged


def intersect(first, second):
    common = []
    for begin, finish in first:
        for other_begin, other_finish in second:
            low, high = max(begin, other_begin), min(finish, other_finish)
            if low < high:
                common.append((low, high))
    return common


def switch_intervals(vectors, segments, threshold):
    time = np.asarray(vectors["time"].real)
    supply = np.asarray(vectors["vin"].real)
    switches = {}
    for switch in (1, 2, 3, 4):
        source = 0.0
        if switch in TERMINALS:
            source = np.minimum(*(np.asarray(vectors[name].real) for name in TERMINALS[switch]))
        intervals = []
        for segment in segments:
            gate = np.asarray(vectors[f"{segment}.g{switch}"].real)
            # s1 is the pmos from vin, the others are nmos
            margin = (supply - threshold) - gate if switch == 1 else gate - source - threshold
            intervals.extend(on_intervals(time, margin))
        switches[switch] = merge(intervals)
    return switches


def phase_intervals(switches):
    return {phase: merge(switches[first] + switches[second]) for phase, (first, second) in PHASES.items()}


def conduction(switches, start, longest):
    # a span without the other phase within the longest gap on either side was cut short by a clock stop
    spans = {phase: intersect(switches[first], switches[second]) for phase, (first, second) in PHASES.items()}
    lengths = {}
    for phase, intervals in spans.items():
        other = spans[3 - phase]
        lengths[phase] = []
        for begin, finish in intervals:
            if begin < start or not np.isfinite(begin) or not np.isfinite(finish):
                continue
            before = [other_finish for _, other_finish in other if other_finish <= begin]
            after = [other_begin for other_begin, _ in other if other_begin >= finish]
            if before and after and begin - max(before) <= longest and min(after) - finish <= longest:
                lengths[phase].append(finish - begin)
    return lengths


def transitions(phases, start, end, longest):
    starts = {phase: [interval[0] for interval in intervals] for phase, intervals in phases.items()}
    found = []
    gaps = []
    for phase, intervals in phases.items():
        other = 3 - phase
        for on_time, _ in intervals:
            if on_time == -np.inf:
                continue
            count = bisect.bisect_left(starts[other], on_time)
            if count == 0:
                continue
            previous = phases[other][count - 1]
            count = bisect.bisect_left(starts[phase], on_time)
            own = intervals[count - 1] if count else None

            # the same phase coming back is no transition
            if own is not None and own[0] > previous[0]:
                if own[1] >= start and on_time - own[1] > longest:
                    gaps.append((phase, phase, own[1], on_time))
                continue

            off_time = min(previous[1], end)
            if min(on_time, off_time) < start:
                continue
            dead = on_time - off_time
            if dead > longest:
                gaps.append((other, phase, off_time, on_time))
                continue
            found.append((other, phase, off_time, on_time, dead))
    found.sort(key=lambda item: item[3])
    gaps.sort(key=lambda item: item[3])
    return found, gaps


def main(arguments=None):
    parser = argparse.ArgumentParser(description="dead time between the two switch phases")
    parser.add_argument("--vt", type=float, default=0.5, help="switch threshold in volts (default 0.5)")
    parser.add_argument("--from", dest="start", type=rawfile.parse_time, default=0.0,
                        help="ignore transitions before this time (default 0)")
    parser.add_argument("--max-gap", type=rawfile.parse_time, default=1e-6,
                        help="longer gaps between the phases are reported, not counted (default 1u)")
    options = parser.parse_args(arguments)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("deadtime: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        vectors = rawfile.read(Path(folder) / "phases.raw")
        for name in ("time", "vin", "cft", "cfb", "vout"):
            if name not in vectors:
                raise DeadTimeError(f"phases.raw has no vector {name}")
        segments = find_segments(vectors)
        switches = switch_intervals(vectors, segments, options.vt)
        phases = phase_intervals(switches)
        end = float(vectors["time"].real[-1])
        found, gaps = transitions(phases, options.start, end, options.max_gap)
        if not found:
            raise DeadTimeError(f"no transition between the phases found, phase 1 turns on {len(phases[1])} times "
                                f"and phase 2 {len(phases[2])} times")
        lengths = conduction(switches, options.start, options.max_gap)
        for phase, spans in lengths.items():
            if not spans:
                raise DeadTimeError(f"phase {phase} never conducts between two spans of the other phase")
    except (DeadTimeError, rawfile.RawFileError, KeyError) as error:
        print(f"deadtime: {error}", file=sys.stderr)
        return 1

    least = min(found, key=lambda item: item[4])
    most = max(found, key=lambda item: item[4])
    print(f"dead_ns = {least[4] * 1e9:.3f}")
    print(f"dead_max_ns = {most[4] * 1e9:.3f}")
    for direction in ((1, 2), (2, 1)):
        dead = [item[4] for item in found if item[:2] == direction]
        if dead:
            print(f"phase {direction[0]} to {direction[1]}: {len(dead)} transitions, "
                  f"{min(dead) * 1e9:.3f} to {max(dead) * 1e9:.3f} ns")
        else:
            print(f"phase {direction[0]} to {direction[1]}: 0 transitions")
    print(f"least {least[4] * 1e9:.3f} ns from phase {least[0]} to {least[1]} at {least[3] * 1e6:.4f} us, "
          f"greatest {most[4] * 1e9:.3f} ns from phase {most[0]} to {most[1]} at {most[3] * 1e6:.4f} us, "
          f"segments " + " ".join(segments))
    for phase, spans in lengths.items():
        print(f"phase {phase} conducts {len(spans)} times, {min(spans) * 1e9:.3f} to {max(spans) * 1e9:.3f} ns")
    difference = np.mean(lengths[1]) - np.mean(lengths[2])
    print(f"phase 1 conducts {difference * 1e9:.3f} ns longer than phase 2 on average")
    for old, new, off_time, on_time in gaps:
        print(f"long gap from phase {old} off at {off_time * 1e6:.4f} us to phase {new} on at {on_time * 1e6:.4f} us "
              f"({(on_time - off_time) * 1e6:.4f} us), not counted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
