import bisect
import cmath
import math
from dataclasses import dataclass

CLOCK = 15e6
VOUT = 1.2
VREF = 1.2
SLOWEST = 8
DENIALS = 8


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


def phase1_charge(vin, vmid, cfly, cmid, share):
    """Charge into cmid in phase 1, and as much into cfly."""
    return series(cfly, cmid) * (vin - 2 * vmid) * share


def phase1_share(values):
    """Share of the settled phase 1 charge that a grant moves, from the charge one gave a held VMID."""
    cfly, cmid = values["cfly"], values["cmid"]
    full = 2 * series(cfly, cmid) * (values["vin"] - 2 * values["vmid_hold"])
    if full <= 0:
        raise ValueError("the grant deck held VMID at or above VIN/2")
    return (values["grant_charge"] + values["vmid_dip"] * cmid) / full


def grant_charge(values, vmid):
    """Charge that a grant starting from vmid leaves on VMID, less the bottom plate's."""
    share = phase1_share(values)
    return 2 * phase1_charge(values["vin"], vmid, values["cfly"], values["cmid"], share) - values["vmid_dip"] * values["cmid"]


def grant_rate(load_charge_rate, charge_per_grant):
    return load_charge_rate / charge_per_grant


def grant_energy(values):
    return values["drive_energy"] + values["stage_energy"]


def droop_per_clock(current, cfly, cmid, frequency=CLOCK):
    return current / ((cfly + cmid) * frequency)


def interpolate(points, x):
    """Straight lines between points sorted by x, and beyond the ends."""
    xs = [point[0] for point in points]
    k = min(max(bisect.bisect_left(xs, x), 1), len(points) - 1)
    (x0, y0), (x1, y1) = points[k - 1], points[k]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def unwrapped(phases):
    """Phases in degrees without the jumps of 360 that cph leaves at the ends of its range."""
    out = [phases[0]]
    for phase in phases[1:]:
        step = phase - out[-1]
        out.append(out[-1] + step - 360 * round(step / 360))
    return out


class Transfer:
    """VMID to VOUT in gain and phase, straight lines in log frequency between measured points."""

    def __init__(self, rows):
        rows = sorted(rows)
        if len(rows) < 2:
            raise ValueError("the ldo's transfer needs two frequencies")
        logs = [math.log10(row[0]) for row in rows]
        self.gain = list(zip(logs, [row[1] for row in rows]))
        self.phase = list(zip(logs, unwrapped([row[2] for row in rows])))
        self.low, self.high = logs[0], logs[-1]

    def __call__(self, frequency):
        x = min(max(math.log10(frequency), self.low), self.high)
        magnitude = 10 ** (interpolate(self.gain, x) / 20)
        return cmath.rect(magnitude, math.radians(interpolate(self.phase, x)))


class Ldo:
    """Bias currents and dropout of the ldo against load, and its transfer from VMID, from its tables."""

    def __init__(self, tables):
        self.vmid = self.grid(tables["ldo_vmid"])
        self.vdd18 = self.grid(tables["ldo_vdd18"])
        self.dropouts = sorted([(0.0, 0.0)] + [(load, 1e-3 * mv) for load, mv in tables["dropout"]])
        self.transfer = Transfer(tables["ldo_transfer"])
        self.inputs = sorted((math.log10(frequency), 1e-12 * pf) for frequency, pf in tables["ldo_input"])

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

    def input_capacitance(self, frequency):
        """What the ldo adds to VMID's capacitance at a frequency, held at the ends of its table."""
        x = min(max(math.log10(frequency), self.inputs[0][0]), self.inputs[-1][0])
        return interpolate(self.inputs, x)


@dataclass
class Cycle:
    rate: float
    added: float
    sampled: float
    counted: float
    asking: float
    mean: float
    trough: float
    peak: float
    rests: list
    grants: list
    samples: list


class Sampler:
    """The controller's sampling rate, clock by clock.

    Every clock is sampled at full rate. Each run of DENIALS sampled denials halves the rate down
    to one clock in SLOWEST, and a sampled request restores full rate from the next clock.
    """

    def __init__(self, light=True):
        self.light = light
        self.step = 1
        self.denials = 0

    def sampled(self, clock):
        return not self.light or clock % self.step == 0

    def decided(self, request):
        if request or not self.light:
            self.step, self.denials = 1, 0
            return
        self.denials += 1
        if self.denials == DENIALS and self.step < SLOWEST:
            self.step, self.denials = 2 * self.step, 0


def burst(values, vin, current, offset=0.0, light=True, settle=4, grants=12, limit=400000, added=0.0):
    """VMID clock by clock under the comparator and the controller, from the lower trip point.

    A request decided at a sampled falling edge is granted at the next rising edge. Phase 1
    charges cmid alone, so the sample half a clock later sees cmid before cfly shares its charge
    in phase 2. The window runs from a grant to the grant that starts the next whole burst, so
    it holds whole burst periods. added is capacitance on VMID beside cmid, such as the ldo's.
    """
    values = dict(values, vin=vin)
    cfly, cmid = values["cfly"], values["cmid"]
    rail = cmid + added
    total = cfly + rail
    period = 1 / CLOCK
    bottom = values["vmid_dip"] * cmid
    share = phase1_share(values)
    trip_low = values["trip_low"] + offset
    trip_high = values["trip_high"] + offset

    sampler = Sampler(light)
    vmid = trip_low
    asked = requesting = False
    starts = []
    rests, granted_list, samples, sampled_list, counted_list, asks = [], [], [], [], [], []
    for clock in range(limit):
        if asked:
            starts.append(clock)
            if len(starts) == settle + grants + 1:
                break
        rest = vmid
        if asked:
            charge = phase1_charge(vin, rest, cfly, cmid, share)
            sample = rest + (charge - bottom - current * period / 2) / rail
            vmid = rest + (2 * charge - bottom - current * period) / total
        else:
            sample = rest - current * period / 2 / total
            vmid = rest - current * period / total
        rests.append(rest)
        granted_list.append(asked)
        samples.append(sample)

        sampled = sampler.sampled(clock)
        sampled_list.append(sampled)
        counted_list.append(False)
        if sampled:
            requesting = sample < (trip_high if requesting else trip_low)
            # a denial at the slowest rate changes no register, so the controller gives it no clock
            counted_list[-1] = requesting or sampler.step < SLOWEST
            sampler.decided(requesting)
        asked = sampled and requesting
        asks.append(asked)
    else:
        raise ValueError(f"fewer than {settle + grants + 1} grants in {limit} clocks")

    first, last = starts[settle], starts[-1]
    window = slice(first, last)
    rests, granted_list, samples = rests[window], granted_list[window], samples[window]
    sampled_count = sum(sampled_list[window])
    clocks = last - first
    dips = [rest - values["vmid_dip"] * cmid / rail for rest, granted in zip(rests, granted_list) if granted]
    return Cycle(rate=grants / clocks * CLOCK, added=added,
                 sampled=sampled_count / clocks,
                 counted=sum(counted_list[window]) / clocks,
                 asking=sum(asks[window]) / sampled_count,
                 mean=(sum(rests) + sum(samples)) / (2 * len(rests)),
                 trough=min(dips + samples),
                 peak=max(rests + samples),
                 rests=rests, grants=granted_list, samples=samples)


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
    comparator_power: float
    headroom: float


def comparator_power(values, cycle):
    """The comparator and its clock gate: energy per sampled decision, and the held clocks' draw."""
    decision = values["comparator_quiet"] * (1 - cycle.asking) + values["comparator_asking"] * cycle.asking
    return CLOCK * (cycle.sampled * decision + (1 - cycle.sampled) * values["comparator_held"])


def operate(values, ldo, load, vin, vdd18, offset=0.0, light=True):
    """The chain at one load: the ideal 2:1 draw, switching per grant and the bias of each block."""
    vmid = values["trip_low"] + offset
    added = 0.0
    for _ in range(5):
        current = load + ldo.vmid_bias(load, vmid) + values["divider"]
        cycle = burst(values, vin, current, offset=offset, light=light, added=added)
        vmid = cycle.mean
        added = ldo.input_capacitance(cycle.rate)

    headroom = cycle.trough - ldo.dropout(load)
    vout = min(VOUT, headroom)
    switching = cycle.rate * grant_energy(values)
    vin_power = vin * (current / 2 + values["vin_idle"]) + switching

    comparator = comparator_power(values, cycle)
    vdd18_power = (vdd18 * (values["vdd18_idle"] + ldo.vdd18_bias(load, vmid))
                   + cycle.rate * values["logic_energy"] + comparator)

    return Operation(efficiency=vout * load / (vin_power + vdd18_power), vout=vout, rate=cycle.rate,
                     cycle=cycle, vmid_current=current, vin_power=vin_power, vdd18_power=vdd18_power,
                     switching_power=switching, comparator_power=comparator, headroom=headroom)


def no_load_margin(values, vin, offset=0.0):
    """VIN/2 less the upper trip point, which an unloaded VMID must still reach."""
    return vin / 2 - (values["trip_high"] + offset)


def offset_at_vmid(values, offset):
    """A comparator offset at its input, referred to VMID through the divider."""
    return offset * (values["trip_low"] + values["trip_high"]) / 2 / VREF


def controller_power(flops, gates, energies):
    """Clock power of the controller's cells, estimated from their switching energy per clock.

    flops and gates are pairs of a clock rate in Hz and a count of flops, or of clock gates whose
    CLK pin runs at that rate. energies gives the energy per clock of a flop and of a gate's CLK pin.
    """
    return (sum(rate * count * energies["flop"] for rate, count in flops)
            + sum(rate * count * energies["gate"] for rate, count in gates))


def repeat(cycle, tolerance=1e-4):
    """Clocks in the shortest stretch from the window's first grant that the window repeats."""
    count = len(cycle.rests)
    for length in range(1, count + 1):
        if count % length or not cycle.grants[length % count]:
            continue
        if all(cycle.grants[k] == cycle.grants[k % length]
               and abs(cycle.rests[k] - cycle.rests[k % length]) < tolerance for k in range(count)):
            return length
    return count


def waveform(values, vin, current, cycle, points=64, clocks=None):
    """VMID through the cycle's clocks, points a clock.

    Phase 1 charges cmid alone with the phase 1 time constant after the bottom-plate dip, and
    phase 2 shares that charge with cfly with the phase 2 time constant.
    """
    values = dict(values, vin=vin)
    cfly, cmid = values["cfly"], values["cmid"]
    rail = cmid + cycle.added
    total = cfly + rail
    period = 1 / CLOCK
    share = phase1_share(values)
    tau1 = values["r_phase1"] * series(cfly, cmid)
    tau2 = values["r_phase2"] * series(cfly, cmid)
    reached = 1 - math.exp(-period / 2 / tau1)
    bottom = values["vmid_dip"] * cmid
    samples = []
    clocks = clocks or len(cycle.rests)
    for rest, granted in zip(cycle.rests[:clocks], cycle.grants[:clocks]):
        charge = phase1_charge(vin, rest, cfly, cmid, share) if granted else 0.0
        shared = rest + (2 * charge - bottom) / total
        dip = values["vmid_dip"] * cmid / rail
        half = rest - dip + (charge - current * period / 2) / rail
        for k in range(points):
            time = k * period / points
            if not granted:
                samples.append(rest - current * time / total)
            elif time < period / 2:
                samples.append(rest - dip + (charge * (1 - math.exp(-time / tau1)) / reached - current * time) / rail)
            else:
                settled = shared - current * time / total
                start = shared - current * period / 2 / total
                samples.append(settled + (half - start) * math.exp(-(time - period / 2) / tau2))
    return samples


def ripple(samples, rate, transfer):
    """VOUT peak to peak from one record of whole periods of VMID at rate samples a second.

    The record is taken as one period of a periodic wave, so each harmonic passes through the
    ldo's complex transfer at its own frequency.
    """
    count = len(samples)
    if count < 4:
        raise ValueError("too short a record for a ripple")
    mean = sum(samples) / count
    out = [0.0] * count
    for harmonic in range(1, count // 2 + 1):
        angle = -2 * math.pi * harmonic / count
        component = sum((sample - mean) * cmath.exp(1j * angle * n) for n, sample in enumerate(samples))
        weight = 1 if 2 * harmonic == count else 2
        component *= weight / count * transfer(harmonic * rate / count)
        for n in range(count):
            out[n] += (component * cmath.exp(-1j * angle * n)).real
    return max(out) - min(out)
