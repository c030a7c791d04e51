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
TRIP_STEPS = 13
HYSTERESIS_SPAN = 2e-3
HYSTERESIS_STEPS = 10
PRIOR = 50e-3
OVERDRIVE = 300e-6
DELTA_LOW = 20e-9
DELTA_HIGH = 4.8e-6
DELTA_STEPS = 11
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

* the chopper held straight, its control tied low through a kit resistor
XRCHOP chop vss vss sky130_fd_pr__res_high_po_0p35 l=10.8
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


def bisect(decides_high, low, high, steps):
    """Bracket the point where decides_high turns true, in a fixed number of steps. Returns (low, high)."""
    if decides_high(low):
        raise BenchError(f"already true at the low end {low:.4g}")
    if not decides_high(high):
        raise BenchError(f"still false at the high end {high:.4g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if decides_high(middle):
            high = middle
        else:
            low = middle
    return low, high


def worst(results):
    if not results:
        raise BenchError("no results to compare")
    name = max(results, key=lambda key: results[key])
    return name, results[name]


class Comparator:
    probes = ("v(pae)", "v(strobe)", "v(q)")

    def __init__(self, session, folder, vdd):
        self.session, self.folder, self.vdd, self.runs = session, Path(folder), vdd, 0

    def run(self, first, second, delta, stop):
        """One transient; returns the waveforms of PAE, STROBE and Q."""
        self.runs += 1
        path = self.folder / "waves.txt"
        path.unlink(missing_ok=True)
        # the sources are altered in place, so the circuit is not parsed again for every run
        points = sources(self.vdd, first, second, delta)
        self.session.command("\n".join(f"alter @{name}[pwl] = [ {listed(values)} ]" for name, values in points.items()))
        self.session.command(f"destroy all\ntran 2n {stop:.9e} 0 {MAX_STEP:g}\nwrdata {path} {' '.join(self.probes)}")
        wave = read_waveforms(path)
        if wave["time"][-1] < stop * (1 - 1e-6):
            raise BenchError(f"run {self.runs} ended at {wave['time'][-1]:.4g} s, not {stop:.4g} s")
        return wave

    def decision_after(self, prior, difference):
        """Q after a full phase A at difference, following a decision at prior: a trip test as in the loop."""
        edges = timing(DELTA_HIGH)
        wave = self.run(prior, difference, DELTA_HIGH, edges["second_fall"] + WINDOW)
        time, q = wave["time"], wave["v(q)"]
        if level_at(time, q, edges["second_rise"], self.vdd) != (1 if prior > 0 else 0):
            raise BenchError(f"the {PRIOR * 1e3:.0f} mV decision before the trip test is wrong")
        return level_at(time, q, time[-1], self.vdd)

    def trip(self, sign, near=None):
        """Trip point after a PRIOR decision of the sign opposite to sign, the case that resolve tests.

        With near, the search spans only HYSTERESIS_SPAN about it, for the second sign."""
        if near is None:
            low, high, steps = -TRIP_SPAN, TRIP_SPAN, TRIP_STEPS
        else:
            low, high, steps = near - HYSTERESIS_SPAN, near + HYSTERESIS_SPAN, HYSTERESIS_STEPS
        low, high = bisect(lambda difference: self.decision_after(-sign * PRIOR, difference) == 1, low, high, steps)
        return (low + high) / 2

    def resolve(self, trip, sign):
        """Shortest PAE-to-valid-Q time for trip + sign * OVERDRIVE after a decision at -sign * PRIOR."""
        expected, latch = (1 if sign > 0 else 0), {}

        def correct(delta):
            edges = timing(delta)
            wave = self.run(-sign * PRIOR, trip + sign * OVERDRIVE, delta, edges["second_fall"] + WINDOW)
            time, q = wave["time"], wave["v(q)"]
            if level_at(time, q, edges["second_rise"], self.vdd) != 1 - expected:
                raise BenchError(f"the {PRIOR * 1e3:.0f} mV decision before the step is wrong")
            if level_at(time, q, time[-1], self.vdd, allow_middle=True) != expected:
                return False

            # a clock pulse too short for the clock generator gives a runt PAE, and no phase A to time
            try:
                step = crossing(time, wave["v(pae)"], self.vdd / 2, True, edges["second_rise"])
            except BenchError:
                return False
            strobe = crossing(time, wave["v(strobe)"], self.vdd / 2, True, step)
            valid = crossing(time, q, self.vdd / 2, expected == 1, strobe)
            latch[delta] = (strobe - step, valid - strobe)
            return True

        _, high = bisect(correct, DELTA_LOW, DELTA_HIGH, DELTA_STEPS)
        delta, latch_time = latch[high]
        return delta + latch_time, latch_time


def main(arguments):
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise BenchError("not set: " + " ".join(f"SIGNOFF_{name}" for name in missing))
    folder = Path(environment["DIR"])
    vdd = float(environment["VDD"])
    root = Path(__file__).resolve().parent.parent
    wireloads = root / "netlist" / "wireloads.spice"

    # blocks around the comparator that signoff does not supply, named on the command line
    surroundings = [(root / name).resolve() for name in arguments]
    absent = [str(path) for path in surroundings if not path.is_file()]
    if absent:
        raise BenchError("no netlist " + " ".join(absent))
    deck_path = folder / "comparator.sp"
    deck_path.write_text(deck(environment["HEADER"], environment["NETLIST"], wireloads, vdd, surroundings))
    session = Session(deck_path, folder / "comparator.log")
    try:
        bench = Comparator(session, folder, vdd)
        trips, results, latches = {}, {}, {}
        for sign, name in ((1, "pos"), (-1, "neg")):
            trips[name] = bench.trip(sign, trips.get("pos"))
            total, latch_time = bench.resolve(trips[name], sign)
            results[f"resolve_{name}_ns"], latches[f"resolve_{name}_ns"] = total * 1e9, latch_time * 1e9
    finally:
        session.close()
    name, value = worst(results)
    print(f"trip_pos_uv = {trips['pos'] * 1e6:.3f}")
    print(f"trip_neg_uv = {trips['neg'] * 1e6:.3f}")
    print(f"trip_uv = {(trips['pos'] + trips['neg']) / 2 * 1e6:.3f}")
    print(f"hysteresis_uv = {(trips['neg'] - trips['pos']) * 1e6:.3f}")
    for key, total in results.items():
        print(f"{key} = {total:.2f}")
    print(f"latch_ns = {latches[name]:.3f}")
    print(f"resolve_ns = {value:.2f}")
    print(f"runs = {bench.runs}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        sys.stderr.write(f"comparator bench failed: {error}\n")
        sys.exit(1)
