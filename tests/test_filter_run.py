import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import filter_run  # noqa: E402
from loop_design import lfsr  # noqa: E402
from spice import SimulationError  # noqa: E402

VDD = 1.8
VCM = 0.45
PACKETS = {"q0": 0.5907, "q1": -0.6553, "qd": 0.0421, "qa": 0.0013, "qz": -0.0007}
BITS = (0, 0, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1)


def simulate(packets, bits=BITS, dither=tuple(lfsr(len(BITS))), extra=(0.0, 0.0, 0.0), held=0.0, scatter=None):
    """Half-differential node voltages at the end of every phase, from the filter equations.

    extra adds capacitance in Cu: to the node that phase A and phase B leave behind, and to V2 in the
    C2-CZ share. held adds capacitance on V2 that keeps its charge through both phases. scatter adds
    a charge of its own to the C2-CZ share of every cycle."""
    units = filter_run.UNITS
    c1, cr2, c2, cz, cs = units["c1"], units["cr2"], units["c2"] + units["cd"], units["cz"], units["alpha"] + 1
    extra_a, extra_b, extra_z = extra
    v1 = r = v2 = z = 0.0
    level = previous = 0
    samples = {name: [0.0] for name in ("v1", "r", "v2", "z")}
    scatter = np.zeros(len(bits)) if scatter is None else scatter
    for bit, new_level, extra_charge in zip(bits, dither, scatter):
        step = new_level - level
        share = packets.get(f"qa{previous}", packets["qa"])
        v2 = r = (cr2 * r + (c2 + held) * v2 + packets["qd"] * step + share) / (cr2 + c2 + held + extra_a)
        level, previous = new_level, bit
        for name, value in zip(("v1", "r", "v2", "z"), (v1, r, v2, z)):
            samples[name].append(value)
        packet = packets["q1"] if bit else packets["q0"]
        v1 = r = (c1 * v1 + cr2 * r + packet) / (c1 + cr2 + cs + extra_b)
        z_share = packets.get(f"qz{bit}", packets["qz"]) + packets.get("qz_v2", 0.0) * v2 + \
            packets.get("qz_step", 0.0) * step + extra_charge
        v2 = z = ((c2 + held + extra_z) * v2 + cz * z + z_share) / (c2 + cz + held + extra_z)
        for name, value in zip(("v1", "r", "v2", "z"), (v1, r, v2, z)):
            samples[name].append(value)
    return {name: np.array(values) for name, values in samples.items()}


def waveforms(samples, bits=BITS, swap_halves=False, swap_phases=False):
    """Node waveforms that hold each phase's sample value around its sample time."""
    times = filter_run.sample_times(len(bits))
    rng = np.random.default_rng(3)
    common = rng.uniform(-0.05, 0.05, times.size)
    time = np.sort(np.concatenate(([0.0], times - 100e-9, times + 10e-9)))
    index = np.clip(np.searchsorted(times, time - 10e-9 - 1e-15), 0, times.size - 1)
    wave = {"time": time}
    sign = -1.0 if swap_halves else 1.0
    for name, (plus, minus) in filter_run.NODES.items():
        wave[f"v({plus})"] = VCM + common[index] + sign * samples[name][index]
        wave[f"v({minus})"] = VCM + common[index] - sign * samples[name][index]
    in_a = (index % 2 == 1) != swap_phases
    wave["v(pae)"] = np.where(in_a, VDD, 0.0)
    wave["v(pbe)"] = np.where(in_a, 0.0, VDD)
    wave["v(ve1)"] = np.full(time.size, 0.6555)
    wave["v(ve5)"] = np.full(time.size, 0.6976)
    decided = np.concatenate(([0], np.repeat(bits, 2)))
    held = np.concatenate(([0], np.ones(2 * len(bits), dtype=int)))
    wave["v(q)"] = VDD * decided[index]
    wave["v(seln)"] = VDD * (decided * held)[index]
    wave["v(selp)"] = VDD * ((1 - decided) * held)[index]
    return wave


def extract(wave, cycles=len(BITS)):
    samples = filter_run.phase_samples(wave, cycles, VDD)
    bits, against = filter_run.loop_bits(samples, VDD)
    assert against == 0
    return filter_run.packets(samples, bits)


def test_packets_are_recovered_from_the_equations():
    result = extract(waveforms(simulate(PACKETS)))
    for name, value in PACKETS.items():
        assert result[name] == pytest.approx(value, abs=1e-9)
        assert result[f"{name}_spread"] < 1e-9
    used = np.array(BITS[filter_run.FIRST_USED - 1:])
    assert (result["q0_cycles"], result["q1_cycles"]) == (np.sum(used == 0), np.sum(used == 1)) == (10, 9)
    assert (result["qd_cycles"], result["qa_cycles"]) == (9, 10)
    assert result["qz_cycles"] == 19
    assert result["settle_uv"] < 1e-6
    assert (result["qz0"], result["qz1"]) == pytest.approx((PACKETS["qz"], PACKETS["qz"]), abs=1e-9)


def test_extra_capacitance_is_fitted_out():
    result = extract(waveforms(simulate(PACKETS, extra=(1.5, 2.5, 3.5))))
    for name, value in PACKETS.items():
        assert result[name] == pytest.approx(value, abs=1e-9)
    assert (result["extra_a"], result["extra_b"], result["extra_z"]) == pytest.approx((1.5, 2.5, 3.5), abs=1e-6)
    assert result["held_a"] == pytest.approx(0.0, abs=1e-6)


def test_bit_dependent_share_charge_is_split():
    result = extract(waveforms(simulate(dict(PACKETS, qz0=-0.0009, qz1=-0.0003), extra=(0.0, 0.0, 2.0))))
    assert (result["qz0"], result["qz1"]) == pytest.approx((-0.0009, -0.0003), abs=1e-9)
    assert result["qz"] == pytest.approx((10 * -0.0009 + 9 * -0.0003) / 19, abs=1e-9)
    assert result["extra_z"] == pytest.approx(2.0, abs=1e-6)


def test_shares_are_not_biased_by_capacitance_held_on_v2():
    shares = dict(PACKETS, qz0=-0.0012, qz1=-0.0004)
    result = extract(waveforms(simulate(shares, extra=(1.5, 0.0, 0.0), held=3.0)))
    assert (result["qz0"], result["qz1"]) == pytest.approx((-0.0012, -0.0004), abs=1e-9)
    assert result["qz"] == pytest.approx((10 * -0.0012 + 9 * -0.0004) / 19, abs=1e-9)
    assert result["qz_spread"] < 1e-9
    for name in ("q0", "q1", "qd", "qa"):
        assert result[name] == pytest.approx(PACKETS[name], abs=1e-9)
    assert (result["extra_a"], result["held_a"], result["extra_z"]) == pytest.approx((1.5, 3.0, 3.0), abs=1e-6)


def test_shares_follow_the_previous_decision_v2_and_the_dither_step():
    shares = dict(PACKETS, qa0=0.0002, qa1=-0.0001, qz0=0.0004, qz1=-0.0011, qz_v2=1.1, qz_step=-0.0004)
    result = extract(waveforms(simulate(shares, extra=(1.3, 2.5, 9.0), held=1.2)))
    for name in ("qa0", "qa1", "qz0", "qz1", "qz_step"):
        assert result[name] == pytest.approx(shares[name], abs=1e-9), name
    assert result["qz_v2"] == pytest.approx(1.1, abs=1e-6)
    for name in ("qa_error", "qz0_error", "qz1_error", "qz_spread", "qa_spread"):
        assert result[name] < 1e-9
    for name in ("q0", "q1", "qd"):
        assert result[name] == pytest.approx(shares[name], abs=1e-9)

    # scatter on the shares shows in their standard errors
    scatter = 1e-5 * np.random.default_rng(4).standard_normal(len(BITS))
    noisy = filter_run.packets(simulate(shares, extra=(1.3, 2.5, 9.0), held=1.2, scatter=scatter), BITS)
    assert 1e-6 < noisy["qz0_error"] < 1e-5 and 1e-6 < noisy["qz1_error"] < 1e-5
    assert noisy["qz0"] == pytest.approx(shares["qz0"], abs=2e-5)


def test_crossed_chopper_inverts_the_decoding_of_q():
    nodes = {line.split()[0]: line.split()[1:3] for line in filter_run.select_gates(crossed=True).split("\n")}
    assert nodes["XMselp_pd"] == ["selp_b", "q"] and nodes["XMseln_pd"] == ["seln_b", "q_b"]
    straight = filter_run.deck("/h.spice", "/n.spice", VDD)
    crossed = filter_run.deck("/h.spice", "/n.spice", VDD, crossed=True, chgtol=1e-15)
    assert "XRCHOP chop vss vss" in straight and "XRCHOP chop vdd vss" in crossed
    assert f"chgtol={filter_run.CHARGE_TOLERANCE:g}" in straight and "chgtol=1e-15" in crossed

    samples = filter_run.phase_samples(waveforms(simulate(PACKETS)), len(BITS), VDD)
    samples["q"] = np.where(np.arange(samples["q"].size) > 0, VDD - samples["q"], samples["q"])
    bits, against = filter_run.loop_bits(samples, VDD, crossed=True)
    assert bits.tolist() == list(BITS) and against == 0
    assert filter_run.loop_bits(samples, VDD)[1] == len(BITS)


def test_each_packet_lands_in_its_own_slot():
    swapped = dict(PACKETS, q0=PACKETS["q1"], q1=PACKETS["q0"])
    result = extract(waveforms(simulate(swapped)))
    assert result["q0"] == pytest.approx(PACKETS["q1"], abs=1e-9)
    assert result["q1"] == pytest.approx(PACKETS["q0"], abs=1e-9)
    doubled = extract(waveforms(simulate(dict(PACKETS, qd=2 * PACKETS["qd"]))))
    assert doubled["qd"] == pytest.approx(2 * PACKETS["qd"], abs=1e-9)
    assert doubled["qa"] == pytest.approx(PACKETS["qa"], abs=1e-9)


def test_swapped_halves_flip_every_packet_and_fail_the_check():
    result = extract(waveforms(simulate(PACKETS), swap_halves=True))
    for name, value in PACKETS.items():
        assert result[name] == pytest.approx(-value, abs=1e-9)
    result.update(ve1=0.6555, ve5=0.6976)
    with pytest.raises(SimulationError):
        filter_run.check_packets(result)


def test_check_accepts_ideal_packets_and_rejects_a_factor_of_two():
    entry = {"ve1": 0.6555, "ve5": 0.6976}
    entry.update(filter_run.ideal(entry))
    assert filter_run.check_packets(dict(entry)) == entry
    for name in ("q0", "q1", "qd"):
        for factor in (2.0, 0.5, -1.0):
            with pytest.raises(SimulationError):
                filter_run.check_packets(dict(entry, **{name: factor * entry[name]}))


def test_ideal_packets_follow_the_junction_voltages():
    reference = filter_run.ideal({"ve1": 0.65, "ve5": 0.69})
    assert reference["q0"] == pytest.approx(14 * 0.04)
    assert reference["q1"] == pytest.approx(-0.65)
    assert reference["qd"] == pytest.approx(0.04)


def test_sample_in_the_wrong_phase_fails():
    with pytest.raises(SimulationError):
        extract(waveforms(simulate(PACKETS), swap_phases=True))


def test_unsettled_nodes_fail():
    samples = simulate(PACKETS)
    samples["r"][5] += 1e-4
    with pytest.raises(SimulationError):
        filter_run.packets(samples, BITS)


def test_missing_vector_or_short_run_fails():
    wave = waveforms(simulate(PACKETS))
    del wave["v(xlf.zn)"]
    with pytest.raises(SimulationError):
        filter_run.phase_samples(wave, len(BITS), VDD)
    wave = waveforms(simulate(PACKETS))
    short = wave["time"] < filter_run.sample_times(len(BITS))[-1] - 1e-6
    with pytest.raises(SimulationError):
        filter_run.phase_samples({name: values[short] for name, values in wave.items()}, len(BITS), VDD)


def test_pattern_without_a_dither_step_down_fails():
    bits = BITS
    dither = (0,) + (1,) * (len(bits) - 1)
    samples = simulate(PACKETS, bits=bits, dither=dither)
    with pytest.raises(ValueError):
        filter_run.packets(samples, bits=bits, dither=dither)


def test_sample_times_sit_before_each_clock_edge():
    times = filter_run.sample_times(2)
    assert times == pytest.approx([12.45e-6, 17.45e-6, 22.45e-6, 27.45e-6, 32.45e-6])


def test_logic_sources_carry_inverted_levels_at_their_edges():
    sources = filter_run.logic_sources(VDD, dither=(0, 1, 1, 0))
    assert sorted(sources) == ["dither", "frst"]
    points = {name: np.array(text.split(), dtype=float).reshape(-1, 2) for name, text in sources.items()}

    # FRST high through the reset cycle, low from the first rise after it
    assert points["frst"][0, 1] == 0.0
    assert points["frst"][-1, 1] == VDD
    assert points["frst"][1, 0] == pytest.approx(12.5e-6 + filter_run.REGISTER_DELAY)

    # DITHER rises at the start of cycle 2 and falls at the start of cycle 4
    assert points["dither"][:, 1].tolist() == [VDD, VDD, 0.0, 0.0, VDD]
    assert points["dither"][1, 0] == pytest.approx(22.5e-6 + filter_run.REGISTER_DELAY)
    assert points["dither"][3, 0] == pytest.approx(42.5e-6 + filter_run.REGISTER_DELAY)


def test_dither_is_the_logic_sequence_with_every_step():
    assert filter_run.DITHER[:8] == (1, 0, 1, 0, 1, 1, 0, 0)
    steps = np.diff(np.concatenate(([0], filter_run.DITHER)))[filter_run.FIRST_USED - 1:]
    assert [int(np.sum(steps == step)) for step in (-1, 0, 1)] == [4, 6, 3]


def test_select_gates_form_both_lines_from_q_and_frst():
    lines = filter_run.select_gates().split("\n")
    assert len(lines) == 10
    assert all("ad=" in line and "pd=" in line for line in lines)

    # pull-up devices in parallel from VDD, pull-down devices in series, so each gate is a NAND
    nodes = {line.split()[0]: line.split()[1:5] for line in lines}
    assert nodes["XMselp_pd"][:3] == ["selp_b", "q_b", "vdd"] and nodes["XMselp_pf"][:3] == ["selp_b", "frst_b", "vdd"]
    assert nodes["XMseln_pd"][:3] == ["seln_b", "q", "vdd"] and nodes["XMseln_pf"][:3] == ["seln_b", "frst_b", "vdd"]
    assert nodes["XMselp_nd"][:3] == ["selp_b", "q_b", "selp_x"] and nodes["XMselp_nf"][:3] == ["selp_x", "frst_b", "vss"]
    assert nodes["XMseln_nd"][:3] == ["seln_b", "q", "seln_x"] and nodes["XMseln_nf"][:3] == ["seln_x", "frst_b", "vss"]
    assert nodes["XMq_p"][:3] == ["q_b", "q", "vdd"] and nodes["XMq_n"][:3] == ["q_b", "q", "vss"]


def test_bits_come_from_the_select_lines():
    samples = filter_run.phase_samples(waveforms(simulate(PACKETS)), len(BITS), VDD)
    bits, against = filter_run.loop_bits(samples, VDD)
    assert bits.tolist() == list(BITS)
    assert against == 0

    # a Q that disagrees with the lines is counted, and the lines' bit is kept
    samples["q"][6] = VDD - samples["q"][6]
    bits, against = filter_run.loop_bits(samples, VDD)
    assert bits.tolist() == list(BITS)
    assert against == 1


def test_select_lines_out_of_step_fail():
    clean = filter_run.phase_samples(waveforms(simulate(PACKETS)), len(BITS), VDD)
    for name, index, level in (("selp", 4, None), ("seln", 0, VDD), ("selp", 0, VDD), ("q", 3, VDD / 2),
                               ("seln", 8, 0.4 * VDD)):
        samples = {key: np.array(values) for key, values in clean.items()}
        samples[name][index] = VDD - samples[name][index] if level is None else level
        with pytest.raises(SimulationError):
            filter_run.loop_bits(samples, VDD)


def test_too_few_cycles_of_one_bit_fail():
    bits = (0,) * 16 + (1, 0, 1, 0)
    samples = simulate(PACKETS, bits=bits)
    with pytest.raises(SimulationError, match="bits 1"):
        filter_run.packets(samples, bits)
    bits = (1,) * 17 + (0, 0, 0)
    result = filter_run.packets(simulate(PACKETS, bits=bits), bits)
    assert result["q0_cycles"] == 3
    assert result["q0"] == pytest.approx(PACKETS["q0"], abs=1e-9)


def entry(scale=1.0):
    values = {name: scale * value for name, value in PACKETS.items()}
    for name in filter_run.NAMES:
        values[f"{name}_spread"] = 1e-4
        values[f"{name}_cycles"] = 5
    values.update(qa0=0.0002, qa1=-0.0001, qz_v2=1.1, qz_step=-0.0004, qa_error=1e-6, qz0_error=2e-6,
                  qz1_error=3e-6)
    values.update(qz0=-0.0009, qz1=-0.0005, extra_b=2.5, extra_a=1.2, held_a=1.1, extra_z=8.8, ve1=0.6555, ve5=0.6976,
                  settle_uv=0.3, decisions_against=4)
    return values


def test_table_round_trip(tmp_path):
    path = tmp_path / filter_run.TABLE_NAME
    results = {"straight": {-40.0: entry(0.9), 27.0: entry(1.0), 85.0: entry(1.1)}, "crossed": {27.0: entry(1.2)}}
    filter_run.write_table(path, results)
    back = filter_run.read_table(path)
    assert sorted(back) == ["crossed", "straight"]
    assert sorted(back["straight"]) == [-40.0, 27.0, 85.0]
    assert back["straight"][85.0]["q0"] == pytest.approx(1.1 * PACKETS["q0"])
    assert back["crossed"][27.0]["q0"] == pytest.approx(1.2 * PACKETS["q0"])
    assert back["straight"][-40.0]["qz_cycles"] == 5
    assert back["straight"][27.0]["decisions_against"] == 4


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        filter_run.read_table(tmp_path / "absent.txt")
    path = tmp_path / filter_run.TABLE_NAME
    filter_run.write_table(path, {"straight": {27.0: entry()}})
    text = path.read_text()
    lines = text.split("\n")
    garbled = [
        "",
        text.replace("q0_spread", "q0_sigma"),
        "\n".join(lines[:2]) + "\n",
        "\n".join(lines[:2] + [lines[2].rsplit(" ", 1)[0]]) + "\n",
        "\n".join(lines[:2] + [lines[2].replace(lines[2].split()[2], "x", 1)]) + "\n",
        "\n".join(lines[:2] + [lines[2].replace(lines[2].split()[2], "nan", 1)]) + "\n",
        "\n".join(lines[:2] + [lines[2].replace("straight", "upright", 1)]) + "\n",
    ]
    for text in garbled:
        path.write_text(text)
        with pytest.raises(SimulationError):
            filter_run.read_table(path)


def test_ngspice_failure_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(SimulationError):
        filter_run.charge_packets(header, netlist, tmp_path / "run", temps=(27,))


def test_header_without_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(SimulationError):
        filter_run.charge_packets(header, tmp_path / "cells.spice", tmp_path / "run", temps=(27,))


@pytest.mark.parametrize("message, solvers", [("ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.25e-05", ["klu", "sparse"]),
                                              ("ngspice: singular matrix", ["klu"])])
def test_only_a_stalled_klu_run_is_repeated_with_the_sparse_solver(monkeypatch, tmp_path, message, solvers):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    asked = []

    def state_run(header, netlist, folder, vdd, dither, temps, state, chgtol, cycles, solver):
        asked.append(solver)
        if solver == "klu":
            raise SimulationError(message)
        return {temps[0]: {"solver": solver}}

    monkeypatch.setattr(filter_run, "state_run", state_run)
    monkeypatch.setattr(filter_run, "write_table", lambda path, results: None)
    if solvers == ["klu"]:
        with pytest.raises(SimulationError):
            filter_run.charge_packets(header, header, tmp_path, temps=(85,), states=("crossed",))
    else:
        result = filter_run.charge_packets(header, header, tmp_path, temps=(85,), states=("crossed",))
        assert result == {"crossed": {85.0: {"solver": "sparse"}}}
    assert asked == solvers
