# ==============================================================================================
# runs.py                run folders of signoff sim, as the plots read them
# ==============================================================================================
"""The check that a run folder simulated the extracted core."""
import os

EXTRACTED = "* kazeli_biquad, extracted by Magic"


def require_extracted(run):
    """Raises ValueError unless RUN's biquad netlist is Magic's extraction."""
    with open(os.path.join(run, "netlists", "kazeli_biquad.spice")) as f:
        if not f.readline().startswith(EXTRACTED):
            raise ValueError("%s: the core simulated is not the extraction" % run)
