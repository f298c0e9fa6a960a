"""Block simulations of the channel"""

import json
import math
from dataclasses import dataclass, field

import numpy as np

VERSION = 1
RANGES = ("low", "high")
NODES = ("in", "va", "vb", "fout")
NOISE_KEYS = ("g1", "g2", "g3", "va", "vb")


class BlockFileError(ValueError):
    """A block-simulation file that is missing, garbled or incomplete."""


@dataclass
class Curve:
    """Output current of an OTA on a grid of input voltage and output voltage."""
    input: np.ndarray
    output: np.ndarray
    current: np.ndarray


@dataclass
class Load:
    """Current that a net draws from its source with every OTA output held elsewhere."""
    voltage: np.ndarray
    current: np.ndarray


@dataclass
class RangeBlocks:
    op: dict
    freq_hz: np.ndarray
    channel_out: np.ndarray
    channel_fout: np.ndarray
    noise_freq_hz: np.ndarray
    channel_noise: np.ndarray
    admittance_hz: float
    admittance: np.ndarray
    current_noise_hz: np.ndarray
    current_noise: dict
    curves: dict
    loads: dict


@dataclass
class Blocks:
    source: str
    corner: str
    vdd: float
    temp: float
    vref: float
    ranges: dict = field(default_factory=dict)


def _need(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise BlockFileError(f"{where}: '{key}' is missing")
    return record[key]


def _array(record, key, where, ndim=1, length=None):
    value = _need(record, key, where)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise BlockFileError(f"{where}: '{key}' is not numeric ({error})") from None
    if array.ndim != ndim or array.size == 0:
        raise BlockFileError(f"{where}: '{key}' has shape {array.shape}, {ndim}-D expected")
    if length is not None and array.shape[0] != length:
        raise BlockFileError(f"{where}: '{key}' holds {array.shape[0]} values, {length} expected")
    if not np.all(np.isfinite(array)):
        raise BlockFileError(f"{where}: '{key}' holds a value that is not finite")
    return array


def _number(record, key, where):
    value = _need(record, key, where)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BlockFileError(f"{where}: '{key}' is not a finite number")
    return float(value)


def _increasing(array, key, where):
    if np.any(np.diff(array) <= 0):
        raise BlockFileError(f"{where}: '{key}' is not strictly increasing")


def _curve(record, where, vd_of_input):
    inputs = _array(record, "input", where)
    outputs = _array(record, "output", where)
    current = _array(record, "current", where, ndim=2)
    if current.shape != (len(inputs), len(outputs)):
        raise BlockFileError(f"{where}: 'current' has shape {current.shape}, "
                             f"{(len(inputs), len(outputs))} expected")
    if len(inputs) < 4 or len(outputs) < 2:
        raise BlockFileError(f"{where}: fewer than four input points or two output levels")
    _increasing(outputs, "output", where)

    # Key the curve by vp - vn, which may run opposite to the swept net
    vd = vd_of_input(inputs)
    order = np.argsort(vd)
    vd, current = vd[order], current[order]
    _increasing(vd, "input", where)
    return Curve(vd, outputs, current)


def _load(voltage, current, where):
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    _increasing(voltage, "voltage", where)
    return Load(voltage, current)


def _range(record, where, vref):
    op = {key: _number(_need(record, "op", where), key, f"{where}.op") for key in ("va", "vb", "fout", "out")}

    # channel response and noise
    ac = _need(record, "channel_ac", where)
    freq = _array(ac, "freq_hz", f"{where}.channel_ac")
    parts = {key: _array(ac, key, f"{where}.channel_ac", length=len(freq))
             for key in ("out_re", "out_im", "fout_re", "fout_im")}
    _increasing(freq, "freq_hz", f"{where}.channel_ac")
    noise = _need(record, "channel_noise", where)
    noise_freq = _array(noise, "freq_hz", f"{where}.channel_noise")
    channel_noise = _array(noise, "v_per_rthz", f"{where}.channel_noise", length=len(noise_freq))

    # admittance matrix with the OTAs joined
    admittance = _need(record, "admittance", where)
    if _need(admittance, "nodes", f"{where}.admittance") != list(NODES):
        raise BlockFileError(f"{where}.admittance: nodes are not {list(NODES)}")
    real = _array(admittance, "re", f"{where}.admittance", ndim=2, length=len(NODES))
    imaginary = _array(admittance, "im", f"{where}.admittance", ndim=2, length=len(NODES))
    if real.shape != (len(NODES), len(NODES)) or imaginary.shape != real.shape:
        raise BlockFileError(f"{where}.admittance: matrix is not {len(NODES)} by {len(NODES)}")
    admittance_hz = _number(admittance, "freq_hz", f"{where}.admittance")

    # current noise of each OTA output and each pseudo-resistor
    current_noise = _need(record, "current_noise", where)
    noise_hz = _array(current_noise, "freq_hz", f"{where}.current_noise")
    sources = {key: _array(current_noise, key, f"{where}.current_noise", length=len(noise_hz))
               for key in NOISE_KEYS}

    # large-signal curves and net loads
    curves = _need(record, "curves", where)
    g1 = _need(curves, "g1", f"{where}.curves")
    g2 = _need(curves, "g2", f"{where}.curves")
    g3 = _need(curves, "g3", f"{where}.curves")
    centre = (op["va"] + op["vb"]) / 2
    result = {
        "g1": _curve(g1, f"{where}.curves.g1", lambda va: vref - va),
        "g2": _curve(g2, f"{where}.curves.g2", lambda va: 2 * (va - centre)),
        "g3": _curve(g3, f"{where}.curves.g3", lambda fout: fout - vref),
    }
    loads = {
        "va": _load(_array(g1, "input", f"{where}.curves.g1"),
                    _array(g1, "va_load", f"{where}.curves.g1", length=len(g1["input"])), f"{where}.va_load"),
        "vb": _load(_array(g2, "vb", f"{where}.curves.g2"),
                    _array(g2, "vb_load", f"{where}.curves.g2", length=len(g2["input"])), f"{where}.vb_load"),
        "fout": _load(_array(g3, "input", f"{where}.curves.g3"),
                      _array(g3, "fout_load", f"{where}.curves.g3", length=len(g3["input"])), f"{where}.fout_load"),
    }
    return RangeBlocks(op, freq, parts["out_re"] + 1j * parts["out_im"], parts["fout_re"] + 1j * parts["fout_im"],
                       noise_freq, channel_noise, admittance_hz, real + 1j * imaginary, noise_hz, sources,
                       result, loads)


def sweep_grid(first, second, columns):
    """Arrange the points of one or more DC sweeps over two sources as a full grid.

    first and second hold each point's two swept values, and columns maps a name to the
    values at each point. Return (first axis, second axis, {name: grid}) with each grid
    indexed [first, second]."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    inputs = np.unique(np.round(first, 9))
    outputs = np.unique(np.round(second, 9))
    rows = np.searchsorted(inputs, np.round(first, 9))
    cells = rows * len(outputs) + np.searchsorted(outputs, np.round(second, 9))
    if len(cells) != len(inputs) * len(outputs) or len(np.unique(cells)) != len(cells):
        raise BlockFileError(f"{len(cells)} points do not fill a grid of {len(inputs)} by {len(outputs)} once")
    grids = {}
    for name, values in columns.items():
        grid = np.empty(len(cells))
        grid[cells] = np.asarray(values, dtype=float)
        grids[name] = grid.reshape(len(inputs), len(outputs))
    return inputs, outputs, grids


def from_record(record, source="record"):
    """Check a block-simulation record and return it as Blocks."""
    if _need(record, "version", source) != VERSION:
        raise BlockFileError(f"{source}: version {record.get('version')} is not {VERSION}")
    corner = _need(record, "corner", source)
    if not isinstance(corner, str):
        raise BlockFileError(f"{source}: 'corner' is not a name")
    vref = _number(record, "vref", source)
    blocks = Blocks(source, corner, _number(record, "vdd", source), _number(record, "temp", source), vref)
    ranges = _need(record, "ranges", source)
    for name in RANGES:
        blocks.ranges[name] = _range(_need(ranges, name, f"{source}.ranges"), f"{source}.ranges.{name}", vref)
    return blocks


def load(path):
    """Read a block-simulation file written by the model bench."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except FileNotFoundError:
        raise BlockFileError(f"{path}: no such block-simulation file") from None
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BlockFileError(f"{path}: not a readable block-simulation file ({error})") from None
    return from_record(record, str(path))
