# ==============================================================================
# params.py  Block parameters of the loop at one corner
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy import optimize

BANDS = 32
TRIM_CODES = 8
FLOP_MID = 32


class ParamsError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

@dataclass
class Oscillator:
    vmid: float                               # V, where the hold switch puts vtune
    band_hz: list                             # frequency of each band at vmid, code 0 first
    tune_v: list                              # vtune points of the measured curves
    tune_hz: dict                             # band code -> frequency at each tune_v
    vtune_farad: float                        # the whole vtune node: varactors and wells, pump, R1, hold switches, wire
    dense_v: dict = field(default_factory=dict)    # band code -> vtune on a fine grid about its lock points
    dense_hz: dict = field(default_factory=dict)   # band code -> frequency at each of them

    def _curve(self, band):
        if band in self.tune_hz:
            return np.asarray(self.tune_hz[band], float)
        # Bands without a curve borrow the nearest measured one, scaled by f cubed
        nearest = min(self.tune_hz, key=lambda code: abs(code - band))
        curve = np.asarray(self.tune_hz[nearest], float)
        scale = (self.band_hz[band] / self.band_hz[nearest]) ** 3
        at_mid = np.interp(self.vmid, self.tune_v, curve)
        return self.band_hz[band] + (curve - at_mid) * scale

    def _dense(self, band):
        if band not in self.dense_v:
            return None
        return np.asarray(self.dense_v[band], float), np.asarray(self.dense_hz[band], float)

    def points(self, band):
        """vtune and frequency of every measured point of a band, the coarse ones inside the fine grid left out."""
        band = int(band)
        volts, hertz = np.asarray(self.tune_v, float), self._curve(band)
        dense = self._dense(band)
        if dense is None:
            return volts, hertz
        outside = (volts < dense[0][0]) | (volts > dense[0][-1])
        merged_v = np.concatenate([volts[outside], dense[0]])
        merged_hz = np.concatenate([hertz[outside], dense[1]])
        order = np.argsort(merged_v)
        return merged_v[order], merged_hz[order]

    def _local(self, band, vtune):
        """Cubic through the four fine-grid points about vtune, or None outside the band's fine grid.

        The four points depend on vtune alone, so a lock point gives the same figures whether
        the grid was walked for one ratio or for the whole range.
        """
        dense = self._dense(band)
        if dense is None or not dense[0][0] <= vtune <= dense[0][-1] or len(dense[0]) < 2:
            return None
        volts, hertz = dense
        index = int(np.clip(np.searchsorted(volts, vtune) - 2, 0, max(len(volts) - 4, 0)))
        chosen = slice(index, index + 4)
        offset = float(hertz[chosen].mean())
        cubic = np.polynomial.Polynomial.fit(volts[chosen], hertz[chosen] - offset, len(volts[chosen]) - 1)
        return cubic, offset

    def frequency(self, band, vtune):
        """Oscillator frequency in Hz, held at the ends of the measured tuning window."""
        local = self._local(int(band), vtune)
        if local is not None:
            return float(local[0](vtune) + local[1])
        volts, hertz = self.points(band)
        return float(np.interp(vtune, volts, hertz))

    def gain(self, band, vtune):
        """Kvco in Hz/V: the slope of the local cubic on the fine grid, else of the coarse curve around vtune."""
        local = self._local(int(band), vtune)
        if local is not None:
            return float(local[0].deriv()(vtune))
        volts, hertz = self.points(band)
        slopes = np.diff(hertz) / np.diff(volts)
        middles = (volts[1:] + volts[:-1]) / 2
        return float(np.interp(vtune, middles, slopes))

    def lock_vtune(self, band, target_hz):
        """vtune at which the band reaches target_hz, or None where its measured curve misses it."""
        volts, hertz = self.points(band)
        steps = np.diff(hertz)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise ParamsError(f"band {band}'s tuning curve is not monotonic")
        if not min(hertz[0], hertz[-1]) <= target_hz <= max(hertz[0], hertz[-1]):
            return None
        index = int(np.clip(np.flatnonzero((hertz[:-1] - target_hz) * (hertz[1:] - target_hz) <= 0)[0], 0,
                            len(hertz) - 2))
        low, high = volts[index], volts[index + 1]
        if self._local(int(band), low) is None or self._local(int(band), high) is None:
            return float(low + (target_hz - hertz[index]) * (high - low) / (hertz[index + 1] - hertz[index]))
        return float(optimize.brentq(lambda volt: self.frequency(band, volt) - target_hz, low, high, xtol=1e-7))


@dataclass
class Filter:
    r1_ohm: float
    c1_farad: float
    hold_ohm: float                           # on-resistance of each hold switch


@dataclass
class Pump:
    up_amps: list                             # source current at each trim code, at the lock vtune
    down_amps: list                           # sink current at each trim code
    reset_s: float                            # detector reset pulse, both outputs on


@dataclass
class Dtc:
    codes: list                               # measured codes, ascending, 0 first
    delay_s: list                             # input-to-output delay at each of them

    def delay(self, code):
        return float(np.interp(code, self.codes, self.delay_s))

    @property
    def step_s(self):
        return (self.delay_s[-1] - self.delay_s[0]) / (self.codes[-1] - self.codes[0])


@dataclass
class Flop:
    offset_s: float                           # fb minus ref at which q is balanced, mid trim code
    trim_step_s: float                        # threshold shift per trim code, positive moves it later
    noise_s: float                            # input-referred rms


@dataclass
class Divider:
    mc_sample_periods: float                  # ckpre periods after the output edge at which mc is read
    delay_s: float                            # ckpre edge to divider output edge


@dataclass
class Noise:
    vco_offset_hz: list                       # offsets of the free-running oscillator's phase noise
    vco_dbc_hz: list                          # its phase noise at 3.125 GHz there (impulse sensitivity and .noise)
    pump_a2_hz: float                         # white current noise density at the pump output while it drives
    pump_corner_hz: float                     # flicker corner of that noise
    dtc_jitter_s: float                       # rms random jitter the DTC adds to each edge
    divider_jitter_s: float                   # rms random jitter of the feedback edge: prescaler, divide-by-2, buffers
    output_jitter_s: float = math.nan         # rms random jitter that the divide-by-2 and buffers add to each phase edge
    pump_trim: int = -1                       # pump trim code at which pump_a2_hz and pump_corner_hz were measured


@dataclass
class LoopParts:
    """What the loop's transfer needs of a corner: its oscillator, filter and pump."""
    name: str
    oscillator: Oscillator
    filter: Filter
    pump: Pump


@dataclass
class Corner:
    name: str
    source: str                               # the runs that gave these values
    temp_c: float
    oscillator: Oscillator
    filter: Filter
    pump: Pump
    dtc: Dtc
    flop: Flop
    divider: Divider
    noise: Noise
    edge_jitter_s: float                      # random jitter of each feedback edge, for the event model
    reference_delay_s: float = 0.0            # refin to refck

    def check(self):
        osc = self.oscillator
        if len(osc.band_hz) != BANDS or not osc.tune_hz:
            raise ParamsError(f"{self.name}: {len(osc.band_hz)} band frequencies and {len(osc.tune_hz)} curves")
        if any(len(curve) != len(osc.tune_v) for curve in osc.tune_hz.values()):
            raise ParamsError(f"{self.name}: a tuning curve's length differs from tune_v")
        if np.any(np.diff(osc.tune_v) <= 0) or np.any(np.diff(self.dtc.codes) <= 0):
            raise ParamsError(f"{self.name}: tune_v and DTC codes must rise")
        if set(osc.dense_v) != set(osc.dense_hz) or any(
                len(osc.dense_v[band]) != len(osc.dense_hz[band]) or len(osc.dense_v[band]) < 4
                or np.any(np.diff(osc.dense_v[band]) <= 0) or band not in osc.tune_hz for band in osc.dense_v):
            raise ParamsError(f"{self.name}: a fine grid needs four rising vtune points or more, a frequency at each "
                              "and its band's coarse curve")
        if len(self.pump.up_amps) != TRIM_CODES or len(self.pump.down_amps) != TRIM_CODES:
            raise ParamsError(f"{self.name}: the pump needs {TRIM_CODES} currents a side")
        for item in (self.filter.r1_ohm, self.filter.c1_farad, osc.vtune_farad, self.pump.reset_s):
            if not (math.isfinite(item) and item > 0):
                raise ParamsError(f"{self.name}: a filter, pump or vtune value is not positive")
        trim = self.noise.pump_trim
        if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim < TRIM_CODES:
            raise ParamsError(f"{self.name}: the pump noise names no trim code from 0 to {TRIM_CODES - 1} "
                              f"(pump_trim = {trim!r})")
        return self


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

PARTS = {"oscillator": Oscillator, "filter": Filter, "pump": Pump, "dtc": Dtc, "flop": Flop, "divider": Divider,
         "noise": Noise}


def load(path):
    """A Corner from a TOML file; a missing or malformed entry raises ParamsError."""
    try:
        data = tomllib.loads(Path(path).read_text())
        parts = {}
        for name, kind in PARTS.items():
            values = dict(data[name])
            if kind is Oscillator:
                for key in ("tune_hz", "dense_v", "dense_hz"):
                    if key in values:
                        values[key] = {int(code): list(curve) for code, curve in values[key].items()}
            parts[name] = kind(**values)
        return Corner(name=data["name"], source=data["source"], temp_c=data["temp_c"], edge_jitter_s=data["edge_jitter_s"],
                      reference_delay_s=data.get("reference_delay_s", 0.0), **parts).check()
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ParamsError(f"{path}: {error}") from None


def _value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, (list, tuple)):
        return "[" + ", ".join(_value(entry) for entry in item) + "]"
    return repr(float(item)) if isinstance(item, float) else repr(item)


def dump(corner, path, header=""):
    """Write a Corner as TOML that load() reads back."""
    lines = [f"# {line}" for line in header.splitlines()]
    lines += [f"name = {_value(corner.name)}", f"source = {_value(corner.source)}", f"temp_c = {_value(corner.temp_c)}",
              f"edge_jitter_s = {_value(corner.edge_jitter_s)}",
              f"reference_delay_s = {_value(corner.reference_delay_s)}"]
    for name in PARTS:
        part = getattr(corner, name)
        lines += ["", f"[{name}]"]
        for item in fields(part):
            value = getattr(part, item.name)
            if isinstance(value, dict):
                continue
            lines.append(f"{item.name} = {_value(value)}")
        if isinstance(part, Oscillator):
            for key in ("tune_hz", "dense_v", "dense_hz"):
                table = getattr(part, key)
                if table or key == "tune_hz":
                    lines += ["", f"[oscillator.{key}]"]
                    lines += [f'"{code}" = {_value([float(item) for item in curve])}' for code, curve in sorted(table.items())]
    Path(path).write_text("\n".join(lines) + "\n")
