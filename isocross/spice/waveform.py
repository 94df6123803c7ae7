from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from isocross.kit.liberty import Thresholds


class MeasureError(ValueError):
    pass


def _arrays(t, v, label):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{label}: time and value arrays differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError(f"{label}: fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{label}: waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{label}: time goes backwards at index {int(np.argmax(np.diff(t) < 0)) + 1}")
    return t, v


def _window(t, start, stop, label):
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not start < stop:
        raise MeasureError(f"{label}: empty window [{start:.6g}, {stop:.6g}] s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"{label}: window [{start:.6g}, {stop:.6g}] s reaches outside the simulated "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s"
        )
    return start, stop


def crossings(t, v, level, *, label: str = "waveform") -> tuple[np.ndarray, np.ndarray]:
    t, v = _arrays(t, v, label)

    # a crossing is a change between v < level and v >= level
    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def crossing(t, v, level, rising: bool, which: str = "last", start=None, stop=None, *,
             label: str = "waveform") -> float:
    if which not in ("first", "last"):
        raise ValueError(f"which must be 'first' or 'last', not {which!r}")
    t, v = _arrays(t, v, label)
    start, stop = _window(t, start, stop, label)
    times, directions = crossings(t, v, level, label=label)
    selected = times[(directions == (1 if rising else -1)) & (times >= start) & (times <= stop)]
    if selected.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"{label}: no {edge} crossing of {level:.6g} V in [{start:.6g}, {stop:.6g}] s")
    return float(selected[0] if which == "first" else selected[-1])


@dataclass(frozen=True)
class Edge:
    """Crossings of one edge in its own direction, and the deepest level between the first and the last."""

    times: tuple[float, ...]
    level: float
    rising: bool
    dip: float | None = None

    @property
    def double(self) -> bool:
        return len(self.times) > 1

    @property
    def depth(self) -> float:
        """How far the dip went back past the threshold, in volts."""
        if self.dip is None:
            raise MeasureError("a single crossing has no dip")
        return self.level - self.dip if self.rising else self.dip - self.level


def edge(t, v, level, rising: bool, start=None, stop=None, *, label: str = "waveform") -> Edge:
    """Every crossing of an edge in its direction within [start, stop]; the waveform must end past the level.

    A falling edge is read on the mirrored waveform, so that in either direction a dip that only reaches the
    level is no crossing back."""
    t, v = _arrays(t, v, label)
    start, stop = _window(t, start, stop, label)
    sign = 1.0 if rising else -1.0
    times, directions = crossings(t, sign * v, sign * level, label=label)
    inside = (times >= start) & (times <= stop)
    times, directions = times[inside], directions[inside]
    ahead = times[directions == 1]
    name = "rising" if rising else "falling"
    if ahead.size == 0:
        raise MeasureError(f"{label}: no {name} crossing of {level:.6g} V in [{start:.6g}, {stop:.6g}] s")
    if directions[-1] != 1:
        raise MeasureError(f"{label}: crosses {level:.6g} V back at {times[-1]:.6g} s after its {name} crossing at "
                           f"{ahead[-1]:.6g} s and ends the window [{start:.6g}, {stop:.6g}] s there, mid-dip")
    dip = None
    if ahead.size > 1:
        between = (t > ahead[0]) & (t < ahead[-1])
        dip = float(v[between].min() if rising else v[between].max())
    return Edge(tuple(float(time) for time in ahead), float(level), rising, dip)


# sink crossing by analysis sense, latest for setup and earliest for hold
SINK_CROSSING = {"max": "last", "slowdown": "last", "min": "first", "speedup": "first"}


def stage_edges(t, v_in, v_out, vdd, th: Thresholds, in_rising, out_rising, start, stop, *,
                labels: tuple[str, str] = ("input", "output")) -> tuple[float, Edge]:
    """The input's first crossing of its threshold, and every output crossing of the output's threshold."""
    in_level = (th.input_rise if in_rising else th.input_fall) * vdd
    out_level = (th.input_rise if out_rising else th.input_fall) * vdd
    t_in = crossing(t, v_in, in_level, in_rising, "first", start, stop, label=labels[0])
    return t_in, edge(t, v_out, out_level, out_rising, start, stop, label=labels[1])


def stage_delay(t, v_in, v_out, vdd, th: Thresholds, in_rising, out_rising, start, stop, *,
                sense: str, labels: tuple[str, str] = ("input", "output")) -> float:
    if sense not in SINK_CROSSING:
        raise ValueError(f"sense must be one of {', '.join(SINK_CROSSING)}, not {sense!r}")
    t_in, out = stage_edges(t, v_in, v_out, vdd, th, in_rising, out_rising, start, stop, labels=labels)
    return (out.times[0] if SINK_CROSSING[sense] == "first" else out.times[-1]) - t_in


def transition(t, v, vdd, th: Thresholds, rising, start, stop, *, label: str = "waveform") -> float:
    lower = (th.slew_lower_rise if rising else th.slew_lower_fall) * vdd
    upper = (th.slew_upper_rise if rising else th.slew_upper_fall) * vdd
    first_level, last_level = (lower, upper) if rising else (upper, lower)

    # last pass of the final threshold, then the latest pass of the first one before it
    t_end = crossing(t, v, last_level, rising, "last", start, stop, label=label)
    t_begin = crossing(t, v, first_level, rising, "last", start, t_end, label=label)

    # liberty transition = (t_upper - t_lower) / slew_derate_from_library
    return (t_end - t_begin) / th.slew_derate


def glitch_peak(t, v, rail_v, start, stop, *, label: str = "waveform") -> float:
    """Largest excursion from the held rail in mV, signed."""
    t, v = _arrays(t, v, label)
    if not np.isfinite(rail_v):
        raise MeasureError(f"{label}: rail {rail_v} V is not finite")
    start, stop = _window(t, start, stop, label)
    inside = (t > start) & (t < stop)
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    excursion = values - rail_v
    highest = float(excursion.max())
    lowest = float(excursion.min())
    return 1e3 * (highest if highest >= -lowest else lowest)
