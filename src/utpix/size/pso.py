"""Particle-swarm optimisation as in the paper's Eq. 7 (Naseri and Timarchi, Section IV-B):

    V(i) = w V(i-1) + c1 rand1 (P(i-1) - X(i-1)) + c2 rand2 (G(i-1) - X(i-1))   (7a)
    X(i) = X(i-1) + V(i)                                                        (7b)

P holds each particle's best position so far, G the swarm's best (the same row for every
particle), rand1 and rand2 fresh uniform [0, 1) numbers per particle and per dimension.
The inertia w falls linearly from w[0] to w[1] over the iterations (Shi and Eberhart,
the paper's [31]); a constant inertia is w=(x, x).

Additions the paper leaves open, all explicit:
- seeded (numpy Generator), so a run repeats exactly;
- bounded: a particle that steps outside [lo, hi] is put on the bound and that velocity
  component set to zero; |V| is limited to vmax * (hi - lo) per dimension;
- optional grid: positions are rounded to multiples of `grid` (bounds must lie on it);
- a cost may be inf (infeasible point): such a point never becomes a best;
- the cost is called once per iteration with the whole swarm (m x n), so the caller can
  evaluate the particles in parallel;
- x0: rows that replace the first random particles (e.g. the current design), so the
  result is never worse than those starting points.
`iters` counts swarm evaluations: the initial swarm is iteration 1, as in the paper's
loop (simulate W(i), then update)."""
from dataclasses import dataclass, field

import numpy as np

W = (0.9, 0.4)   # inertia, first and last iteration
C1 = 2.0         # cognitive (own best) weight
C2 = 2.0         # social (swarm best) weight
VMAX = 0.2       # velocity limit, fraction of the box per dimension


@dataclass
class Result:
    x: np.ndarray                 # best position
    f: float                      # its cost
    history: list = field(default_factory=list)   # per iteration: best cost so far
    positions: list = field(default_factory=list)  # per iteration: the swarm (m x n)
    costs: list = field(default_factory=list)      # per iteration: its costs (m)


def _snap(x, lo, hi, grid):
    if grid:
        x = np.round(x / grid) * grid
    return np.clip(x, lo, hi)


def pso(cost, lo, hi, particles=20, iters=20, seed=0, w=W, c1=C1, c2=C2, vmax=VMAX,
        grid=None, x0=None, callback=None):
    """Minimise cost(X) -> (m,) over the box [lo, hi]. callback(i, result) after each
    iteration. Returns a Result."""
    lo, hi = np.asarray(lo, float), np.asarray(hi, float)
    if lo.shape != hi.shape or np.any(hi < lo):
        raise ValueError("bounds: lo and hi must have one shape and lo <= hi")
    if particles < 1 or iters < 1:
        raise ValueError("need at least one particle and one iteration")
    n = lo.size
    rng = np.random.default_rng(seed)
    span = hi - lo
    x = lo + rng.random((particles, n)) * span
    if x0 is not None:
        x0 = np.atleast_2d(np.asarray(x0, float))[:particles]
        x[:len(x0)] = x0
    x = _snap(x, lo, hi, grid)
    v = (rng.random((particles, n)) * 2 - 1) * span * vmax * 0.5
    vlim = span * vmax
    pbest = x.copy()
    pcost = np.full(particles, np.inf)
    res = Result(x=x[0].copy(), f=np.inf)
    for i in range(iters):
        f = np.asarray(cost(x.copy()), float).reshape(particles)
        f = np.where(np.isnan(f), np.inf, f)
        better = f < pcost
        pbest[better], pcost[better] = x[better], f[better]
        k = int(np.argmin(pcost))
        if pcost[k] < res.f:
            res.x, res.f = pbest[k].copy(), float(pcost[k])
        res.history.append(res.f)
        res.positions.append(x.copy())
        res.costs.append(f.copy())
        if callback:
            callback(i + 1, res)
        if i == iters - 1:
            break
        wi = w[0] + (w[1] - w[0]) * (i / max(1, iters - 2))
        r1, r2 = rng.random((particles, n)), rng.random((particles, n))
        g = res.x if np.isfinite(res.f) else x[rng.integers(particles)]
        v = wi * v + c1 * r1 * (pbest - x) + c2 * r2 * (g - x)       # (7a)
        v = np.clip(v, -vlim, vlim)
        new = x + v                                                  # (7b)
        out = (new < lo) | (new > hi)
        v[out] = 0.0
        x = _snap(new, lo, hi, grid)
    return res
