LO phase over mismatch
======================

Without mismatch the generator's output pairs are within 0.5 degrees of their ideal phases at every corner. Over the 10 mismatch samples at tt they are not within 1 degree at three sigma, which is the project's own row rx_lo_phase_mismatch. The row stands in ``signoff/pending`` with its best figure.

What was seen
-------------

In the first sign-off run of the generator (``signoff run signoff/luzsh_rx.toml`` at commit c9dafe8, cores extracted, generator schematic) the samples' largest pair errors were 0.41, 0.53, 0.36, 0.43, 1.25, 1.25 and 0.75 degrees for samples 1 to 7, and the row read 1.83 degrees as mean plus three sigma. The error is random from pair to pair. In sample 5 it is the 135/315 pair (+1.25 degrees) and in sample 6 the 90/270 pair (-1.25 degrees), while the other pairs of the same sample stay within 0.3 degrees. So it comes from what each pair has on its own, that is its limiting chain, its output stage, its tank and its gate nets, and not from the polyphase filter or the first stage, which the 90/270 and both 45-degree pairs share.

Attempts
--------

Each attempt reran rx_phase at tt over the same seeds (``signoff sim signoff/luzsh_rx.toml rx_phase --corner tt --samples 10``) on a scratch copy of the generator.

1. The circuit as built, above.
2. Every rppd of the polyphase filter and every CML load at four times its area (w and l doubled), which halves their mismatch. Samples 1 to 8 read 0.36, 0.46, 0.41, 0.54, 1.12, 1.17, 0.74 and 0.26 degrees. The resistors are not what moves the phase.
3. The tank's Q back from 4.5 to 3.5 (2.55 kohm across, tails 28 percent larger), which lowers the phase that a tank capacitance mismatch gives by the same ratio. Samples 1 to 5 read 0.31, 0.48, 0.32, 0.43 and 1.14 degrees. The tanks are not what moves it either.

The kit's mismatch model sets the MIM's area variation with one parameter at the top of its model file, which reads as one draw for every MIM of a run, so it would not set one pair apart. We did not check that reading with a run of its own. What is left is the MOS mismatch of each pair's two limiting stages, its driver and its output pair. An offset in a hard limiter only changes the duty cycle, but these stages switch slowly at 2.8 GHz (about 1.5 of gain a stage), so an offset on a waveform with a second harmonic moves the crossings unevenly. The next step is a run with the mismatch on one stage at a time, which signoff's mismatch libraries do not offer directly. It is left for the milestone that draws the generator, together with larger devices in the stage that it points to.
