# ==============================================================================
# sampling.py  Effective sampling instant of a code record
# ==============================================================================

import numpy as np

from .measure import MeasureError, code_errors


def fit_delay(signal, edges, codes, window, delays):
    """The delay from the clock edges to the effective sampling instants.

    signal(times) gives the input at any times. Of the candidate delays, the one
    whose ideal codes differ least from the record (root mean square, then the
    smallest magnitude) is returned with the code errors there. One delay serves
    the whole record, as a sine fit with only its phase free would give.
    """
    candidates = np.asarray(delays, dtype=float)
    if candidates.ndim != 1 or candidates.size == 0 or not np.all(np.isfinite(candidates)):
        raise MeasureError("delays must be a flat, finite, non-empty list")
    best = None
    for delay in candidates:
        errors = code_errors(signal(np.asarray(edges) + delay), codes, window)
        score = (float(np.sqrt(np.mean(errors ** 2.0))), abs(delay))
        if best is None or score < best[0]:
            best = (score, float(delay), errors)
    return best[1], best[2]
