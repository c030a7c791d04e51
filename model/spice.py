import re
import subprocess
from pathlib import Path

import numpy as np

MAX_LINES = 100000

FAILURE = re.compile(r"^\s*((error|fatal)\b|.*error:)|simulation\(s\) aborted|timestep too small|no such command|"
                     r"not available or has zero length|unable to open|cannot open|undefined parameter|singular matrix",
                     re.I)
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = *([-+0-9.eE]+)")


class SimulationError(Exception):
    pass


class Session:
    """One ngspice process, fed commands through a pipe so that every step reuses the loaded circuit."""

    def __init__(self, deck_path, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck_path)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1, cwd=Path(deck_path).parent)
        self.command("echo loaded")

    def command(self, text):
        self.process.stdin.write(text + "\necho @@done\n")
        self.process.stdin.flush()
        lines = []
        for _ in range(MAX_LINES):
            line = self.process.stdout.readline()
            if not line:
                break
            self.log.write(line)
            if line.strip() == "@@done":
                check_output(lines)
                return lines
            lines.append(line.rstrip("\n"))
        raise SimulationError(f"ngspice stopped during: {text}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


class TemperatureSession(Session):
    """A session that keeps the temperature of every analysis that ngspice reports."""

    def __init__(self, deck_path, log_path):
        self.temperatures = []
        super().__init__(deck_path, log_path)

    def command(self, text):
        lines = super().command(text)
        for line in lines:
            match = TEMPERATURE_LINE.search(line)
            if match:
                self.temperatures.append(float(match.group(1)))
        return lines

    def set_temperature(self, temp):
        self.command(f"option temp={temp:g}")
        self.temperature = temp

    def check_temperature(self, mark):
        """Every analysis since the mark ran at the temperature set last; at least one ran."""
        seen = self.temperatures[mark:]
        if not seen or any(abs(value - self.temperature) > 1e-6 for value in seen):
            raise SimulationError(f"analyses at {seen} C, not at {self.temperature} C")


def check_output(lines):
    bad = [line for line in lines if FAILURE.search(line)]
    if bad:
        raise SimulationError(f"ngspice: {bad[0].strip()}")


def read_waveforms(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise SimulationError(f"{path}: no header line with the vector names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} columns named, rows do not match")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: time does not increase or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}
