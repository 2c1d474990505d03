import re
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError

WIDTH = 15
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?(nan|inf|infinity)", re.IGNORECASE)


class WrdataError(MeasureError):
    pass


def header_names(line):
    """Vector names of a wr_vecnames header, each padded to 15 characters and separated by one space."""
    text = line.rstrip("\r\n")
    if text.startswith(" "):
        text = text[1:]
    names = []
    while text.strip():
        chunk, rest = text[:WIDTH], text[WIDTH:]
        if rest and not rest.startswith(" "):
            end = rest.find(" ")
            end = len(rest) if end < 0 else end
            chunk, rest = chunk + rest[:end], rest[end:]
        names.append(chunk.strip().lower())
        text = rest[1:]
    return names


def columns(names, count, path):
    """Map names to column slices. A name written twice in a row is a complex vector, real then imaginary."""
    if len(names) != count:
        raise WrdataError(f"{path}: header has {len(names)} names for {count} columns")
    scale = names[0]
    layout = []
    index = 1
    while index < count:
        name = names[index]
        if name == scale:
            layout.append((name, index, False))
            index += 1
        elif index + 1 < count and names[index + 1] == name:
            layout.append((name, index, True))
            index += 2
        else:
            layout.append((name, index, False))
            index += 1
    return scale, layout


def read_wrdata(path, wanted=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array}, the scale (time, frequency, or the swept source) under its own name.
    Complex vectors come back as complex arrays. Names are lower case, as ngspice writes them.
    Raises WrdataError on a missing or empty file, a non-numeric or short line, a NaN or
    infinity, or a name of `wanted` that the file lacks.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WrdataError(f"{path}: empty file")
    names = header_names(lines[0])
    if not names:
        raise WrdataError(f"{path}: no vector names in the first line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not all(NUMBER.fullmatch(word) for word in words):
            raise WrdataError(f"{path}:{number}: not numeric: {line.strip()[:60]!r}")
        values = [float(word) for word in words]
        if len(values) != len(names):
            raise WrdataError(f"{path}:{number}: {len(values)} values where the header has {len(names)}")
        rows.append(values)
    if not rows:
        raise WrdataError(f"{path}: header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise WrdataError(f"{path}:{row}: NaN or infinite value")
    scale, layout = columns(names, data.shape[1], path)
    result = {scale: data[:, 0].copy()}
    for name, index, is_complex in layout:
        if name == scale:
            if not np.array_equal(data[:, index], data[:, 0]):
                raise WrdataError(f"{path}: repeated scale column {index + 1} differs from the first")
            continue
        if name in result:
            raise WrdataError(f"{path}: vector {name!r} appears twice")
        result[name] = data[:, index] + 1j * data[:, index + 1] if is_complex else data[:, index].copy()
    missing = [name for name in wanted if name.lower() not in result]
    if missing:
        raise WrdataError(f"{path}: missing {', '.join(missing)}; the file has {', '.join(result)}")
    return result


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m measure.wrdata FILE [NAME ...]", file=sys.stderr)
        return 2
    try:
        data = read_wrdata(argv[1], argv[2:])
    except WrdataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, values in data.items():
        kind = "complex" if np.iscomplexobj(values) else "real"
        print(f"{name} {kind} {len(values)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
