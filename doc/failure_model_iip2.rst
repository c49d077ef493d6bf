Model IIP2 optimistic
=====================

The row iip2_worst is judged on the behavioural model, so the model's IIP2 must not read higher than the transistors' on average over the samples that are cross-checked. On the current design (bleeders in, load at 324 ohm, core extracted, tt) it does. Over the model's five worst samples of 30 the model reads 4.4 dB above two-tone transients of the whole mixer, and 4.7 dB above them once the source-node conductance is in the model. Sample 25 differs by 8.2 dB, more than the 7 dB by which one RF polarity moves a single transistor run. The figures and the runs that made them are in the note IIP2 cross-check.

In milestone three the same check found the model 3.4 dB pessimistic. The bleeders are the main change since. They raised alpha2 from 0.276 to 0.455 /V, and with them the model held only about half of the IF offset spread. The offset part was traced to the quad current following its source node's ripple, and g_node now carries it (note Behavioural model). That term gives almost no IM2, and the IIP2 stayed where it was.

What we know of the rest:

- In the block deck of sample 1 the ripple part of a quad's pair difference changes with the quad's current by about a sixth as much as the duty part does. The model takes the ripple part at the DC current and so leaves out about 1.4 dB of IIP2 on samples whose IM2 comes from the switch offsets.
- The model's alpha2 comes from a DC sweep with LO0 held at its crest. A two-tone run of the core with the LO running (samples 25 and 11, note IIP2 cross-check) gives the quads about twice the common-mode current at 1 MHz that alpha2 gives. On sample 25 the core's pair difference at 1 MHz is then 10.1 dB above the model's, and on sample 11 only 1.3 dB, which matches the whole mixer. Why the two samples differ was not traced.
- The transistors' figure is taken at -25 dBm, 5 dB above the model's highest power, with no slope check.

Until the rest is traced, the model's worst IIP2 should be read as about 8 dB optimistic. The transistors' worst of the five (sample 25, 46.4 dBm) meets the +35 dBm row by 11.4 dB, so the row still holds on transistors for these samples. The next step is to take the even-order current from a two-tone run with the LO running rather than from the crest, which costs a 1 us transient of the core for every sample.
