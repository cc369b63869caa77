"""The critical-charge search on the engine's grid (spec.yaml hardening.search).

The grid: q_j = q_min (q_max / q_min)^(j / 2^steps), j = 0 .. n = 2^steps.  The critical
charge of a vector and criterion is the bracket [q_(j-1), q_j] around its first flip: the
least j whose transient flips (every larger charge flips too: the outcome is taken as
monotonic in the charge, as a bisection takes it).  Its figure is the bracket's geometric
mean; j = 1 (q_0 is never struck) is "below" the search; no flip at q_n is "no flip".

A bisection of [0, n] after a first run at q_n, `steps` + 1 transients, finds that j on
any monotonic outcome; first_flip() finds the same j from fewer transients where it can:
  - what is known already narrows the bracket (another criterion's runs: a charge whose
    transient never crossed cannot upset; a seed's neighbourhood);
  - a seed (the same vector at another corner, its unfolded cell, the main pulse for the
    other pulses) is probed first, then a gallop out of it (steps 1, 2, 4, ... grid
    points) until the outcome changes, then bisection;
  - q_n is struck only when nothing below it flipped.
Every charge it strikes is a grid point, so where the outcome is monotonic its bracket is
the bisection's, to the last digit.

  first_flip(flips, n, lo=0, hi=None, seed=None)  -> (j, probes); j = n + 1: no flip at q_n
"""


def grid_q(j, q_min, q_max, n):
    """The charge of grid point j."""
    return q_min * (q_max / q_min) ** (j / n)


def first_flip(flips, n, lo=0, hi=None, seed=None, step=1):
    """The least j in (lo, hi] whose run flips, given that lo does not (lo = 0: q_0 is taken
    not to flip, never struck) and hi does (None: not known; then q_n is struck when no
    lower point flipped).  flips(j) runs the transient at grid point j and says whether it
    flipped.  seed: a grid point to strike first; step: the gallop's first step out of it.
    Returns (j, [(j, flipped) of every run, in order]); j = n + 1 when q_n does not flip."""
    probes = []

    def run(j):
        f = bool(flips(j))
        probes.append((j, f))
        return f

    top_known = hi is not None
    if hi is None:
        hi = n
    if not 0 <= lo < hi <= n:
        raise ValueError(f"first_flip: needs 0 <= lo < hi <= n, got lo={lo}, hi={hi}, n={n}")
    if seed is not None and lo < seed < hi:
        if run(seed):
            hi, top_known = seed, True
            d = step
            while hi - lo > 1:                      # gallop down until a run does not flip
                j = max(lo + 1, hi - d)
                if j == hi:
                    break
                if run(j):
                    hi = j
                    d *= 2
                else:
                    lo = j
                    break
        else:
            lo = seed
            d = step
            while hi - lo > 1:                      # gallop up until a run flips
                j = min(hi - 1, lo + d)
                if j <= lo:
                    break
                if run(j):
                    hi, top_known = j, True
                    break
                lo = j
                d *= 2
    while hi - lo > 1:                              # bisection of what is left
        mid = (lo + hi) // 2
        if run(mid):
            hi, top_known = mid, True
        else:
            lo = mid
    if not top_known:                               # nothing below q_n flipped: strike q_n itself
        if not run(hi):
            return n + 1, probes
    return hi, probes
