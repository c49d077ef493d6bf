"""Differential input impedance at the RF pins with the LO running, from the rf_input benches."""

import math
import os
import sys
from pathlib import Path

from .report import print_figures
from .waveform import MeasureError, column, read_wrdata, tone

RF_HZ = 5.61e9
LO_HZ = 2.8e9
WINDOW = (50e-9, 150e-9)

# wrdata file and the gate nets it holds, per bench
BENCHES = {"rf_input": ("rf_input.dat", {"gate_mv": "vg"}),
           "iq_rf_input": ("iq_rf_input.dat", {"gate_i_mv": "vgi", "gate_q_mv": "vgq"})}


def differential_impedance(voltage, current_p, current_n):
    """Impedance from the phasors of the differential pin voltage and of the current into each pin.

    The differential current is half the difference of the two, so a common-mode current
    does not enter and a balanced drive gives the current into RFP.
    """
    current = (current_p - current_n) / 2
    if abs(current) == 0:
        raise MeasureError("no differential current into the pins")
    return voltage / current


def rf_input(folder, bench):
    name, gates = BENCHES[bench]
    data = read_wrdata(folder / name)
    time = column(data, "time")
    voltage = tone(time, column(data, "vrf"), RF_HZ, *WINDOW)
    impedance = differential_impedance(voltage, tone(time, column(data, "irfp"), RF_HZ, *WINDOW),
                                       tone(time, column(data, "irfn"), RF_HZ, *WINDOW))
    admittance = 1 / impedance if impedance else 0
    if admittance.real == 0:
        raise MeasureError(f"the pins show no resistance in parallel form (Z = {impedance:.4g} ohm)")

    # the same impedance as a resistance in parallel with a capacitance
    figures = {"z_re_ohm": impedance.real, "z_im_ohm": impedance.imag,
               "r_par_ohm": 1 / admittance.real,
               "c_par_ff": 1e15 * admittance.imag / (2 * math.pi * RF_HZ)}

    for figure, vector in gates.items():
        figures[figure] = 1e3 * abs(tone(time, column(data, vector), LO_HZ, *WINDOW))
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m luzsh_measure.impedance {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[1]
    return print_figures(lambda folder: rf_input(folder, bench), Path(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
