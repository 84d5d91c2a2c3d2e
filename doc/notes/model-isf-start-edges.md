# Model bench: ISF read with the start-up crossings

The ring's impulse sensitivity function is read from one transient at the 5 GHz VRING, with 20 charge kicks into ph0 three cycles apart, each landing about 1/20 of a cycle later in the phase than the one before. The edge times between kicks are fitted together, with one offset for each gap between kicks, and each kick's shift is the step between offsets.

The first read at tt_25c (schematic, 24 kicks of 1 fC) scattered by about ±0.05 ps/fC against a peak of 0.27 ps/fC, and the kicks at the two ends of the run disagreed in sign at neighbouring phases (−0.06 and +0.05 ps/fC at 0.76 and 0.78 of a cycle). The fit had taken every crossing from the start of the deck, so the first gap held the ring's start-up settling. Fitting only the crossings from 2.5 periods before the first kick made the function smooth, with its two lobes at 0.47 (+0.27 ps/fC, ph0 falling) and 0.95 of a cycle (−0.24 ps/fC, ph0 rising). The kick was then raised to 2 fC, about 4 % of the node's charge swing, so that the shifts stand further above the solver's timing error.
