"""Glitch windows of multiple-input switching"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Mapping, Sequence

from urma.mis import (GLITCH_POINTS, GLITCH_ROUNDS, LOADS, SETTLE_SHARE, SKEW_TOLERANCE_PS, SLEWS, Deck, GlitchCase,
                      MisError, NotSettled, References, Runner, Setup, deck_window, edge_name, node, sample_count,
                      settle_of, skew_axis, span_of)
from urma.spice import Job


def glitch_measures(setup: Setup, case: GlitchCase) -> tuple[str, tuple[str, ...]]:
    """Control lines that measure when each input crosses, the output's furthest excursion and its end level."""
    output = node(setup.outputs[case.cell])
    extreme = "min" if case.level else "max"
    lines = [
        f"  meas tran top_$&point when v({node(case.pair.top)})={setup.mid:.6g} {edge_name(case.top_rising)}=1",
        f"  meas tran bottom_$&point when v({node(case.pair.bottom)})={setup.mid:.6g} {edge_name(case.bottom_rising)}=1",
        f"  meas tran extreme_$&point {extreme} v({output}) from=0 to=$&stop_time",
        f"  meas tran end_$&point find v({output}) at=$&stop_time",
        # the extreme prints its time on the same line, so print the voltage alone
        f"  let peak = extreme_$&point",
        '  echo "peak_$&point = $&peak"',
    ]
    return "\n".join(lines), ("top", "bottom", "peak", "end")



@dataclass(frozen=True)
class Glitch:
    """A glitch case at one slew and load: the output's excursion at each skew, and the window around zero."""
    case: GlitchCase
    slew: float
    load: float
    span: float
    points: tuple[tuple[float, float], ...]
    # skews past which the glitch crosses VDD/2, None where it never does within the span
    low: float | None
    high: float | None
    # the glitch crosses VDD/2 at zero skew
    closed: bool
    resolution: float


def crosses(case: GlitchCase, peak: float, vdd: float) -> bool:
    """Whether the output's furthest excursion passes VDD/2."""
    return peak < vdd / 2 if case.level else peak > vdd / 2


def glitch_brackets(case: GlitchCase, points: Sequence[tuple[float, float]],
                    vdd: float) -> tuple[bool, tuple[float, float] | None, tuple[float, float] | None]:
    """Whether zero skew crosses, and on each side the last safe and first crossing skew, or None."""
    ordered = sorted(points)
    zero = [peak for skew, peak in ordered if skew == 0]
    if len(zero) != 1:
        raise MisError(f"{case.label}: a glitch sweep needs exactly one point at zero skew")
    if crosses(case, zero[0], vdd):
        return True, None, None

    def bracket(side: list[tuple[float, float]]) -> tuple[float, float] | None:
        safe = 0.0
        for skew, peak in side:
            if crosses(case, peak, vdd):
                return safe, skew
            safe = skew
        return None

    left = bracket([point for point in reversed(ordered) if point[0] < 0])
    right = bracket([point for point in ordered if point[0] > 0])
    return False, left, right


def glitch_study(runner: Runner, cases: Sequence[GlitchCase], setup: Setup,
                 references: Mapping[str, "References"]) -> list[Glitch]:
    """The skew window around zero within which the output's glitch stays short of VDD/2."""
    if not cases:
        return []
    vdd = setup.corner.vdd
    plans = []
    for case in cases:
        inputs = setup.inputs[case.cell]
        edge = "fall" if case.level else "rise"
        back = "rise" if case.level else "fall"
        for slew in SLEWS:
            for load in LOADS:
                # each input alone moves the output away and back, so its single-input arcs with the other
                # input before and after its edge set the span and the settle window
                delays, slews = [], []
                for pin, other, other_rising in ((case.pair.top, case.pair.bottom, case.bottom_rising),
                                                 (case.pair.bottom, case.pair.top, case.top_rising)):
                    for level, away in ((not other_rising, edge), (other_rising, back)):
                        levels = {**dict(case.state), other: level}
                        state = tuple((name, levels[name]) for name in inputs if name != pin)
                        delays.append(references[case.cell].value(case.cell, pin, state, f"cell_{away}", slew,
                                                                  load))
                        slews.append(references[case.cell].value(case.cell, pin, state, f"{away}_transition", slew,
                                                                 load))
                span = span_of(setup, delays, slew)
                count = sample_count(span, deck_window(setup, slew, load).ramp)
                plans.append((case, slew, load, span, [float(skew) for skew in skew_axis(span, count)],
                              settle_of(delays, slews)))

    def peaks(deck: Deck, job: Job) -> list[tuple[float, float]]:
        return [(skew, read_peak(deck.case, index, skew, job.result, vdd, job.name))
                for index, skew in enumerate(deck.skews)]

    found = runner.measure([Deck(case, slew, load, span, tuple(skews), "glitch", settle)
                            for case, slew, load, span, skews, settle in plans], peaks, "glitch sweeps")
    sweeps = [[case, slew, load, span, points, settle]
              for (case, slew, load, span, skews, settle), points in zip(plans, found, strict=True)]

    # narrow each edge of a window in rounds, a few skews a deck
    resolution = {}
    for round_number in range(GLITCH_ROUNDS):
        asks = []
        for index, (case, slew, load, span, points, _) in enumerate(sweeps):
            closed, left, right = glitch_brackets(case, points, vdd)
            if closed:
                continue
            for bracket in (left, right):
                if bracket is None:
                    continue
                safe, crossing = bracket
                inner = [safe + (crossing - safe) * (step + 1) / (GLITCH_POINTS + 1) for step in range(GLITCH_POINTS)]
                asks.append((index, inner))
                resolution[index] = abs(crossing - safe) / (GLITCH_POINTS + 1)
        if not asks:
            break
        found = runner.measure([Deck(*sweeps[index][:4], tuple(inner), f"window{round_number + 1}", sweeps[index][5])
                                for index, inner in asks], peaks, f"glitch windows, round {round_number + 1}")
        for (index, _), points in zip(asks, found, strict=True):
            sweeps[index][4] += points

    found = []
    for index, (case, slew, load, span, points, _) in enumerate(sweeps):
        closed, left, right = glitch_brackets(case, points, vdd)
        found.append(Glitch(case, slew, load, span, tuple(sorted(points)),
                            None if left is None else left[0], None if right is None else right[0], closed,
                            resolution.get(index, 0.0)))
    return found


def read_peak(case: GlitchCase, index: int, skew: float, values: Mapping[str, float], vdd: float, job: str) -> float:
    for name in ("top", "bottom", "peak", "end"):
        if f"{name}_{index}" not in values:
            raise MisError(f"{job}: no {name}_{index}")
    seen = values[f"bottom_{index}"] - values[f"top_{index}"]
    if abs(seen - skew) > SKEW_TOLERANCE_PS * 1e-12:
        raise MisError(f"{job}: skew {skew * 1e12:.3f} ps was asked for and {seen * 1e12:.3f} ps measured")
    rail = vdd if case.level else 0.0
    end = values[f"end_{index}"]
    if abs(end - rail) > SETTLE_SHARE * vdd:
        raise NotSettled(f"{job}: at skew {skew * 1e12:.3f} ps the output ends at {end:.4g} V, not back at "
                         f"{rail:g} V")
    return values[f"peak_{index}"]



