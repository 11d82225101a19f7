"""Merge the parallel fingers of a flat extracted netlist into one device each, m counting the fingers."""
import argparse
import sys
from pathlib import Path

AREAS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise MergeError(f"device line with too few fields: {line.strip()}")
    drain, gate, source, body, model = fields[1:6]
    parameters = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals:
            raise MergeError(f"parameter without a value in: {line.strip()}")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise MergeError(f"parameter {name} is not a number in: {line.strip()}") from None
    for name in ("w", "l") + AREAS:
        if name not in parameters:
            raise MergeError(f"device without {name}: {line.strip()}")
    if set(parameters) - {"w", "l", "m"} - set(AREAS):
        raise MergeError(f"unexpected parameter in: {line.strip()}")
    return (tuple(sorted((drain, source))), gate, body, model, parameters["w"], parameters["l"]), parameters


def merge(lines):
    merged = []
    groups = {}
    devices = 0
    for line in lines:
        if line[:1].upper() == "X":
            key, parameters = parse_device(line)
            group = groups.setdefault(key, dict.fromkeys(("m",) + AREAS, 0.0))
            count = parameters.get("m", 1.0)
            group["m"] += count
            for name in AREAS:
                group[name] += count * parameters[name]
            devices += 1
        elif line.lower().startswith(".ends"):
            for index, ((terminals, gate, body, model, width, length), group) in enumerate(groups.items()):
                count = group["m"]
                areas = " ".join(f"{name}={group[name] / count:.9g}" for name in AREAS)
                merged.append(f"X{index} {terminals[0]} {gate} {terminals[1]} {body} {model} "
                              f"w={width:g} l={length:g} m={count:g} {areas}\n")
            groups = {}
            merged.append(line)
        else:
            merged.append(line)
    if not devices:
        raise MergeError("no device lines in the netlist")
    if groups:
        raise MergeError("devices after the last .ends")
    return merged


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    options = parser.parse_args(arguments)
    try:
        lines = merge(options.source.read_text().splitlines(keepends=True))
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    options.target.parent.mkdir(parents=True, exist_ok=True)
    options.target.write_text("".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
