"""Merges the parallel fingers of an extracted netlist into one multi-finger device each.

Magic extracts every gate stripe of the core as a transistor of its own, about 400 in all,
and ngspice then spends most of a transient in the PSP model. Fingers that share their model,
gate, bulk, length and the pair of diffusion nets are one device with ng fingers, so they
become one instance with the summed width and junction areas, as the schematic writes it.
Mismatch follows the summed area, as on the schematic. Shorted dummies are dropped and every
other line is kept as it is.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not found:
        raise MergeError(f"'{text}' is not a number")
    return float(found.group(1)) * UNITS[found.group(2)]


def parameters(words, line):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise MergeError(f"'{word}' is not name=value in: {line}")
        values[name.lower()] = value
    return values


def merge(lines):
    """The netlist's lines with the MOS fingers merged, and the count of fingers and devices."""
    devices = {}
    order = []
    kept = []
    fingers = dropped = merged = 0
    inside = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            merged += len(order)
            for key in order:
                kept.append(devices[key].line())
            order.clear()
            devices.clear()
            inside = False
        if not (inside and head.startswith("x") and len(words) >= 6 and words[5].lower() in MOS_MODELS):
            kept.append(line.rstrip("\n"))
            continue

        drain, gate, source, bulk, model = words[1:6]
        values = parameters(words[6:], line.strip())
        for name in ("w", "l") + AREAS:
            if name not in values:
                raise MergeError(f"no {name} in: {line.strip()}")
        fingers += 1
        if drain == gate == source == bulk:
            dropped += 1
            continue
        first, second = sorted((drain, source))
        key = (model.lower(), gate, bulk, first, second, number(values["l"]))
        if key not in devices:
            devices[key] = Device(words[0], first, gate, second, bulk, model, values["l"])
            order.append(key)
        devices[key].add(drain, values)
    if inside:
        raise MergeError("the netlist ends inside a .subckt")
    return kept, fingers, dropped, merged


class Device:
    def __init__(self, name, drain, gate, source, bulk, model, length):
        self.name, self.drain, self.gate, self.source, self.bulk = name, drain, gate, source, bulk
        self.model, self.length = model, length
        self.width = 0.0
        self.fingers = 0
        self.areas = dict.fromkeys(AREAS, 0.0)

    def add(self, drain, values):
        """One finger; its drain side is whichever of the two nets it names as drain."""
        flipped = drain != self.drain
        self.width += number(values["w"])
        self.fingers += int(number(values.get("ng", "1")))
        self.areas["ad"] += number(values["as" if flipped else "ad"])
        self.areas["as"] += number(values["ad" if flipped else "as"])
        self.areas["pd"] += number(values["ps" if flipped else "pd"])
        self.areas["ps"] += number(values["pd" if flipped else "ps"])

    def line(self):
        areas = " ".join(f"{name}={value:.6g}" for name, value in self.areas.items())
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.width * 1e6:.6g}u l={self.length} ng={self.fingers} {areas}")


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        lines = Path(argv[1]).read_text().split("\n")
    except OSError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        kept, fingers, dropped, merged = merge(lines)
    except MergeError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"error: {argv[1]} holds no MOS device", file=sys.stderr)
        return 1
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text("* parallel fingers merged by layout/merge_fingers.py\n" + "\n".join(kept) + "\n")
    print(f"{fingers} fingers, {dropped} shorted dummies dropped, {merged} devices written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
