import mmap
import os
import re
from pathlib import Path

import numpy as np

GROUND_NAMES = ("0", "gnd")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class RawFileError(Exception):
    pass


class Vectors(dict):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.title = ""
        self.plot = ""
        self.points = 0
        self.table = None
        self.columns = {}

    def __missing__(self, key):
        name = key.lower()
        inner = voltage_node(name)
        if inner is not None:
            name = inner
        if name in GROUND_NAMES:
            return np.zeros(self.points)
        if name != key and dict.__contains__(self, name):
            return dict.__getitem__(self, name)
        raise KeyError(f"no vector {key} in the raw file")

    def __contains__(self, key):
        try:
            self[key]
        except KeyError:
            return False
        return True


def voltage_node(name):
    match = re.fullmatch(r"v\((.+)\)", name)
    if match is None or "," in match.group(1):
        return None
    return match.group(1)


def plain_name(name, kind):
    name = name.lower()
    if kind == "voltage":
        node = voltage_node(name)
        if node is not None:
            return node
    return name


def read(path):
    path = Path(path)

    # map the file so that only the columns in use are copied out of it
    try:
        with open(path, "rb") as handle:
            if os.fstat(handle.fileno()).st_size == 0:
                raise RawFileError(f"raw file {path} is empty")
            data = mmap.mmap(handle.fileno(), 0, access=mmap.ACCESS_READ)
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from error
    return parse(data, str(path))


def parse(data, source="raw file"):
    header, body, binary = split_header(data, source)
    fields, variables = parse_header(header, source)

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{source}: header lacks a valid variable or point count") from error
    if count < 1 or points < 0 or len(variables) != count:
        raise RawFileError(f"{source}: header lists {len(variables)} variables, expected {count}")
    flags = fields.get("flags", "real").lower().split()
    complex_values = "complex" in flags

    if binary:
        table = binary_values(body, count, points, complex_values, source)
    else:
        table = ascii_values(body, count, points, complex_values, source)

    vectors = Vectors()
    vectors.title = fields.get("title", "")
    vectors.plot = fields.get("plotname", "")
    vectors.points = points
    vectors.table = table
    for index, (name, kind) in enumerate(variables):
        key = plain_name(name, kind)
        if dict.__contains__(vectors, key):
            # ngspice names every branch of a multi-output xspice bridge alike
            if kind == "voltage":
                raise RawFileError(f"{source}: vector {key} appears twice")
            key = f"{key}#{index}"
        vectors[key] = table[:, index]
        vectors.columns[key] = index
    if complex_values and "frequency" in vectors:
        vectors["frequency"] = vectors["frequency"].real
    return vectors


def split_header(data, source):
    position = data.find(b"Binary:\n")
    binary = position >= 0
    values = data.find(b"Values:\n", 0, position if binary else len(data))
    if values >= 0:
        position, binary = values, False
    if position < 0:
        raise RawFileError(f"{source}: no Binary: or Values: section, not an ngspice raw file")
    try:
        header = data[:position].decode("ascii")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{source}: header is not text") from error
    return header, memoryview(data)[position + len(b"Binary:\n"):], binary


def parse_header(header, source):
    fields = {}
    variables = []
    lines = header.splitlines()
    if not lines or not lines[0].startswith("Title:"):
        raise RawFileError(f"{source}: does not begin with a Title: line")
    in_variables = False
    for line in lines:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawFileError(f"{source}: unreadable variable line {line!r}")
            if int(parts[0]) != len(variables):
                raise RawFileError(f"{source}: variable index {parts[0]} out of order")
            variables.append((parts[1], parts[2].lower()))
            continue
        if line.strip() == "Variables:":
            in_variables = True
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{source}: unreadable header line {line!r}")
        fields[key.strip().lower()] = value.strip()
    if not in_variables:
        raise RawFileError(f"{source}: no Variables: section")
    return fields, variables


def binary_values(body, count, points, complex_values, source):
    width = 2 * count if complex_values else count
    size = points * width * 8
    if len(body) < size:
        raise RawFileError(
            f"{source}: truncated, {len(body)} data bytes for {points} points of {count} vectors ({size} bytes)")

    # a second plot may follow the first, anything else is damage
    rest = bytes(body[size:size + 4096]).lstrip(b"\n")
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{source}: {len(body) - size} unexpected bytes after the data")
    table = np.frombuffer(body, dtype="<f8", count=points * width).reshape(points, width)
    if complex_values:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return table


def ascii_values(body, count, points, complex_values, source):
    text = bytes(body).decode("ascii", errors="replace")
    tokens = text.split()
    end = len(tokens)
    for index, token in enumerate(tokens):
        if token.startswith("Title:"):
            end = index
            break
    tokens = tokens[:end]
    if len(tokens) < points * (count + 1):
        raise RawFileError(f"{source}: truncated, {len(tokens)} values for {points} points of {count} vectors")
    dtype = complex if complex_values else float
    table = np.empty((points, count), dtype=dtype)
    position = 0
    try:
        for point in range(points):
            if int(tokens[position]) != point:
                raise RawFileError(f"{source}: point {tokens[position]} where {point} was expected")
            position += 1
            for index in range(count):
                table[point, index] = ascii_number(tokens[position], complex_values)
                position += 1
    except ValueError as error:
        raise RawFileError(f"{source}: unreadable value near point {point}: {error}") from error
    if position != len(tokens):
        raise RawFileError(f"{source}: {len(tokens) - position} values left over after the data")
    return table


def ascii_number(token, complex_values):
    if complex_values:
        real, _, imaginary = token.partition(",")
        return complex(float(real), float(imaginary))
    return float(token)


def write(path, vectors, title="synthetic", plot="Transient Analysis"):
    """Write real vectors as an ngspice binary raw file, with the first vector as the scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name], dtype=float) for name in names]
    points = len(columns[0])
    if any(len(column) != points for column in columns):
        raise ValueError("vectors differ in length")
    lines = [f"Title: {title}", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        if index == 0:
            lines.append(f"\t{index}\t{name}\ttime")
        elif name.startswith("i("):
            lines.append(f"\t{index}\t{name}\tcurrent")
        else:
            lines.append(f"\t{index}\tv({name})\tvoltage")
    header = ("\n".join(lines) + "\nBinary:\n").encode("ascii")
    table = np.column_stack(columns).astype("<f8")
    Path(path).write_bytes(header + table.tobytes())


def parse_time(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?s?", text.strip().lower())
    if match is None:
        raise ValueError(f"not a time: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
