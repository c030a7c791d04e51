import argparse

import numpy as np

from loopfilter import LoopFilter, ideal_mu, longest_run, thermal_voltage, weighted_mean

ALPHA = 14
BANDGAP = 1.17
VBE_27C = 0.656
CURVATURE = 2.0
SETTLE = 300


def junction_voltages(temp_c):
    """First-order pnp model for loop design: VBE1 at 0.4 uA PTAT and ln(5) UT."""
    kelvin = np.asarray(temp_c) + 273.15
    ratio = kelvin / 300.15
    vbe1 = BANDGAP - (BANDGAP - VBE_27C) * ratio - CURVATURE * thermal_voltage(temp_c) * np.log(ratio)
    return vbe1, thermal_voltage(temp_c) * np.log(5.0)


def temperature_for_mu(mu):
    grid = np.linspace(-60.0, 110.0, 3401)
    return np.interp(mu, ideal_mu(*junction_voltages(grid), ALPHA), grid)


def lfsr(count, seed=0xACE1):
    """Dither levels as dt_ctrl gives them, from the first cycle after FRST.

    x^16 + x^14 + x^13 + x^11 + 1, shifted left, output bit 15.
    """
    state, out = seed, np.zeros(count, dtype=np.int8)
    for n in range(count):
        out[n] = (state >> 15) & 1
        feedback = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
        state = ((state << 1) | feedback) & 0xFFFF
    return out


def inputs_for_mu(mu, vbe1=0.65):
    return vbe1, mu * vbe1 / (ALPHA * (1.0 - mu))


def stability_sweep(filt, dither):
    rows = []
    for mu in np.round(np.arange(0.30, 0.6001, 0.01), 2):
        bits, seen = filt.run(*inputs_for_mu(mu), 1024 + SETTLE, dither=dither)
        rows.append((mu, longest_run(bits[SETTLE:]), np.max(np.abs(seen[SETTLE:])),
                     np.mean(np.abs(np.diff(seen[SETTLE:])))))
    return rows


def reading(filt, temp_c, cycles, dither, noise=None):
    vbe1, dvbe = junction_voltages(temp_c)
    bits, _ = filt.run(vbe1, dvbe, cycles, dither=dither, noise=noise)
    return temperature_for_mu(weighted_mean(bits))


def dead_zone_sweep(filt, centre_mu, dither, cycles=2048, span_c=1.0, step_c=0.05):
    """Readings in fine temperature steps about the temperature where the ideal mu is centre_mu."""
    centre = float(temperature_for_mu(centre_mu))
    temps = centre + np.arange(-span_c, span_c + step_c / 2, step_c)
    readings = np.array([reading(filt, t, cycles, dither) for t in temps])
    return temps, readings


def flat_width(temps, readings, step_c=0.05):
    """Widest span of temperature over which the reading moves by under a fifth of the step."""
    flat = widest = 0
    for change in np.diff(readings):
        flat = flat + 1 if abs(change) < 0.2 * step_c else 0
        widest = max(widest, flat)
    return widest * step_c


def main():
    parser = argparse.ArgumentParser(description="loop filter design sweeps")
    parser.add_argument("--cycles", type=int, default=2048)
    args = parser.parse_args()

    filt = LoopFilter()
    dither = lfsr(args.cycles + 4096)
    units = filt.units()
    print("capacitors (units of Cu = 50 fF): " + ", ".join(f"{k} {v:g}" for k, v in units.items()))
    print(f"MIM total, both halves: {filt.mim_farads() * 1e12:.1f} pF")

    print("\nstability, dither on: mu, longest run of equal bits, peak |V2P-V2N| (mV), mean step (mV)")
    rows = stability_sweep(filt, dither)
    for mu, run, peak, step in rows:
        print(f"  {mu:.2f}  {run:3d}  {peak * 1e3:6.3f}  {step * 1e3:6.3f}")
    print(f"worst longest run {max(r[1] for r in rows)}, worst peak {max(r[2] for r in rows) * 1e3:.3f} mV")

    print("\ndead zones: reading against temperature in 0.05 C steps, 2048 cycles, dither on and off")
    for name, mu in (("2/5", 0.4), ("3/7", 3 / 7), ("1/2", 0.5)):
        temps, with_dither = dead_zone_sweep(filt, mu, dither, args.cycles)
        _, without = dead_zone_sweep(filt, mu, None, args.cycles)
        print(f"  mu = {name}: temperature, reading with dither, reading without (C)")
        for temp, on, off in zip(temps, with_dither, without):
            print(f"    {temp:8.2f}  {on:8.3f}  {off:8.3f}")
        for label, values in (("on ", with_dither), ("off", without)):
            error = values - temps
            print(f"  mu = {name} dither {label}: error {np.ptp(error):5.3f} C peak to peak, "
                  f"widest flat {flat_width(temps, values):4.2f} C")

if __name__ == "__main__":
    main()
