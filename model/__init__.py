# ==============================================================================================
# __init__.py            the Kazeli filter's sampled-data model
# ==============================================================================================
"""Sampled-data model of the Kazeli filter: netlist, charge equations, noise, dynamic range."""
import os

# One BLAS thread: the matrices are 12 by 12, and the model runs beside simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
