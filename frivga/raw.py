"""Reader for ngspice raw files.

The values are decoded by spicelib, which reads binary and ASCII files with
several plots, as ngspice writes them under ``set appendwrite``. spicelib
drops a last plot whose header is cut short, and it ignores bytes after the
last plot, so a file that ngspice left half written could pass for a whole
one. ``read`` therefore walks the layout once more and fails unless the
plots that spicelib returned account for every byte of the file.
"""

import logging
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib.raw.raw_read import RawRead

# spicelib logs warnings of its own before it raises, and the error raised here says the same
logging.getLogger("spicelib").setLevel(logging.CRITICAL)


class RawError(Exception):
    pass


@dataclass
class Plot:
    name: str
    scale_name: str | None
    scale: np.ndarray | None
    vectors: dict[str, np.ndarray] = field(default_factory=dict)
    source: str = ""

    def vector(self, name):
        key = self._key(name)
        if key is None:
            known = ", ".join(self.vectors) or "none"
            raise RawError(f"{self.source}: plot '{self.name}' has no vector '{name}' (vectors: {known})")
        return self.vectors[key]

    def _key(self, name):
        for candidate in _aliases(name):
            if candidate in self.vectors:
                return candidate
        return None


def _aliases(name):
    key = name.strip().lower()
    yield key
    voltage = re.fullmatch(r"v\(([^,()]+)\)", key)
    current = re.fullmatch(r"i\(([^,()]+)\)", key)
    if voltage:
        yield voltage.group(1)
    elif current:
        yield current.group(1) + "#branch"
    elif key.endswith("#branch"):
        yield f"i({key[:-len('#branch')]})"
    else:
        yield f"v({key})"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob.strip():
        raise RawError(f"{path}: raw file is empty")

    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        decoded = list(raw.plots)
        plots = [_plot(item, path) for item in decoded]
    except RawError:
        raise
    except Exception as error:
        raise RawError(f"{path}: garbled raw file ({type(error).__name__}: {error})") from error
    if not plots:
        raise RawError(f"{path}: garbled raw file (no plot with data)")

    _check_layout(blob, decoded, path)
    return plots


def _plot(item, path):
    names = item.get_trace_names()
    points = item.nPoints
    vectors = {}
    for name in names:
        data = np.asarray(item.get_trace(name).data)
        if data.shape != (points,):
            raise RawError(f"{path}: garbled raw file (vector '{name}' holds {data.size} of {points} points)")
        if not np.all(np.isfinite(data)):
            raise RawError(f"{path}: garbled raw file (vector '{name}' holds values that are not finite)")
        vectors[name.lower()] = data

    title = item.get_plot_name()
    scale_name = None
    scale = None
    if item.has_axis and names:
        scale_name = names[0].lower()
        raw_scale = vectors[scale_name]
        if np.iscomplexobj(raw_scale):
            if np.any(raw_scale.imag != 0):
                raise RawError(f"{path}: garbled raw file (scale '{scale_name}' is not real)")
            raw_scale = raw_scale.real
        scale = np.asarray(raw_scale, dtype=float)
    return Plot(title, scale_name, scale, vectors, str(path))


_MARKER = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.MULTILINE)


def _check_layout(blob, decoded, path):
    position = 0
    for number, item in enumerate(decoded, start=1):
        marker = _MARKER.search(blob, position)
        if marker is None:
            raise RawError(f"{path}: garbled raw file (plot {number} has no data section)")
        header = blob[position:marker.start()].lstrip()
        if not (header.startswith(b"Title:") or header.startswith(b"Plotname:")):
            raise RawError(f"{path}: garbled raw file (unexpected text before the header of plot {number})")

        values = item.nPoints * item.nVariables
        start = marker.end()
        if marker.group(1) == b"Binary":
            record = sum(np.asarray(item.get_trace(name).data).itemsize for name in item.get_trace_names())
            position = start + item.nPoints * record
            if position > len(blob):
                raise RawError(f"{path}: garbled raw file (data of plot {number} is cut short)")
        else:
            position = _skip_lines(blob, start, values, number, path)

    if blob[position:].strip():
        raise RawError(f"{path}: garbled raw file ({len(blob) - position} bytes after the last complete plot)")


def _skip_lines(blob, position, count, number, path):
    while count:
        end = blob.find(b"\n", position)
        if end < 0:
            end = len(blob)
            if position >= end:
                raise RawError(f"{path}: garbled raw file (values of plot {number} are cut short)")
        if blob[position:end].strip():
            count -= 1
        position = end + 1
    return min(position, len(blob))
