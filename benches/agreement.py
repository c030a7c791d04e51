import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from model_errors import block_runs, environment  # noqa: E402
from sensor_model import SensorModel, chop_sequence  # noqa: E402
from sensor_post import conversion_bits, cycle_table, read_table  # noqa: E402
from spice import SimulationError, check_output  # noqa: E402

CYCLES = 256
SPAN = 400e-6
MEMBERS = 801


def whole_circuit_deck(header, netlist, folder):
    """The sensor bench's circuit and analysis, with this corner's models and cells.

    The bench's own includes of benches/ are written out, and $ROOT is replaced, because ngspice
    reads $ROOT as an environment variable and d_cosim's arguments are not expanded at all. The
    compiled logic is linked into the run folder, because ngspice lowers the case of that path."""
    body = (ROOT / "benches" / "sensor.spice").read_text()
    body = re.sub(r"(?m)^\.include \$ROOT/(benches/\S+)$", lambda match: (ROOT / match[1]).read_text(), body)

    def link(match):
        place = Path(folder) / "logic_cosim"
        place.unlink(missing_ok=True)
        place.symlink_to(ROOT / match[1])
        return './logic_cosim"'

    body = re.sub(r'\$ROOT/(build/[^"]+)"', link, body)
    body = body.replace("$ROOT", str(ROOT))
    return f"agreement: whole circuit, {CYCLES} cycles from reset\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def transistor_bits(folder, vdd):
    table = read_table(Path(folder) / "sensor.dat")
    _, bits = conversion_bits(cycle_table(table, vdd, 2.5e-6), CYCLES)
    return bits


def ensemble(model, temp, cycles=CYCLES, span=SPAN, members=MEMBERS):
    """Trip-point shifts from -span to span, each member's bits, and the readings they give.

    The shift moves the trip points as the loop sees them, in both chop states."""
    shifts = np.linspace(-span, span, members)
    bits = model.run(np.full(members, temp), cycles, chop=chop_sequence(cycles), shift=shifts)
    return shifts, bits, model.reading(model.mu(bits))


def model_error_c(model, temp, measured):
    """The trip-point shift whose model bits come nearest the transistors' bits, in C of reading.

    One 256-cycle mu moves by 1e-4 or more when a trip point moves by a few microvolts, and stays
    put over tens of microvolts where the bits lock into a pattern, so mu alone cannot resolve a
    model error of 0.5 C. The bit sequence can: the members that differ from the transistors in
    the fewest cycles place the model's error as an equivalent trip-point shift, and the members'
    readings give its size in C. Returns (error in C, shift in V, fewest differing bits)."""
    shifts, bits, readings = ensemble(model, temp)
    differing = np.sum(bits != np.asarray(measured)[None, :], axis=1)
    nearest = float(np.median(shifts[differing == differing.min()]))
    slope = np.polyfit(shifts, readings, 1)[0]
    return abs(nearest * slope), nearest, int(differing.min())


def compare(model, temp, measured):
    """Every figure of the comparison, from the transistors' bits and the model at temp."""
    modelled = model.run([temp], CYCLES, chop=chop_sequence(CYCLES))[0]
    mu_measured, mu_modelled = float(model.mu(measured)), float(model.mu(modelled))
    error, shift, fewest = model_error_c(model, temp, measured)
    return {"mu_transistors": mu_measured, "mu_model": mu_modelled, "bits_differing": int(np.sum(measured != modelled)),
            "nearest_bits_differing": fewest, "nearest_shift_uv": shift * 1e6, "model_error_c": error,
            "mu_difference": abs(mu_modelled - mu_measured)}


def main():
    env = environment()
    folder, vdd, temp = Path(env["DIR"]), float(env["VDD"]), float(env["TEMP"])

    # the whole circuit runs in its own process while the block runs go on
    deck = folder / "whole.sp"
    deck.write_text(whole_circuit_deck(env["HEADER"], env["NETLIST"], folder))
    log = open(folder / "whole.log", "w")
    whole = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    try:
        blocks = block_runs(env, temp + np.arange(-3.0, 3.5, 1.0), (temp,))
    except BaseException:
        whole.kill()
        raise
    if whole.wait() != 0:
        raise SimulationError(f"the whole-circuit run failed, see {folder / 'whole.log'}")
    log.close()
    check_output((folder / "whole.log").read_text().splitlines())

    model = SensorModel(blocks)
    figures = compare(model, temp, transistor_bits(folder, vdd))
    for name in ("mu_transistors", "mu_model", "bits_differing", "nearest_bits_differing", "nearest_shift_uv",
                 "model_error_c", "mu_difference"):
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {usage:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        sys.stderr.write(f"agreement bench failed: {error}\n")
        sys.exit(1)
