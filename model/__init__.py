# =============================================================================
# __init__.py  behavioural model of the Coomag converter
# =============================================================================
from .loop import (bitstream, codes, conversion, count, gain_mv_mt, reading, run, run_spinning, running_codes,
                   spin_phases)
from .parameters import HOLD_CLOCKS, PHASE_CLOCKS, SAMPLES, ModelError, Parameters, ideal_parameters


def parameters_at(folder, core=None):
    """Block runs at the present corner in `folder`: the model's parameters and supporting figures."""
    from .blocks import run as run_blocks
    return run_blocks(folder, core)
