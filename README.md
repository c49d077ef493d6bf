# Luzsh

Luzsh is one channel of a doubly balanced sub-harmonic downconversion mixer on IHP SG13G2, for the zero-IF receive path of a 5 GHz WLAN radio. An RF tone near 5.6 GHz is converted to baseband by an LO at half that frequency (2.8 GHz), supplied as four phases. The LO is doubled inside the switching quads, so no strong 5.6 GHz tone appears on the mixer's ports to leak back and self-mix, and that is what keeps the even-order products low. Every circuit is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd resistors and MIM capacitors.

```
           VDD ──┬─────────────────┬──
               R_L 250 ohm      R_L 250 ohm        luzsh_load, 2 pF from each IF node
           IFP ──┤                 ├── IFN ──── 1 kohm || 1 pF (baseband filter)
                 │  ┌───────────┐  │
                 ├──┤  quad P   ├──┤   LO0/LO180 drains to IFP, LO90/LO270 to IFN
                 ├──┤  quad N   ├──┤   crossed: LO0/LO180 to IFN, LO90/LO270 to IFP
                 │  └──┬─────┬──┘  │   gates: 1 pF from each LO pin, 10 kohm to VB_LO
                 │     DP    DN
  RFP ─┤2p├─ GP ─ gm P     gm N ─ GN ─┤2p├─ RFN    luzsh_gm, gates 10 kohm to VB_GM
                   1 nH    1 nH                    lumped coils, Q 8.7, outside the core
                    └─ TAIL ─┘
                       luzsh_tail (1:28 mirror) ← IREF ← luzsh_bias (constant gm, start-up)
```

Each transconductor half feeds the common source of a quad of four switches. Whichever of the four LO gates is highest takes most of that half's current, so the 0/180 pair and the 90/270 pair take turns twice in every LO period and commutate the RF current at 5.6 GHz. The 5.6 GHz ripple that this leaves on the quads' source nodes is common to both halves and cancels differentially.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| luzsh_gm | GP GN DP DN SP SN VSS | Transconductor pair, 2 x 160 um per half at L 0.13 um, near weak inversion |
| luzsh_tail | TAIL IREF VSS | NMOS mirror tail, L 0.5 um, 28 fingers to 1 |
| luzsh_quad | S LO0 LO90 LO180 LO270 DA DB VSS | Four 50 um switches, DA from LO0/LO180, DB from LO90/LO270 |
| luzsh_load | VDD IFP IFN VSS | Two 250 ohm rppd loads with end dummies, 2 pF from each IF node |
| luzsh_bias | VDD IREF VB_GM VB_LO VSS | Beta multiplier with start-up, reference to the tail, replicas for VB_GM and VB_LO |
| luzsh_mixer | VDD VSS RFP RFN LO0 LO90 LO180 LO270 IFP IFN | Top cell with coils, coupling caps, gate-bias resistors and estimated wire loads |

The coils are a lumped model (1.0 nH in series with 4.04 ohm) in `spice/luzsh_coil.spice`, since the kit has no inductor model.

## Results

All figures below are from the schematic with estimated wire loads, in the sign-off run `signoff run signoff/luzsh.toml` of the commit that carries this table. The core is not drawn yet, so no figure is extracted, and the model does not exist yet.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Conversion gain, 5.61 GHz to 10 MHz | at least 0 dB | 1.34 dB | 0.36 dB | 0.19 dB | 1.91 dB | schematic |
| DSB noise figure at 1 MHz IF (estimate) | at most 16 dB, stretch 13 dB at tt | 7.24 dB | 8.59 dB | 7.16 dB | 6.15 dB | schematic |
| IF offset, mean and 3 sigma of 30 samples at tt | within 15 mV | -7.22 to +7.98 mV | | | | schematic |
| 5.6 GHz leakage into the RF source, no mismatch | at most -50 dBm | floor (-270 dBm) | floor | floor | floor | schematic |
| 5.6 GHz leakage, worst of 30 samples at tt | at most -50 dBm | -60.8 dBm | | | | schematic |
| Supply current, LO on | at most 6 mA | 2.79 mA | 2.26 mA | 1.58 mA | 3.39 mA | schematic |
| Bias start-up after 1 us and 1 ms supply ramps | at most 5 us | 0 us | 0 us | 0 us | 0 us | schematic |
| IIP2, worst mismatch sample | at least +35 dBm | not built | | | | model |
| IIP3 (stretch) | at least -5 dBm | not built | | | | model |
| Model against transistors on gain | within 1 dB | not built | | | | model |

The supply current is a row at tt only, so its other corners come from the idle bench run with `signoff sim signoff/luzsh.toml idle --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, which gave the same 2.79 mA at tt. An exactly symmetric schematic leaks nothing, so without mismatch the leakage reads the 1e-30 W floor of its measurement. The planted faults quad_n_lo_swap (gain -4.19 dB at tt, caught by the row function_typ) and startup_drain_open (no start-up figure in 8 of 8 runs, caught by the row startup) were both caught in the same run.

Powers are referred to the bench's 100 ohm differential source. The gain is taken from the IP's RF pins to the differential IF. The noise figure is an estimate from .noise with the quads held in one switching state, as the noise bench states. The open items, with their reasons, are listed in `signoff/pending`.

## Running

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, GNU make and Python 3. Only a verdict whose last line is `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off.

The main job, the conversion bench at typical, which prints the gain:

    make conv

The tests, that is the measurement code's unit tests and the whole sign-off run:

    make test

## Layout of the tree

| Path | Contents |
|---|---|
| `spice/` | One subcircuit per block, the top cell and the coil model |
| `benches/` | ngspice decks: conv, idle, noise, startup, and headroom (a design aid with no row) |
| `luzsh_measure/` | DFT, window means and the noise-figure estimator that the decks' post commands run |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `tests/` | Unit tests of the measurement code, and the planted faults in `tests/faults/` |
| `doc/` | Design review table, headroom record and design notes |
