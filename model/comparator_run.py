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
RESOLVE_TEMPS = (-40, 85)
WIRELOADS = ROOT / "netlist" / "wireloads.spice"
TRIPS_FILE = "comparator_trips.txt"
TRIP_KEYS = ("trip_pos", "trip_neg", "trip_pos_crossed", "trip_neg_crossed")
COLUMNS = ["temp_c", "trip_pos_v", "trip_neg_v", "trip_pos_crossed_v", "trip_neg_crossed_v", "resolve_ns", "runs"]

RESOLUTION = 5e-6
BENCH_RESOLUTION = 10e-6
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


def guess_from(history, key, temp):
    """Next guess of one trip from its values at the temperatures done, extrapolated linearly."""
    points = [(done, values[key]) for done, values in history if key in values]
    if not points:
        return None
    if len(points) == 1:
        return points[-1][1]
    (t1, p1), (t2, p2) = points[-2], points[-1]
    return p2 + (p2 - p1) * (temp - t2) / (t2 - t1)


def search_temperatures(comparator, set_temperature, temps=TEMPS, resolve_temps=(), resolution=RESOLUTION,
                        strict=True):
    """Trip points in both chop states at every temperature, in the order given, and the resolve time at resolve_temps.

    comparator has decide(prior, x) -> (loop bit, latch time), set_chop(crossed), chop_sign() and
    resolve(trip, sign, guess). The first search is wide, the others start from the last results.
    A chop sign other than +1 fails under strict; otherwise the crossed trips are left out.
    Returns ({temp: figures}, {temp: transients})."""
    if not temps or len(set(temps)) != len(temps):
        raise bench.BenchError(f"temperatures must be given once each: {temps}")
    if not set(resolve_temps) <= set(temps):
        raise bench.BenchError(f"resolve temperatures {resolve_temps} are not all among {temps}")
    trips, runs, history = {}, {}, []
    offset = tau = None
    resolve_guesses = {}
    for temp in temps:
        set_temperature(temp)
        start = comparator.runs
        results = {}

        def trip(key, prior, guess, step):
            nonlocal offset, tau
            search = TripSearch(lambda x: comparator.decide(prior, x), resolution)
            results[key] = search.find(guess, step, tau, offset)
            offset, tau = search.offset, search.tau

        # straight
        comparator.set_chop(False)
        guess = guess_from(history, "trip_pos", temp)
        trip("trip_pos", -bench.PRIOR, 0.0 if guess is None else guess,
             FIRST_STEP if guess is None else TEMPERATURE_STEP)
        hysteresis = guess_from(history, "trip_neg", temp)
        hysteresis = 0.0 if hysteresis is None else hysteresis - guess_from(history, "trip_pos", temp)
        trip("trip_neg", bench.PRIOR, results["trip_pos"] + hysteresis, HYSTERESIS_STEP)

        # crossed: the comparator sees -x, so its trips come back negated and in the other order
        comparator.set_chop(True)
        results["chop_sign"] = comparator.chop_sign()
        if results["chop_sign"] == 1:
            guess = guess_from(history, "trip_pos_crossed", temp)
            trip("trip_pos_crossed", -bench.PRIOR, -results["trip_neg"] if guess is None else guess,
                 TEMPERATURE_STEP)
            hysteresis = results["trip_neg"] - results["trip_pos"]
            trip("trip_neg_crossed", bench.PRIOR, results["trip_pos_crossed"] + hysteresis, HYSTERESIS_STEP)
        elif strict:
            raise bench.BenchError(f"chop sign {results['chop_sign']} at {temp:g} C: the crossed decision does not "
                                   f"follow V2P - V2N as the loop reads it")
        comparator.set_chop(False)

        # resolve, straight
        if temp in resolve_temps:
            latches = {}
            for sign, name in ((1, "resolve_pos_ns"), (-1, "resolve_neg_ns")):
                trip_point = results["trip_pos" if sign > 0 else "trip_neg"]
                total, latch, delta = comparator.resolve(trip_point, sign, resolve_guesses.get(name))
                results[name], latches[name] = total * 1e9, latch * 1e9
                resolve_guesses[name] = delta
                resolve_guesses.setdefault("resolve_neg_ns", delta)
            name, results["resolve_ns"] = bench.worst({key: results[key] for key in latches})
            results["latch_ns"] = latches[name]

        trips[temp], runs[temp] = results, comparator.runs - start
        history.append((temp, results))
    return trips, runs


# transistor runs

class TripBench(bench.Comparator):

    def run(self, first, second, delta, stop):
        # mismatch is drawn once at parse time, so the temperature moves inside the session
        mark = len(self.session.temperatures)
        wave = super().run(first, second, delta, stop)
        self.session.check_temperature(mark)
        return wave


def write_trips(path, trips, runs):
    lines = [" ".join(COLUMNS)]
    for temp in sorted(trips):
        values = [f"{trips[temp][key]:.6e}" if key in trips[temp] else "-" for key in TRIP_KEYS + ("resolve_ns",)]
        lines.append(" ".join([f"{temp:g}", *values, str(runs[temp])]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_trips(path):
    """Trip points by temperature from a file written by write_trips; resolve_ns only where it was searched."""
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
            if len(words) != len(COLUMNS) or "-" in words[:5]:
                raise ValueError
            values = [float(word) for word in words[:5]]
            resolve = None if words[5] == "-" else float(words[5])
            int(words[6])
        except ValueError:
            raise SimulationError(f"{path}: cannot read '{' '.join(words)}'") from None
        checked = values + ([] if resolve is None else [resolve])
        if not all(math.isfinite(value) for value in checked) or values[0] in trips:
            raise SimulationError(f"{path}: bad or repeated row '{' '.join(words)}'")
        trips[values[0]] = dict(zip(TRIP_KEYS, values[1:]))
        if resolve is not None:
            trips[values[0]]["resolve_ns"] = resolve
    return trips


def run_trips(header, netlist, folder, vdd, temps=TEMPS, resolve_temps=()):
    """Trip points, resolve times and transient counts by temperature, all from one parse of the deck."""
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
        trips, runs = search_temperatures(runner, session.set_temperature, temps, resolve_temps)
    finally:
        session.close()
    write_trips(folder / TRIPS_FILE, trips, runs)
    return trips, runs


def comparator_trips(header, netlist, folder, vdd, temps=TEMPS, resolve_temps=()):
    """Trip points (V of V2P - V2N as the loop sees it) after a -50 mV and a +50 mV decision, straight and
    crossed, at each temperature of one mismatch draw, and resolve_ns (straight) at each of resolve_temps."""
    return run_trips(header, netlist, folder, vdd, temps, resolve_temps)[0]


def label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def main(words):
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise SimulationError("not set: " + " ".join(f"SIGNOFF_{name}" for name in missing))
    unknown = [word for word in words if word != "--resolve"]
    if unknown:
        raise SimulationError("unknown argument " + " ".join(unknown))
    folder = Path(environment["DIR"])
    resolve_temps = RESOLVE_TEMPS if "--resolve" in words else ()
    trips, runs = run_trips(environment["HEADER"], environment["NETLIST"], folder, float(environment["VDD"]),
                            TEMPS, resolve_temps)
    for temp, result in trips.items():
        for key in TRIP_KEYS:
            print(f"{key}_{label(temp)}_uv = {result[key] * 1e6:.3f}")
        if "resolve_ns" in result:
            print(f"resolve_{label(temp)}_ns = {result['resolve_ns']:.2f}")
        print(f"runs_{label(temp)} = {runs[temp]}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SimulationError as error:
        sys.stderr.write(f"comparator trip runs failed: {error}\n")
        sys.exit(1)
