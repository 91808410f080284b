# ------------------------------------------------------------------
# dc.py  DC code errors against the ideal transfer
# ------------------------------------------------------------------

import numpy as np

CODES = 1024
MIDSCALE = 512


def ideal_code(vdiff, lsb):
    """Ideal code as a real number, integral at the centre of a code.

    Code c spans vdiff from (c - 512) lsb to (c - 511) lsb.
    """
    return np.asarray(vdiff, dtype=float) / lsb + MIDSCALE - 0.5


def dc_errors(vdiff, codes, lsb):
    """Errors of a set of DC conversions.

    error_lsb      code less the ideal code, at each input
    fit_error_lsb  largest distance of a code from the least-squares line
    gain_pct       slope of that line against the ideal slope, less one
    midscale_lsb   error of the conversion whose ideal code is 512
    worst_fs_pct   largest error magnitude in percent of full scale
    """
    vdiff = np.asarray(vdiff, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if vdiff.shape != codes.shape or vdiff.size < 3:
        raise ValueError("need at least three inputs, each with one code")

    ideal = ideal_code(vdiff, lsb)
    error = codes - ideal

    slope, intercept = np.polyfit(vdiff / lsb, codes, 1)
    residual = codes - (slope * vdiff / lsb + intercept)

    middle = np.nonzero(np.abs(ideal - MIDSCALE) < 0.5)[0]
    if middle.size != 1:
        raise ValueError("exactly one input must lie in the mid-scale code")

    worst = int(np.argmax(np.abs(error)))
    return {
        "error_lsb": error,
        "fit_error_lsb": float(np.max(np.abs(residual))),
        "gain_pct": float((slope - 1.0) * 100.0),
        "midscale_lsb": float(error[middle[0]]),
        "worst_fs_pct": float(abs(error[worst]) / CODES * 100.0),
    }
