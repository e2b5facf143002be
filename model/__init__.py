from .loop import (
    band_frequency,
    controller_z,
    design_gains,
    kdco_at,
    lock_codes,
    loop_gain,
    loop_margins,
    margins,
    t_target,
    tdc_gain,
)
from .params import ParameterError, load_params, validate
from .sequence import band_search_margin, cold_lock_time, relock_time, relock_worst
from .settle import Loop, Trace, model_error_pct, settle, settled_cycle

__all__ = [
    "Loop",
    "ParameterError",
    "Trace",
    "band_frequency",
    "band_search_margin",
    "cold_lock_time",
    "controller_z",
    "design_gains",
    "kdco_at",
    "load_params",
    "lock_codes",
    "loop_gain",
    "loop_margins",
    "margins",
    "model_error_pct",
    "relock_time",
    "relock_worst",
    "settle",
    "settled_cycle",
    "t_target",
    "tdc_gain",
    "validate",
]
