import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import comparator as bench  # noqa: E402
from spice import SimulationError, TemperatureSession  # noqa: E402

TEMPS = (-40, 27, 85)
WIRELOADS = ROOT / "netlist" / "wireloads.spice"
TRIPS_FILE = "comparator_trips.txt"
COLUMNS = ["temp_c", "trip_pos_v", "trip_neg_v", "runs"]

RESOLUTION = 5e-6
FIRST_STEP = 1e-3
TEMPERATURE_STEP = 200e-6
HYSTERESIS_STEP = 50e-6
DEFAULT_TAU = 0.6e-9
FIT_POINTS = 4
MAX_RUNS = 40


# latch time model

def fit(points, low, high, tau=None, offset=None):
    """Trip c, offset a and time constant tau of the regeneration law t = a - tau * ln|x - c|.

    points are (x, bit, latch time); c is sought between the bounds that the decisions set.
    Returns (c, a, tau) or None where the points cannot place it."""
    if not points or (math.isinf(low) and math.isinf(high)):
        return None
    if math.isinf(high):
        centre = low
    elif math.isinf(low):
        centre = high
    else:
        centre = (low + high) / 2
    near = sorted(points, key=lambda point: abs(point[0] - centre))[:FIT_POINTS]
    x = np.array([point[0] for point in near])
    t = np.array([point[2] for point in near])

    if len(near) == 1:
        if tau is None or offset is None:
            return None
        exponent = (offset - t[0]) / tau
        if exponent > math.log(2 * bench.TRIP_SPAN):
            return None
        distance = math.exp(exponent)
        return (x[0] - distance if near[0][1] else x[0] + distance), offset, tau
    if len(near) == 2 and tau is None:
        tau = DEFAULT_TAU
    free = len(near) >= 3

    # candidates log-spaced from each bound; one side is open while the decisions agree
    reach = 2 * bench.TRIP_SPAN
    lower = low if not math.isinf(low) else high - reach
    upper = high if not math.isinf(high) else low + reach
    width = upper - lower
    distances = np.logspace(-10, math.log10(width), 400)
    candidates = np.concatenate([lower + distances[:-1], upper - distances[:-1]])

    def residual(c):
        u = -np.log(np.abs(x[None, :] - c[:, None]))
        if free:
            u_mean, t_mean = u.mean(axis=1), t.mean()
            du = u - u_mean[:, None]
            slope = (du * (t - t_mean)).sum(axis=1) / (du * du).sum(axis=1)
            intercept = t_mean - slope * u_mean
        else:
            slope = np.full(len(c), tau)
            intercept = (t[None, :] - tau * u).mean(axis=1)
        error = ((t[None, :] - intercept[:, None] - slope[:, None] * u) ** 2).sum(axis=1)
        error[slope <= 0] = np.inf
        return error, intercept, slope

    for _ in range(3):
        error, _, _ = residual(candidates)
        if not np.isfinite(error).any():
            return None
        order = np.argsort(candidates)
        candidates, error = candidates[order], error[order]
        best = int(np.argmin(error))
        left = candidates[max(best - 1, 0)]
        right = candidates[min(best + 1, len(candidates) - 1)]
        candidates = np.linspace(left, right, 41)[1:-1] if right > left else candidates[best:best + 1]
    error, intercept, slope = residual(candidates)
    best = int(np.argmin(error))
    if not np.isfinite(error[best]):
        return None
    return float(candidates[best]), float(intercept[best]), float(slope[best])


# search

class TripSearch:
    """Trip point of decide(x) -> (bit, latch time): bracketed by decisions, steered by the latch time.

    Near the trip the latch regenerates from a split proportional to x - trip, so its time follows
    a - tau * ln|x - trip| (tau about 0.55 ns at tt, from 3 uV to 1 mV on either side) and each run
    tells how far the trip lies. The answer rests on the decisions alone: the search ends when they
    bracket the trip within the resolution, and halves the bracket where the law misleads it."""

    def __init__(self, decide, resolution=RESOLUTION, span=bench.TRIP_SPAN, limit=MAX_RUNS):
        self.decide, self.resolution, self.span, self.limit = decide, resolution, span, limit
        self.points, self.low, self.high = [], -math.inf, math.inf
        self.offset = self.tau = None

    def test(self, x):
        if abs(x) > self.span * (1 + 1e-9):
            raise bench.BenchError(f"no trip point within {self.span * 1e3:.0f} mV")
        if len(self.points) >= self.limit:
            raise bench.BenchError(f"no trip point within {self.resolution * 1e6:.1f} uV after {self.limit} runs")
        bit, latch = self.decide(x)
        if bit not in (0, 1) or not math.isfinite(latch) or latch <= 0:
            raise bench.BenchError(f"a run at {x * 1e6:.2f} uV gave bit {bit} and latch time {latch}")
        self.points.append((x, bit, latch))
        if bit:
            self.high = min(self.high, x)
        else:
            self.low = max(self.low, x)
        return bit

    def find(self, guess, step, tau=None, offset=None):
        """Returns the middle of the final bracket; offset and tau keep the last fit for the next search."""
        self.points, self.low, self.high = [], -math.inf, math.inf
        self.offset, self.tau = offset, tau
        self.test(guess)
        expansions, misses = 0, 0
        margin = 0.4 * self.resolution
        while self.high - self.low > self.resolution:
            found = fit(self.points, self.low, self.high, self.tau, self.offset)
            estimate = None
            if found:
                estimate, self.offset, self.tau = found

            # one side still open: step out, or just past the estimate
            if math.isinf(self.low) or math.isinf(self.high):
                direction = 1 if math.isinf(self.high) else -1
                frontier = self.low if direction > 0 else self.high
                reach = frontier + direction * step * 2 ** expansions
                reach = max(-self.span, min(self.span, reach))
                if reach == frontier:
                    raise bench.BenchError(f"no trip point within {self.span * 1e3:.0f} mV")
                x = reach
                if estimate is not None and direction * (estimate - frontier) > 0:
                    x = estimate + direction * margin
                if direction * (x - reach) >= 0:
                    x = reach
                    expansions += 1
                self.test(x)
                continue

            # bracketed: test beside the estimate on the side of the farther bound, else halve
            width = self.high - self.low
            middle = (self.low + self.high) / 2
            x = middle
            predicted = None
            if estimate is not None and misses < 2 and width > 2 * self.resolution:
                below = estimate - self.low > self.high - estimate
                candidate = estimate - margin if below else estimate + margin
                if self.low + margin / 2 < candidate < self.high - margin / 2:
                    x, predicted = candidate, (0 if below else 1)
            bit = self.test(x)
            if predicted is None:
                misses = 0
            else:
                misses = 0 if bit == predicted else misses + 1
        return (self.low + self.high) / 2


def search_temperatures(decide, set_temperature, temps=TEMPS, resolution=RESOLUTION):
    """Both trip points at every temperature, in the order given.

    decide(prior, x) -> (bit, latch time) after a decision at prior volts. The first search is wide,
    the others start from the last results. Returns ({temp: {"trip_pos", "trip_neg"}}, {temp: runs})."""
    if not temps or len(set(temps)) != len(temps):
        raise bench.BenchError(f"temperatures must be given once each: {temps}")
    trips, runs, history = {}, {}, []
    offset = tau = None
    for temp in temps:
        set_temperature(temp)
        count = 0
        results = {}
        for key, prior in (("trip_pos", -bench.PRIOR), ("trip_neg", bench.PRIOR)):
            search = TripSearch(lambda x, prior=prior: decide(prior, x), resolution)
            if key == "trip_neg":
                hysteresis = history[-1][2] - history[-1][1] if history else 0.0
                guess, step = results["trip_pos"] + hysteresis, HYSTERESIS_STEP
            elif not history:
                guess, step = 0.0, FIRST_STEP
            elif len(history) == 1:
                guess, step = history[-1][1], TEMPERATURE_STEP
            else:
                (t1, p1, _), (t2, p2, _) = history[-2], history[-1]
                guess, step = p2 + (p2 - p1) * (temp - t2) / (t2 - t1), TEMPERATURE_STEP
            results[key] = search.find(guess, step, tau, offset)
            offset, tau = search.offset, search.tau
            count += len(search.points)
        trips[temp], runs[temp] = results, count
        history.append((temp, results["trip_pos"], results["trip_neg"]))
    return trips, runs


# transistor runs

def decision(wave, prior, vdd):
    """Bit and latch time of the trip test in one run: STROBE at half VDD to the latch outputs split by half VDD."""
    edges = bench.timing(bench.DELTA_HIGH)
    time, q = wave["time"], wave["v(q)"]
    if bench.level_at(time, q, edges["second_rise"], vdd) != (1 if prior > 0 else 0):
        raise bench.BenchError(f"the {bench.PRIOR * 1e3:.0f} mV decision before the trip test is wrong")
    bit = bench.level_at(time, q, time[-1], vdd)
    step = bench.crossing(time, wave["v(pae)"], vdd / 2, True, edges["second_rise"])
    strobe = bench.crossing(time, wave["v(strobe)"], vdd / 2, True, step)
    split = (wave["v(xlat.op)"] - wave["v(xlat.on)"]) * (1 if bit else -1)
    return bit, bench.crossing(time, split, vdd / 2, True, strobe) - strobe


class TripBench(bench.Comparator):
    probes = bench.Comparator.probes + ("v(xlat.op)", "v(xlat.on)")

    def run(self, first, second, delta, stop):
        # mismatch is drawn once at parse time, so the temperature moves inside the session
        mark = len(self.session.temperatures)
        wave = super().run(first, second, delta, stop)
        self.session.check_temperature(mark)
        return wave

    def decide(self, prior, difference):
        edges = bench.timing(bench.DELTA_HIGH)
        wave = self.run(prior, difference, bench.DELTA_HIGH, edges["second_fall"] + bench.WINDOW)
        return decision(wave, prior, self.vdd)


def write_trips(path, trips, runs):
    lines = [" ".join(COLUMNS)]
    for temp in sorted(trips):
        lines.append(f"{temp:g} {trips[temp]['trip_pos']:.6e} {trips[temp]['trip_neg']:.6e} {runs[temp]}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_trips(path):
    """Trip points by temperature from a file written by write_trips."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no trip file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise SimulationError(f"{path}: the first line is not '{' '.join(COLUMNS)}'")
    if len(lines) < 2:
        raise SimulationError(f"{path}: no trip points")
    trips = {}
    for words in lines[1:]:
        try:
            if len(words) != len(COLUMNS):
                raise ValueError
            temp, pos, neg = (float(word) for word in words[:3])
            int(words[3])
        except ValueError:
            raise SimulationError(f"{path}: cannot read '{' '.join(words)}'") from None
        if not all(math.isfinite(value) for value in (temp, pos, neg)) or temp in trips:
            raise SimulationError(f"{path}: bad or repeated row '{' '.join(words)}'")
        trips[temp] = {"trip_pos": pos, "trip_neg": neg}
    return trips


def run_trips(header, netlist, folder, vdd, temps=TEMPS):
    """Trip points and transient counts by temperature, all from one parse of the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"no netlist {path}")
    deck_path = folder / "comparator_trips.sp"
    deck_path.write_text(bench.deck(header, netlist, WIRELOADS, vdd))
    session = TemperatureSession(deck_path, folder / "comparator_trips.log")
    try:
        runner = TripBench(session, folder, vdd)
        trips, runs = search_temperatures(runner.decide, session.set_temperature, temps)
    finally:
        session.close()
    write_trips(folder / TRIPS_FILE, trips, runs)
    return trips, runs


def comparator_trips(header, netlist, folder, vdd, temps=TEMPS):
    """Trip points (V of V2P - V2N) after a -50 mV and a +50 mV decision, at each temperature of one mismatch draw."""
    return run_trips(header, netlist, folder, vdd, temps)[0]


def label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def main():
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise SimulationError("not set: " + " ".join(f"SIGNOFF_{name}" for name in missing))
    folder = Path(environment["DIR"])
    trips, runs = run_trips(environment["HEADER"], environment["NETLIST"], folder, float(environment["VDD"]))
    for temp, result in trips.items():
        print(f"trip_pos_{label(temp)}_uv = {result['trip_pos'] * 1e6:.3f}")
        print(f"trip_neg_{label(temp)}_uv = {result['trip_neg'] * 1e6:.3f}")
        print(f"runs_{label(temp)} = {runs[temp]}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.stderr.write(f"comparator trip runs failed: {error}\n")
        sys.exit(1)
