"""Bayesian sizer for the column periphery."""

import os

# Keep the linear algebra on one thread, so that the workers alone set the core count.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")
