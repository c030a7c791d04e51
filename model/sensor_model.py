import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from loop_design import lfsr
from loopfilter import BOLTZMANN, KELVIN, triangular_weights

ROOT = Path(__file__).resolve().parent.parent
UNIT = 50e-15
ALPHA = 14
STATES = 12
CLOCK = 100e3


@dataclass
class Capacitors:
    """Nominal counts of the unit Cu in one half of dt_loopfilter."""

    c1: float = 100.0
    cr2: float = 6.0
    c2: float = 100.0
    cz: float = 40.0
    cd: float = 1.0
    cs: float = ALPHA + 1.0

    @property
    def phase_a(self):
        return self.cr2 + self.c2 + self.cd

    @property
    def phase_b(self):
        return self.c1 + self.cr2 + self.cs

    @property
    def hold(self):
        return self.c2 + self.cd + self.cz


def series(first, second):
    return first * second / (first + second)


def through_points(temps, values, at):
    """Values known at a few temperatures, carried to others by the polynomial through them."""
    temps, values = np.asarray(temps, dtype=float), np.asarray(values, dtype=float)
    if temps.shape != values.shape or temps.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("block-run values do not match their temperatures")
    if temps.size == 1:
        return np.full(np.shape(at), values[0])
    return np.polyval(np.polyfit(temps, values, min(temps.size - 1, 2)), at)


CROSSED = "_crossed"
PACKET_KEYS = ("q0", "q1", "qd", "qa", "qz", "ve1", "ve5")
OPTIONAL_KEYS = ("qa0", "qa1", "qz0", "qz1", "qz_v2", "qz_step")
TRIP_KEYS = ("trip_pos", "trip_neg")


def chop_states(table, keys):
    """Both chop states of a block table: its own keys straight, the same keys with _crossed crossed.

    A table with no crossed key at all stands for a block that does not depend on the chop; one with
    only some of them is garbled."""
    present = [key for key in keys if key + CROSSED in table]
    if present and len(present) != len(keys):
        raise ValueError("crossed values for " + ", ".join(present) + " but not for every key")
    crossed = {key: table[key + CROSSED] for key in keys} if present else {key: table[key] for key in keys}
    for key in OPTIONAL_KEYS:
        if key in table:
            crossed[key] = table.get(key + CROSSED, table[key]) if present else table[key]
    return table, crossed


@dataclass
class Blocks:
    """Everything the model takes from block runs at one corner and seed.

    junction: temps (N,), ve1 and ve5 (12, N) for state 6 * swap + DEM bit.
    packets: temps (P,), q0, q1, qd, qa, qz in Cu volts, half differential, with the chopper
    straight; qa0 and qa1 where the phase-A share depends on the previous bit; qz0 and qz1 where
    the C2-CZ share depends on the bit, with qz_v2 (Cu) times V2 at the decision and qz_step times
    the dither step added; the run's own ve1 and ve5 for scaling to other states; and the same
    keys with _crossed for the chopper crossed.
    trips: temps (C,), trip_pos after a bit 0, trip_neg after a bit 1, in volts of V2P - V2N as the
    loop sees them, straight and with _crossed.
    noise: freq and density (V per root Hz) of the comparator's input-referred noise, or None.
    resolve: {temp: ns}, the comparator's resolve time where the trip run searched it; the model
    does not use it.
    """

    junction: dict
    packets: dict
    trips: dict
    noise: dict | None = None
    resolve: dict = field(default_factory=dict)

    def check(self):
        temps = np.asarray(self.junction["temps"], dtype=float)
        for key in ("ve1", "ve5"):
            table = np.asarray(self.junction[key], dtype=float)
            if table.shape != (STATES, temps.size) or not np.all(np.isfinite(table)):
                raise ValueError(f"junction table {key} has shape {table.shape}, not {(STATES, temps.size)}")
        if temps.size < 4 or np.any(np.diff(temps) <= 0):
            raise ValueError("junction temperatures must rise, four or more")
        for state in chop_states(self.packets, PACKET_KEYS):
            for key in state:
                through_points(self.packets["temps"], state[key], 27.0)
        for state in chop_states(self.trips, TRIP_KEYS):
            for key in TRIP_KEYS:
                through_points(self.trips["temps"], state[key], 27.0)
        if self.noise is not None:
            freq, density = np.asarray(self.noise["freq"]), np.asarray(self.noise["density"])
            if freq.shape != density.shape or freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
                raise ValueError("noise spectrum is not a rising frequency list with densities")
        return self


class SensorModel:
    """The modulator of deltatherm, cycle by cycle, vectorised over independent conversions."""

    def __init__(self, blocks, caps=None, constants=None):
        self.blocks = blocks.check()
        self.caps = caps or Capacitors()
        self.constants = constants or load_constants()
        junction = blocks.junction
        self.ve1 = CubicSpline(junction["temps"], np.asarray(junction["ve1"], dtype=float), axis=1)
        self.ve5 = CubicSpline(junction["temps"], np.asarray(junction["ve5"], dtype=float), axis=1)
        self.span = (float(junction["temps"][0]), float(junction["temps"][-1]))

    def packets(self, temps, crossed=False):
        """Packets of every state at each temperature, (E, 12), and the residual shares, (E,).

        The bit-0 and dither packets scale with each state's VE5 - VE1 and the bit-1 packet with its
        VE1, by the ratio that the packet run measured at its own junction voltages."""
        temps = np.atleast_1d(np.asarray(temps, dtype=float))
        if temps.min() < self.span[0] - 1e-9 or temps.max() > self.span[1] + 1e-9:
            raise ValueError(f"temperature outside the junction run, {self.span[0]:g} to {self.span[1]:g} C")
        run = chop_states(self.blocks.packets, PACKET_KEYS)[1 if crossed else 0]
        at = self.blocks.packets["temps"]
        delta_run = np.asarray(run["ve5"], dtype=float) - np.asarray(run["ve1"], dtype=float)
        ratio0 = through_points(at, np.asarray(run["q0"]) / delta_run, temps)
        ratio1 = through_points(at, np.asarray(run["q1"]) / np.asarray(run["ve1"]), temps)
        ratiod = through_points(at, np.asarray(run["qd"]) / delta_run, temps)
        ve1, ve5 = self.ve1(temps).T, self.ve5(temps).T
        return {
            "q0": ratio0[:, None] * (ve5 - ve1),
            "q1": ratio1[:, None] * ve1,
            "qd": ratiod[:, None] * (ve5 - ve1),
            "qa0": through_points(at, run.get("qa0", run["qa"]), temps),
            "qa1": through_points(at, run.get("qa1", run["qa"]), temps),
            "qz0": through_points(at, run.get("qz0", run["qz"]), temps),
            "qz1": through_points(at, run.get("qz1", run["qz"]), temps),
            "qz_v2": through_points(at, run.get("qz_v2", 0 * delta_run), temps),
            "qz_step": through_points(at, run.get("qz_step", 0 * delta_run), temps),
        }

    def thresholds(self, temps, crossed=False):
        """Trip points after a bit 0 and after a bit 1, in volts of V2P - V2N as the loop sees them.

        Without crossed trips the comparator's offset and recovery reverse exactly with the chop."""
        trips, at = self.blocks.trips, self.blocks.trips["temps"]
        after_zero = through_points(at, trips["trip_pos"], temps)
        after_one = through_points(at, trips["trip_neg"], temps)
        if not crossed:
            return after_zero, after_one
        if "trip_pos" + CROSSED not in trips:
            return -after_one, -after_zero
        return (through_points(at, trips["trip_pos" + CROSSED], temps),
                through_points(at, trips["trip_neg" + CROSSED], temps))

    def run(self, temps, cycles, comparator_noise=None, thermal=None, dither=True, chop=None, shift=None):
        """Bits of conversions from FRST, one per temperature given.

        comparator_noise: (E, cycles) volts at the comparator input; thermal: a numpy Generator
        for the kT/C charges, or None for none; chop: +1 straight or -1 crossed per cycle, which
        picks the packets and trip points of that chop state; shift: (E,) volts added to every
        trip point as the loop sees it, in both chop states."""
        temps = np.atleast_1d(np.asarray(temps, dtype=float))
        count, caps = temps.size, self.caps
        crossed = np.zeros(cycles, dtype=bool) if chop is None else np.asarray(chop, dtype=float) < 0
        if crossed.shape != (cycles,):
            raise ValueError(f"the chop sequence has {crossed.size} cycles, not {cycles}")
        by_state = [self.packets(temps, state) for state in (False, True)]
        offsets = np.zeros(count) if shift is None else np.broadcast_to(np.asarray(shift, dtype=float), (count,))
        trips = [tuple(trip + offsets for trip in self.thresholds(temps, state)) for state in (False, True)]
        levels = lfsr(cycles) if dither else np.zeros(cycles, dtype=np.int8)
        element = np.arange(count)

        # kT/C noise in Cu volts, half differential. A switch that opens between two capacitors
        # only moves charge between them (kT times their series capacitance); charge enters or
        # leaves the filter only where the array's top plates are reset to VCM.
        if thermal is not None:
            sigma = thermal_sigmas(temps, caps)
            kept = caps.c1 + caps.cr2

            def draw(name):
                return sigma[name] * thermal.standard_normal(count)

        v1 = np.zeros(count)
        vr = np.zeros(count)
        v2 = np.zeros(count)
        vz = np.zeros(count)
        position = np.zeros(count, dtype=int)
        swap = np.zeros(count, dtype=int)
        previous = np.zeros(count, dtype=bool)
        level = 0
        bits = np.zeros((count, cycles), dtype=np.int8)
        for n in range(cycles):
            state = 6 * swap + position
            packet = by_state[int(crossed[n])]
            after_zero, after_one = trips[int(crossed[n])]

            # phase A: CR2 onto C2, dither step, decision at its end
            step = int(levels[n]) - level
            level = int(levels[n])
            share = np.where(previous, packet["qa1"], packet["qa0"])
            # the preamplifier's gate charge, qz_v2 times V2, is held in phase A and given back in phase B
            charge = caps.cr2 * vr + (caps.c2 + caps.cd) * v2 + packet["qd"][element, state] * step + share
            v2 = vr = charge / (caps.phase_a + packet["qz_v2"])
            if thermal is not None:
                moved = draw("cr2_c2")
                v2, vr = v2 + moved / (caps.c2 + caps.cd), vr - moved / caps.cr2
            seen = 2.0 * v2
            if comparator_noise is not None:
                seen = seen + comparator_noise[:, n]
            bit = seen > np.where(previous, after_one, after_zero)
            bits[:, n] = bit

            # phase B: the array's packet with C1 and CR2, C2 with CZ
            charge = caps.c1 * v1 + caps.cr2 * vr + np.where(bit, packet["q1"][element, state], packet["q0"][element, state])
            held = (caps.c2 + caps.cd) * v2 + caps.cz * vz + np.where(bit, packet["qz1"], packet["qz0"]) + \
                packet["qz_v2"] * v2 + packet["qz_step"] * step
            if thermal is not None:
                charge = charge + draw("reset")
            v1 = vr = charge / caps.phase_b
            v2 = vz = held / caps.hold
            if thermal is not None:
                v1 = vr = v1 - draw("array") / kept
                moved = draw("c1_cr2")
                v1, vr = v1 + moved / caps.c1, vr - moved / caps.cr2
                moved = draw("c2_cz")
                v2, vz = v2 + moved / (caps.c2 + caps.cd), vz - moved / caps.cz

            # DEM moves after a bit 0; SWAP turns over with each DEM round
            advance = ~bit
            swap = np.where(advance & (position == 5), 1 - swap, swap)
            position = np.where(advance, (position + 1) % 6, position)
            previous = bit
        return bits

    def mu(self, bits):
        return np.asarray(bits, dtype=float) @ triangular_weights(np.shape(bits)[-1])

    def reading(self, mu):
        return self.constants["a0"] + self.constants["a1"] * mu + self.constants["a2"] * mu * mu


def thermal_sigmas(temps, caps):
    """Standard deviations of the kT/C charges in Cu volts, half differential, one per opening switch."""
    kt = BOLTZMANN * (np.asarray(temps, dtype=float) + KELVIN) / UNIT / 2.0
    kept = caps.c1 + caps.cr2
    return {
        "reset": np.sqrt(kt * caps.cs),
        "array": np.sqrt(kt * series(caps.cs, kept)),
        "c1_cr2": np.sqrt(kt * series(caps.c1, caps.cr2)),
        "cr2_c2": np.sqrt(kt * series(caps.cr2, caps.c2 + caps.cd)),
        "c2_cz": np.sqrt(kt * series(caps.c2 + caps.cd, caps.cz)),
    }


def chop_sequence(cycles, block=512, start=384):
    """The comparator's chop sign per conversion cycle, +1 straight and -1 crossed.

    dt_ctrl's chop is bit 9 of a cycle count loaded with 384 at FRST, so a conversion turns at
    cycles 128, 640, 1152 and 1664. The triangular weights of the five blocks sum to exactly
    zero, so a constant offset leaves the reading, and every 256-cycle run crosses the first turn."""
    return 1.0 - 2.0 * (((np.arange(cycles) + start) // block) % 2)


def load_constants(path=ROOT / "model" / "constants.json"):
    values = json.loads(Path(path).read_text())
    missing = [key for key in ("a0", "a1", "a2") if key not in values]
    if missing:
        raise KeyError(f"{path} lacks {', '.join(missing)}")
    return values


def sweep_temperatures(constants, low=-40.0, high=85.0, step=1.0, fine=0.05, span=1.0):
    """1 C steps over the range, and fine steps about the temperatures where mu is 2/5, 3/7 and 1/2."""
    temps = [np.arange(low, high + step / 2, step)]
    for mu in (2 / 5, 3 / 7, 1 / 2):
        centre = constants["a0"] + constants["a1"] * mu + constants["a2"] * mu * mu
        temps.append(centre + np.arange(-span, span + fine / 2, fine))
    temps = np.unique(np.round(np.concatenate(temps), 6))
    return temps[(temps >= low) & (temps <= high)]


def errors(temps, readings, trim_at=27.0):
    """Untrimmed error and the error after a one-point offset trim at trim_at."""
    temps, readings = np.asarray(temps, dtype=float), np.asarray(readings, dtype=float)
    untrimmed = readings - temps
    if not np.any(np.isclose(temps, trim_at)):
        raise ValueError(f"the sweep has no point at the trim temperature {trim_at:g} C")
    offset = untrimmed[np.isclose(temps, trim_at)][0]
    return untrimmed, untrimmed - offset


def noise_record(freq, density, count, rng, clock=CLOCK):
    """One continuous record of the comparator's noise, sampled once a cycle.

    Below half the clock the spectrum is drawn as it is; everything above folds into a white term
    of the same power, because the latch samples the preamplifier's full bandwidth."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    power = density ** 2
    nyquist = clock / 2
    above = freq >= nyquist
    folded = np.trapezoid(power[above], freq[above]) if above.sum() > 1 else 0.0
    size = 1 << int(np.ceil(np.log2(count)))
    bins = np.fft.rfftfreq(size, 1.0 / clock)
    shape = np.zeros(bins.size)
    inside = (bins > 0) & (bins < nyquist)
    shape[inside] = np.interp(np.log(bins[inside]), np.log(freq), power, left=power[0], right=power[-1])
    spectrum = np.sqrt(shape * clock * size / 4.0) * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
    coloured = np.fft.irfft(spectrum, size)[:count]
    return coloured + np.sqrt(folded) * rng.standard_normal(count)
