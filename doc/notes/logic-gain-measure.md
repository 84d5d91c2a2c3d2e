# Gain normalisation: correlation with an alternating offset

The first form of the loop gain measurement, tried in a Python model of the step built on the loop model's TDC, modulator and DCO, correlated the change of the TDC code with the code applied while a known offset alternated. Over loop gains of 0.25 to 4 times nominal it read 0.1 to 9 times the true gain. An offset small enough to keep the phase in the TDC's range at 4 times the gain moves it by less than an LSB a cycle at a quarter of the gain, where the 1 LSB TDC no longer resolves it, and an offset that alternates every cycle loses up to a third of its effect to the VRING pole. The measurement now times whole traversals of 4 LSB between TDC thresholds while a one-fine-code offset turns at ±2 LSB, and averages the rates up and down. In the same model it read within −6 to +5 % over that range, and in the logic bench within −2.5 to +3.8 %.
