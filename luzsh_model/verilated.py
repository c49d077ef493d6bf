"""Runs the Verilated mixer model and reads the bins it writes."""

import math
import re
import subprocess
import tempfile
from pathlib import Path

BINARY = Path(__file__).resolve().parent.parent / "build" / "model" / "luzsh_mixer_model"
HEADER = ["frequency_hz", "amplitude_v", "phase_rad"]
INTEGER_PARAMETERS = {"steps_per_lo", "ntones"}
RUNNER_PARAMETERS = re.compile(r"out|nout|fo\d+")


class ModelError(Exception):
    pass


def plusarg(name, value):
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or RUNNER_PARAMETERS.fullmatch(name):
        raise ModelError(f"{name!r} cannot be passed as a parameter")
    if name in INTEGER_PARAMETERS:
        if isinstance(value, bool) or value != int(value):
            raise ModelError(f"{name} must be an integer, not {value!r}")
        return f"+{name}={int(value)}"
    number = float(value)
    if not math.isfinite(number):
        raise ModelError(f"{name} is {number}")
    return f"+{name}={number!r}"


def read_tones(path):
    """Rows of frequency, amplitude and phase from the model's tones file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"the model wrote no tones file: {error}") from None
    if not lines or lines[0].split() != HEADER:
        raise ModelError(f"{path} does not begin with the line {' '.join(HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path} line {number} is not three finite numbers: {line[:80]!r}")
        rows.append(values)
    return rows


def run_model(parameters, out_freqs, binary=BINARY, timeout=60.0):
    """Complex amplitude of v_IFP - v_IFN at each of out_freqs, and the signed mean at 0 Hz."""
    if not out_freqs:
        raise ModelError("no output frequency asked for")
    arguments = [plusarg(name, value) for name, value in parameters.items()]

    with tempfile.TemporaryDirectory(prefix="luzsh_model_") as folder:
        tones_path = Path(folder) / "tones.txt"
        arguments += [f"+out={tones_path}", f"+nout={len(out_freqs)}"]
        arguments += [f"+fo{index}={float(frequency)!r}" for index, frequency in enumerate(out_freqs, 1)]
        try:
            finished = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True,
                                      text=True, timeout=timeout)
        except FileNotFoundError:
            raise ModelError(f"no model binary at {binary}; build it with make model") from None
        except subprocess.TimeoutExpired:
            raise ModelError(f"the model ran longer than {timeout:g} s") from None
        except OSError as error:
            raise ModelError(f"cannot run {binary}: {error}") from None
        if finished.returncode != 0:
            output = (finished.stdout + finished.stderr).strip().splitlines()
            raise ModelError(f"the model exited with status {finished.returncode}: " + " | ".join(output[-4:]))
        rows = read_tones(tones_path)

    bins = {}
    for frequency in out_freqs:
        found = [row for row in rows if abs(row[0] - frequency) <= 1e-9 * abs(frequency) + 1e-6]
        if not found:
            raise ModelError(f"the model wrote no bin at {frequency:g} Hz")
        _, amplitude, phase = found[0]
        bins[frequency] = amplitude if frequency == 0 else complex(amplitude * math.cos(phase), amplitude * math.sin(phase))
    return bins
