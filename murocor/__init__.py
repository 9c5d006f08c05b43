"""murocor: can ring-oscillator sensors on a die predict that die's reset and clock-pulse timing
better than the nominal library? ngspice on IHP SG13G2, maximum-likelihood die estimates, per-die
Liberty, checked with Yosys and OpenSTA."""
import os

# One BLAS thread, set before numpy loads. Beside a full set of ngspice jobs, OpenBLAS's idle
# threads made one mle fit of eight parameters 25 times slower. OMP_NUM_THREADS is left alone,
# because GNU nproc obeys it and make takes its job count from nproc.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

__version__ = "0.1.0"
