# ==============================================================================
# __init__.py  Phase-domain model of the DESQO loop
# ==============================================================================

import os

# Hold NumPy's BLAS to one thread, which works only if NumPy is not loaded yet. The
# model's short products gain nothing from threads, and with the default threads a spur
# sweep took over 100 times the CPU time of one thread on this machine.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
