"""Reports and files of multiple-input switching"""

from __future__ import annotations

import json
from pathlib import Path
from typing import Mapping, Sequence

from urma import arcs as arcmodel
from urma.mis import (FAR_PCT, LOADS, QUANTITIES, REFINE_ROUNDS, SAMPLES, SAMPLES_SHARP, SEED, SHARP_RAMPS, SLEWS, SPAN,
                      SKEW_TOLERANCE_PS, UNSEEN_PCT, UNSEEN_PS, Curve, MisError, MisRun, single_arc)
from urma.mis_far import CONFIRMED, MISS, SWAP, UNDECIDED, VERDICTS
from urma.mis_fit import Extreme
from urma.mis_split import PIECE_SAMPLES, SPIKE_SHARE, SPLIT_ROUNDS, STEP_HALVINGS, STEP_SHARE
from urma.mis_glitch import Glitch


# pending rows

def far_key(cell: str, corner: str) -> str:
    return f"mis:far:{cell}/{corner}"


def _far_text(check, cell: str) -> str:
    return (f"{check.case.removeprefix(cell + '.')} {check.end} at slew {check.slew:g}, {check.quantity} "
            f"{check.value * 1e12:.2f} ps against {check.own_pin} {check.own * 1e12:.2f} ps ({check.error_pct:+.1f} %) "
            f"and {check.other_pin} {check.other * 1e12:.2f} ps ({check.other_pct:+.1f} %)")


def far_rows(run: MisRun) -> dict[str, str]:
    """The pending row that each cell with a far-skew miss needs, with its measured figures."""
    rows = {}
    for cell in run.plans:
        ends = [check for check in run.far if check.case.startswith(f"{cell}.")]
        misses = [check for check in ends if check.verdict == MISS]
        if not misses:
            continue
        shown = "; ".join(_far_text(check, cell) for check in misses)
        rows[far_key(cell, run.corner.name)] = (f"{len(misses)} of {len(ends)} curve ends at far skew and load "
                                                f"{LOADS[0] * 1e3:g} fF lie more than {FAR_PCT:g} % from their own "
                                                f"pin's single-input arc: {shown}")
    return rows


def far_swaps(run: MisRun) -> list[str]:
    """Curves both of whose ends lie at the other pin's arc, which a swapped deck gives; never a pending row."""
    found = []
    for check in run.far:
        if check.verdict == SWAP:
            cell = check.case.split(".", 1)[0]
            found.append(f"stack swap: {cell} {_far_text(check, cell)}")
    return found


def unseen_key(cell: str, corner: str) -> str:
    return f"mis:unseen:{cell}/{corner}"


def unseen_pending_rows(run: MisRun) -> dict[str, str]:
    """The pending row that each cell with a curve whose fit misses at an unseen skew needs."""
    rows = {}
    for cell in run.plans:
        curves = [curve for curve in run.curves if curve.case.cell == cell]
        missed = [curve for curve in curves if not curve.passed]
        if not missed:
            continue
        shown = []
        for curve in missed:
            worst = max((item for item in run.unseen if item.case == curve.label), key=lambda item: item.share)
            shown.append(f"{curve.label.removeprefix(cell + '.')} {worst.quantity} {worst.share:.2f} of the bound "
                         f"({_ps(worst.fitted - worst.simulated, 2)} ps at {_ps(worst.skew)} ps)")
        rows[unseen_key(cell, run.corner.name)] = (
            f"{len(missed)} of {len(curves)} curves left out of the fits, their final fit missing {UNSEEN_PCT:g} % "
            f"or {UNSEEN_PS:g} ps at a skew that it never saw: {'; '.join(shown)}")
    return rows


def row_verdict(needed: Mapping[str, str], keys: Mapping[str, str], pending: Sequence[str],
             passing: str) -> tuple[list[str], list[str]]:
    """Misses without a pending row, and rows of cells that now pass; keys maps each cell to its row's key."""
    problems, listed = [], []
    for key in needed:
        (listed if key in pending else problems).append(key)
    for cell, key in keys.items():
        if key in pending and key not in needed:
            problems.append(f"{key} is on the pending list but {passing.format(cell=cell)}")
    return problems, listed


def unseen_verdict(run: MisRun, pending: Sequence[str]) -> tuple[list[str], list[str]]:
    keys = {cell: unseen_key(cell, run.corner.name) for cell in run.plans}
    return row_verdict(unseen_pending_rows(run), keys, pending, "every curve of {cell} fits")


def far_verdict(run: MisRun, pending: Sequence[str]) -> tuple[list[str], list[str]]:
    """Misses without their row, rows without their miss, and every swap, which fails whatever the list holds."""
    keys = {cell: far_key(cell, run.corner.name) for cell in run.plans}
    problems, listed = row_verdict(far_rows(run), keys, pending, "no far end of {cell} misses")
    return far_swaps(run) + problems, listed


def far_counts(run: MisRun, cell: str) -> dict[str, int]:
    """Far ends of a cell by verdict."""
    ends = [check for check in run.far if check.case.startswith(f"{cell}.")]
    return {verdict: sum(check.verdict == verdict for check in ends) for verdict in VERDICTS}


# report

def _ps(seconds: float, digits: int = 1) -> str:
    # add zero so that a value that rounds to zero never prints as -0.0
    return f"{round(seconds * 1e12, digits) + 0.0:.{digits}f}"


def arc_rows(run: MisRun, cell: str) -> list[str]:
    """Per arc, the least and greatest ratio of the joint delay to the single-input delay over every curve."""
    found: dict[tuple, list[tuple[Extreme, Extreme, Curve]]] = {}
    for curve in run.curves:
        if curve.case.cell != cell or not curve.passed:
            continue
        for pin in (curve.case.pair.top, curve.case.pair.bottom):
            least, greatest = curve.extremes[("delay", pin)]
            key = (curve.case.pair.top, curve.case.pair.bottom, curve.case.edge, curve.case.state, pin)
            found.setdefault(key, []).append((least, greatest, curve))
    rows = []
    for (top, bottom, edge, state, pin), entries in found.items():
        least = min(entries, key=lambda entry: entry[0].ratio)
        greatest = max(entries, key=lambda entry: entry[1].ratio)
        other = bottom if pin == top else top
        side = arcmodel.when_of(state) if state else "none"
        rows.append(f"| {pin} to {run.outputs[cell]} {edge} | {other} | {side} | "
                    f"{least[0].ratio:.3f} | {_ps(least[0].skew)} | {least[2].slew:g} | {least[2].load * 1e3:g} | "
                    f"{greatest[1].ratio:.3f} | {_ps(greatest[1].skew)} | {greatest[2].slew:g} | "
                    f"{greatest[2].load * 1e3:g} |")
    return rows


def unseen_rows(run: MisRun, cell: str) -> list[str]:
    rows = []
    curves = [curve for curve in run.curves if curve.case.cell == cell]
    added = sum(curve.added for curve in curves)
    for quantity in QUANTITIES:
        found = [item for item in run.unseen if item.case.startswith(f"{cell}.") and item.quantity == quantity]
        if not found:
            continue
        worst = max(found, key=lambda item: item.share)
        missed = sum(not item.passed for item in found)
        rows.append(f"| {cell} | {quantity} | {len(curves)} | {added} | {len(found)} | "
                    f"{_ps(worst.fitted - worst.simulated)} | "
                    f"{100 * (worst.fitted - worst.simulated) / abs(worst.simulated):+.1f} | {worst.share:.2f} | "
                    f"{worst.case.removeprefix(cell + '.')} at {_ps(worst.skew)} ps | {missed} |")
    return rows


def steps_section(run: MisRun) -> list[str]:
    """Every interval that bisection narrowed, and the splits that it found."""
    bisected = [(curve, item) for curve in run.curves for item in curve.bisected]
    lines = ["## Steps and spikes", "",
             f"A 20 to 80 % slew, and sometimes a delay, can step or spike where the input that completes the "
             f"switching hands the output edge to another path. Two searches look for such steps. After the first "
             f"fit, each piece whose fitted length scale lies below the pitch of the curve's first samples is searched "
             f"among its samples, and after the refinement rounds each quantity that still misses at a skew that it "
             f"never saw is searched among every simulated skew. Both take the intervals between neighbouring skews "
             f"across which the value jumps by more than {UNSEEN_PCT:g} % or {UNSEEN_PS:g} ps and by at least "
             f"{SPIKE_SHARE:g} of the largest such jump, so that both sides of a spike are taken. Each interval is "
             f"bisected in ngspice, one transient a step, keeping the half across which the value changes more, down "
             f"to the deck's skew tolerance of {SKEW_TOLERANCE_PS:g} ps. An interval that still holds {STEP_SHARE:g} "
             f"of its first jump after {STEP_HALVINGS} halvings (a straight stretch holds a sixteenth) is a step: the "
             f"curve is split at its last bracket, and each piece gets its own regression with the same kernel and "
             f"seed. Elsewhere the bisection's skews join the samples. A piece of fewer than {PIECE_SAMPLES} samples "
             f"gets {PIECE_SAMPLES} skews spread within it. Each search runs for at most {SPLIT_ROUNDS} rounds, and the "
             f"skews that no fit saw are taken within each piece, never across a split.", ""]
    if not bisected:
        return lines + ["Neither search found an interval to bisect.", ""]
    splits = [(curve, item) for curve, item in bisected if item.split is not None]
    lines += [f"{len(bisected)} intervals were bisected in {sum(item.steps for _, item in bisected)} transients, and "
              f"{len(splits)} hold a step.", ""]
    if splits:
        lines += ["The height is the jump across the last bracket, which a discontinuity keeps and a steep but "
                  "continuous stretch does not; the jump after the halvings that decided the split is given beside it.",
                  "",
                  "| Curve | Quantity | Split skew (ps) | Bracket (ps) | Before (ps) | After (ps) | Height (ps) | "
                  f"First jump (ps) | Jump after {STEP_HALVINGS} halvings (ps) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        lines += [f"| {curve.label} | {item.quantity} | {_ps(item.split.skew, 2)} | {_ps(item.split.left, 2)} to "
                  f"{_ps(item.split.right, 2)} | {_ps(item.split.left_value, 2)} | {_ps(item.split.right_value, 2)} | "
                  f"{_ps(item.split.height, 2)} | {_ps(item.start[3] - item.start[2], 2)} | {_ps(item.held, 2)} |"
                  for curve, item in splits]
        lines.append("")
    smooth = [(curve, item) for curve, item in bisected if item.split is None]
    if smooth:
        lines += ["Intervals that bisection found continuous, whose skews joined the samples:", "",
                  f"| Curve | Quantity | First bracket (ps) | Jump across it (ps) | Jump after {STEP_HALVINGS} halvings "
                  "(ps) |", "|---|---|---|---|---|"]
        lines += [f"| {curve.label} | {item.quantity} | {_ps(item.start[0], 2)} to {_ps(item.start[1], 2)} | "
                  f"{_ps(item.start[3] - item.start[2], 2)} | {_ps(item.held, 2)} |" for curve, item in smooth]
        lines.append("")
    return lines


def window_text(glitch: Glitch) -> str:
    if glitch.closed:
        return "none: the output crosses VDD/2 at zero skew"
    low = f"below {_ps(-glitch.span)} ps" if glitch.low is None else f"{_ps(glitch.low)} ps"
    high = f"above {_ps(glitch.span)} ps" if glitch.high is None else f"{_ps(glitch.high)} ps"
    return f"{low} to {high}"


def report(run: MisRun, generator: str) -> str:
    corner = run.corner.name
    lines = [
        f"# Multiple-input switching at {corner}",
        "",
        f"Generated by {generator}.",
        "",
        "Each pair of inputs that shares a series stack (or whose paths meet at one NAND2 of an arrangement) is "
        "swept against the skew between the 50 % points of its two input ramps, with the skew positive when the "
        "top input arrives first. The delay is taken from the input that completes the switching, the later one "
        "where the output needs both inputs and the earlier one where either input alone moves it. A ratio is "
        "the fitted joint delay over the delay of that input alone from the written library, in the side state "
        "that then holds, so a ratio below 1 is a speed-up and one above 1 a slow-down. Where several side states "
        "let both inputs move the output together, the sweep takes the one whose slower single-input arc is "
        f"slowest at {SLEWS[1]:g} ns and {LOADS[1] * 1e3:g} fF.",
        "",
        f"Slews {', '.join(f'{slew:g}' for slew in SLEWS)} ns, loads {', '.join(f'{load * 1e3:g}' for load in LOADS)} fF. "
        f"The skews of a curve run from minus to plus {SPAN:g} times the slew plus the longer single-input delay, "
        f"uniform in the square root of the skew, so they pack near zero: {SAMPLES} of them, or {SAMPLES_SHARP} "
        f"where the span holds more than {SHARP_RAMPS:g} input ramps. One Gaussian-process regression a curve "
        f"and quantity (Matern kernel, random_state {SEED}).",
        "",
        "## Pairs",
        "",
        "| Cell | Top | Bottom | Stack | Meets at | Side state | Skew cases | Glitch cases |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell, plan in run.plans.items():
        for pair in plan.pairs:
            skew_cases = [case for case in plan.cases if case.pair == pair]
            glitch_cases = [case for case in plan.glitches if case.pair == pair]
            where = f"{pair.meeting} ({pair.top_net}, {pair.bottom_net})" if pair.meeting else "output chain"
            states = ", ".join(dict.fromkeys(arcmodel.when_of(case.state) if case.state else "none"
                                             for case in skew_cases + glitch_cases)) or "none moves the output"
            lines.append(f"| {cell} | {pair.top} | {pair.bottom} | {pair.kind} | {where} | {states} | "
                         f"{len(skew_cases)} | {len(glitch_cases)} |")
    for cell, reason in run.left_out.items():
        lines.append(f"| {cell} | | | | not swept: {reason} | | | |")

    lines += ["", "## Speed-up and slow-down per arc", "",
              "Ratios of the fitted delay to the single-input delay over every curve of the arc whose fit passed "
              "the unseen-skew check, with the skew (ps), slew (ns) and load (fF) at which the least and the greatest "
              "hold.", ""]
    for cell in run.plans:
        rows = arc_rows(run, cell)
        if not rows:
            continue
        lines += [f"### {cell}", "",
                  "| Arc | Other input | Side state | Least | Skew | Slew | Load | Greatest | Skew | Slew | Load |",
                  "|---|---|---|---|---|---|---|---|---|---|---|", *rows, ""]

    lines += steps_section(run)
    lines += ["## Skews that no fit saw", "",
              f"Each curve is simulated again between each pair of neighbouring samples and at the fit's own worst "
              f"skew for delay and for slew. An unseen skew at which a fit misses joins the samples, the curve is "
              f"fitted again, and the skews between it and its neighbours and the new worst skews are simulated, for "
              f"at most {REFINE_ROUNDS} rounds. The final fit must then lie within {UNSEEN_PCT:g} % or "
              f"{UNSEEN_PS:g} ps of ngspice, whichever is larger, at every simulated skew that it never saw; a share "
              f"of the bound above 1 fails the run.", "",
              "| Cell | Quantity | Curves | Samples added | Unseen skews | Worst error (ps) | (%) | Share of the bound "
              "| Curve and skew | Misses |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in run.plans:
        lines += unseen_rows(run, cell)
    left_out = [curve for curve in run.curves if not curve.passed]
    if left_out:
        lines += ["", f"{len(left_out)} curves miss and are left out of `fits.json` and of the ratios above:", ""]
        lines += [f"- {curve.label}" for curve in left_out]

    lines += ["", "## Far skews at the first load", "",
              f"At a skew of plus and minus the span and a load of {LOADS[0] * 1e3:g} fF, each end of a delay and slew "
              f"curve is held against the single-input arc of the pin that then completes the switching (its own) "
              f"and against the other pin's. An end within {FAR_PCT:g} % of its own arc and further from the other "
              f"confirms the deck's order. An end within {FAR_PCT:g} % of both cannot tell the two pins apart and is "
              f"undecided, neither a pass nor a miss. An end more than {FAR_PCT:g} % from its own arc is a miss, and "
              f"its cell stands on the pending list with its figures. A curve both of whose ends lie within "
              f"{FAR_PCT:g} % of the other pin's arc and more than {FAR_PCT:g} % from their own is what a swapped "
              f"deck gives, and it fails the run.", "",
              "| Cell | Ends | Confirmed | Undecided | Misses | Swaps |", "|---|---|---|---|---|---|"]
    for cell in run.plans:
        counts = far_counts(run, cell)
        if sum(counts.values()):
            lines.append(f"| {cell} | {sum(counts.values())} | {counts[CONFIRMED]} | {counts[UNDECIDED]} | "
                         f"{counts[MISS]} | {counts[SWAP]} |")
    wrong = [check for check in run.far if check.verdict in (MISS, SWAP)]
    if wrong:
        lines += ["", "| End | Quantity | Measured (ps) | Own arc (ps) | Error to own (%) | Other arc (ps) | "
                  "Error to other (%) | Verdict |", "|---|---|---|---|---|---|---|---|"]
        lines += [f"| {check.case} {check.end}, slew {check.slew:g} | {check.quantity} | {_ps(check.value, 2)} | "
                  f"{check.own_pin} {_ps(check.own, 2)} | {check.error_pct:+.1f} | {check.other_pin} "
                  f"{_ps(check.other, 2)} | {check.other_pct:+.1f} | {check.verdict} |"
                  for check in wrong]
    lines.append("")

    if run.glitches:
        lines += ["## XOR glitch windows", "",
                  "Where switching both inputs never moves the output, the window of skews around zero within which "
                  "the output's glitch stays short of VDD/2. Each edge of a window is the last skew found below "
                  "VDD/2, within the resolution given.", "",
                  "| Cell | Case | Slew (ns) | Load (fF) | Window | Resolution (ps) |", "|---|---|---|---|---|---|"]
        for glitch in run.glitches:
            lines.append(f"| {glitch.case.cell} | {glitch.case.text} | {glitch.slew:g} | {glitch.load * 1e3:g} | "
                         f"{window_text(glitch)} | {_ps(glitch.resolution)} |")
        lines.append("")

    lines += ["## Run", "",
              f"{run.transients} transients in {run.decks} decks, {run.cpu_seconds:.0f} CPU s of ngspice, "
              f"{run.seconds:.0f} s elapsed.", ""]
    return "\n".join(lines)


def summary_lines(run: MisRun) -> list[str]:
    """The worst unseen error per cell and the extreme ratios, for the terminal."""
    lines = [f"multiple-input switching at {run.corner.name}"]
    for cell in run.plans:
        found = [item for item in run.unseen if item.case.startswith(f"{cell}.")]
        if found:
            worst = max(found, key=lambda item: item.share)
            lines.append(f"  {cell}: worst unseen {worst.quantity} error {_ps(worst.fitted - worst.simulated)} ps, "
                         f"{worst.share:.2f} of the bound, at {worst.case} skew {_ps(worst.skew)} ps")
        ratios = [(curve.extremes[("delay", pin)], curve) for curve in run.curves
                  if curve.case.cell == cell and curve.passed for pin in (curve.case.pair.top, curve.case.pair.bottom)]
        if ratios:
            least = min(ratios, key=lambda entry: entry[0][0].ratio)
            greatest = max(ratios, key=lambda entry: entry[0][1].ratio)
            lines.append(f"  {cell}: largest speed-up {least[0][0].ratio:.3f} ({least[0][0].pin}, "
                         f"{least[1].case.text}, slew {least[1].slew:g}, load {least[1].load * 1e3:g} fF), "
                         f"largest slow-down {greatest[0][1].ratio:.3f} ({greatest[0][1].pin}, "
                         f"{greatest[1].case.text}, slew {greatest[1].slew:g}, load {greatest[1].load * 1e3:g} fF)")
        glitches = [glitch for glitch in run.glitches if glitch.case.cell == cell]
        if glitches:
            lines.append(f"  {cell}: {len(glitches)} glitch windows, {sum(glitch.closed for glitch in glitches)} "
                         f"closed at zero skew")
    for cell, reason in run.left_out.items():
        lines.append(f"  {cell}: {reason}")
    return lines


def quantity_passed(run: MisRun, curve: Curve, quantity: str) -> bool:
    """Whether the final fit of one quantity held its bound at every skew that it never saw."""
    found = [item for item in run.unseen if item.case == curve.label and item.quantity == quantity]
    if not found:
        raise MisError(f"{curve.label}: no unseen skew of its {quantity} fit was compared")
    return all(item.passed for item in found)


def delay_ratios(run: MisRun) -> tuple[list[dict], list[str]]:
    """The derate bounds over every skew of each curve whose delay fit passed, and the curves whose did not."""
    found, left_out = [], []
    for curve in run.curves:
        if not quantity_passed(run, curve, "delay"):
            left_out.append(curve.label)
            continue
        case = curve.case
        if curve.bounds is None:
            raise MisError(f"{curve.label}: its delay fit has no derate bounds")
        least, greatest = curve.bounds
        found.append({
            "curve": curve.label, "cell": case.cell, "case": case.label, "top": case.pair.top,
            "bottom": case.pair.bottom, "rising": case.rising, "edge": case.edge, "joint": case.joint,
            "side": [[name, level] for name, level in case.state],
            "states": {pin: [[name, level] for name, level in single_arc(case, pin, run.inputs[case.cell])]
                       for pin in (case.pair.top, case.pair.bottom)},
            "slew": curve.slew, "load": curve.load,
            "early_any_skew": [least.ratio, least.skew, least.pin],
            "late_any_skew": [greatest.ratio, greatest.skew, greatest.pin],
        })
    return found, left_out


def write_fits(run: MisRun, path: Path, generator: str) -> Path:
    """The samples, splits and references of every curve whose fit passed, from which the fits are made again, and the
    derate bounds over every skew of each curve whose delay fit passed, which the derate report sets beside its
    factors."""
    curves, left_out = [], []
    for curve in run.curves:
        case = curve.case
        if not curve.passed:
            left_out.append(curve.label)
            continue
        curves.append({
            "cell": case.cell, "top": case.pair.top, "bottom": case.pair.bottom, "edge": case.edge,
            "rising": case.rising, "joint": case.joint, "state": [[pin, level] for pin, level in case.state],
            "slew": curve.slew, "load": curve.load, "span": curve.span,
            "references": [[quantity, pin, value] for (quantity, pin), value in curve.references.items()],
            "samples": [[point.skew, point.pin, point.delay, point.slew] for point in curve.samples],
            "unseen": [[point.skew, point.pin, point.delay, point.slew] for point in curve.unseen],
            "splits": {quantity: [[split.left, split.right, split.left_value, split.right_value] for split in splits]
                       for quantity, splits in curve.splits.items()},
        })
    from urma import output

    ratios, delay_left_out = delay_ratios(run)
    swept = {cell: "skew" if plan.cases else "glitch" for cell, plan in run.plans.items()}
    swept.update(run.left_out)
    return output.write_text(path, json.dumps({"corner": run.corner.name, "generator": generator, "seed": SEED,
                                               "curves": curves,
                                               "left_out": left_out, "cells": swept, "slews": list(SLEWS),
                                               "loads": list(LOADS), "delay_ratios": ratios,
                                               "delay_left_out": delay_left_out}, indent=1) + "\n")
