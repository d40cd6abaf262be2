"""ngspice raw files, binary or ASCII, real or complex."""
import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Every plot of a raw file, as a list of (plotname, {vector: array})."""
    with open(path, "rb") as f:
        blob = f.read()
    plots = []
    pos = 0
    while pos < len(blob):
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r", b" "):
            pos += 1
        if pos >= len(blob):
            break
        plot, pos = read_plot(blob, pos)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def read_plot(blob, pos):
    header = {}
    names = []
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError("header ends early")
        line = blob[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = blob.find(b"\n", pos)
                fields = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 3:
                    raise RawError(f"bad variable line {fields}")
                names.append(fields[1])
            continue
        if key in ("binary", "values"):
            break
        if not key:
            raise RawError(f"unexpected header line {line!r}")
        header[key] = value.strip()
    try:
        nvar = int(header["no. variables"])
        npoint = int(header["no. points"])
    except (KeyError, ValueError) as err:
        raise RawError(f"header lacks counts: {err}") from err
    if len(names) != nvar:
        raise RawError("variable list does not match its count")
    is_complex = "complex" in header.get("flags", "").lower()
    width = 2 if is_complex else 1
    if key == "binary":
        size = npoint * nvar * width * 8
        if pos + size > len(blob):
            raise RawError(f"binary data short: {len(blob) - pos} of {size} bytes")
        data = np.frombuffer(blob[pos:pos + size], dtype="<f8").reshape(npoint, nvar * width)
        pos += size
    else:
        data = np.empty((npoint, nvar * width))
        lines = blob[pos:].decode("latin-1").split("\n")
        k = 0
        for p in range(npoint):
            for v in range(nvar):
                fields = lines[k].split()
                k += 1
                if v == 0:
                    if len(fields) != 2 or int(fields[0]) != p:
                        raise RawError(f"bad point line {lines[k - 1]!r}")
                    fields = fields[1:]
                if len(fields) != 1:
                    raise RawError(f"bad value line {lines[k - 1]!r}")
                parts = fields[0].split(",")
                if len(parts) != width:
                    raise RawError(f"bad value {fields[0]!r}")
                data[p, v * width:(v + 1) * width] = [float(x) for x in parts]
        pos += len("\n".join(lines[:k]).encode("latin-1")) + 1
    if is_complex:
        vectors = {n: data[:, 2 * i] + 1j * data[:, 2 * i + 1] for i, n in enumerate(names)}
    else:
        vectors = {n: data[:, i] for i, n in enumerate(names)}
    if not all(np.isfinite(v).all() for v in vectors.values()):
        raise RawError("raw data holds a value that is not finite")
    return (header.get("plotname", ""), vectors), pos


def transient(path):
    """The first plot's vectors, lower-case names, with time checked to rise."""
    _, vectors = read_raw(path)[0]
    vectors = {k.lower(): v for k, v in vectors.items()}
    if "time" not in vectors:
        raise RawError(f"{path}: no time vector")
    t = np.real(vectors["time"])
    if len(t) < 2 or (np.diff(t) < 0).any():
        raise RawError(f"{path}: time does not rise")
    vectors["time"] = t
    return vectors
