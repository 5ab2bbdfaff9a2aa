"""Figures, gates and report of the threshold study"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from urma import compare, output
from urma.cells import PAIRS, pair_name
from urma.variability import NEAR_SHARE, SEED_SAMPLES, SEEDS, SIGMA_SHARE, Plan, VariabilityError, VariabilityRun
from urma.variability_stats import SEED_SHARE, STANDARD_ERRORS, SeedAgreement, Spread, contributions, largest, spread

# the reference study's Table 6.6: worst delay mean and sigma in ps, complex then NAND2-only
TABLE_6_6 = {
    "a21oi_1": ("AOI21", (15.9, 3.2), (27.7, 2.8)),
    "o21ai_1": ("OAI21", (15.8, 3.2), (23.8, 2.5)),
    "a22oi_1": ("AOI22", (18.0, 3.6), (26.2, 2.6)),
}
HISTOGRAM_BINS = 30

ArcEdge = tuple[int, str]


@dataclass
class PlanFigures:
    plan: Plan
    delays: dict[ArcEdge, Spread]
    worst: ArcEdge
    largest: Spread
    largest_values: np.ndarray
    worst_values: np.ndarray
    power: Spread
    # each device's share of the worst arc's explained variance
    shares: list[float]


def plan_figures(run: VariabilityRun, plan: Plan) -> PlanFigures:
    case = run.cases[(plan.cell, plan.corner)]
    samples = run.arc_figures(plan)
    shifts = run.plan_shifts(plan)
    keys = [(arc, edge) for arc in plan.arcs for edge in compare.EDGES]
    values = {key: np.array([sample[key[0]].delay[key[1]] for sample in samples]) for key in keys}
    delays = {key: spread(values[key], shifts, case.sigmas) for key in keys}
    worst = largest(delays)

    # the largest delay of each sample, and the gate's power averaged over the plan's arcs
    per_sample = np.max(np.column_stack([values[key] for key in keys]), axis=1)
    power = np.array([np.mean([sample[arc].power for arc in plan.arcs]) for sample in samples])
    return PlanFigures(plan, delays, worst, spread(per_sample, shifts, case.sigmas), per_sample, values[worst],
                       spread(power, shifts, case.sigmas), contributions(delays[worst], case.sigmas))


def all_figures(run: VariabilityRun) -> list[PlanFigures]:
    return [plan_figures(run, plan) for plan in run.plans]


def seed_agreements(figures: Sequence[PlanFigures]) -> dict[tuple[str, str], tuple[ArcEdge, SeedAgreement,
                                                                                      Spread, Spread]]:
    """Per gate and corner with both seeds: the worst arc over both, and its two reported sigmas."""
    found = {}
    seeds = {(item.plan.cell, item.plan.corner, item.plan.name): item for item in figures
             if item.plan.name.startswith("seed ")}
    for cell, corner in dict.fromkeys((cell, corner) for cell, corner, _ in seeds):
        try:
            first, second = seeds[(cell, corner, "seed 1")], seeds[(cell, corner, "seed 2")]
        except KeyError:
            raise VariabilityError(f"{cell} at {corner} has one seed, not two") from None
        if set(first.delays) != set(second.delays):
            raise VariabilityError(f"{cell} at {corner}: the seeds measured different arcs")
        pooled = {key: Spread(0, (first.delays[key].mean + second.delays[key].mean) / 2, 0, 0, 0, (), 0, 0)
                  for key in first.delays}
        worst = largest(pooled)
        agreement = SeedAgreement(first.delays[worst].sigma, second.delays[worst].sigma)
        found[(cell, corner)] = (worst, agreement, first.delays[worst], second.delays[worst])
    return found


def problems(run: VariabilityRun, figures: Sequence[PlanFigures]) -> list[str]:
    """Every miss of the three-standard-error check and of the two-seed gate."""
    found = []
    for item in figures:
        case = run.cases[(item.plan.cell, item.plan.corner)]
        named = {**{f"{arc_label(case, key)} delay": figure for key, figure in item.delays.items()},
                 "largest delay": item.largest, "power": item.power}
        for name, figure in named.items():
            if not figure.consistent:
                found.append(f"{item.plan.cell} at {item.plan.corner}, {item.plan.name}, {name}: plain sigma "
                             f"{figure.plain:.4g} lies {figure.standard_errors:.2f} standard errors from the "
                             f"reported {figure.sigma:.4g}, more than {STANDARD_ERRORS:g}")
    for (cell, corner), (worst, agreement, _, _) in seed_agreements(figures).items():
        if not agreement.passed:
            found.append(f"{cell} at {corner}: the two seeds' sigmas of {arc_label(run.cases[(cell, corner)], worst)} "
                         f"differ by {agreement.share * 100:.1f} % ({agreement.first * 1e12:.4f} and "
                         f"{agreement.second * 1e12:.4f} ps), more than {SEED_SHARE * 100:g} %")
    return found


# text

def arc_label(case, key: ArcEdge) -> str:
    arc = case.nominal[key[0]]
    return f"{arc.label}, output {key[1]}"


def _ps(seconds: float, digits: int = 2) -> str:
    return f"{seconds * 1e12:.{digits}f}"


def _pct(share: float) -> str:
    return f"{share * 100:.3f}"


def histogram(values: np.ndarray, title: str, path: Path) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist(np.asarray(values) * 1e12, bins=HISTOGRAM_BINS, color="0.4")
    axes.set_xlabel("delay (ps)")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    try:
        return output.write_whole(path, lambda partial: figure.savefig(partial, format="png"))
    finally:
        pyplot.close(figure)


def write_histograms(run: VariabilityRun, figures: Sequence[PlanFigures], folder: Path) -> list[Path]:
    """The worst arc's delay and each sample's largest delay of every main run."""
    written = []
    for item in figures:
        if item.plan.name.startswith("seed "):
            continue
        case = run.cases[(item.plan.cell, item.plan.corner)]
        stem = f"{item.plan.cell}.{item.plan.corner}"
        written.append(histogram(item.worst_values, f"{item.plan.cell} at {item.plan.corner}, "
                                 f"{arc_label(case, item.worst)}, {item.plan.count} samples",
                                 Path(folder) / f"{stem}.worst.png"))
        written.append(histogram(item.largest_values, f"{item.plan.cell} at {item.plan.corner}, largest delay "
                                 f"of each sample, {item.plan.count} samples", Path(folder) / f"{stem}.largest.png"))
    return written


def top_device(offsets: Sequence, shares: Sequence[float]) -> tuple[str, float]:
    """The device with the largest share of the variance; of equal shares, the first."""
    if len(offsets) != len(shares) or not shares:
        raise VariabilityError(f"{len(shares)} shares for {len(offsets)} devices")
    best = max(range(len(shares)), key=lambda index: (shares[index], -index))
    return offsets[best].device, shares[best]


def _main(figures: Sequence[PlanFigures]) -> dict[tuple[str, str], PlanFigures]:
    return {(item.plan.cell, item.plan.corner): item for item in figures if not item.plan.name.startswith("seed ")}


def summary_lines(run: VariabilityRun, figures: Sequence[PlanFigures]) -> list[str]:
    lines = []
    main = _main(figures)
    corners = list(dict.fromkeys(corner for _, corner in main))
    for corner in corners:
        lines += ["", f"## {corner}", "",
                  "| Cell | Samples | Worst arc | Nominal (ps) | Mean (ps) | Sigma (ps) | Sigma/mean (%) "
                  "| Plain sigma (ps) | Largest delay mean (ps) | Its sigma (ps) | Power mean (uW) "
                  "| Power sigma (nW) | Device that moves the worst arc most |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for (cell, where), item in main.items():
            if where != corner:
                continue
            case = run.cases[(cell, corner)]
            worst = item.delays[item.worst]
            nominal = case.nominal[item.worst[0]].delay[item.worst[1]]
            device, share = top_device(case.offsets, item.shares)
            lines.append(f"| {cell} | {item.plan.count} | {arc_label(case, item.worst)} | {_ps(nominal)} "
                         f"| {_ps(worst.mean)} | {_ps(worst.sigma, 3)} | {_pct(worst.relative)} "
                         f"| {_ps(worst.plain, 3)} +- {_ps(worst.plain_error, 3)} | {_ps(item.largest.mean)} "
                         f"| {_ps(item.largest.sigma, 3)} | {item.power.mean * 1e6:.3f} "
                         f"| {item.power.sigma * 1e9:.2f} | {device} ({share * 100:.0f} % of the variance) |")
    return lines


def pair_lines(run: VariabilityRun, figures: Sequence[PlanFigures]) -> list[str]:
    """Each pair's worst-arc sigma/mean beside the reference study's Table 6.6."""
    main = _main(figures)
    lines = ["| Corner | Pair | Complex sigma/mean (%) | NAND2-only sigma/mean (%) | NAND2-only over complex "
             "| Study's complex (%) | Study's NAND2-only (%) | Study's ratio |",
             "|---|---|---|---|---|---|---|---|"]
    for (cell, corner), item in main.items():
        if cell not in PAIRS or (PAIRS[cell], corner) not in main:
            continue
        other = main[(PAIRS[cell], corner)]
        mine, theirs = item.delays[item.worst].relative, other.delays[other.worst].relative
        study = TABLE_6_6.get(pair_name(cell))
        if study:
            name, (complex_mean, complex_sigma), (nand2_mean, nand2_sigma) = study
            ratio_study = (nand2_sigma / nand2_mean) / (complex_sigma / complex_mean)
            cited = (f"{complex_sigma / complex_mean * 100:.1f} ({name}) | {nand2_sigma / nand2_mean * 100:.1f} "
                     f"| {ratio_study:.2f}")
        else:
            cited = "not in the study | | "
        lines.append(f"| {corner} | {pair_name(cell)} | {_pct(mine)} | {_pct(theirs)} | {theirs / mine:.2f} "
                     f"| {cited} |")
    return lines


def seed_lines(run: VariabilityRun, figures: Sequence[PlanFigures]) -> list[str]:
    lines = ["| Cell | Corner | Worst arc over both seeds | Seed 1 sigma (ps) | Seed 2 sigma (ps) | Difference (%) "
             "| Gate | Seed 1 plain (ps) | Seed 2 plain (ps) | Plain difference (%) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (cell, corner), (worst, agreement, first, second) in seed_agreements(figures).items():
        plain = SeedAgreement(first.plain, second.plain)
        lines.append(f"| {cell} | {corner} | {arc_label(run.cases[(cell, corner)], worst)} "
                     f"| {_ps(agreement.first, 4)} | {_ps(agreement.second, 4)} | {agreement.share * 100:.1f} "
                     f"| {'passed' if agreement.passed else 'FAILED'} | {_ps(first.plain, 4)} "
                     f"| {_ps(second.plain, 4)} | {plain.share * 100:.1f} |")
    return lines


def shift_lines(run: VariabilityRun, figures: Sequence[PlanFigures]) -> list[str]:
    lines = ["| Cell | Corner | Device | Model | Threshold (V) | Sigma (mV) | Sample sigma of the main run (mV) |",
             "|---|---|---|---|---|---|---|"]
    for (cell, corner), item in _main(figures).items():
        case = run.cases[(cell, corner)]
        drawn = np.std(run.plan_shifts(item.plan), axis=0, ddof=1)
        for offset, threshold, sigma, sample in zip(case.offsets, case.thresholds, case.sigmas, drawn):
            lines.append(f"| {cell} | {corner} | {offset.device} | {offset.model} "
                         f"| {threshold:.4f} | {sigma * 1e3:.3f} "
                         f"| {sample * 1e3:.3f} |")
    return lines


def arc_lines(run: VariabilityRun, figures: Sequence[PlanFigures]) -> list[str]:
    lines = ["| Cell | Corner | Run | Arc | Nominal (ps) | Mean (ps) | Sigma (ps) | Sigma/mean (%) "
             "| Plain sigma (ps) | Standard errors apart | Below the worst mean (sigmas) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in figures:
        case = run.cases[(item.plan.cell, item.plan.corner)]
        worst = item.delays[item.worst]
        for key, figure in item.delays.items():
            nominal = case.nominal[key[0]].delay[key[1]]
            gap = "worst" if key == item.worst else f"{(worst.mean - figure.mean) / figure.sigma:.1f}"
            lines.append(f"| {item.plan.cell} | {item.plan.corner} | {item.plan.name} | {arc_label(case, key)} "
                         f"| {_ps(nominal)} | {_ps(figure.mean)} | {_ps(figure.sigma, 4)} | {_pct(figure.relative)} "
                         f"| {_ps(figure.plain, 4)} +- {_ps(figure.plain_error, 4)} "
                         f"| {figure.standard_errors:.2f} | {gap} |")
    return lines


def near_lines(run: VariabilityRun) -> list[str]:
    lines = []
    for plan in run.plans:
        case = run.cases[(plan.cell, plan.corner)]
        if len(plan.arcs) < len(case.arcs):
            kept = ", ".join(case.nominal[arc].label for arc in plan.arcs)
            lines.append(f"- {plan.cell} at {plan.corner}, {plan.name}: {kept} ({len(plan.arcs)} of "
                         f"{len(case.arcs)} arcs)")
    return lines


def spread_line(run: VariabilityRun, figures: Sequence[PlanFigures]) -> str:
    """How far the arcs' spread lets an arc 5 % below the worst move, from the runs of every arc."""
    every = [item for item in figures
             if len(item.plan.arcs) == len(run.cases[(item.plan.cell, item.plan.corner)].arcs)]
    relatives = [figure.relative for item in every for figure in item.delays.values()]
    if not relatives:
        return "No run of this report measured every arc of a gate, so it does not show the arcs' spread."
    top = max(relatives)
    return (f"Over the runs of this report that measure every arc, the largest sigma/mean of any arc is "
            f"{top * 100:.3f} %, so an arc whose nominal delay lies {NEAR_SHARE * 100:g} % below the worst arc's "
            f"lies about {NEAR_SHARE / top:.0f} of its sigmas below it.")


def report(run: VariabilityRun, figures: Sequence[PlanFigures], generator: str, histograms: Sequence[Path]) -> str:
    seeds = ", ".join(str(seed) for seed in SEEDS)
    lines = [
        "# Threshold variability in the reference study's fixture", "", f"Generated by {generator}.", "",
        f"Every transistor of the gate under test has a source in series with its gate, named after its device, "
        f"which lowers an nFET's internal gate by the sample's threshold shift and raises a pFET's. The fixture's "
        f"own inverters are never shifted. Each shift is drawn from a normal distribution whose sigma is "
        f"{SIGMA_SHARE * 100:g} % of the device's threshold, extracted by `urma vth` at the corner (3 % at three "
        f"sigma, the reference study's section 5.2), with NumPy's PCG64 from the fixed seeds {seeds}, one stream "
        f"per gate, corner and seed. A run of N samples is the first N samples of its stream, so the main run "
        f"of a gate is the start of its first seed. Every sample is measured in the fixture of the nominal "
        f"comparison on the same arcs, both output edges and the gate's own supply, in one deck that changes "
        f"every source in place with `alter` and destroys the plots of each arc before the next.", "",
        "The reported sigma is the regression estimate: the delay is regressed on the drawn shifts, and sigma "
        "squared is the sum of the squared slopes times the known shift variances plus the residual variance. "
        f"The plain sample sigma is given beside it with its standard error, and must lie within "
        f"{STANDARD_ERRORS:g} of them. The worst arc is the arc and output edge with the largest mean delay. "
        f"The power is the gate's own, averaged over the arcs that the run measures. The two seeds of "
        f"{SEED_SAMPLES} samples must agree on the reported sigma of the worst arc within "
        f"{SEED_SHARE * 100:g} % of the smaller one.",
    ]
    lines += summary_lines(run, figures)
    lines += ["", "## Pairs beside the reference study", "",
              "The reference study (section 6.2.2, Table 6.6) varied the metal-gate work function of ASAP7 FinFETs "
              "by 3 % at three sigma, which is far larger in volts than 3 % of a threshold near 0.5 V, so the "
              "absolute sigma/mean here is expected to be much smaller. What can be compared is the ratio of the "
              "NAND2-only arrangement's sigma/mean to the complex gate's.", "", *pair_lines(run, figures)]
    agreements = seed_lines(run, figures)
    if len(agreements) > 2:
        lines += ["", "## Two seeds", "", *agreements]
    filtered = near_lines(run)
    lines += ["", "## Arcs measured", "", spread_line(run, figures)]
    if filtered:
        lines += ["", f"The runs below measure only the arcs whose nominal delay lies within {NEAR_SHARE * 100:g} % "
                      f"of the worst arc's:", "", *filtered]
    else:
        lines += ["", "Every run of this report measures every arc."]
    missed = problems(run, figures)
    lines += ["", "## Checks", ""]
    lines += [f"- FAILED: {problem}" for problem in missed] or [
        f"Every plain sigma lies within {STANDARD_ERRORS:g} of its standard errors of the reported one, and every pair "
        f"of seeds agrees within {SEED_SHARE * 100:g} %."]
    lines += ["", "## Every arc", "", *arc_lines(run, figures)]
    lines += ["", "## Shifts", "", *shift_lines(run, figures)]
    if histograms:
        lines += ["", "## Histograms", "", *(f"- {Path(path).name}" for path in histograms)]
    lines += ["", f"{run.decks} decks, {run.transients} transients, {run.cpu_seconds:.0f} CPU seconds of the "
                  f"ngspice processes in {run.seconds:.0f} s; the largest ngspice process held "
                  f"{run.peak_kb / 1024:.1f} MB."]
    return "\n".join(lines) + "\n"

