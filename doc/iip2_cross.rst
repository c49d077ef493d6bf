IIP2 cross-check
================

The row iip2_worst is judged on the model, because a two-tone transient of the whole mixer long enough to hold a 1 MHz product takes about eight minutes a sample. This record sets the model's IIP2 against such transients for the model's five worst samples at tt, so that we know how far the model's IIP2 can be trusted. The model's agreement on gain is the row model_agreement. This record gates nothing.

Method
------

``make iip2-cross`` takes the model's 30 samples at tt (``make model-samples``), picks the five with the lowest IIP2, and runs ``benches/iip2_cross.sp`` for them through the command bench cross. The deck drives the whole mixer, with the core extracted, with two tones at 5.610 and 5.611 GHz at -25 dBm available each from the 100 ohm source, and reads the IF over 50 ns to 1.05 us. The products then sit at 10 and 11 MHz (fundamentals) and 1 MHz (IM2), as in the model bench.

One run's 1 MHz bin is not only IM2. The fundamentals leak into it through the bias's slow settling, about -77 dBc at these tones, which alone reads as an IIP2 near +50 dBm whatever the mismatch. The deck therefore runs the RF at both polarities, the second after ``alterparam`` and ``reset``, which keep the sample's mismatch. IM2 is taken from the half-sum of the two IF waveforms and the fundamentals from their half-difference. The IIP2 is P_in + P_fund - P_IM2 at the one input power, so its slope is not checked here. The model's figure uses three powers and checks the slopes.

Results
-------

From ``make iip2-cross`` (the model samples of ``make budget``, then the cross bench on them), tt, core extracted:

======  =================  ======================  ==========================  ==========
Sample  Model IIP2 (dBm)   Transistors (dBm)       Transistors, one run (dBm)  Difference
======  =================  ======================  ==========================  ==========
10      53.6               58.7                    60.5                        +5.1 dB
23      53.9               59.2                    53.1                        +5.3 dB
18      54.3               62.8                    55.8                        +8.4 dB
7       54.6               52.2                    53.4                        -2.4 dB
13      58.0               58.7                    59.0                        +0.8 dB
======  =================  ======================  ==========================  ==========

The fundamentals read 40.7 to 41.4 mV at the IF and the IM2 1.7 to 5.7 uV. The column of one run shows what a single polarity would have given. It moves by up to 7 dB against the half-sum, in both directions, so the leak is of the same order as the IM2 of these samples.

The transistors give 52.2 to 62.8 dBm where the model gives 53.6 to 58.0 dBm. The model is within -2.4 to +8.4 dB of the transistors, and it reads lower in four samples of five. Its worst of the five is 1.4 dB above the transistors' worst (sample 7 against the model's sample 10), and both are 17 dB above the +35 dBm row. The model does not rank the samples as the transistors do, which is what a few dB of scatter at these levels gives. The model leaves out the switches' own nonlinearity, the source node's slewing at the crossings and the settling of the bias. Which of them makes the scatter was not traced. On these five samples the model's IIP2 is good to within -2.4 and +8.4 dB, and the margin of iip2_worst (18.6 dB) covers that.
