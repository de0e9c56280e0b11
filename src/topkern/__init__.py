"""Topkern."""

import os

# Keep the linear algebra on one thread: the small matrices of the models ran several times slower on many
# threads while simulations shared the cores
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
