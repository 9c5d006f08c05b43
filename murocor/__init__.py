"""murocor: can ring-oscillator sensors on a die predict that die's reset and clock-pulse timing
better than the nominal library? ngspice on IHP SG13G2, maximum-likelihood die estimates, per-die
Liberty, checked with Yosys and OpenSTA."""
__version__ = "0.1.0"
