"""Figures of the conv, idle, iq_* and rx_* benches, from the files that their decks write in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

from .iq import iq_conv, iq_idle
from .report import print_figures
from .rx import rx_conv, rx_idle, rx_phase, rx_quiet
from .waveform import MeasureError, column, dbm, mean, read_wrdata, tone

RF_HZ = 5.61e9
IF_HZ = 10e6
LEAK_HZ = 5.6e9
SOURCE_OHM = 100.0


def conv(folder):
    data = read_wrdata(folder / "conv.dat")
    time = column(data, "time")
    intermediate = tone(time, column(data, "vif"), IF_HZ, 50e-9, 150e-9)
    pins = tone(time, column(data, "vrf"), RF_HZ, 50e-9, 150e-9)
    if abs(pins) == 0:
        raise MeasureError("no RF at the pins")
    return {"if_mv": 1e3 * abs(intermediate), "rf_pin_mv": 1e3 * abs(pins),
            "gain_db": 20 * math.log10(abs(intermediate) / abs(pins))}


def idle(folder):
    data = read_wrdata(folder / "idle.dat")
    time = column(data, "time")
    leak = tone(time, column(data, "vrf"), LEAK_HZ, 50e-9, 60e-9)
    supply = mean(time, column(data, "isupply"), 50e-9, 60e-9)
    if supply <= 0:
        raise MeasureError(f"the supply delivers {supply:g} A")
    return {"offset_mv": 1e3 * mean(time, column(data, "vif"), 50e-9, 60e-9),
            "leak_dbm": dbm(abs(leak) ** 2 / (2 * SOURCE_OHM)),
            "idd_ma": 1e3 * supply}


def main(argv):
    benches = {"conv": conv, "idle": idle, "iq_conv": iq_conv, "iq_idle": iq_idle,
               "rx_conv": rx_conv, "rx_phase": rx_phase, "rx_idle": rx_idle, "rx_quiet": rx_quiet}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m luzsh_measure {'|'.join(benches)}", file=sys.stderr)
        return 2
    return print_figures(benches[argv[1]], Path(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
