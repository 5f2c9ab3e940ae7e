Design failures
===============

Each failure met while building the lane, with its cause and the fix. Figures name the run that
showed them.

Channel
-------

- The first channel model used a constant capacitance with G = 2 pi f C tan(delta). That model is
  not causal, so the causal R-C branches of the ladder could not follow its phase and its inverse
  FFT showed a precursor. The capacitance now follows a wideband Debye form and the branches are
  fitted to the complex capacitance (``tests/test_channel.py``).
- With the inductance set for a lossless 50 Ohm line, the skin term's internal reactance (about
  23 Ohm at 8 GHz) raised the line to about 60 Ohm at 8 GHz. The external inductance is now cut so
  that the total at 8 GHz gives 50 Ohm.
