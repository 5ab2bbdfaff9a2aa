"""Effective-load runs"""

from __future__ import annotations

import time
from pathlib import Path
from typing import Callable, Iterable, Sequence

import numpy as np

from urma import arcs as arcmodel
from urma.corners import Corner
from urma.kit import LibertyHeader
from urma.loads import (DRIVER, EDGES, FANOUTS, LATE_FANOUT, LOGIC_SHARE, UNSEEN_LOADS, UNSEEN_SLEWS, LoadError,
                        LoadPoint, LoadRun, PinCase, PinResult, RangePoint, fit_points, fit_slews, heaviest,
                        pin_points, range_points, unseen_points, written)
from urma.loads_fit import DelayPoint, DriverCurve, ReceiverCurve, ThroughPoint, fit
from urma.spice import Job, Progress, render, run_all

# capacitors (F) of the driver's curve, fine enough that linear interpolation between them moves a
# delay by far less than the check's resolution, and up to four copies of the largest pin
CURVE = tuple(round(value, 3) * 1e-15 for value in (*np.arange(0.2, 12.0001, 0.1), *np.arange(12.25, 40.0001, 0.25)))
BANK_SIZE = 40

# 20 to 80 % times (s) of the ramps into each pin, spanning the driver's slews into the fit's capacitors
RECEIVER_SLEWS = tuple(float(value) for value in np.geomspace(3e-12, 1e-9, 16))

# The settle window of the nominal method is set for a ramp on the cell's own pin. A deck adds this much a copy
# of the pin on the driver, and a ramp deck as much as one copy, because the driver's edge and a cell's slow
# tail come after the ramp: in the release run at 29d80f6 the output of n2_xor2_1 was still at 0.63 V at the
# end of the unstretched window with four copies.
SETTLE_PER_COPY = 250e-12


def ramp_values(header: LibertyHeader, corner: Corner, slew: float, load: float, edge: str,
                driven: bool = True, copies: int = 1) -> dict[str, str]:
    """The input ramp of one point, for the edge of the pin; through the driver when driven. The settle window
    grows with the copies of the pin, and the largest solver step stays that of the nominal method."""
    from urma.nominal import edge_timing

    vdd = corner.vdd
    timing = dict(edge_timing(header, slew, load))
    timing["tend"] += copies * SETTLE_PER_COPY
    timing["tstop"] += copies * SETTLE_PER_COPY
    rising = (edge == "rise") != driven
    return {
        "slew": f"{timing['slew']:.6e}",
        "load": f"{timing['load']:.6e}",
        "edge": edge,
        "drive_edge": "fall" if edge == "rise" else "rise",
        "vstart": str(0 if rising else vdd),
        "vend": str(vdd if rising else 0),
        "t1": f"{timing['t1']:.6e}",
        "t2": f"{timing['t2']:.6e}",
        "tstep": f"{timing['tmax']:.6e}",
        "tend": f"{timing['tend']:.6e}",
        "tmax": f"{timing['tmax']:.6e}",
        "tstop": f"{timing['tstop']:.6e}",
        "vin_mid": f"{vdd * header.input_threshold_pct_rise / 100:.6g}",
        "vout_mid": f"{vdd * header.output_threshold_pct_rise / 100:.6g}",
    }


def library_slew(seconds: float, header: LibertyHeader) -> float:
    """A measured 20 to 80 % time as the index of a table: a ramp of that slew crosses the thresholds as
    far apart."""
    return seconds / header.time_scale / header.slew_derate_from_library


def cell_nodes(case: PinCase, copy: int) -> str:
    nodes = {"VDD": "vdd", "VSS": "vss", case.output: f"out_{copy}"}
    return " ".join(nodes.get(port, port) for port in case.ports)


def side_sources(case: PinCase, vdd: float) -> str:
    return "\n".join(f"vside_{name} {name} 0 {vdd if value else 0}" for name, value in case.arc.state) \
        or "* no side inputs"


def deck(case: PinCase, points: Sequence[tuple[float, float, str]], header: LibertyHeader, corner: Corner,
         driver_netlist: Path, fanout: int = 1) -> str:
    """The driver into the pin of each copy of the cell, every copy with the point's load."""
    if fanout < 1:
        raise LoadError(f"{case.label}: a deck needs at least one copy of the cell, not {fanout}")
    least = f"{header.load_index[0] * header.cap_scale:.6e}"
    blocks = []
    for index, (slew, load, edge) in enumerate(points):
        values = ramp_values(header, corner, slew, load, edge, copies=fanout)
        alters = "\n".join(f"alter cload_{copy} = {values['load'] if copy == 0 else least}" for copy in range(fanout))
        blocks.append(render("load_point.sp", {"index": index, "pin": case.pin, "alters": alters,
                                               "out_edge": case.output_edge(edge), **values}))

    # the characterised netlist serves as the driver too when the cell is the driver
    includes = [f".include {case.netlist.resolve()}"]
    if case.cell != DRIVER:
        includes.append(f".include {driver_netlist.resolve()}")
    cells = []
    for copy in range(fanout):
        cells += [f"xdut_{copy} {cell_nodes(case, copy)} {case.cell}", f"cload_{copy} out_{copy} 0 1f"]
    return render("load.sp", {
        "cell": case.cell,
        "copies": f"{fanout} cop{'y' if fanout == 1 else 'ies'}",
        "pin": case.pin,
        "state": case.state,
        "corner": corner.name,
        "models": corner.models,
        "includes": "\n".join(includes),
        "temp": corner.temp,
        "vdd": corner.vdd,
        "side_sources": side_sources(case, corner.vdd),
        "driver": DRIVER,
        "cells": "\n".join(cells),
        "points": "\n".join(blocks),
    })


def receiver_deck(case: PinCase, points: Sequence[tuple[float, float, str]], header: LibertyHeader,
                  corner: Corner) -> str:
    """The cell under straight ramps on its pin; each point is a slew and load in library units and the pin's
    edge."""
    blocks = [render("receiver_point.sp", {"index": index, "pin": case.pin, "out_edge": case.output_edge(edge),
                                           **ramp_values(header, corner, slew, load, edge, driven=False)})
              for index, (slew, load, edge) in enumerate(points)]
    return render("receiver.sp", {
        "cell": case.cell,
        "pin": case.pin,
        "state": case.state,
        "corner": corner.name,
        "models": corner.models,
        "netlist": case.netlist.resolve(),
        "temp": corner.temp,
        "vdd": corner.vdd,
        "side_sources": side_sources(case, corner.vdd),
        "ports": cell_nodes(case, 0),
        "points": "\n".join(blocks),
    })


def bank_deck(capacitors: Sequence[float], slews: Sequence[float], header: LibertyHeader, corner: Corner,
              driver_netlist: Path) -> str:
    """Drivers into plain capacitors, each slew and edge its own transient from the operating point."""
    if not capacitors:
        raise LoadError("a driver bank needs at least one capacitor")
    vdd = corner.vdd
    low = vdd * header.slew_lower_threshold_pct_rise / 100
    high = vdd * header.slew_upper_threshold_pct_rise / 100
    drivers = []
    for number, value in enumerate(capacitors):
        drivers += [f"xdriver_{number} plain_{number} drive vdd vss {DRIVER}",
                    f"cplain_{number} plain_{number} 0 {value:.6e}"]
    blocks = []
    for index, (slew, edge) in enumerate((slew, edge) for slew in slews for edge in EDGES):
        values = ramp_values(header, corner, slew, max(capacitors) / header.cap_scale, edge, copies=0)
        start, stop = (low, high) if edge == "rise" else (high, low)
        measures = []
        for number in range(len(capacitors)):
            name = f"d_{index}_{number}"
            slew_name = f"s_{index}_{number}"
            measures += [f"meas tran m_{name} trig v(drive) val={values['vin_mid']} {values['drive_edge']}=1 "
                         f"targ v(plain_{number}) val={values['vout_mid']} {edge}=1",
                         f"meas tran m_{slew_name} trig v(plain_{number}) val={start:.6g} {edge}=1 "
                         f"targ v(plain_{number}) val={stop:.6g} {edge}=1",
                         f'echo "{name} = $&m_{name}"',
                         f'echo "{slew_name} = $&m_{slew_name}"']
        blocks.append(render("drivers_point.sp", {"index": index, **values, "measures": "\n".join(measures)}))
    return render("drivers.sp", {
        "driver": DRIVER,
        "corner": corner.name,
        "models": corner.models,
        "driver_netlist": driver_netlist.resolve(),
        "temp": corner.temp,
        "vdd": corner.vdd,
        "drivers": "\n".join(drivers),
        "points": "\n".join(blocks),
    })


def bank_jobs(name: str, capacitors: Sequence[float], slews: Sequence[float], header: LibertyHeader,
              corner: Corner, driver_netlist: Path, work: Path, spiceinit: Path) -> list[tuple[Job, list[float]]]:
    jobs = []
    transients = len(slews) * len(EDGES)
    for start in range(0, len(capacitors), BANK_SIZE):
        chunk = list(capacitors[start:start + BANK_SIZE])
        label = f"{name}.{start // BANK_SIZE:02d}"
        expect = [f"{kind}_{index}_{number}" for index in range(transients) for number in range(len(chunk))
                  for kind in "ds"]
        jobs.append((Job(label, bank_deck(chunk, slews, header, corner, driver_netlist), work / label, expect,
                         spiceinit), chunk))
    return jobs


def bank_values(jobs: Sequence[tuple[Job, list[float]]],
                slews: Sequence[float]) -> dict[tuple[float, float, str], tuple[float, float]]:
    """Delay and slew of each capacitor at each driver slew and edge, keyed by (capacitor, slew, edge)."""
    found = {}
    for job, chunk in jobs:
        for index, (slew, edge) in enumerate((slew, edge) for slew in slews for edge in EDGES):
            for number, value in enumerate(chunk):
                delay, seconds = job.result[f"d_{index}_{number}"], job.result[f"s_{index}_{number}"]
                if not delay > 0 or not seconds > 0:
                    raise LoadError(f"{job.name}: driver into {value * 1e15:.3f} fF gives a delay of {delay} s "
                                    f"and a slew of {seconds} s")
                found[(value, round(slew, 9), edge)] = (delay, seconds)
    return found


def curve_of(values: dict[tuple[float, float, str], tuple[float, float]], slews: Iterable[float]) -> DriverCurve:
    capacitances = np.array(CURVE)
    delays, slew_rows = {}, {}
    for slew in slews:
        for edge in EDGES:
            key = (round(slew, 9), edge)
            delays[key] = np.array([values[(value, key[0], edge)][0] for value in CURVE])
            slew_rows[key] = np.array([values[(value, key[0], edge)][1] for value in CURVE])
    return DriverCurve(capacitances, delays, slew_rows)


def check_level(case: PinCase, where: str, edge: str, level: float, vdd: float) -> None:
    """The side state must hold the output at its logic level after the pin's edge."""
    function = arcmodel.parse_function(case.function)
    logic = arcmodel.evaluate(function, {**dict(case.arc.state), case.pin: edge == "rise"})
    if abs(level - (vdd if logic else 0.0)) > LOGIC_SHARE * vdd:
        raise LoadError(f"{where}: output {level:.4g} V disagrees with {case.function}")


def convert(case: PinCase, points: Sequence[tuple[float, float, str]], values: dict[str, float],
            vdd: float) -> dict[tuple[float, float, str], tuple[float, float]]:
    """The driver's delay into the pin and the delay through the cell at each point, with the side state
    checked."""
    delays = {}
    for index, (slew, load, edge) in enumerate(points):
        where = f"{case.label} at driver slew {slew}, load {load}, pin {edge}"
        try:
            delay, through, level = values[f"pin_{index}"], values[f"through_{index}"], values[f"out_{index}"]
        except KeyError as error:
            raise LoadError(f"{where}: no value for {error}") from None
        if not delay > 0 or not through > 0:
            raise LoadError(f"{where}: driver delay into the pin is {delay} s, through the cell {through} s")
        check_level(case, where, edge, level, vdd)
        delays[(slew, load, edge)] = (delay, through)
    return delays


def convert_receiver(case: PinCase, points: Sequence[tuple[float, float, str]], values: dict[str, float],
                     vdd: float) -> list[float]:
    """The cell's delay under each ramp, with the side state checked."""
    delays = []
    for index, (slew, load, edge) in enumerate(points):
        where = f"{case.label} under a ramp of {slew:.6g}, load {load}, pin {edge}"
        try:
            delay, level = values[f"delay_{index}"], values[f"out_{index}"]
        except KeyError as error:
            raise LoadError(f"{where}: no value for {error}") from None
        check_level(case, where, edge, level, vdd)
        delays.append(delay)
    return delays


def late_load(header: LibertyHeader) -> float:
    """The load of the heaviest net among the fit's points."""
    return max(load for _, load in fit_points(header))


def receiver_points(header: LibertyHeader) -> list[tuple[float, float, str]]:
    """The ramps of each pin's receiver curves: every slew of the curve at the late fit's load and both edges."""
    return [(library_slew(seconds, header), late_load(header), edge) for edge in EDGES for seconds in RECEIVER_SLEWS]


def receiver_curves(points: Sequence[tuple[float, float, str]], delays: Sequence[float]) -> dict[str, ReceiverCurve]:
    curves = {}
    for edge in EDGES:
        row = [delay for (_, _, on), delay in zip(points, delays) if on == edge]
        curves[edge] = ReceiverCurve(np.array(RECEIVER_SLEWS), np.array(row))
    return curves


def fit_pin(cases: Sequence[PinCase], delays: dict[str, dict[tuple[float, float, str, int], tuple[float, float]]],
            receivers: dict[str, dict[str, ReceiverCurve]], curve: DriverCurve,
            header: LibertyHeader) -> PinResult:
    """Fitted capacitance and range of one pin, per edge, as written, with what the through fit saw.

    The fitted value holds the driver's own delay, and the early end is the least load on it. A timer takes the
    range's largest value for late paths, where the driver's slew sets the next cell's delay too, so the late end
    is fitted to the delay through the cell on the heaviest net of the fit's points, and it is never below the
    largest load on the driver's delay."""
    result = PinResult(cases[0].cell, cases[0].pin, {}, {})
    for edge in EDGES:
        own = [DelayPoint(slew, edge, delays[case.label][(slew, load, edge, 1)][0])
               for case in cases for slew, load in fit_points(header)]
        result.fitted[edge] = written(fit(curve, own), header)

        # the heavier load of the fit's points, with one copy and with every copy
        load = late_load(header)
        paths = {fanout: [ThroughPoint(slew, edge, fanout, delays[case.label][(slew, load, edge, fanout)][1],
                                       receivers[case.label][edge])
                          for case in cases for slew in fit_slews(header)] for fanout in FANOUTS}
        result.through_fitted[edge] = written(fit(curve, paths[LATE_FANOUT]), header)
        each = [fit(curve, [point]) for points in paths.values() for point in points]
        result.through_spread[edge] = (min(each), max(each))

        ends = [curve.capacitance(slew, edge, delays[case.label][(slew, load, edge, 1)][0])
                for case in cases for slew, load in range_points(header)]
        least, largest = written(min(ends), header), written(max(ends), header)
        late = max(largest, result.through_fitted[edge], result.fitted[edge])
        result.ranges[edge] = (min(least, result.fitted[edge]), late)
    return result


def run_loads(corner: Corner, cases: Sequence[PinCase], header: LibertyHeader, driver_netlist: Path,
              spiceinit: Path, work: Path, workers: int, progress: Callable[[str], None] = print) -> LoadRun:
    start = time.perf_counter()
    run = LoadRun(corner, header, list(cases))
    if not cases:
        raise LoadError(f"no input pin to check at {corner.name}")

    # one owner simulates each circuit, arc and side state
    owners: dict[str, PinCase] = {}
    shared: dict[str, PinCase] = {}
    for case in cases:
        if case.circuit and case.circuit in owners:
            shared[case.label] = owners[case.circuit]
        else:
            owners[case.circuit or case.label] = case
    simulated = list(owners.values())

    # driver into copies of every pin, each cell under ramps, and the driver's curve
    places = {fanout: pin_points(header, fanout) for fanout in FANOUTS}
    ramps = receiver_points(header)
    curve_slews = sorted({slew for slew, _ in (*fit_points(header), *range_points(header))})
    first: dict[str, tuple[Job, PinCase, str, int]] = {}
    for case in simulated:
        for fanout in FANOUTS:
            name = f"{corner.name}.{case.label}.x{fanout}"
            expect = [f"{kind}_{index}" for index in range(len(places[fanout])) for kind in ("pin", "through", "out")]
            first[name] = (Job(name, deck(case, places[fanout], header, corner, driver_netlist, fanout), work / name,
                               expect, spiceinit), case, "pin", fanout)
        name = f"{corner.name}.{case.label}.ramps"
        expect = [f"{kind}_{index}" for index in range(len(ramps)) for kind in ("delay", "out")]
        first[name] = (Job(name, receiver_deck(case, ramps, header, corner), work / name, expect, spiceinit),
                       case, "ramps", 0)
    curve_jobs = bank_jobs(f"{corner.name}.curve", CURVE, curve_slews, header, corner, driver_netlist, work,
                           spiceinit)
    jobs = [entry[0] for entry in first.values()] + [job for job, _ in curve_jobs]
    total = (len(simulated) * (sum(len(found) for found in places.values()) + len(ramps))
             + len(CURVE) * len(curve_slews) * len(EDGES))
    done = Progress(f"  effective load at {corner.name}, pins, ramps and driver curve", len(jobs), total, progress)

    receivers: dict[str, dict[str, ReceiverCurve]] = {}

    def finished(job: Job) -> None:
        run.cpu_seconds += job.cpu_seconds
        if job.name not in first:
            done.deck_done(len(job.expect) // 2)
            return
        _, case, kind, fanout = first[job.name]
        if kind == "pin":
            found = convert(case, places[fanout], job.result, corner.vdd)
            into = run.pin_delays.setdefault(case.label, {})
            into.update({(slew, load, edge, fanout): value for (slew, load, edge), value in found.items()})
            done.deck_done(len(places[fanout]))
        else:
            receivers[case.label] = receiver_curves(ramps, convert_receiver(case, ramps, job.result, corner.vdd))
            done.deck_done(len(ramps))

    progress(f"effective load at {corner.name}: {len(simulated)} pin states, {len(places[1])} points with one copy "
             f"of the pin and {len(places[4])} with four, {len(ramps)} ramps each, {len(shared)} more taken from "
             f"cells of the same circuit, and the driver into {len(CURVE)} capacitors, on {workers} workers")
    run_all(jobs, workers, progress=finished)
    for label, owner in shared.items():
        run.pin_delays[label] = run.pin_delays[owner.label]
        receivers[label] = receivers[owner.label]
    run.shared = {label: owner.cell for label, owner in shared.items()}
    curve = curve_of(bank_values(curve_jobs, curve_slews), curve_slews)

    # fit each pin
    by_pin: dict[tuple[str, str], list[PinCase]] = {}
    for case in cases:
        by_pin.setdefault((case.cell, case.pin), []).append(case)
    for (cell, pin), members in by_pin.items():
        run.pins[(cell, pin)] = fit_pin(members, run.pin_delays, receivers, curve, header)

    # drive plain capacitors of the written values, and copies of each late end
    own_slews = list(fit_slews(header))
    own_values = sorted({value for result in run.pins.values() for value in result.fitted.values()}
                        | {fanout * late for result in run.pins.values() for _, late in result.ranges.values()
                           for fanout in FANOUTS})
    end_values = sorted({value for result in run.pins.values() for pair in result.ranges.values() for value in pair}
                        | {fanout * late for result in run.pins.values() for _, late in result.ranges.values()
                           for fanout in FANOUTS})
    second = (bank_jobs(f"{corner.name}.own", own_values, own_slews, header, corner, driver_netlist, work, spiceinit),
              bank_jobs(f"{corner.name}.unseen", end_values, list(UNSEEN_SLEWS), header, corner, driver_netlist,
                        work, spiceinit))
    second_jobs = [job for jobs in second for job, _ in jobs]
    done = Progress(f"  effective load at {corner.name}, written values", len(second_jobs),
                    sum(len(job.expect) // 2 for job in second_jobs), progress)

    def counted(job: Job) -> None:
        run.cpu_seconds += job.cpu_seconds
        done.deck_done(len(job.expect) // 2)

    run_all(second_jobs, workers, progress=counted)
    own = bank_values(second[0], own_slews)
    ends = bank_values(second[1], UNSEEN_SLEWS)

    # each cell under a ramp of the slew that the driver gave into each written value
    def plain(table, value, slew, edge) -> tuple[float, float]:
        return table[(value, round(slew, 9), edge)]

    def contexts():
        for table, places, loads in ((own, fit_points(header), header.load_index[:2]),
                                     (ends, unseen_points(), UNSEEN_LOADS)):
            for slew, load in places:
                for fanout in FANOUTS:
                    yield table, slew, load, fanout, heaviest(load, fanout, loads)

    checks: dict[str, list[tuple[float, float, str]]] = {}
    for (cell, pin), members in by_pin.items():
        result = run.pins[(cell, pin)]
        for case in members:
            wanted = checks.setdefault(shared.get(case.label, case).label, [])
            for edge in EDGES:
                for table, slew, load, fanout, _ in contexts():
                    seconds = plain(table, fanout * result.ranges[edge][1], slew, edge)[1]
                    wanted.append((library_slew(seconds, header), load, edge))
    third = {}
    for case in simulated:
        points = list(dict.fromkeys(checks.get(case.label, [])))
        checks[case.label] = points
        name = f"{corner.name}.{case.label}.checks"
        expect = [f"{kind}_{index}" for index in range(len(points)) for kind in ("delay", "out")]
        third[name] = (Job(name, receiver_deck(case, points, header, corner), work / name, expect, spiceinit), case)
    done = Progress(f"  effective load at {corner.name}, cells under the written values' slews", len(third),
                    sum(len(checks[case.label]) for _, case in third.values()), progress)
    checked: dict[str, dict[tuple[float, float, str], float]] = {}

    def received(job: Job) -> None:
        run.cpu_seconds += job.cpu_seconds
        case = third[job.name][1]
        delays = convert_receiver(case, checks[case.label], job.result, corner.vdd)
        checked[case.label] = dict(zip(checks[case.label], delays))
        done.deck_done(len(delays))

    run_all([job for job, _ in third.values()], workers, progress=received)

    def through(table, label: str, value: float, slew: float, load: float, edge: str) -> float:
        delay, seconds = plain(table, value, slew, edge)
        return delay + checked[label][(library_slew(seconds, header), load, edge)]

    # every part of the check
    for (cell, pin), members in by_pin.items():
        result = run.pins[(cell, pin)]
        for case in members:
            owner = shared.get(case.label, case).label
            delays = run.pin_delays[case.label]
            for edge in EDGES:
                low, high = result.ranges[edge]
                for slew, load in fit_points(header):
                    result.own.append(LoadPoint(slew, load, edge, delays[(slew, load, edge, 1)][0],
                                                plain(own, result.fitted[edge], slew, edge)[0], case.state))
                for slew, load in unseen_points():
                    result.unseen.append(RangePoint(slew, load, edge, delays[(slew, load, edge, 1)][0],
                                                    plain(ends, low, slew, edge)[0], plain(ends, high, slew, edge)[0],
                                                    case.state))
                for table, slew, load, fanout, heavy in contexts():
                    result.through.append(LoadPoint(slew, load, edge, delays[(slew, load, edge, fanout)][1],
                                                    through(table, owner, fanout * high, slew, load, edge),
                                                    case.state, fanout, one_sided=not heavy))

    run.decks = len(jobs) + len(second_jobs) + len(third)
    run.points = total + sum(len(job.expect) // 2 for job in second_jobs) + sum(len(points)
                                                                            for points in checks.values())
    run.wall_seconds = time.perf_counter() - start
    return run
