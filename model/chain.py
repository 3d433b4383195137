import bisect
import math
from dataclasses import dataclass

CLOCK = 15e6
VOUT = 1.2


def series(first, second):
    return first * second / (first + second)


def slow_switching_limit(cfly, frequency):
    return 1 / (4 * cfly * frequency)


def fast_switching_limit(r_phase1, r_phase2):
    # each switch carries half the output charge for half the period: 2 Ron for four equal ones
    return (r_phase1 + r_phase2) / 2


def output_resistance(cfly, frequency, r_phase1, r_phase2):
    return math.hypot(slow_switching_limit(cfly, frequency), fast_switching_limit(r_phase1, r_phase2))


def sharing_ratio(cfly, cmid):
    return cfly / (cfly + cmid)


def full_grant_step(ratio, vin, vmid):
    return 2 * ratio * (1 - ratio) * (vin - 2 * vmid)


def settled_share(conduction, r_phase1, cfly, cmid):
    return 1 - math.exp(-conduction / (r_phase1 * series(cfly, cmid)))


def phase1_charge(vin, vmid, cfly, cmid, share):
    """Charge into cmid in phase 1, and as much into cfly."""
    return series(cfly, cmid) * (vin - 2 * vmid) * share


def grant_rate(load_charge_rate, charge_per_grant):
    return load_charge_rate / charge_per_grant


def grant_energy(drive, stage):
    return drive + stage


def droop_per_clock(current, cfly, cmid, frequency=CLOCK):
    return current / ((cfly + cmid) * frequency)


def interpolate(points, x):
    """Straight lines between points sorted by x, and beyond the ends."""
    xs = [point[0] for point in points]
    k = min(max(bisect.bisect_left(xs, x), 1), len(points) - 1)
    (x0, y0), (x1, y1) = points[k - 1], points[k]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def rejection_db(table, frequency):
    points = sorted((math.log10(f), db) for f, db in table)
    return interpolate(points, math.log10(frequency))


class Ldo:
    """Bias currents and dropout of the ldo against load, from its tables."""

    def __init__(self, tables):
        self.vmid = self.grid(tables["ldo_vmid"])
        self.vdd18 = self.grid(tables["ldo_vdd18"])
        self.dropouts = sorted([(0.0, 0.0)] + [(load, 1e-3 * mv) for load, mv in tables["dropout"]])
        self.rejection = tables["rejection"]

    @staticmethod
    def grid(rows):
        levels = {}
        for level, load, microamperes in rows:
            levels.setdefault(level, []).append((load, 1e-6 * microamperes))
        if len(levels) < 2:
            raise ValueError("the ldo's bias needs two levels of vmid")
        return sorted((level, sorted(points)) for level, points in levels.items())

    @staticmethod
    def bias(grid, load, vmid):
        return interpolate([(level, interpolate(points, load)) for level, points in grid], vmid)

    def vmid_bias(self, load, vmid):
        return self.bias(self.vmid, load, vmid)

    def vdd18_bias(self, load, vmid):
        return self.bias(self.vdd18, load, vmid)

    def dropout(self, load):
        return interpolate(self.dropouts, load)


@dataclass
class Cycle:
    rate: float
    mean: float
    trough: float
    peak: float
    rests: list
    grants: list


def burst(values, vin, current, clocks=600, settle=300, offset=0.0):
    """VMID clock by clock under the comparator and the clock gate, from the lower trip point.

    A request decided at a falling edge is granted at the next rising edge. Phase 1 charges cmid
    alone, so the sample half a clock later sees cmid before cfly shares its charge in phase 2.
    """
    cfly, cmid = values["cfly"], values["cmid"]
    total = cfly + cmid
    period = 1 / CLOCK
    share = settled_share(values["phase1_conduction"], values["r_phase1"], cfly, cmid)
    bottom = values["vmid_dip"] * cmid
    trip_low = values["trip_low"] + offset
    trip_high = values["trip_high"] + offset

    vmid = trip_low
    asked = False
    rests, grants, samples = [], [], []
    for _ in range(clocks):
        rest = vmid
        rests.append(rest)
        grants.append(asked)
        if asked:
            charge = phase1_charge(vin, rest, cfly, cmid, share)
            sample = rest + (charge - bottom - current * period / 2) / cmid
            vmid = rest + (2 * charge - bottom - current * period) / total
        else:
            sample = rest - current * period / 2 / total
            vmid = rest - current * period / total
        samples.append(sample)
        asked = sample < (trip_high if asked else trip_low)

    rests, grants, samples = rests[settle:], grants[settle:], samples[settle:]
    count = sum(grants)
    if count == 0:
        raise ValueError("no grant in the burst model's window")
    dips = [rest - values["vmid_dip"] for rest, granted in zip(rests, grants) if granted]
    return Cycle(rate=count / len(grants) * CLOCK,
                 mean=(sum(rests) + sum(samples)) / (2 * len(rests)),
                 trough=min(dips + samples),
                 peak=max(rests + samples),
                 rests=rests, grants=grants)


@dataclass
class Operation:
    efficiency: float
    vout: float
    rate: float
    cycle: Cycle
    vmid_current: float
    vin_power: float
    vdd18_power: float
    switching_power: float
    headroom: float


def operate(values, ldo, load, vin, vdd18, offset=0.0):
    """The chain at one load: the ideal 2:1 draw, switching per grant and the bias currents."""
    vmid = values["trip_low"] + offset
    for _ in range(4):
        current = load + ldo.vmid_bias(load, vmid) + values["divider"]
        cycle = burst(values, vin, current, offset=offset)
        vmid = cycle.mean

    headroom = cycle.trough - ldo.dropout(load)
    vout = min(VOUT, headroom)
    switching = cycle.rate * grant_energy(values["drive_energy"], values["stage_energy"])
    vin_power = vin * (current / 2 + values["vin_idle"]) + switching

    requests = cycle.rate / CLOCK
    comparator = values["comparator_quiet"] * (1 - requests) + values["comparator_asking"] * requests
    vdd18_power = (vdd18 * (values["vdd18_idle"] + ldo.vdd18_bias(load, vmid))
                   + cycle.rate * values["logic_energy"] + comparator)

    return Operation(efficiency=vout * load / (vin_power + vdd18_power), vout=vout, rate=cycle.rate,
                     cycle=cycle, vmid_current=current, vin_power=vin_power,
                     vdd18_power=vdd18_power, switching_power=switching, headroom=headroom)


def waveform(values, vin, current, cycle, points=64):
    """VMID through the cycle's clocks, points a clock, for its spectrum.

    Phase 1 charges cmid alone with the phase 1 time constant after the bottom-plate dip, and
    phase 2 shares that charge with cfly with the phase 2 time constant.
    """
    cfly, cmid = values["cfly"], values["cmid"]
    total = cfly + cmid
    period = 1 / CLOCK
    share = settled_share(values["phase1_conduction"], values["r_phase1"], cfly, cmid)
    tau1 = values["r_phase1"] * series(cfly, cmid)
    tau2 = values["r_phase2"] * series(cfly, cmid)
    bottom = values["vmid_dip"] * cmid
    samples = []
    for rest, granted in zip(cycle.rests, cycle.grants):
        charge = phase1_charge(vin, rest, cfly, cmid, share) / share if granted else 0.0
        shared = rest + (2 * charge * share - bottom) / total
        half = rest - values["vmid_dip"] + charge * share / cmid - current * period / 2 / cmid
        for k in range(points):
            time = k * period / points
            if not granted:
                samples.append(rest - current * time / total)
            elif time < period / 2:
                samples.append(rest - values["vmid_dip"] + charge * (1 - math.exp(-time / tau1)) / cmid
                               - current * time / cmid)
            else:
                settled = shared - current * time / total
                start = shared - current * period / 2 / total
                samples.append(settled + (half - start) * math.exp(-(time - period / 2) / tau2))
    return samples
