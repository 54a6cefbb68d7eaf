# ==============================================================================================
# runs.py                run folders of signoff sim, as the plots read them
# ==============================================================================================
"""The check that a run folder simulated the extracted core."""
import os

# signoff's first line for Magic's extraction, and for the project's (make extract: Magic's,
# with parallel fingers merged)
EXTRACTED = ("* kazeli_biquad, extracted by Magic", "* kazeli_biquad, extracted by the project")


def require_extracted(run):
    """Raises ValueError unless RUN's biquad netlist is an extraction of the drawn core."""
    with open(os.path.join(run, "netlists", "kazeli_biquad.spice")) as f:
        if not f.readline().startswith(EXTRACTED):
            raise ValueError("%s: the core simulated is not the extraction" % run)
