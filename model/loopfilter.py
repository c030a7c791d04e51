import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class LoopFilter:
    """Differential charge-sharing filter, one half, in volts about VCM.

    Capacitances are given in units of Cu.  Phase B: the sampling array
    (alpha PTAT units and one CTAT unit, top plates reset to VCM in phase A)
    shares with C1 and CR2 while its bottom plates move by the bit, and C2
    shares with CZ.  Phase A: CR2 shares with C2, the dither capacitor's
    bottom plate moves between VE1 and VE5 with the dither level, and the
    comparator decides at the end of the phase.
    """

    def __init__(self, unit=50e-15, alpha=14, c1=100, cr2=6, c2=100, cz=40, cd=1):
        self.unit = unit
        self.alpha = alpha
        self.cs = (alpha + 1) * unit
        self.c1 = c1 * unit
        self.cr2 = cr2 * unit
        self.c2 = c2 * unit
        self.cz = cz * unit
        self.cd = cd * unit

    def units(self):
        return {"alpha": self.alpha, "c1": self.c1 / self.unit, "cr2": self.cr2 / self.unit,
                "c2": self.c2 / self.unit, "cz": self.cz / self.unit, "cd": self.cd / self.unit}

    def mim_farads(self):
        return 2 * (self.cs + self.c1 + self.cr2 + self.c2 + self.cz + self.cd)

    def packets(self, vbe1, dvbe):
        """Charge into the top-plate node for bit 0 and bit 1, one half."""
        return self.alpha * self.unit * dvbe, -self.unit * vbe1

    def run(self, vbe1, dvbe, cycles, dither=None, noise=None, offset=0.0, state=None):
        """Iterate from reset (or from state); return bits and V2P - V2N per cycle.

        dither: 0/1 level per cycle, or None; noise: differential comparator
        noise per cycle in volts, or None; offset: differential comparator
        offset in volts.
        """
        q0, q1 = self.packets(vbe1, dvbe)
        v1, vr, v2, vz = (0.0, 0.0, 0.0, 0.0) if state is None else state
        level = 0.0
        c2_node = self.c2 + self.cd
        bits = np.zeros(cycles, dtype=np.int8)
        inputs = np.zeros(cycles)
        for n in range(cycles):
            # phase A: CR2 onto the comparator node, dither step
            new_level = 0.0 if dither is None else float(dither[n])
            charge = self.cr2 * vr + c2_node * v2 + self.cd * dvbe * (new_level - level)
            level = new_level
            v2 = vr = charge / (self.cr2 + c2_node)
            inputs[n] = 2.0 * v2
            seen = inputs[n] + offset + (0.0 if noise is None else noise[n])
            bit = 1 if seen > 0.0 else 0
            bits[n] = bit

            # phase B: array, C1 and CR2 share; C2 shares with CZ
            packet = q1 if bit else q0
            v1 = vr = (self.c1 * v1 + self.cr2 * vr + packet) / (self.c1 + self.cr2 + self.cs)
            v2 = vz = (c2_node * v2 + self.cz * vz) / (c2_node + self.cz)
        self.state = (v1, vr, v2, vz)
        return bits, inputs


def longest_run(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits")
    edges = np.flatnonzero(np.diff(bits) != 0)
    bounds = np.concatenate(([-1], edges, [bits.size - 1]))
    return int(np.max(np.diff(bounds)))


def triangular_weights(length):
    """Weights of two cascaded boxcars of length/2 (sinc squared), summing to 1."""
    if length < 2 or length % 2:
        raise ValueError("length must be even and at least 2")
    half = length // 2
    weights = np.append(np.convolve(np.ones(half), np.ones(half)), 0.0)
    return weights / weights.sum()


def weighted_mean(bits):
    bits = np.asarray(bits, dtype=float)
    return float(np.dot(triangular_weights(bits.size), bits))


def ideal_mu(vbe1, dvbe, alpha=14):
    return alpha * dvbe / (alpha * dvbe + vbe1)


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c) + KELVIN) / CHARGE
