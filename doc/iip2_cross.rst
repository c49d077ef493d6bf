IIP2 cross-check
================

The row iip2_worst is judged on the model, because a two-tone transient of the whole mixer long enough to hold a 1 MHz product takes about eight minutes a sample. This record sets the model's IIP2 against such transients for the model's five worst samples at tt, so that we know how far the model's IIP2 can be trusted. The model's agreement on gain is the row model_agreement. This record gates nothing.

Method
------

``make iip2-cross`` takes the model's 30 samples at tt (``make model-samples``), picks the five with the lowest IIP2, and runs ``benches/iip2_cross.sp`` for them through the command bench cross. The deck drives the whole mixer, with the core extracted, with two tones at 5.610 and 5.611 GHz at -25 dBm available each from the 100 ohm source, and reads the IF over 50 ns to 1.05 us. The products then sit at 10 and 11 MHz (fundamentals) and 1 MHz (IM2), as in the model bench.

One run's 1 MHz bin is not only IM2. The fundamentals leak into it through the bias's slow settling, about -77 dBc at these tones, which alone reads as an IIP2 near +50 dBm whatever the mismatch. The deck therefore runs the RF at both polarities, the second after ``alterparam`` and ``reset``, which keep the sample's mismatch. IM2 is taken from the half-sum of the two IF waveforms and the fundamentals from their half-difference. The IIP2 is P_in + P_fund - P_IM2 at the one input power, so its slope is not checked here. The model's figure uses three powers and checks the slopes.

Results
-------

The current design (bleeders in, load at 324 ohm, core extracted, tt) was cross-checked twice, before and after the source-node conductance g_node went into the model (note Behavioural model). Both runs picked the same five samples. The first run, ``make iip2-cross SIM_JOBS=3`` at commit 1ab6cfc, made the model's figures in the first column and the transistors' figures for all five. The second run, ``make budget iip2-cross SIM_JOBS=3`` at commit ef426f5, made the model's figures after the term. The five samples were the same, so its transistor bench was stopped as soon as it started, and its table step read the first run's transistor figures, which were still in the run folder. The transistor figures of a sample do not depend on the model, so the second table reuses them and no transistor sample was simulated again.

======  ==============  ==============  =================  ==========================  ===============  ===============
Sample  Model before    Model after     Transistors (dBm)  Transistors, one run (dBm)  Model minus      Model minus
        (dBm)           (dBm)                                                          transistors,     transistors,
                                                                                       before (dB)      after (dB)
======  ==============  ==============  =================  ==========================  ===============  ===============
25      54.4            54.7            46.4               48.5                        +7.9             +8.2
1       55.9            56.3            51.1               48.2                        +4.8             +5.1
8       56.5            56.7            53.6               57.6                        +2.9             +3.1
11      56.7            57.0            55.7               51.4                        +1.0             +1.2
22      57.0            57.2            51.6               55.8                        +5.4             +5.6
======  ==============  ==============  =================  ==========================  ===============  ===============

The fundamentals read 40.7 to 41.4 mV at the IF and the IM2 3.8 to 11.1 uV. Against the 7 dB by which one polarity alone moves a run, samples 1, 8, 11 and 22 agree and sample 25 does not (+7.9 and +8.2 dB). Over the five samples the model reads higher than the transistors by 4.4 dB on average before the term and by 4.7 dB after it, so its IIP2 is optimistic on this design. Its worst sample (25, 54.7 dBm) is 8.2 dB above the transistors' worst (sample 25, 46.4 dBm), which still meets the +35 dBm row by 11.4 dB. Unlike milestone three, the model now ranks the worst sample as the transistors do.

The term g_node carries the part of the offset that the quad current's ripple makes, and it hardly moves the IIP2 (0.2 to 0.3 dB up), because that ripple part changes little with the quad's current and so gives almost no IM2. In the block deck of sample 1, moving 0.34 mA from one half to the other changed each quad's ripple part by about a sixth as much as its duty part (-0.73 against -4.1 uA per mA on quad P). The model takes the ripple part at the DC current, so it leaves out that sixth, about 1.4 dB of IIP2 on a sample whose IM2 comes from the switch offsets. That leaves about 3 dB of the mean difference, and sample 25 about 7 dB.

Most of that is in the core. A scratch copy of the block deck (not in the project) ran the extracted core with the LO running, its drain pairs held, and the cross bench's two tones at -25 dBm for 1 us, and the model was run on the same terms with ideal loads:

.. list-table::
   :header-rows: 1

   * - Sample
     - Quads' common-mode current at 1 MHz, transistors
     - The same from alpha2 (2 g_m alpha2 (A_BB a)²)
     - Pair difference at 1 MHz, transistors
     - Pair difference at 1 MHz, model
   * - 25 (both polarities)
     - 5.18 uA
     - 2.52 uA
     - 90.7 nA
     - 28.2 nA
   * - 11 (one polarity)
     - 5.13 uA
     - 2.50 uA
     - 22.4 nA
     - 19.2 nA

While the switches run, the quads carry about twice the common-mode even-order current that alpha2 gives (6.3 dB). The alpha2 of the model comes from the DC sweep with LO0 held at its crest, and the bleeders raised it from 0.276 to 0.455 /V there (note Error budget). A likely cause, not measured, is the larger RF swing that the node carries into the bleeder's and the transconductor's drains while the switches hand over, which the crest does not show. On sample 25 the pair difference is 10.1 dB above the model's, about what the whole mixer shows (8.2 dB), and on sample 11 it is 1.3 dB above (1.2 dB in the whole mixer). Why the common-mode current turns into pair difference so unequally in the two samples was not traced. The model also leaves out the switches' own nonlinearity and the bias's settling, and the transistors' figure is taken at one input power, 5 dB above the model's highest, without a slope check (note Model IIP2 optimistic).

Milestone three
---------------

The milestone-three design (no bleeders, load at 265 ohm) was cross-checked by ``make iip2-cross`` with the model samples of ``make budget``, tt, core extracted:

======  =================  ======================  ==========================  ==========
Sample  Model IIP2 (dBm)   Transistors (dBm)       Transistors, one run (dBm)  Difference
======  =================  ======================  ==========================  ==========
10      53.6               58.7                    60.5                        +5.1 dB
23      53.9               59.2                    53.1                        +5.3 dB
18      54.3               62.8                    55.8                        +8.4 dB
7       54.6               52.2                    53.4                        -2.4 dB
13      58.0               58.7                    59.0                        +0.8 dB
======  =================  ======================  ==========================  ==========

There the difference is the transistors' figure minus the model's. The fundamentals read 40.7 to 41.4 mV at the IF and the IM2 1.7 to 5.7 uV. The transistors gave 52.2 to 62.8 dBm where the model gave 53.6 to 58.0 dBm, and the model read lower in four samples of five, so on that design it was pessimistic by 3.4 dB on average. It did not rank the samples as the transistors did.
