LO harmonics turned into phase error
====================================

The first cut of luzsh_lo_gen had the input terminated in 100 ohm, a two-stage polyphase filter, and limiting CML stages behind it. With the bench's LO, a trapezoid with 60 ps edges whose third harmonic is 22 % of the fundamental, the 90/270 pair came out 7.8 degrees late at the output and the 45-degree pairs about 4 degrees off. With a pure sine at the same power the same circuit was within 1.1 degrees. These figures come from scratch runs of the receiver at tt with the schematic core, which the project does not keep.

Cause
-----

A polyphase filter driven from one differential input sees each harmonic of the LO as equal parts of both sequences, and it treats the two sequences differently at 8.4 GHz. The third harmonic therefore leaves the filter with a different phase against its own fundamental on the I and the Q output. A limiting stage switches at the zero crossings, and a third harmonic h at phase phi moves both crossings by about h sin(phi) radians, so the I and Q pairs are shifted by different amounts. With an ideal limiter behind the filter, a 17.5 % third harmonic gave 18 degrees of quadrature error. The soft limiting of a CML stage takes about a quarter of that, and each further limiting stage adds its own share.

Fix
---

The third harmonic is taken down before the first stage that can limit:

- The input became a two-section L-match from 50 ohm a side, its series coils lumped in luzsh_rx and its shunt caps in the generator. Its low-pass leaves the third harmonic at about 1.2 % of the fundamental at the filter's output, where one section left 3.7 %.
- The filter became three stages with poles near 2.2, 2.8 and 3.5 GHz and shunt caps at its outputs. Two stages left up to 1 degree between their notches at tt. Three hold the quadrature within 0.13 degrees from res and cap wcs to bcs in a scratch run of the filter alone with a sine (schematic).

With both in place an ideal limiter behind the filter reads within 0.7 degrees of quadrature at the three passive corners, and the receiver's output pairs are within 0.46 degrees of their ideal phases at every corner without mismatch (sign-off run ``signoff run signoff/luzsh_rx.toml`` at commit dc48d4e, cores extracted, generator schematic, row rx_lo_phase).
