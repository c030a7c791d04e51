import os
import sys
from pathlib import Path

import numpy as np

from frontend_run import WIRELOADS, drivers, frontend_lines, supply
from loop_design import lfsr
from spice import Session, SimulationError, read_waveforms

PERIOD = 10e-6
FIRST_RISE = 2.5e-6
CLOCK_EDGE = 5e-9
LOGIC_EDGE = 2e-9
SAMPLE_LEAD = 50e-9
MAX_STEP = 200e-9
TABLE_NAME = "charge_packets.txt"

# registered logic outputs move just after the rise of the clock source
REGISTER_DELAY = 4e-9

# capacitors of one half in units of Cu, as drawn in the schematic
UNITS = {"alpha": 14, "c1": 100, "cr2": 6, "c2": 100, "cz": 40, "cd": 1}

# dither levels of the cycles after the reset cycle, the logic's own sequence from FRST; the bits
# are the loop's. Cycle 1 takes the charge of the reset switches and is left out of every mean.
CYCLES = 14
DITHER = tuple(int(level) for level in lfsr(CYCLES))
FIRST_USED = 2
STATES = ("straight", "crossed")
CHARGE_TOLERANCE = 1e-14
MIN_CYCLES = 3

NODES = {"v1": ("xlf.v1p", "xlf.v1n"), "r": ("xlf.rp", "xlf.rn"), "v2": ("v2p", "v2n"), "z": ("xlf.zp", "xlf.zn")}
PROBES = [f"v({node})" for pair in NODES.values() for node in pair] + \
    ["v(ve1)", "v(ve5)", "v(pae)", "v(pbe)", "v(q)", "v(selp)", "v(seln)"]
SETTLED = 20e-6
NAMES = ("q0", "q1", "qd", "qa", "qz")


def cycle_start(n):
    """Rise of the clock source that begins phase A of cycle n; cycle 0 is the reset cycle."""
    return FIRST_RISE + n * PERIOD


def sample_times(cycles):
    """End of the reset cycle, then the end of phase A and of phase B of cycles 1 to cycles."""
    times = [cycle_start(1) - SAMPLE_LEAD]
    for n in range(1, cycles + 1):
        times += [cycle_start(n) + PERIOD / 2 - SAMPLE_LEAD, cycle_start(n + 1) - SAMPLE_LEAD]
    return np.array(times)


def pwl(levels, times, edge):
    """Corner points of a source that starts at levels[0] and moves to levels[i + 1] at times[i]."""
    points = [0.0, levels[0]]
    for moment, before, after in zip(times, levels, levels[1:]):
        if after != before:
            points += [moment, before, moment + edge, after]
    return " ".join(f"{value:.9e}" for value in points)


def logic_sources(vdd, dither):
    """PWL text of the inverter inputs for FRST and DITHER; each carries the inverted level."""
    rises = [cycle_start(n) + REGISTER_DELAY for n in range(1, len(dither) + 1)]
    levels = {"frst": ([1, 0], rises[:1]), "dither": ([0] + list(dither), rises)}
    return {name: pwl([vdd * (1 - level) for level in values], times, LOGIC_EDGE)
            for name, (values, times) in levels.items()}


def select_gates(crossed=False):
    """SELP = ~Q & ~FRST and SELN = Q & ~FRST as NAND gates into the output inverters' inputs.

    With the chopper crossed the logic inverts the decision, so Q and its inverse trade places.
    frst_b is the logic's inverted FRST, which also feeds the FRST inverter."""
    nfet = "sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 " \
        "sa=0 sb=0 sd=0 mult=1 m=1"
    pfet = "sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 " \
        "sa=0 sb=0 sd=0 mult=1 m=1"
    lines = [f"XMq_p q_b q vdd vdd {pfet}", f"XMq_n q_b q vss vss {nfet}"]
    data_p, data_n = ("q", "q_b") if crossed else ("q_b", "q")
    for name, data in (("selp", data_p), ("seln", data_n)):
        lines += [
            f"XM{name}_pd {name}_b {data} vdd vdd {pfet}",
            f"XM{name}_pf {name}_b frst_b vdd vdd {pfet}",
            f"XM{name}_nd {name}_b {data} {name}_x vss {nfet}",
            f"XM{name}_nf {name}_x frst_b vss vss {nfet}",
        ]
    return "\n".join(lines)


def deck(header, netlist, vdd, dither=DITHER, crossed=False, chgtol=CHARGE_TOLERANCE, solver="klu"):
    sources = logic_sources(vdd, dither)
    return f"""loop filter charge packets
.include {header}
.include {netlist}
.include {WIRELOADS}

{frontend_lines(vdd, state=0)}
* clock generator, its clock through a kit resistor
VCLK clk_drive vss PULSE(0 {{vdd}} {FIRST_RISE:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {PERIOD / 2 - CLOCK_EDGE:g} {PERIOD:g})
XRCLK clk_drive clk vss sky130_fd_pr__res_high_po_0p35 l=10.8
XCLKGEN vdd vss clk pa pae pb pbe strobe eq dt_clkgen
XWLCLKGEN vss clk wl_dt_clkgen

XLF vdd vss vcm ve1 ve5 pa pae pb pbe selp seln dither frst v2p v2n dt_loopfilter

* the comparator as the filter's load, chopper {"crossed" if crossed else "straight"}
XRCHOP chop {"vdd" if crossed else "vss"} vss sky130_fd_pr__res_high_po_0p35 l=10.8
XCHOP vdd vss chop v2p v2n chopp chopn dt_chopper
XPRE vdd vss pbias chopp chopn eq outp outn dt_preamp
XLAT vdd vss outp outn strobe q qb dt_latch
.nodeset v(q)=0 v(qb)={{vdd}} v(outp)=0.38 v(outn)=0.38

* the latch's decision steers phase B of its own cycle, as in the logic
{select_gates(crossed)}

* filter controls from the logic's output inverters
{drivers(("frst", "dither", "selp", "seln"))}
{chr(10).join(f"V{name}_b {name}_b vss PWL({sources[name]})" for name in ("frst", "dither"))}

* chgtol 1e-14 (10 fC). Against 1e-15 the trimmed error of ss seed 1 and tt seed 3 (extracted
* core) moved by 0.04 C or less and the packets by up to 1.2e-4 Cu V. 1e-13 moved the ss seed-1
* packets by up to 2.3e-4 Cu V and its trimmed error by 0.07 to 0.11 C.
.option {"klu " if solver == "klu" else ""}chgtol={chgtol:g}

.save {' '.join(PROBES)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
.endc
.end
"""


def phase_samples(wave, cycles, vdd):
    """Half-differential v1, r, v2 and z, and VE1, VE5, Q, SELP and SELN, at every sample time.

    The early phases are checked at each sample, so a sample that falls in the wrong phase fails."""
    times = sample_times(cycles)
    time = wave["time"]
    if time[0] > times[0] or time[-1] < times[-1]:
        raise SimulationError(f"the run covers {time[0]:.4g} s to {time[-1]:.4g} s, not every sample")

    def at(name):
        if name not in wave:
            raise SimulationError(f"no vector {name} in the run")
        return np.interp(times, time, wave[name])

    pae, pbe = at("v(pae)") > vdd / 2, at("v(pbe)") > vdd / 2
    in_a = np.arange(times.size) % 2 == 1
    if np.any(pae != in_a) or np.any(pbe != ~in_a):
        raise SimulationError("PAE and PBE do not match the phase at every sample")

    samples = {name: (at(f"v({plus})") - at(f"v({minus})")) / 2 for name, (plus, minus) in NODES.items()}
    samples["ve1"], samples["ve5"] = at("v(ve1)"), at("v(ve5)")
    for name in ("q", "selp", "seln"):
        samples[name] = at(f"v({name})")
    return samples


def phase_charges(samples, units=UNITS):
    """Charge of every phase in Cu volts, from the samples at the end of each phase.

    Returns (charge_a, charge_b, charge_z, mismatch): charge_a[n] is what phase A of cycle n + 1
    added to CR2 and C2, charge_b[n] what phase B added to C1, CR2 and the array, charge_z[n] what
    it added to C2 and CZ; mismatch is the largest difference between two nodes that share."""
    for name in ("v1", "r", "v2", "z"):
        if np.asarray(samples[name]).ndim != 1 or len(samples[name]) % 2 != 1 or len(samples[name]) < 3:
            raise ValueError(f"{name}: expected the reset sample and two samples a cycle")
    v1, r, v2, z = (np.asarray(samples[name], dtype=float) for name in ("v1", "r", "v2", "z"))
    cs = units["alpha"] + 1
    c1, cr2, c2, cz = units["c1"], units["cr2"], units["c2"] + units["cd"], units["cz"]

    # v1 and z hold through phase A, so their state before phase B is the one after the last phase B
    before_a, after_a, after_b = slice(0, -1, 2), slice(1, None, 2), slice(2, None, 2)
    charge_a = cr2 * (r[after_a] - r[before_a]) + c2 * (v2[after_a] - v2[before_a])
    charge_b = (c1 + cs) * v1[after_b] + cr2 * r[after_b] - c1 * v1[before_a] - cr2 * r[after_a]
    charge_z = c2 * (v2[after_b] - v2[after_a]) + cz * (z[after_b] - z[before_a])
    mismatch = max(np.max(np.abs(r[after_a] - v2[after_a])), np.max(np.abs(r[after_b] - v1[after_b])),
                   np.max(np.abs(z[after_b] - v2[after_b])))
    return charge_a, charge_b, charge_z, float(mismatch)


def fit_groups(charges, groups, states):
    """Charges less the part that follows the states, fitted as one slope each over all groups.

    Every group keeps its own mean. Returns (corrected charges, slopes)."""
    design = np.column_stack([mask.astype(float) for mask in groups] + list(states))
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise SimulationError("the cycles run do not separate every group and slope of a packet fit")
    slopes = np.linalg.lstsq(design, charges, rcond=None)[0][len(groups):]
    return charges - np.column_stack(states) @ slopes, [float(slope) for slope in slopes]


def summary(values):
    return float(np.mean(values)), (float(np.std(values, ddof=1)) if len(values) > 1 else 0.0), int(len(values))


def packets(samples, bits, dither=None, units=UNITS, first=FIRST_USED):
    """q0, q1, qd, qa and qz in Cu volts, each with its spread over the cycles that carry it.

    The extracted filter has more capacitance on its nodes than the nominal counts (wiring, the
    preamplifier's input), so a charge computed with the counts moves with the node voltages. The
    bit packets are fitted against V1 after phase B, because the array's top plates and their
    wiring start every phase B from VCM. The phase-A share is fitted against V2 after phase A, for
    the preamplifier's gate-to-drain charge against outputs that were equalised in phase B, and
    against the step of V2 in phase A, for what V2 holds from one phase to the next, and it is
    split by the previous decision (qa0, qa1). The C2-CZ share is fitted against the step of V2 in
    phase B, and split by the decision (qz0, qz1) with slopes on V2 at the decision (qz_v2) and on
    the dither step (qz_step) that the model carries. Every packet is taken at zero, and each
    other slope, with its sign changed, is an extra capacitance in Cu. What the extra capacitance of V1
    takes from a bit packet in proportion to its own size stays in it, so the bit packets
    reproduce the steps of V1 when the nominal counts are used."""
    bits = np.asarray(bits)
    levels = lfsr(len(bits)) if dither is None else np.asarray(dither)
    charge_a, charge_b, charge_z, mismatch = phase_charges(samples, units)
    if len(bits) != len(charge_a) or len(levels) != len(charge_a):
        raise ValueError(f"{len(charge_a)} cycles sampled, {len(bits)} bits and {len(levels)} dither levels given")
    if mismatch > SETTLED:
        raise SimulationError(f"nodes that share differ by {mismatch * 1e6:.1f} uV at a sample, not settled")
    steps = np.diff(np.concatenate(([0], levels)))
    used = np.arange(len(bits)) >= first - 1
    groups = {"bit 0": bits == 0, "bit 1": bits == 1, "no dither step": steps == 0, "dither step up": steps == 1,
              "dither step down": steps == -1}
    groups = {name: mask[used] for name, mask in groups.items()}
    short = [name for name in ("no dither step", "dither step up", "dither step down")
             if np.sum(groups[name]) < MIN_CYCLES]
    if short:
        raise ValueError(f"the dither pattern has fewer than {MIN_CYCLES} cycles with " + ", ".join(short))

    # the bits are the loop's own, so a corner where one of them is rare fails here
    counts = {bit: int(np.sum(groups[f"bit {bit}"])) for bit in (0, 1)}
    if min(counts.values()) < MIN_CYCLES:
        raise SimulationError(f"the loop decided {counts[0]} bits 0 and {counts[1]} bits 1 in {int(np.sum(used))} "
                              f"cycles, fewer than {MIN_CYCLES} of one")

    v2 = np.asarray(samples["v2"], dtype=float)
    after_b = np.asarray(samples["v1"], dtype=float)[2::2][used]
    after_a, step_a, step_z = v2[1::2][used], np.diff(v2)[0::2][used], np.diff(v2)[1::2][used]
    previous = np.concatenate(([0], bits[:-1]))[used].astype(float)
    bit_charges, (slope_b,) = fit_groups(charge_b[used], [groups["bit 0"], groups["bit 1"]], [after_b])
    share_groups = [groups["no dither step"], groups["dither step up"], groups["dither step down"]]
    share_charges, (slope_a, slope_held, slope_previous) = fit_groups(charge_a[used], share_groups,
                                                                       [after_a, step_a, previous])
    z_charges, (slope_z, slope_v2, slope_step) = fit_groups(charge_z[used], [groups["bit 0"], groups["bit 1"]],
                                                            [step_z, after_a, steps[used].astype(float)])

    # the share is taken after a bit 0, so the charge that the previous decision adds is left out
    residual = share_charges[groups["no dither step"]]
    moving = groups["dither step up"] | groups["dither step down"]
    dither_step = (share_charges[moving] - residual.mean()) / steps[used][moving]
    z_spread = z_charges - np.where(groups["bit 1"], z_charges[groups["bit 1"]].mean(), z_charges[groups["bit 0"]].mean())
    values = {"q0": bit_charges[groups["bit 0"]], "q1": bit_charges[groups["bit 1"]], "qd": dither_step,
              "qa": residual, "qz": z_spread}
    result = {}
    for name in NAMES:
        result[name], result[f"{name}_spread"], result[f"{name}_cycles"] = summary(values[name])

    # the preamplifier's gate charge returns when EQ equalises its outputs, and the latch kicks back
    # at the strobe, so the C2-CZ share follows the decision, V2 at the decision and the dither step
    result["qa0"] = result["qa"]
    result["qa1"] = result["qa"] + slope_previous
    result["qz0"] = float(np.mean(z_charges[groups["bit 0"]]))
    result["qz1"] = float(np.mean(z_charges[groups["bit 1"]]))
    result["qz"] = float(np.mean(z_charges))
    result["qz_v2"], result["qz_step"] = slope_v2, slope_step
    result["qa_error"] = result["qa_spread"] / np.sqrt(result["qa_cycles"])
    for bit in (0, 1):
        scatter = z_spread[groups[f"bit {bit}"]]
        result[f"qz{bit}_error"] = float(np.std(scatter, ddof=1) / np.sqrt(scatter.size)) if scatter.size > 1 else 0.0
    result["extra_b"], result["extra_a"], result["extra_z"] = -slope_b, -slope_a, -slope_z
    result["held_a"] = -slope_held
    result["settle_uv"] = mismatch * 1e6
    return result


def ideal(entry):
    """Ideal packets from the mean junction voltages of the run."""
    difference = entry["ve5"] - entry["ve1"]
    return {"q0": UNITS["alpha"] * difference, "q1": -entry["ve1"], "qd": difference}


def check_packets(entry, tolerance=0.2):
    """Each packet within tolerance of its ideal value, so a swapped half or a dead switch fails the run."""
    for name, value in ideal(entry).items():
        if not abs(entry[name] / value - 1) <= tolerance:
            raise SimulationError(f"{name} = {entry[name]:.6g} Cu V, ideal {value:.6g}")
    return entry


def loop_bits(samples, vdd, crossed=False):
    """Bits of cycles 1 on, as the select lines carried them through each phase B.

    Returns (bits, against): against counts the cycles whose select lines differ from the decision,
    Q straight or inverted with the chopper crossed. Both lines low at the end of the reset cycle,
    and exactly one high at the end of every phase B."""
    levels = {}
    for name in ("q", "selp", "seln"):
        level = np.asarray(samples[name], dtype=float)
        if np.any((level > 0.1 * vdd) & (level < 0.9 * vdd)):
            raise SimulationError(f"{name.upper()} is not at a logic level at a sample")
        levels[name] = level > vdd / 2
    if levels["selp"][0] or levels["seln"][0]:
        raise SimulationError("a select line is high at the end of the reset cycle")
    selp, seln, q = levels["selp"][2::2], levels["seln"][2::2], levels["q"][2::2]
    if np.any(selp == seln):
        raise SimulationError("SELP and SELN are at the same level at the end of a phase B")
    return seln.astype(int), int(np.sum(seln != (q ^ bool(crossed))))


COLUMNS = [name for key in NAMES for name in (key, f"{key}_spread", f"{key}_cycles")] + \
    ["qa0", "qa1", "qz0", "qz1", "qz_v2", "qz_step", "qa_error", "qz0_error", "qz1_error", "extra_b", "extra_a", "held_a", "extra_z", "ve1", "ve5", "settle_uv", "decisions_against"]


def write_table(path, results):
    with open(path, "w") as handle:
        handle.write("# loop filter charge packets in Cu volts (Cu = 50 fF), one half, half-differential\n")
        handle.write("chop temp_c " + " ".join(COLUMNS) + "\n")
        for state, table in results.items():
            for temp, entry in table.items():
                handle.write(f"{state} {temp:g} " + " ".join(f"{entry[name]:.9g}" for name in COLUMNS) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no packet table {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split() != ["chop", "temp_c"] + COLUMNS:
        raise SimulationError(f"{path}: header line is not chop temp_c {' '.join(COLUMNS)}")
    results = {}
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(COLUMNS) + 2:
            raise SimulationError(f"{path}: a row of {len(words)} values, expected {len(COLUMNS) + 2}")
        if words[0] not in STATES:
            raise SimulationError(f"{path}: chop state {words[0]} is not one of {', '.join(STATES)}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise SimulationError(f"{path}: a value is not a number") from None
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"{path}: a value is not finite")
        entry = dict(zip(COLUMNS, values[1:]))
        for name in COLUMNS:
            if name.endswith("_cycles") or name == "decisions_against":
                entry[name] = int(entry[name])
        results.setdefault(words[0], {})[values[0]] = entry
    if not results:
        raise SimulationError(f"{path}: no rows")
    return results


def charge_packets(header, netlist, folder, temps=(-40, 27, 85), states=STATES, chgtol=CHARGE_TOLERANCE,
                   cycles=CYCLES):
    """Charge packets of the loop filter at each temperature and chop state, one ngspice process per state.

    Returns {state: {temp: entry}}. An entry holds q0, q1, qd, qa and qz in Cu volts, each with _spread
    (standard deviation over its cycles) and _cycles; qz0 and qz1, qz over the bit-0 and the bit-1
    cycles; extra_b, extra_a, held_a and extra_z, the extra capacitances in Cu that packets() fits; ve1
    and ve5, the mean junction voltages of the run in V; settle_uv, the largest difference between two
    sharing nodes at a sample; decisions_against, the cycles whose select lines did not carry the
    loop's decision, which fails the run. The bits are the loop's: the latch's decision, inverted
    while the chopper is crossed, steers phase B of its own cycle through gates that form SELP and
    SELN as the logic does."""
    temps = [float(temp) for temp in temps]
    if not temps or len(set(temps)) != len(temps):
        raise ValueError("temps must list distinct temperatures")
    unknown = [state for state in states if state not in STATES]
    if not states or unknown:
        raise ValueError(f"chop states must be among {', '.join(STATES)}")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    vdd = supply(header)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    dither = tuple(int(level) for level in lfsr(cycles))

    results = {}
    for state in states:
        try:
            results[state] = state_run(header, netlist, folder, vdd, dither, temps, state, chgtol, cycles, "klu")
        except SimulationError as error:
            # KLU once stopped at a clock edge with "timestep too small" where ngspice's own sparse
            # solver, 25 % slower, runs through (tt, seed 4, 85 C, crossed); only then is it used.
            if "timestep too small" not in str(error).lower():
                raise
            results[state] = state_run(header, netlist, folder, vdd, dither, temps, state, chgtol, cycles, "sparse")

    write_table(folder / TABLE_NAME, results)
    return results


def state_run(header, netlist, folder, vdd, dither, temps, state, chgtol, cycles, solver):
    """Packets of one chop state at every temperature, in one ngspice process."""
    crossed = state == "crossed"
    stop = cycle_start(cycles + 1)
    deck_path = folder / f"packets_{state}.sp"
    deck_path.write_text(deck(header, netlist, vdd, dither, crossed, chgtol, solver))
    results = {}
    session = Session(deck_path, folder / f"packets_{state}_{solver}.log")
    try:
        for temp in temps:
            path = folder / f"packets_{state}_{temp:g}.txt"
            path.unlink(missing_ok=True)
            lines = session.command(f"option temp={temp:g}\ndestroy all\ntran 10n {stop:.9e} 0 {MAX_STEP:g}")
            announced = f"Doing analysis at TEMP = {temp:f}"
            if not any(line.strip().startswith(announced) for line in lines):
                raise SimulationError(f"ngspice did not report a run at {temp:g} C")
            session.command(f"wrdata {path} {' '.join(PROBES)}")
            wave = read_waveforms(path)
            if wave["time"][-1] < stop * (1 - 1e-6):
                raise SimulationError(f"the run at {temp:g} C ended at {wave['time'][-1]:.4g} s")
            samples = phase_samples(wave, cycles, vdd)
            bits, against = loop_bits(samples, vdd, crossed)
            if against:
                raise SimulationError(f"at {temp:g} C, {state}, the select lines differ from the decision "
                                      f"in {against} cycles")
            entry = packets(samples, bits, dither)
            used = slice(2 * FIRST_USED - 1, None)
            entry["ve1"], entry["ve5"] = float(np.mean(samples["ve1"][used])), float(np.mean(samples["ve5"][used]))
            entry["decisions_against"] = against
            entry["bits"] = "".join(str(bit) for bit in bits)
            results[temp] = check_packets(entry)
    finally:
        session.close()
    return results


def main():
    """Run from a signoff command bench: print the packets of both chop states against their ideal values."""
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise SimulationError("not set: " + " ".join(f"SIGNOFF_{name}" for name in missing))
    results = charge_packets(environment["HEADER"], environment["NETLIST"], Path(environment["DIR"]) / "packets")
    for state, table in results.items():
        for temp, entry in table.items():
            reference = ideal(entry)
            print(f"{state}, {temp:g} C: VE1 {entry['ve1']:.6f} V, VE5 - VE1 {(entry['ve5'] - entry['ve1']) * 1e3:.4f} mV, "
                  f"settled within {entry['settle_uv']:.2f} uV, bits {entry['bits']}")
            for name in NAMES:
                line = f"  {name} = {entry[name]:+.6f} +- {entry[name + '_spread']:.6f} Cu V over {entry[name + '_cycles']}"
                if name in reference:
                    line += f", ideal {reference[name]:+.6f}, ratio {entry[name] / reference[name]:.5f}"
                print(line)
            print(f"  qa after bit 0 {entry['qa0']:+.6f}, after bit 1 {entry['qa1']:+.6f} Cu V")
            print(f"  qz at bit 0 {entry['qz0']:+.6f}, at bit 1 {entry['qz1']:+.6f} Cu V, {entry['qz_v2']:+.4f} Cu times V2, "
                  f"{entry['qz_step']:+.6f} Cu V per dither step")
            print(f"  extra capacitance: {entry['extra_b']:.3f} Cu after phase B, {entry['extra_a']:.3f} after phase A, "
                  f"{entry['held_a']:.3f} held on V2 in phase A, {entry['extra_z']:.3f} on C2 and CZ")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.stderr.write(f"charge packets failed: {error}\n")
        sys.exit(1)
