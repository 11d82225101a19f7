"""Figures of the tolerance reference runs against the CI settings, with each row's margin, as an RST table."""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "arosc.toml"
FIGURE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FLAG = 0.1


class ToleranceError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", str(text).strip().lower())
    if not match:
        raise ToleranceError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def configuration(path):
    path = Path(path)
    data = tomllib.loads(path.read_text())
    parts = [data]
    if "include" in data:
        parts.insert(0, tomllib.loads((ROOT / data["include"]).read_text()))
    rows = [row for part in parts for row in part.get("spec", [])]
    corners = {corner["name"]: corner for part in parts for corner in part.get("corner", [])}
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    return rows, corners, benches


def defaults(bench, corner):
    """Parameters that a run holds unless it sets them: the deck's own, then the corner's."""
    values = {}
    deck = bench.get("deck")
    if deck:
        for line in (ROOT / deck).read_text().splitlines():
            match = PARAM.fullmatch(line)
            if match:
                try:
                    values[match.group(1).lower()] = number(match.group(2))
                except ToleranceError:
                    pass
    values.update({key: number(value) for key, value in corner.get("params", {}).items()})
    values.update(temp=corner["temp"], vdd=corner["vdd"])
    return values


def parse_folder(name, corners):
    """Corner and parameters from a run folder's name, such as tt_iload_0.1_reference_1.0."""
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise ToleranceError(f"run folder {name} starts with no corner of the configuration")
    corner = max(matches, key=len)
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        raise ToleranceError(f"run folder {name} does not read as a corner and parameter pairs")
    return corner, dict(zip(words[0::2], words[1::2]))


def figures(folder):
    """Every "name = number" line of a run's log (a deck's run.log or a command bench's command.log) and of its
    post script's log, in order."""
    logs = [log for log in ("run.log", "command.log") if (folder / log).is_file()]
    if not logs:
        raise ToleranceError(f"{folder} has no run.log or command.log")
    found = {}
    for log in logs + ["post.log"]:
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.fullmatch(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ToleranceError(f"{path}: figure {match.group(1)} reads {match.group(2)!r}")
            found.setdefault(match.group(1), []).append(value)
    if not found:
        raise ToleranceError(f"{folder} printed no figure")
    return found


def find_pairs(root, corners):
    """Runs under root by bench and conditions, each with its reference=1 and reference=0 folder."""
    pairs = {}
    for folder in sorted(path for path in Path(root).glob("**/spec/*/*") if path.is_dir()):
        bench = folder.parent.name
        corner, parameters = parse_folder(folder.name, corners)
        for value in parameters.values():
            try:
                number(value)
            except ToleranceError as error:
                raise ToleranceError(f"{folder}: {error}") from None
        if "reference" not in parameters:
            raise ToleranceError(f"{folder} was not run with a reference parameter")
        reference = number(parameters.pop("reference"))
        if reference not in (0.0, 1.0):
            raise ToleranceError(f"{folder} has reference={reference:g}, not 0 or 1")
        key = (bench, corner, tuple(sorted(parameters.items())))
        side = pairs.setdefault(key, {})
        if reference in side:
            raise ToleranceError(f"{folder} repeats the run in {side[reference]}")
        side[reference] = folder
    if not pairs:
        raise ToleranceError(f"no run folders under {root}")
    for key, side in pairs.items():
        for reference in (0.0, 1.0):
            if reference not in side:
                other = next(iter(side.values()))
                raise ToleranceError(f"{other} has no reference={reference:g} run beside it")
    return pairs


def judges(row, bench, figure, corner, conditions, held):
    """True when the row reads this figure at this corner and these conditions."""
    if row.get("figure") != f"{bench}.{figure}" or corner not in row.get("corners", [corner]):
        return False
    at = row.get("at", {})
    for key, wanted in at.items():
        if key not in conditions and key not in held:
            raise ToleranceError(f"row {row['name']} reads {key}, which the {bench} runs neither set nor default")
        value = conditions.get(key, held.get(key))
        options = wanted if isinstance(wanted, list) else [wanted]
        if not any(math.isclose(number(option), value, rel_tol=1e-9) for option in options):
            return False
    for key, value in conditions.items():
        if key in at:
            continue
        if key not in held:
            raise ToleranceError(f"the {bench} runs set {key}, which the deck and the corner leave undefined")
        if not math.isclose(value, held[key], rel_tol=1e-9):
            return False
    return True


def margin(rows, value):
    """Distance of a figure from the nearest limit of the given rows, negative when one is missed."""
    distances = []
    for row in rows:
        if "min" in row:
            distances.append(value - row["min"])
        if "max" in row:
            distances.append(row["max"] - value)
    return min(distances) if distances else None


def compare(root, config=CONFIG):
    rows, corners, benches = configuration(config)
    lines = []
    for (bench, corner, parameters), side in sorted(find_pairs(root, corners).items()):
        reference, ci = figures(side[1.0]), figures(side[0.0])
        for name in sorted(set(reference) ^ set(ci)):
            present, absent = (side[1.0], side[0.0]) if name in reference else (side[0.0], side[1.0])
            raise ToleranceError(f"figure {name} is in {present} but not in {absent}")
        if bench not in benches:
            raise ToleranceError(f"bench {bench} is not in {config}")
        held = defaults(benches[bench], corners[corner])
        conditions = {key: number(value) for key, value in parameters}
        label = " ".join([bench, corner] + [f"{key}={value}" for key, value in parameters])

        for name in sorted(reference):
            if len(reference[name]) != len(ci[name]):
                raise ToleranceError(f"{bench} {name} is printed {len(reference[name])} times at reference=1 "
                                     f"and {len(ci[name])} times at reference=0")
            judging = [row for row in rows if judges(row, bench, name, corner, conditions, held)]
            repeated = len(reference[name]) > 1
            for index, (old, new) in enumerate(zip(reference[name], ci[name]), 1):
                distance = margin(judging, old)
                cells = [label, f"{name}[{index}]" if repeated else name, f"{old:.6g}", f"{new:.6g}",
                         f"{new - old:+.4g}", "", ""]
                if distance is not None:
                    cells[5] = f"{distance:.4g}"
                    if distance <= 0:
                        cells[6] = "no margin, flagged"
                    else:
                        fraction = abs(new - old) / distance
                        cells[6] = f"{fraction:.3f}" + (", flagged" if fraction >= FLAG else "")
                lines.append(cells)
    return lines


def table(lines):
    header = ["run", "figure", "reference", "CI", "difference", "margin at tt", "of margin"]
    widths = [max(len(cells[column]) for cells in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in lines]
    return "\n".join(text + [rule])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="tolerance reference runs against the CI settings")
    parser.add_argument("root", help="folder of signoff sim outputs, each run with --at reference=0,1")
    parser.add_argument("--config", default=CONFIG, help="configuration with the rows (default signoff/arosc.toml)")
    options = parser.parse_args(arguments)
    try:
        print(table(compare(options.root, options.config)))
    except (ToleranceError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tolerance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
