import argparse
import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

KIT_PREFIXES = ("sky130_fd_pr__", "sky130_fd_sc_hd__")
GROUND = "0"
CORE_VOLTS = 1.95
GATE_VOLTS = 5.5
DRAIN_VOLTS = 10.5
BIPOLAR_VOLTS = 5.5
WELL_VOLTS = 10.5
CHUNK = 64


class StressError(Exception):
    pass


class Subckt:
    def __init__(self, name, ports, parent):
        self.name = name
        self.ports = ports
        self.parent = parent
        self.instances = []
        self.children = {}

    def find(self, name):
        scope = self
        while scope is not None:
            if name in scope.children:
                return scope.children[name]
            scope = scope.parent
        return None


class Device:
    def __init__(self, path, model, nodes):
        self.path = path
        self.model = model
        self.nodes = nodes


# netlist reading

def logical_lines(path, has_title):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise StressError(f"cannot read netlist {path}: {error.strerror}") from error
    lines = []
    physical = text.splitlines()
    if has_title:
        physical = physical[1:]
    for number, line in enumerate(physical, start=2 if has_title else 1):
        line = strip_comment(line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return [(number, line.lower()) for number, line in lines]


def strip_comment(line):
    line = line.split(";", 1)[0]
    match = re.search(r"(^|\s)\$", line)
    if match:
        line = line[:match.start()]
    return line


def tokens_of(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = []
    current = ""
    depth = 0
    for character in line:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    return tokens


def split_parameters(tokens):
    names = []
    for token in tokens:
        if token == "params:":
            break
        if "=" in token:
            break
        names.append(token)
    return names


def read_netlist(paths):
    top = Subckt("", [], None)
    globals_ = {GROUND, "gnd"}
    for path, has_title in paths:
        scope = top
        skipping = False
        for number, line in logical_lines(path, has_title):
            where = f"{path}:{number}"
            word = line.split()[0]
            if skipping:
                if word == ".endc":
                    skipping = False
                continue
            if word == ".control":
                skipping = True
            elif word == ".end":
                break
            elif word == ".subckt":
                names = split_parameters(tokens_of(line)[1:])
                if not names:
                    raise StressError(f"{where}: .subckt without a name")
                definition = Subckt(names[0], names[1:], scope)
                if names[0] in scope.children:
                    raise StressError(f"{where}: subcircuit {names[0]} defined twice")
                scope.children[names[0]] = definition
                scope = definition
            elif word == ".ends":
                if scope is top:
                    raise StressError(f"{where}: .ends without .subckt")
                scope = scope.parent
            elif word == ".global":
                globals_.update(line.split()[1:])
            elif word.startswith("x"):
                names = split_parameters(tokens_of(line))
                if len(names) < 2:
                    raise StressError(f"{where}: instance without a subcircuit name")
                scope.instances.append((where, names[0], names[1:-1], names[-1]))
            elif word[0] not in ".rc":
                kit = [token for token in tokens_of(line)[1:] if token.startswith("sky130_")]
                if kit:
                    raise StressError(f"{where}: kit model {kit[0]} used directly by {word}, no rating known")
        if scope is not top:
            raise StressError(f"{path}: subcircuit {scope.name} is not closed")
    return top, globals_


def flatten(top, globals_):
    devices = []

    def expand(definition, prefix, mapping, depth):
        if depth > 64:
            raise StressError(f"subcircuits nest too deeply at {prefix}, recursive definition?")
        for where, name, nodes, model in definition.instances:
            path = prefix + name
            outer = [node_name(node, prefix, mapping, globals_) for node in nodes]
            child = definition.find(model)
            if child is None:
                if not model.startswith(KIT_PREFIXES):
                    raise StressError(f"{where}: subcircuit {model} of {path} is not defined")
                devices.append(Device(path, model, outer))
                continue
            if len(child.ports) != len(outer):
                raise StressError(
                    f"{where}: {path} connects {len(outer)} nodes to {model}, which has {len(child.ports)} ports")
            expand(child, path + ".", dict(zip(child.ports, outer)), depth + 1)

    expand(top, "", {}, 0)
    return devices


def node_name(node, prefix, mapping, globals_):
    if node in globals_:
        return GROUND if node == "gnd" else node
    if node in mapping:
        return mapping[node]
    return prefix + node


# ratings

def terminal_pairs(device):
    model = device.model[len("sky130_fd_pr__"):] if device.model.startswith("sky130_fd_pr__") else None
    nodes = device.nodes

    def expect(count, kind):
        if len(nodes) != count:
            raise StressError(f"{device.path}: {kind} {device.model} has {len(nodes)} terminals, expected {count}")

    if model is None:
        labels = [f"pin{index + 1}" for index in range(len(nodes))]
        return [(a, b, CORE_VOLTS) for a, b in itertools.combinations(zip(labels, nodes), 2)]
    if re.match(r"(model__parasitic__)?(res|cap)_", model):
        return []
    if "_01v8" in model:
        expect(4, "transistor")
        return [(a, b, CORE_VOLTS) for a, b in itertools.combinations(zip("dgsb", nodes), 2)]
    if "g5v0d10v5" in model:
        expect(4, "transistor")
        pairs = []
        for a, b in itertools.combinations(zip("dgsb", nodes), 2):
            pairs.append((a, b, GATE_VOLTS if "g" in (a[0], b[0]) else DRAIN_VOLTS))
        return pairs
    if model.startswith("npn_05v5"):
        if len(nodes) not in (3, 4):
            raise StressError(f"{device.path}: bipolar {device.model} has {len(nodes)} terminals, expected 3 or 4")
        return [(a, b, BIPOLAR_VOLTS) for a, b in itertools.combinations(zip("cbes", nodes), 2)]
    if re.match(r"(model__parasitic__diode_|.*diode.*05v5)", model):
        expect(2, "diode")
        return [(("a", nodes[0]), ("k", nodes[1]), WELL_VOLTS)]
    raise StressError(f"{device.path}: no voltage rating known for kit device {device.model}")


# waveforms

def pair_key(node_a, node_b):
    return (node_b, node_a) if node_b < node_a else (node_a, node_b)


def peak_differences(waves, first_rows, second_rows):
    peak = np.empty(len(first_rows))
    when = np.empty(len(first_rows), dtype=int)
    for offset in range(0, len(first_rows), CHUNK):
        chunk = slice(offset, offset + CHUNK)
        difference = np.abs(waves[first_rows[chunk]] - waves[second_rows[chunk]])
        columns = np.argmax(difference, axis=1)
        peak[chunk] = difference[np.arange(len(columns)), columns]
        when[chunk] = columns
    return peak, when


def rated_checks(devices):
    checks = []
    for device in devices:
        for (label_a, node_a), (label_b, node_b), rating in terminal_pairs(device):
            if node_a == node_b:
                continue
            checks.append((device, label_a, label_b, node_a, node_b, rating))
    if not checks:
        raise StressError("no rated device terminals found in the netlist")
    nodes = sorted({node for check in checks for node in check[3:5]} - {GROUND})
    return checks, nodes


def write_command(devices, raw):
    """ngspice control block that writes the rated terminals' nodes alone to the raw file."""
    _, nodes = rated_checks(devices)
    vectors = " ".join(f"v({node})" for node in nodes)
    return f"* rated device terminals, written by benches/stress.py\n.control\nwrite {raw} {vectors}\n.endc\n"


def worst_stress(devices, vectors, start):
    time = np.asarray(vectors["time"].real)
    first = int(np.searchsorted(time, start, side="left"))
    if first >= len(time):
        raise StressError(f"no time points at or after {start:g} s")
    table = vectors.table.real[first:]
    time = time[first:]

    checks, nodes = rated_checks(devices)
    missing = [node for node in nodes if node not in vectors.columns]
    if missing:
        shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise StressError(f"{len(missing)} device nodes missing from the raw file: {shown}")

    # one pass over the raw table, then node-major rows with ground last
    row = {node: position for position, node in enumerate(nodes)}
    row[GROUND] = len(nodes)
    waves = np.zeros((len(nodes) + 1, len(time)))
    waves[:-1] = table[:, [vectors.columns[node] for node in nodes]].T
    if not np.all(np.isfinite(waves)):
        raise StressError("raw file holds non-finite node voltages")

    pairs = sorted({pair_key(check[3], check[4]) for check in checks})
    index = {pair: position for position, pair in enumerate(pairs)}
    peak, when = peak_differences(waves, np.array([row[pair[0]] for pair in pairs]),
                                  np.array([row[pair[1]] for pair in pairs]))

    ratios = np.array([peak[index[pair_key(check[3], check[4])]] / check[5] for check in checks])
    worst = int(np.argmax(ratios))
    device, label_a, label_b, node_a, node_b, rating = checks[worst]
    position = index[pair_key(node_a, node_b)]
    sample = when[position]
    volts_a = waves[row[node_a], sample]
    volts_b = waves[row[node_b], sample]
    return {
        "percent": 100.0 * ratios[worst],
        "device": device,
        "terminals": f"{label_a}-{label_b}",
        "nodes": (node_a, node_b),
        "volts": volts_a - volts_b,
        "rating": rating,
        "time": time[sample],
        "devices": len(devices),
        "checks": len(checks),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="worst device terminal voltage against its rating")
    parser.add_argument("start", nargs="?", default=0.0, type=rawfile.parse_time,
                        help="ignore the waveforms before this time (seconds, SPICE suffixes allowed)")
    parser.add_argument("--write-command", metavar="RAW",
                        help="print the ngspice control block that writes the rated nodes to RAW, and stop")
    parser.add_argument("--out", help="write that control block to this file instead of standard output")
    parser.add_argument("--folder", help="run folder with run.sp and cells.spice (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)

    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stress: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        top, globals_ = read_netlist([(folder / "run.sp", True), (folder / "cells.spice", False)])
        devices = flatten(top, globals_)
        if not devices:
            raise StressError("no kit devices found in the netlist")
        if options.write_command:
            block = write_command(devices, options.write_command)
            if options.out:
                Path(options.out).write_text(block)
            else:
                print(block, end="")
            return 0
        vectors = rawfile.read(folder / "stress.raw")
        if "time" not in vectors:
            raise StressError("stress.raw has no time vector")
        result = worst_stress(devices, vectors, options.start)
    except (StressError, rawfile.RawFileError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    device = result["device"]
    print(f"stress_pct = {result['percent']:.2f}")
    print(f"worst {device.path} ({device.model}) {result['terminals']} "
          f"between {result['nodes'][0]} and {result['nodes'][1]}: "
          f"{result['volts']:.4f} V against {result['rating']:g} V at {result['time'] * 1e6:.4f} us, "
          f"{result['checks']} terminal pairs of {result['devices']} devices checked")
    return 0


if __name__ == "__main__":
    sys.exit(main())
