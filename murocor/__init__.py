import os

# keep OpenBLAS to one thread, and set it before numpy loads. Beside a full set of ngspice jobs its
# idle threads made one mle fit of eight parameters 25 times slower. OMP_NUM_THREADS is left alone
# because GNU nproc obeys it and make takes its job count from nproc.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

__version__ = "0.1.0"
