import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import test_noise as single  # noqa: E402
from luzsh_measure import noise  # noqa: E402
from luzsh_measure.noise import NoiseError  # noqa: E402

I_GATES = dict(zip(("xdut.g0", "xdut.g90", "xdut.g180", "xdut.g270"), noise.PAIR_I.gate_nets))
Q_GATES = dict(zip(("xdut.g0", "xdut.g90", "xdut.g180", "xdut.g270"), noise.PAIR_Q.gate_nets))


def rename(name, channel):
    """A device of the single channel's bench as the pair's bench names it in channel i or q."""
    name = name.replace("xdut.xcore.", f"xdut.xcore{channel}.").replace("xdut.xload.", f"xdut.xload{channel}.")
    return f"rif{channel}" if name == "rif" else name


I_SWITCHES = [rename(name, "i") for name in single.SWITCHES]
Q_SWITCHES = [rename(name, "q") for name in single.SWITCHES]
Q_PAIR = rename(single.PAIR, "q")
Q_LOAD = rename(single.LOAD, "q")


def pair_devices(devices, q_devices):
    """The single channel's devices as the I channel's, with the Q channel's added."""
    return dict({rename(name, "i"): power for name, power in devices.items()}, **q_devices)


# The Q channel adds 0.2e-22 at the RF, so F_RF = (4e-22 + 0.2e-22) / 2e-22 = 2.1. At the IF it is
# left out however loud it is, so the IF term stays the single channel's 2.43903 at Gc = 0.8.
RF_DEVICES = pair_devices(single.RF_DEVICES, {Q_PAIR: 0.1e-22, Q_SWITCHES[0]: 0.05e-22, "rifq": 0.05e-22})
IF_PHASES = [pair_devices(devices, {Q_SWITCHES[3]: 1e-16, Q_LOAD: 1e-16, "rifq": 1e-16}) for devices in single.IF_PHASES]
NF_DB = 10 * math.log10(2.1 + 2.43903)


def pair_listing():
    """The schematic listing as the pair's: the I core and load renamed, and a Q core on the 45 deg gates."""
    text = (single.CASES / "listing_schematic.txt").read_text()
    lines = []
    for line in text.splitlines():
        number, colon, element = line.partition(" : ")
        words = element.split()
        if not colon or not words:
            lines.append(line)
            continue
        for channel, gates in (("i", I_GATES), ("q", Q_GATES)):
            if channel == "q" and not words[0].startswith("n.xdut.xcore."):
                continue
            renamed = [rename(word, channel) for word in words]
            renamed = [gates.get(word, word) for word in renamed]
            lines.append(f"{number} : {' '.join(renamed)}")
    lines.append("  2127 : rifq ifqp ifqn 1k")
    return "\n".join(lines) + "\n"


def running_columns(delay_deg=1.8, q_lag_deg=45.0):
    """The single channel's running transient as the I channel's, with a Q channel q_lag_deg behind it."""
    columns = single.running_columns(delay_deg=delay_deg)
    for name in ("q45", "q135", "q225", "q315", "i_qpa", "i_qpb", "i_qna", "i_qnb", "vds_qp", "vds_qn"):
        columns[name] = []
    for time in columns["time"]:
        lo = 360 * noise.LO_HZ * time + single.THETA_DEG - q_lag_deg
        psi = -lo
        current = single.QUAD_CURRENT * (1 + 0.1 * math.cos(2 * math.pi * noise.RF_HZ * time))
        share = single.split_law(psi + delay_deg)
        for k, name in enumerate(("q45", "q135", "q225", "q315")):
            columns[name].append(single.VB_LO + single.AMPLITUDE * math.cos(math.radians(lo - 90 * k)))
        for quad in "pn":
            columns[f"i_q{quad}a"].append(current * share)
            columns[f"i_q{quad}b"].append(current * (1 - share))
            columns[f"vds_q{quad}"].append(single.vds_law(psi + delay_deg))
    return columns


def held_states(q_offset_deg=45.0, offsets=None):
    """The eight held states of both channels, the Q channel q_offset_deg on, moved by offsets."""
    offsets = offsets or {}
    states = single.held_states()
    for number, state in enumerate(states):
        phase = state["phase_deg"] + q_offset_deg
        state.update(i_qpa=single.QUAD_CURRENT * single.split_law(phase),
                     i_qpb=single.QUAD_CURRENT * (1 - single.split_law(phase)), vds_qp=single.vds_law(phase))
        state.update(i_qna=state["i_qpa"], i_qnb=state["i_qpb"], vds_qn=state["vds_qp"])
        state.update({name: 0.0 for name in noise.HOLD_MISSES})
        for (moved, name), offset in offsets.items():
            if moved == number:
                state[name] += offset
    return states


def write_run(folder, states=None, columns=None, rf=None, phases=None):
    folder = Path(folder)
    (folder / "running.dat").write_text(single.columns_text(running_columns() if columns is None else columns))
    for number, state in enumerate(held_states() if states is None else states):
        (folder / f"held_{number}.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in state.items()))
    (folder / "netlist.txt").write_text(pair_listing())
    (folder / "noise_rf.raw").write_text(single.raw_text(5.61e9, RF_DEVICES if rf is None else rf))
    for number, devices in enumerate(IF_PHASES if phases is None else phases):
        (folder / f"noise_if_{number}.raw").write_text(single.raw_text(1e6, devices))
    return folder


def run_main(folder, argv=("iq",)):
    return single.run_main(folder, argv)


class Devices(unittest.TestCase):
    def test_switches_of_the_i_channel(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "netlist.txt"
            path.write_text(pair_listing())
            elements = noise.read_listing(path)
        self.assertEqual(noise.switches(elements, noise.PAIR_I.gate_nets), set(I_SWITCHES))
        self.assertEqual(noise.switches(elements, noise.PAIR_Q.gate_nets), set(Q_SWITCHES))

    def test_groups(self):
        devices = {"rrfp": 1.0, "rrfn": 2.0, I_SWITCHES[0]: 4.0, rename(single.LOAD, "i"): 8.0, "rifi": 16.0,
                   Q_SWITCHES[0]: 32.0, Q_LOAD: 64.0, "rifq": 128.0, rename(single.PAIR, "i"): 256.0, "rlo90": 512.0}
        self.assertEqual(noise.split_devices(devices, set(I_SWITCHES), noise.PAIR_I), (3.0, 992.0, 28.0))

    def test_single_channel_names_are_foreign(self):
        with self.assertRaises(NoiseError):
            noise.split_devices({"rrfp": 1.0, "rif": 1.0}, set(I_SWITCHES), noise.PAIR_I)


class Pair(unittest.TestCase):
    def test_prints_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out, err = run_main(write_run(folder))
        self.assertEqual(code, 0, err)
        figures = single.printed(out)
        self.assertAlmostEqual(figures["nf_dsb_db"], NF_DB, places=4)
        self.assertAlmostEqual(figures["f_rf"], 2.1, places=5)
        self.assertAlmostEqual(figures["f_if_term"], 2.43903, places=4)
        self.assertAlmostEqual(figures["gc"], 0.8, places=5)
        self.assertAlmostEqual(figures["q_gate_lag_deg"], 45.0, places=3)
        self.assertAlmostEqual(figures["q_delay_ps"], figures["delay_ps"], delta=0.3)
        self.assertLess(figures["q_split_error_worst"], 0.01)
        self.assertEqual(figures["hold_error_worst_mv"], 0.0)

    def test_q_channel_held_at_the_i_phase(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out, err = run_main(write_run(folder, states=held_states(q_offset_deg=0.0)))
        self.assertEqual(code, 1)
        self.assertNotIn("nf_dsb_db", single.printed(out))
        self.assertIn("channel Q, phase", err)
        self.assertNotIn("channel I", err)

    def test_i_channel_failure_is_named(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out, err = run_main(write_run(folder, states=held_states(offsets={(3, "vds_p"): 0.050})))
        self.assertEqual(code, 1)
        self.assertIn("channel I, phase 33.75 deg, half P", err)

    def test_gate_off_its_hold(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out, err = run_main(write_run(folder, states=held_states(offsets={(5, "miss_q135_mv"): -0.3})))
        self.assertEqual(code, 1)
        figures = single.printed(out)
        self.assertNotIn("nf_dsb_db", figures)
        self.assertAlmostEqual(figures["hold_error_worst_mv"], 0.3, places=6)
        self.assertEqual(figures["hold_error_phase_deg"], 56.25)
        self.assertIn("gate net q135", err)

    def test_q_channel_loud_at_the_if(self):
        louder = [dict(devices, **{name: 1e-12 for name in Q_SWITCHES}) for devices in IF_PHASES]
        with tempfile.TemporaryDirectory() as folder:
            code, out, err = run_main(write_run(folder, phases=louder))
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(single.printed(out)["nf_dsb_db"], NF_DB, places=4)

    def test_held_file_of_the_single_channel(self):
        states = single.held_states()
        with tempfile.TemporaryDirectory() as folder:
            code, out, err = run_main(write_run(folder, states=states))
        self.assertEqual(code, 1)
        self.assertIn("error:", err)

    def test_unknown_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out, err = run_main(write_run(folder), argv=("qi",))
        self.assertEqual(code, 2)
        self.assertIn("usage", err)


if __name__ == "__main__":
    unittest.main()
