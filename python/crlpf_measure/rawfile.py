"""Reader for ngspice raw files, binary and ASCII."""

import numpy as np


class RawFileError(ValueError):
    pass


def _parse_header(lines):
    header = {}
    variables = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith("variables:"):
            count = int(header["no. variables"])
            for offset in range(1, count + 1):
                if index + offset >= len(lines):
                    raise RawFileError("variable list is cut short")
                fields = lines[index + offset].split()
                if len(fields) < 3 or int(fields[0]) != offset - 1:
                    raise RawFileError(f"garbled variable line: {lines[index + offset]!r}")
                variables.append(fields[1].lower())
            index += count + 1
            continue
        if ":" not in line:
            raise RawFileError(f"garbled header line: {line!r}")
        key, value = line.split(":", 1)
        header[key.strip().lower()] = value.strip()
        index += 1
    for key in ("no. variables", "no. points", "flags"):
        if key not in header:
            raise RawFileError(f"header has no '{key}'")
    if len(variables) != int(header["no. variables"]):
        raise RawFileError("header has no variable list")
    return header, variables


def read_raw(path):
    """Return the first plot of a raw file as {name: array}, names in lower case.

    Complex plots (.ac, .noise spectra) give complex arrays. A file whose data
    section is shorter than its header promises raises RawFileError.
    """
    with open(path, "rb") as handle:
        content = handle.read()

    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        position = content.find(marker)
        if position >= 0:
            break
    else:
        raise RawFileError(f"{path}: no data section")

    text = content[:position].decode("latin-1")
    lines = [line for line in text.splitlines() if line.strip()]
    header, variables = _parse_header(lines)
    points = int(header["no. points"])
    count = len(variables)
    is_complex = "complex" in header["flags"].lower()
    data = content[position + len(marker):]
    if points <= 0:
        raise RawFileError(f"{path}: no points")

    if binary:
        dtype = np.complex128 if is_complex else np.float64
        needed = points * count * np.dtype(dtype).itemsize
        if len(data) < needed:
            raise RawFileError(
                f"{path}: truncated, {len(data)} bytes of data where {needed} are expected")
        values = np.frombuffer(data[:needed], dtype=dtype).reshape(points, count)
    else:
        values = _parse_ascii(data.decode("latin-1"), points, count, is_complex, path)

    result = {name: values[:, column] for column, name in enumerate(variables)}
    if not is_complex and "time" in result:
        result["time"] = np.abs(result["time"])
    return result


def _parse_ascii(text, points, count, is_complex, path):
    tokens = text.split()
    stride = count + 1
    if len(tokens) < points * stride:
        raise RawFileError(f"{path}: truncated, {len(tokens) // stride} of {points} points")
    values = np.empty((points, count), dtype=np.complex128 if is_complex else np.float64)
    for point in range(points):
        row = tokens[point * stride: (point + 1) * stride]
        if int(row[0]) != point:
            raise RawFileError(f"{path}: point {point} is out of order")
        for column, token in enumerate(row[1:]):
            if is_complex:
                real, imaginary = token.split(",")
                values[point, column] = complex(float(real), float(imaginary))
            else:
                values[point, column] = float(token)
    return values


def write_raw(path, vectors, title="crlpf", plotname="Transient Analysis"):
    """Write real vectors as a binary ngspice raw file; the first one is the scale."""
    names = list(vectors)
    length = len(vectors[names[0]])
    lines = [
        f"Title: {title}",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {length}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    table = np.column_stack([np.asarray(vectors[name], dtype=np.float64) for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("latin-1"))
        handle.write(table.tobytes())


def vector(data, name):
    """Look a vector up by name, failing clearly when the deck did not save it."""
    key = name.lower()
    if key not in data:
        raise RawFileError(f"vector {name} is not in the raw file (has: {', '.join(sorted(data))})")
    return data[key]
