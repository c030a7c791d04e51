import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from spice import Session, SimulationError, read_waveforms  # noqa: E402

VCM = 0.4
C2_UNITS = 107
PERIOD = 10e-6
FIRST_FALL = 1e-6
TRIP_SPAN = 20e-3
PRIOR = 50e-3
OVERDRIVE = 300e-6
DELTA_LOW = 20e-9
DELTA_HIGH = 4.8e-6
DELTA_RESOLUTION = 40e-9
DELTA_STEP = 80e-9
WINDOW = 400e-9
CLOCK_EDGE = 5e-9
MAX_STEP = 50e-9

BenchError = SimulationError


def timing(delta):
    """Clock edges of one run: phase A ends in a first decision, then phase B, then a phase A of length delta."""
    second_rise = FIRST_FALL + PERIOD / 2
    return {
        "first_fall": FIRST_FALL,
        "change": FIRST_FALL + PERIOD / 4,
        "second_rise": second_rise,
        "second_fall": second_rise + delta,
    }


def pwl(levels, times, edge):
    """Corner points of a source that starts at levels[0] and moves to levels[i + 1] at times[i]."""
    points = [0.0, levels[0]]
    for moment, before, after in zip(times, levels, levels[1:]):
        points += [moment, before, moment + edge, after]
    return points


def sources(vdd, first, second, delta):
    """PWL points of the clock and of the two input sources for one run."""
    edges = timing(delta)
    return {
        "vclk": pwl([vdd, 0.0, vdd, 0.0], [edges["first_fall"], edges["second_rise"], edges["second_fall"]],
                    CLOCK_EDGE),
        "vsrcp": pwl([VCM + first / 2, VCM + second / 2], [edges["change"]], 1e-9),
        "vsrcn": pwl([VCM - first / 2, VCM - second / 2], [edges["change"]], 1e-9),
    }


def listed(points):
    return " ".join(f"{value:.9e}" for value in points)


def deck(header, netlist, wireloads, vdd, surroundings=()):
    start = sources(vdd, 0.0, 0.0, DELTA_HIGH)
    includes = "".join(f".include {path}\n" for path in surroundings)
    return f"""comparator resolve bench
.include {header}
.include {netlist}
.include {wireloads}
{includes}.param c2_units={C2_UNITS}

VDD vdd 0 {{vdd}}
VSS vss 0 0

* bias from the bias block itself
XBIAS vdd vss pbias vcm_bias dt_bias
XWLBIAS vss pbias vcm_bias wl_dt_bias

* phases from the clock generator, its clock through a kit resistor as in the sensor bench
VCLK clk_drive vss PWL({listed(start["vclk"])})
XRCLK clk_drive clk vss sky130_fd_pr__res_high_po_0p35 l=10.8
XCLKGEN vdd vss clk pa pae pb pbe strobe equalise dt_clkgen
XWLCLKGEN vss clk wl_dt_clkgen

* the loop filter as the load on the phases, held in reset
VVE1 ve1 vss 0.65
VVE5 ve5 vss 0.69
XLOAD vdd vss vcm_bias ve1 ve5 pa pae pb pbe vss vss vss vdd load_p load_n dt_loopfilter

* inputs: bench sources through kit resistors and switches onto C2, the switches closed by PAE like CR2
VSRCP srcp vss PWL({listed(start["vsrcp"])})
VSRCN srcn vss PWL({listed(start["vsrcn"])})
XRP srcp swp vss sky130_fd_pr__res_high_po W=1 L=6 mult=1 m=1
XRN srcn swn vss sky130_fd_pr__res_high_po W=1 L=6 mult=1 m=1
XSP inp pae swp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN inn pae swn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2P inp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={{c2_units}}
XC2N inn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={{c2_units}}

* chopper control through a kit resistor, low for straight and VDD for crossed
VCHOP chop_drive vss 0
XRCHOP chop chop_drive vss sky130_fd_pr__res_high_po_0p35 l=10.8
XCHOP vdd vss chop inp inn chopp chopn dt_chopper
XPRE vdd vss pbias chopp chopn equalise outp outn dt_preamp
XLAT vdd vss outp outn strobe q qb dt_latch

* Q into the logic: a bridge and the logic's input pin
AQ [q] [q_digital] bridge
.model bridge adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
XCQ q vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
.nodeset v(q)=0 v(qb)={{vdd}} v(outp)=0.38 v(outn)=0.38

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` at which values pass level in the given direction, interpolated."""
    above = values > level
    change = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    for index in np.flatnonzero(change):
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment >= after:
            return float(moment)
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after:.4g} s")


def level_at(time, values, moment, vdd, allow_middle=False):
    """The logic level of a node at a moment: 1 above 90 % of VDD, 0 below 10 %.

    A value in between is an error, or None with allow_middle, for a latch that has not settled yet."""
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"{moment:.4g} s lies outside the run")
    value = float(np.interp(moment, time, values))
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    if allow_middle:
        return None
    raise BenchError(f"Q is {value:.3f} V at {moment:.4g} s, not a logic level")


def narrow(correct, low, high, resolution, guess=None, step=DELTA_STEP):
    """Bracket (false, true) of width at most resolution around the point where correct turns true.

    Both ends are tested. With a guess, the bracket is stepped out from it, doubling the step."""
    def check_end(value, wanted):
        if correct(value) != wanted:
            raise BenchError(f"{'still false' if wanted else 'already true'} at the end {value:.4g}")

    if guess is None or not low < guess < high:
        check_end(high, True)
        check_end(low, False)
    elif correct(guess):
        high, reach = guess, guess - step
        while True:
            if reach <= low:
                check_end(low, False)
                break
            if not correct(reach):
                low = reach
                break
            high, step = reach, 2 * step
            reach = high - step
    else:
        low, reach = guess, guess + step
        while True:
            if reach >= high:
                check_end(high, True)
                break
            if correct(reach):
                high = reach
                break
            low, step = reach, 2 * step
            reach = low + step

    while high - low > resolution:
        middle = (low + high) / 2
        if correct(middle):
            high = middle
        else:
            low = middle
    return low, high


def worst(results):
    if not results:
        raise BenchError("no results to compare")
    name = max(results, key=lambda key: results[key])
    return name, results[name]


def decision(wave, prior, vdd, crossed=False):
    """Loop bit and latch time of a trip test: STROBE at half VDD to the latch outputs split by half VDD."""
    edges = timing(DELTA_HIGH)
    time, q = wave["time"], wave["v(q)"]
    if level_at(time, q, edges["second_rise"], vdd) ^ int(crossed) != (1 if prior > 0 else 0):
        raise BenchError(f"the {PRIOR * 1e3:.0f} mV decision before the trip test is wrong")
    level = level_at(time, q, time[-1], vdd)
    step = crossing(time, wave["v(pae)"], vdd / 2, True, edges["second_rise"])
    strobe = crossing(time, wave["v(strobe)"], vdd / 2, True, step)
    split = (wave["v(xlat.op)"] - wave["v(xlat.on)"]) * (1 if level else -1)
    return level ^ int(crossed), crossing(time, split, vdd / 2, True, strobe) - strobe


class Comparator:
    probes = ("v(pae)", "v(strobe)", "v(q)", "v(xlat.op)", "v(xlat.on)")

    def __init__(self, session, folder, vdd):
        self.session, self.folder, self.vdd, self.runs = session, Path(folder), vdd, 0
        self.crossed = False

    def set_chop(self, crossed):
        self.session.command(f"alter vchop dc = {self.vdd if crossed else 0.0:g}")
        self.crossed = bool(crossed)

    def loop_bit(self, time, q, moment, allow_middle=False):
        """The bit as the loop reads it: Q, inverted while the chopper is crossed."""
        level = level_at(time, q, moment, self.vdd, allow_middle)
        return None if level is None else level ^ int(self.crossed)

    def run(self, first, second, delta, stop):
        """One transient; returns the waveforms of PAE, STROBE, Q and the latch outputs."""
        self.runs += 1
        path = self.folder / "waves.txt"
        path.unlink(missing_ok=True)
        # the sources are altered in place, so the circuit is not parsed again for every run
        points = sources(self.vdd, first, second, delta)
        self.session.command("\n".join(f"alter @{name}[pwl] = [ {listed(values)} ]" for name, values in points.items()))
        self.session.command(f"destroy all\ntran 2n {stop:.9e} 0 {MAX_STEP:g}\nwrdata {path} {' '.join(self.probes)}")
        wave = read_waveforms(path)
        absent = [probe for probe in self.probes if probe not in wave]
        if absent:
            raise BenchError(f"{path}: no column {' '.join(absent)}")
        if wave["time"][-1] < stop * (1 - 1e-6):
            raise BenchError(f"run {self.runs} ended at {wave['time'][-1]:.4g} s, not {stop:.4g} s")
        return wave

    def decide(self, prior, difference):
        """Loop bit and latch time after a full phase A at difference, following a decision at prior."""
        edges = timing(DELTA_HIGH)
        wave = self.run(prior, difference, DELTA_HIGH, edges["second_fall"] + WINDOW)
        return decision(wave, prior, self.vdd, self.crossed)

    def chop_sign(self):
        """+1 where the loop's bit follows V2P - V2N from -PRIOR to +PRIOR, -1 where it turns over, 0 where it stays."""
        edges = timing(DELTA_HIGH)
        wave = self.run(-PRIOR, PRIOR, DELTA_HIGH, edges["second_fall"] + WINDOW)
        time, q = wave["time"], wave["v(q)"]
        return self.loop_bit(time, q, time[-1]) - self.loop_bit(time, q, edges["second_rise"])

    def resolve(self, trip, sign, guess=None):
        """Shortest PAE-to-valid-Q time for trip + sign * OVERDRIVE after a decision at -sign * PRIOR.

        Returns (time, latch time, clock delta of the bracket's correct end) in seconds."""
        expected, latch = (1 if sign > 0 else 0), {}

        def correct(delta):
            edges = timing(delta)
            wave = self.run(-sign * PRIOR, trip + sign * OVERDRIVE, delta, edges["second_fall"] + WINDOW)
            time, q = wave["time"], wave["v(q)"]
            if self.loop_bit(time, q, edges["second_rise"]) != 1 - expected:
                raise BenchError(f"the {PRIOR * 1e3:.0f} mV decision before the step is wrong")
            if self.loop_bit(time, q, time[-1], allow_middle=True) != expected:
                return False

            # a clock pulse too short for the clock generator gives a runt PAE, and no phase A to time
            try:
                step = crossing(time, wave["v(pae)"], self.vdd / 2, True, edges["second_rise"])
            except BenchError:
                return False
            strobe = crossing(time, wave["v(strobe)"], self.vdd / 2, True, step)
            valid = crossing(time, q, self.vdd / 2, (expected ^ int(self.crossed)) == 1, strobe)
            latch[delta] = (strobe - step, valid - strobe)
            return True

        _, high = narrow(correct, DELTA_LOW, DELTA_HIGH, DELTA_RESOLUTION, guess)
        delta, latch_time = latch[high]
        return delta + latch_time, latch_time, high


def arguments_of(words):
    """Surrounding netlists and the chop-only flag from the command line."""
    flags = [word for word in words if word.startswith("--")]
    unknown = [flag for flag in flags if flag != "--chop"]
    if unknown:
        raise BenchError("unknown option " + " ".join(unknown))
    return [word for word in words if not word.startswith("--")], "--chop" in flags


def print_results(result):
    print(f"chop_sign = {result['chop_sign']}")
    if "trip_pos" in result:
        print(f"trip_pos_uv = {result['trip_pos'] * 1e6:.3f}")
        print(f"trip_neg_uv = {result['trip_neg'] * 1e6:.3f}")
        print(f"trip_uv = {(result['trip_pos'] + result['trip_neg']) / 2 * 1e6:.3f}")
        print(f"hysteresis_uv = {(result['trip_neg'] - result['trip_pos']) * 1e6:.3f}")
    if "trip_pos_crossed" in result:
        print(f"trip_pos_crossed_uv = {result['trip_pos_crossed'] * 1e6:.3f}")
        print(f"trip_neg_crossed_uv = {result['trip_neg_crossed'] * 1e6:.3f}")
        print(f"chop_residual_uv = {chop_residual(result) * 1e6:.3f}")
    if "resolve_ns" in result:
        print(f"resolve_pos_ns = {result['resolve_pos_ns']:.2f}")
        print(f"resolve_neg_ns = {result['resolve_neg_ns']:.2f}")
        print(f"latch_ns = {result['latch_ns']:.3f}")
        print(f"resolve_ns = {result['resolve_ns']:.2f}")


def chop_residual(result):
    """What the chop leaves of the offset: the mean of the straight and crossed trips, both as the loop sees them."""
    return (result["trip_pos"] + result["trip_neg"] + result["trip_pos_crossed"] + result["trip_neg_crossed"]) / 4


def main(words):
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD", "TEMP")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise BenchError("not set: " + " ".join(f"SIGNOFF_{name}" for name in missing))
    folder = Path(environment["DIR"])
    vdd, temp = float(environment["VDD"]), float(environment["TEMP"])
    root = Path(__file__).resolve().parent.parent
    wireloads = root / "netlist" / "wireloads.spice"

    # blocks around the comparator that signoff does not supply, named on the command line
    names, chop_only = arguments_of(words)
    surroundings = [(root / name).resolve() for name in names]
    absent = [str(path) for path in surroundings if not path.is_file()]
    if absent:
        raise BenchError("no netlist " + " ".join(absent))

    import comparator_run
    deck_path = folder / "comparator.sp"
    deck_path.write_text(deck(environment["HEADER"], environment["NETLIST"], wireloads, vdd, surroundings))
    session = comparator_run.TemperatureSession(deck_path, folder / "comparator.log")
    try:
        bench = comparator_run.TripBench(session, folder, vdd)
        session.set_temperature(temp)
        if chop_only:
            bench.set_chop(True)
            result = {"chop_sign": bench.chop_sign()}
        else:
            trips, _ = comparator_run.search_temperatures(bench, session.set_temperature, (temp,), (temp,),
                                                          comparator_run.BENCH_RESOLUTION, strict=False)
            result = trips[temp]
    finally:
        session.close()
    print_results(result)
    print(f"runs = {bench.runs}")


if __name__ == "__main__":
    # the model's search imports this file as comparator; give it this module, not a second copy
    sys.modules.setdefault("comparator", sys.modules["__main__"])
    try:
        main(sys.argv[1:])
    except BenchError as error:
        sys.stderr.write(f"comparator bench failed: {error}\n")
        sys.exit(1)
