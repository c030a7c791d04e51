"""Reading error that the chop leaves of a comparator offset, after the one-point trim at 27 C.

The design filter with ideal junctions runs with and without the offset, which reverses with the
chop as the comparator's does; the residue is the difference of the two readings. A 2048-cycle
reading is chaotic at the 0.1 C level, so single temperatures carry that much on top."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
from sensor_model import Capacitors, SensorModel, chop_sequence  # noqa: E402
from test_sensor_model import ideal_blocks  # noqa: E402

TEMPS = np.arange(-40.0, 86.0, 1.0)
TRIM_AT = 27.0
CASES = (("3 mV", (3e-3, 3e-3)), ("-3 mV", (-3e-3, -3e-3)), ("10 mV", (10e-3, 10e-3)),
         ("-10 mV", (-10e-3, -10e-3)), ("9.4 mV at -40 C to 4.7 mV at 85 C", (9.4e-3, 4.7e-3)))


def readings(offset, temps=TEMPS, chop=True):
    """Readings with an offset that runs linearly from offset[0] at -40 C to offset[1] at 85 C."""
    blocks = ideal_blocks()
    trip = np.interp(blocks.trips["temps"], (-40.0, 85.0), offset)
    blocks.trips.update(trip_pos=trip.copy(), trip_neg=trip.copy(), trip_pos_crossed=-trip, trip_neg_crossed=-trip)
    model = SensorModel(blocks, caps=Capacitors())
    return model.reading(model.mu(model.run(temps, 2048, chop=chop_sequence(2048) if chop else None)))


def residue(offset, temps=TEMPS, chop=True):
    """(untrimmed, trimmed) worst change of the reading that the offset makes."""
    change = readings(offset, temps, chop) - readings((0.0, 0.0), temps, chop)
    trimmed = change - np.interp(TRIM_AT, temps, change)
    return float(np.max(np.abs(change))), float(np.max(np.abs(trimmed)))


def main():
    for label, offset in CASES:
        untrimmed, trimmed = residue(offset)
        print(f"{label}: {untrimmed:.2f} C untrimmed, {trimmed:.2f} C after the trim")


if __name__ == "__main__":
    main()
