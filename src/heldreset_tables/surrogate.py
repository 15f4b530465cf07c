"""A surrogate for one constraint table, fitted from at most a quarter of its grid points.

A table here is a Liberty rise_constraint or fall_constraint (setup, hold, recovery, removal) on a
2-D grid of slews, or a min_pulse_width table on a 1-D grid of slews.  Axes and values are in
seconds (values may be negative).  The surrogate measures the corners of the grid first and then one
point at a time, each chosen by a stated rule, until it has n_points (at most budget(shape) =
floor(N / 4) of the N grid points); it then predicts every other point.

Coordinates.  On each axis u = log(x + c), x the slew in s and c >= 0 an offset inside the logarithm;
u is then mapped linearly onto [0, 1] over the grid's first and last point (z), so both axes weigh
the same and the fit is well conditioned.  Values are shifted by their mean and divided by their
largest deviation from it before a fit, and every prediction is mapped back to seconds.

The fit (scipy).  scipy.interpolate.RBFInterpolator on the sampled points in z: interpolating
(smoothing 0) with a degree-1 polynomial tail, kernel one of KERNELS.  quintic is not among them:
scipy requires a tail of degree 2 or more for it, not the degree-1 tail used here.

The check (scikit-learn).  sklearn.gaussian_process.GaussianProcessRegressor on the same points and
coordinates: ConstantKernel * RBF (one length scale per axis) + WhiteKernel, normalize_y=True, a fixed
random_state and a fixed n_restarts_optimizer, so that the same input gives the same output.

Rules for the next point (ties: the lowest index in C order):
- "disagreement" (this project's method): the unsampled grid point with the largest
  max(|scipy fit - GP mean|, GP standard deviation).  The setting (offset c and kernel) is chosen from
  the sampled points alone by leave-one-out: each sampled point that is not a corner is left out in
  turn (a corner cannot be left out without extrapolating), the rest refitted, and its error
  measured; the candidate with the smallest largest error wins (ties: the first candidate in the
  order offsets x kernels as given).  With fewer than two such points, DEFAULT_OFFSET_S and
  DEFAULT_KERNEL are used.
- "curvature" (the specification's literal baseline): plain log(slew) (c = 0), kernel
  thin_plate_spline, no leave-one-out; the unsampled grid point where the fitted grid's curvature is
  largest: the sum over the axes of the absolute second difference of the fitted values along that
  axis, in u = log(x) (non-uniform spacing taken into account); a point at an axis's end uses the
  stencil of its nearest interior point, and an axis of two points has no stencil and adds 0.

The value sent with each request (the "seed") is the scipy fit's prediction at that point, so that a
search can start its bracket there.  A point whose measurement failed (None) stops the fit with its
index; it is never replaced by a default value.

held_out_gate compares a predicted table with a directly measured one at every grid point the fit
did not see; judge_tables gathers several such gates.
"""
from __future__ import annotations

import math
import numbers
import warnings
from typing import Callable, Iterable

import numpy as np
from scipy.interpolate import RBFInterpolator
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel
from threadpoolctl import threadpool_limits     # installed with scikit-learn (one of its requirements)

from . import interp

RULES = ("disagreement", "curvature")

# Candidate settings for the leave-one-out choice (rule "disagreement").
OFFSETS_S = (0.0, 0.01e-9, 0.03e-9, 0.1e-9, 0.3e-9)
KERNELS = ("thin_plate_spline", "cubic", "linear")

# Default setting, used while fewer than two non-corner points are sampled (leave-one-out needs at
# least two points to compare candidates on).  Physical reason for the offset: a flop's constraint
# is set by races between internal nodes whose delays are of order tens of ps; an input slew far
# below those delays ends before the internal nodes respond, so the constraint barely changes with
# it, while a slew well above them moves the constraint roughly with log(slew).  log(x + c) with c of
# that order (30 ps) is flat for x << c and follows log(x) for x >> c.  The kernel
# thin_plate_spline is the interpolant of least bending energy in two dimensions: it assumes the
# table is smooth in the slews and nothing more.  Neither was chosen by matching any table.
DEFAULT_OFFSET_S = 0.03e-9
DEFAULT_KERNEL = "thin_plate_spline"

# The baseline rule's fixed setting (the specification's recipe: plain log(slew)).
CURVATURE_OFFSET_S = 0.0
CURVATURE_KERNEL = "thin_plate_spline"

# Gaussian-process check: fixed so that the same input gives the same output.
GP_RESTARTS = 3
GP_LENGTH_SCALE_BOUNDS = (0.05, 10.0)    # in z (each axis mapped onto [0, 1])
GP_NOISE_BOUNDS = (1e-10, 1e-3)          # WhiteKernel, in units of the normalised values

# held_out_gate limits.
REL_LIMIT = 0.05                # 5 % of |direct|
ABS_FLOOR_S = 2e-12             # ... but never below 2 ps
REMOVAL_LIMIT_S = 3e-12         # removal: 3 ps absolute, whatever the value
KINDS = ("setup", "hold", "recovery", "removal", "min_pulse_width")


class SurrogateError(ValueError):
    """Bad input, a budget too small for the grid, a failed sample point, a check that cannot run."""


class OutOfGrid(SurrogateError, interp.OutOfGrid):
    """A request outside the grid (also an interp.OutOfGrid, so that code catching the look-up's
    error catches this one too)."""


# ------------------------------------------------------------------------------------------------
# grid bookkeeping

def _shape(shape) -> tuple[int, ...]:
    try:
        s = tuple(shape)
    except TypeError:
        raise SurrogateError(f"shape {shape!r}: not a sequence of axis lengths") from None
    if len(s) not in (1, 2):
        raise SurrogateError(f"shape {s}: a table has 1 or 2 axes, not {len(s)}")
    out = []
    for n in s:
        if isinstance(n, bool) or not isinstance(n, numbers.Integral):
            raise SurrogateError(f"shape {s}: axis length {n!r} is not an integer")
        if n < 2:
            raise SurrogateError(f"shape {s}: an axis needs at least 2 points, not {n}")
        out.append(int(n))
    return tuple(out)


def budget(shape) -> int:
    """floor(N / 4), N the number of grid points."""
    s = _shape(shape)
    return int(np.prod(s)) // 4


def corners(shape) -> list[tuple]:
    """The grid's corners in C order: (0,), (n-1,) for 1-D; four index pairs for 2-D."""
    s = _shape(shape)
    if len(s) == 1:
        return [(0,), (s[0] - 1,)]
    return [(i, j) for i in (0, s[0] - 1) for j in (0, s[1] - 1)]


def _axes(axes) -> list[np.ndarray]:
    try:
        seq = list(axes)
    except TypeError:
        raise SurrogateError(f"axes {axes!r}: expected a list of 1 or 2 index arrays") from None
    if not seq or any(np.ndim(a) != 1 for a in seq):
        raise SurrogateError("axes: expected a list of 1 or 2 one-dimensional index arrays (s)")
    if len(seq) > 2:
        raise SurrogateError(f"axes: a table has 1 or 2 axes, not {len(seq)}")
    out = []
    for k, a in enumerate(seq):
        name = f"index_{k + 1}"
        try:
            x = np.asarray(a, dtype=float)
        except (TypeError, ValueError):
            raise SurrogateError(f"{name}: values are not numbers: {a!r}") from None
        if x.size < 2:
            raise SurrogateError(f"{name}: needs at least 2 points, has {x.size}")
        if not np.all(np.isfinite(x)):
            raise SurrogateError(f"{name}: has a value that is not finite: {x.tolist()}")
        if np.any(np.diff(x) <= 0):
            raise SurrogateError(f"{name}: not strictly increasing: {x.tolist()}")
        if x[0] <= 0:
            raise SurrogateError(f"{name}: a slew must be > 0 s (log(x + c) with c = 0), first is {float(x[0])!r}")
        out.append(x)
    return out


def _c_index(idx, shape) -> int:
    return int(np.ravel_multi_index(idx, shape))


# ------------------------------------------------------------------------------------------------
# fits

class _Coords:
    """z = (log(x + c) - u_first) / (u_last - u_first) on each axis."""

    def __init__(self, axes: list[np.ndarray], offset: float):
        self.offset = float(offset)
        self.u0 = [math.log(a[0] + offset) for a in axes]
        self.span = [math.log(a[-1] + offset) - u0 for a, u0 in zip(axes, self.u0)]

    def __call__(self, X: np.ndarray) -> np.ndarray:
        Z = np.empty_like(X, dtype=float)
        for k in range(X.shape[1]):
            Z[:, k] = (np.log(X[:, k] + self.offset) - self.u0[k]) / self.span[k]
        return Z


class _Scale:
    """Values in s -> (y - mean) / largest deviation, and back."""

    def __init__(self, y: np.ndarray):
        self.mid = float(np.mean(y))
        dev = float(np.max(np.abs(y - self.mid)))
        self.scale = dev if dev > 0 else 1e-12

    def fwd(self, y):
        return (np.asarray(y, dtype=float) - self.mid) / self.scale

    def back(self, ys):
        return np.asarray(ys, dtype=float) * self.scale + self.mid


def _rbf(Z: np.ndarray, ys: np.ndarray, kernel: str) -> RBFInterpolator:
    try:
        return RBFInterpolator(Z, ys, kernel=kernel, degree=1, smoothing=0.0)
    except (ValueError, np.linalg.LinAlgError) as e:
        raise SurrogateError(f"RBF fit ({kernel}) on {len(Z)} points failed: {e}") from e


def _gp(Z: np.ndarray, ys: np.ndarray, random_state: int) -> GaussianProcessRegressor:
    d = Z.shape[1]
    kernel = (ConstantKernel(1.0, (1e-3, 1e3))
              * RBF(length_scale=np.full(d, 0.5), length_scale_bounds=GP_LENGTH_SCALE_BOUNDS)
              + WhiteKernel(noise_level=1e-6, noise_level_bounds=GP_NOISE_BOUNDS))
    gp = GaussianProcessRegressor(kernel=kernel, normalize_y=True, n_restarts_optimizer=GP_RESTARTS,
                                  random_state=random_state)
    with warnings.catch_warnings():
        # hyperparameters at a bound are expected with a dozen points; the fit is still usable
        warnings.simplefilter("ignore", ConvergenceWarning)
        gp.fit(Z, ys)
    return gp


def _second_difference(F: np.ndarray, u: np.ndarray, axis: int) -> np.ndarray:
    """|d2F/du2| along one axis at every grid point (three-point formula on non-uniform u); an end
    point takes its nearest interior point's value; an axis of two points gives 0."""
    n = F.shape[axis]
    out = np.zeros_like(F)
    if n < 3:
        return out
    Fm = np.moveaxis(F, axis, 0)
    om = np.moveaxis(out, axis, 0)
    for i in range(1, n - 1):
        hl, hr = u[i] - u[i - 1], u[i + 1] - u[i]
        om[i] = np.abs(2.0 * ((Fm[i + 1] - Fm[i]) / hr - (Fm[i] - Fm[i - 1]) / hl) / (hl + hr))
    om[0] = om[1]
    om[n - 1] = om[n - 2]
    return out


# ------------------------------------------------------------------------------------------------
# the surrogate

class TableSurrogate:
    """Predicts a whole constraint table from a few of its grid points (scikit-learn's fit/predict
    shape).  See the module docstring for the rules."""

    def __init__(self, rule: str = "disagreement", offsets=None, kernels=None, n_points=None,
                 random_state: int = 0):
        self.rule = rule
        self.offsets = offsets
        self.kernels = kernels
        self.n_points = n_points
        self.random_state = random_state

    # -- parameters ----------------------------------------------------------------------------

    def _candidates(self) -> list[tuple[float, str]]:
        if self.rule not in RULES:
            raise SurrogateError(f"rule {self.rule!r}: expected one of {', '.join(RULES)}")
        if self.rule == "curvature":
            if self.offsets is not None or self.kernels is not None:
                raise SurrogateError("rule 'curvature' uses log(slew) with offset 0 and thin_plate_spline; "
                                     "offsets and kernels apply to rule 'disagreement' only")
            return [(CURVATURE_OFFSET_S, CURVATURE_KERNEL)]
        offs = OFFSETS_S if self.offsets is None else self.offsets
        kers = KERNELS if self.kernels is None else self.kernels
        try:
            offs = [float(c) for c in offs]
        except (TypeError, ValueError):
            raise SurrogateError(f"offsets {self.offsets!r}: not a list of numbers (s)") from None
        if not offs or not all(math.isfinite(c) and c >= 0 for c in offs):
            raise SurrogateError(f"offsets {offs}: need at least one, each finite and >= 0 s")
        if isinstance(kers, str):
            raise SurrogateError(f"kernels {kers!r}: a list of kernel names, not one string")
        kers = list(kers)
        bad = [k for k in kers if k not in KERNELS]
        if not kers or bad:
            raise SurrogateError(f"kernels {kers}: need at least one of {', '.join(KERNELS)}"
                                 + (f"; not allowed: {bad}" if bad else ""))
        return [(c, k) for c in offs for k in kers]

    def _n_points(self, shape) -> int:
        b = budget(shape)
        nc = len(corners(shape))
        if b < nc:
            raise SurrogateError(f"grid {shape}: a quarter of its {int(np.prod(shape))} points is {b}, "
                                 f"fewer than its {nc} corners, which are always sampled")
        n = b if self.n_points is None else self.n_points
        if isinstance(n, bool) or not isinstance(n, numbers.Integral):
            raise SurrogateError(f"n_points {n!r}: not an integer")
        n = int(n)
        if n > b:
            raise SurrogateError(f"n_points {n}: more than the budget of grid {shape}, "
                                 f"floor({int(np.prod(shape))}/4) = {b}")
        if n < nc:
            raise SurrogateError(f"n_points {n}: fewer than the grid's {nc} corners, which are always sampled")
        return n

    # -- fitting helpers -------------------------------------------------------------------------

    def _points(self, axes, idxs) -> np.ndarray:
        return np.array([[axes[k][i[k]] for k in range(len(axes))] for i in idxs], dtype=float)

    def _fit_setting(self, axes, idxs, y, offset, kernel):
        coords = _Coords(axes, offset)
        sc = _Scale(y)
        return coords, sc, _rbf(coords(self._points(axes, idxs)), sc.fwd(y), kernel)

    def _loo(self, axes, idxs, y, cands, corner_set):
        """Each candidate's leave-one-out errors over the sampled non-corner points (s)."""
        free = [p for p, i in enumerate(idxs) if i not in corner_set]
        rows = []
        for offset, kernel in cands:
            coords = _Coords(axes, offset)
            Z = coords(self._points(axes, idxs))
            errs = []
            for p in free:
                keep = [q for q in range(len(idxs)) if q != p]
                sc = _Scale(y[keep])
                f = _rbf(Z[keep], sc.fwd(y[keep]), kernel)
                pred = float(sc.back(f(Z[p:p + 1]))[0])
                errs.append(abs(pred - float(y[p])))
            rows.append({"offset_s": offset, "kernel": kernel, "left_out": [idxs[p] for p in free],
                         "errors_s": errs, "max_abs_s": max(errs)})
        return rows

    def _setting(self, axes, idxs, y, cands, corner_set):
        if self.rule == "curvature":
            return CURVATURE_OFFSET_S, CURVATURE_KERNEL, []
        n_free = sum(1 for i in idxs if i not in corner_set)
        if n_free < 2:
            return DEFAULT_OFFSET_S, DEFAULT_KERNEL, []
        rows = self._loo(axes, idxs, y, cands, corner_set)
        best = min(range(len(rows)), key=lambda r: (rows[r]["max_abs_s"], r))
        return rows[best]["offset_s"], rows[best]["kernel"], rows

    def _state(self, axes, shape, idxs, y, cands, corner_set):
        """Fit both models on the sampled points; return everything the rules and records need."""
        # The matrices are a dozen rows; a multi-threaded BLAS only adds overhead (and on a loaded
        # machine, waits), so the fits run on one BLAS thread.
        with threadpool_limits(limits=1, user_api="blas"):
            return self._state_one_thread(axes, shape, idxs, y, cands, corner_set)

    def _state_one_thread(self, axes, shape, idxs, y, cands, corner_set):
        offset, kernel, loo = self._setting(axes, idxs, y, cands, corner_set)
        coords, sc, f = self._fit_setting(axes, idxs, y, offset, kernel)
        grid_idx = list(np.ndindex(*shape))
        Zg = coords(self._points(axes, grid_idx))
        scipy_grid = sc.back(f(Zg)).reshape(shape)
        gp = _gp(coords(self._points(axes, idxs)), sc.fwd(y), self.random_state)
        m, s = gp.predict(Zg, return_std=True)
        gp_grid = sc.back(m).reshape(shape)
        gp_std = (np.asarray(s) * sc.scale).reshape(shape)
        return {"offset": offset, "kernel": kernel, "loo": loo, "coords": coords, "scale": sc, "rbf": f,
                "scipy": scipy_grid, "gp": gp_grid, "gp_std": gp_std}

    def _next(self, axes, shape, st, sampled_set):
        if self.rule == "disagreement":
            score = np.maximum(np.abs(st["scipy"] - st["gp"]), st["gp_std"])
        else:
            score = np.zeros(shape)
            for k in range(len(shape)):
                score = score + _second_difference(st["scipy"], np.log(axes[k] + CURVATURE_OFFSET_S), k)
        flat = score.ravel().astype(float).copy()
        for i in sampled_set:
            flat[_c_index(i, shape)] = -np.inf
        if not np.all(np.isfinite(flat[flat != -np.inf])):
            raise SurrogateError(f"rule {self.rule}: a score is not finite")
        c = int(np.argmax(flat))          # first maximum in C order
        return tuple(int(v) for v in np.unravel_index(c, shape)), float(flat[c])

    @staticmethod
    def _values(req, got, axes) -> list[float]:
        if got is None:
            raise SurrogateError("steps(): send the measured values (a list, one per request), "
                                 "not None / next()")
        try:
            got = list(got)
        except TypeError:
            raise SurrogateError(f"steps(): expected a list of values, got {got!r}") from None
        if len(got) != len(req):
            raise SurrogateError(f"steps(): {len(req)} points requested, {len(got)} values received")
        out = []
        for (idx, _), v in zip(req, got):
            where = ", ".join(f"index_{k + 1}={float(axes[k][i])!r} s" for k, i in enumerate(idx))
            if v is None:
                raise SurrogateError(f"point {idx} ({where}): measurement failed (None); "
                                     "no value is assumed in its place")
            if isinstance(v, bool) or not isinstance(v, numbers.Real):
                raise SurrogateError(f"point {idx} ({where}): value {v!r} is not a number")
            v = float(v)
            if not math.isfinite(v):
                raise SurrogateError(f"point {idx} ({where}): value {v!r} is not finite")
            out.append(v)
        return out

    # -- public --------------------------------------------------------------------------------

    def steps(self, axes):
        """Generator of requests.  Each request is a list of (index_tuple, seed) with seed None for
        the corners (the first request) and the scipy fit's prediction (s) for every later point, one
        point per request; send() it the measured values (s, or None for a failed point) in the same
        order.  After the n_points-th value it fits the surrogate and stops.  Bad axes, rule,
        settings or budget raise SurrogateError here, before anything is requested."""
        ax = _axes(axes)
        shape = tuple(len(a) for a in ax)
        n = self._n_points(shape)
        cands = self._candidates()
        self._fitted = False
        return self._run(ax, shape, n, cands)

    def _run(self, axes, shape, n, cands):
        corner_list = corners(shape)
        corner_set = set(corner_list)
        req = [(i, None) for i in corner_list]
        got = yield req
        idxs = list(corner_list)
        vals = self._values(req, got, axes)
        history = []
        while len(idxs) < n:
            st = self._state(axes, shape, idxs, np.array(vals), cands, corner_set)
            idx, score = self._next(axes, shape, st, set(idxs))
            seed = float(st["scipy"][idx])
            history.append({"index": idx, "rule": self.rule, "score": score,
                            "score_unit": "s" if self.rule == "disagreement" else "s per (log s)^2",
                            "offset_s": st["offset"], "kernel": st["kernel"], "n_sampled_before": len(idxs),
                            "scipy_pred_s": seed, "gp_pred_s": float(st["gp"][idx]),
                            "gp_std_s": float(st["gp_std"][idx])})
            req = [(idx, seed)]
            got = yield req
            vals.extend(self._values(req, got, axes))
            idxs.append(idx)
        st = self._state(axes, shape, idxs, np.array(vals), cands, corner_set)
        dis = np.abs(st["scipy"] - st["gp"])
        at = tuple(int(v) for v in np.unravel_index(int(np.argmax(dis)), shape))
        self.axes_ = [a.copy() for a in axes]
        self.shape_ = shape
        self.sampled_ = list(idxs)
        self.values_ = list(vals)
        self.offset_ = st["offset"]
        self.kernel_ = st["kernel"]
        self.loo_ = st["loo"]
        self.history_ = history
        self.check_ = {"gp_pred": st["gp"], "gp_std": st["gp_std"], "disagreement": dis,
                       "max_disagreement_s": float(dis[at]), "at": at}
        self._coords = st["coords"]
        self._scale = st["scale"]
        self._rbf = st["rbf"]
        self._fitted = True

    def fit(self, axes, measure: Callable[[list], list]) -> "TableSurrogate":
        """Drive steps(): measure(requests) -> values (s, or None for a failed point), same order."""
        gen = self.steps(axes)
        req = next(gen)
        while True:
            try:
                req = gen.send(measure(req))
            except StopIteration:
                return self

    def _check_fitted(self):
        if not getattr(self, "_fitted", False):
            raise SurrogateError("not fitted: call fit() or run steps() to the end first")

    def predict(self, X) -> np.ndarray:
        """Values (s) at X, an array (n, d) of slews (s), d the number of axes (for a 1-D table an
        array (n,) is taken as (n, 1)).  A slew outside [first, last] of its axis raises OutOfGrid."""
        self._check_fitted()
        d = len(self.axes_)
        try:
            X = np.asarray(X, dtype=float)
        except (TypeError, ValueError):
            raise SurrogateError(f"predict: X is not an array of numbers: {X!r}") from None
        if X.ndim == 1 and d == 1:
            X = X.reshape(-1, 1)
        if X.ndim != 2 or X.shape[1] != d:
            raise SurrogateError(f"predict: X must have shape (n, {d}), has {X.shape}")
        if not np.all(np.isfinite(X)):
            bad = np.argwhere(~np.isfinite(X))[0]
            raise SurrogateError(f"predict: row {bad[0]} index_{bad[1] + 1} = {float(X[bad[0], bad[1]])!r} "
                                 "is not finite")
        for k, a in enumerate(self.axes_):
            col = X[:, k]
            out = np.nonzero((col < a[0]) | (col > a[-1]))[0]
            if out.size:
                r = int(out[0])
                raise OutOfGrid(f"index_{k + 1}: {float(col[r])!r} s (row {r}) is outside the grid "
                                f"[{float(a[0])!r}, {float(a[-1])!r}] s")
        if X.shape[0] == 0:
            return np.zeros(0)
        return self._scale.back(self._rbf(self._coords(X)))

    def predict_grid(self) -> np.ndarray:
        """The whole table on the grid (shape shape_), in s."""
        self._check_fitted()
        idx = list(np.ndindex(*self.shape_))
        X = self._points(self.axes_, idx)
        return self.predict(X).reshape(self.shape_)


# ------------------------------------------------------------------------------------------------
# the held-out gate

def _limit(kind: str, direct: np.ndarray, rel: float, abs_s: float, removal_s: float) -> np.ndarray:
    if kind == "removal":
        return np.full(direct.shape, removal_s)
    return np.maximum(rel * np.abs(direct), abs_s)


def _sampled(sampled, shape) -> set[tuple]:
    if sampled is None or isinstance(sampled, (str, bytes)):
        raise SurrogateError(f"sampled {sampled!r}: expected the list of index tuples the fit saw")
    try:
        items = list(sampled)
    except TypeError:
        raise SurrogateError(f"sampled {sampled!r}: expected the list of index tuples the fit saw") from None
    if not items:
        raise SurrogateError("sampled is empty: a fit always sees at least the grid's corners, "
                             "so the record of what it saw is missing")
    out = set()
    for it in items:
        if isinstance(it, (str, bytes)):
            raise SurrogateError(f"sampled index {it!r}: not a tuple of integers")
        try:
            t = tuple(it)
        except TypeError:
            raise SurrogateError(f"sampled index {it!r}: not a tuple of integers") from None
        if len(t) != len(shape) or any(isinstance(v, bool) or not isinstance(v, numbers.Integral) for v in t):
            raise SurrogateError(f"sampled index {it!r}: not a tuple of {len(shape)} integers")
        t = tuple(int(v) for v in t)
        if any(not 0 <= v < n for v, n in zip(t, shape)):
            raise SurrogateError(f"sampled index {t}: outside the grid of shape {shape}")
        out.add(t)
    return out


def held_out_gate(direct, predicted, sampled: Iterable, kind: str, *, rel: float = REL_LIMIT,
                  abs_s: float = ABS_FLOOR_S, removal_s: float = REMOVAL_LIMIT_S) -> dict:
    """Compare predicted with direct at every grid point not in sampled.

    Limit per point: removal removal_s (3 ps) absolute; every other kind max(rel * |direct|, abs_s)
    (5 %, 2 ps); the keywords exist so that a spec can state them, their defaults are these.  Met iff every
    held-out point has |predicted - direct| <= its limit.  "worst" is the held-out point with the
    largest error / limit (ties: the first in C order).  A check that cannot run (NaN or inf at a
    held-out point, shapes that differ, a sampled index that is not a grid index, no held-out point)
    raises SurrogateError: it never passes."""
    if kind not in KINDS:
        raise SurrogateError(f"kind {kind!r}: expected one of {', '.join(KINDS)}")
    for name, v in (("rel", rel), ("abs_s", abs_s), ("removal_s", removal_s)):
        if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v) or v <= 0:
            raise SurrogateError(f"{name} {v!r}: a limit must be a finite number > 0")
    try:
        d = np.asarray(direct, dtype=float)
        p = np.asarray(predicted, dtype=float)
    except (TypeError, ValueError):
        raise SurrogateError("direct and predicted must be arrays of numbers (s)") from None
    if d.ndim == 0 or d.size == 0:
        raise SurrogateError(f"direct: not a table (shape {d.shape})")
    if d.shape != p.shape:
        raise SurrogateError(f"shape mismatch: direct {d.shape}, predicted {p.shape}")
    seen = _sampled(sampled, d.shape)
    held = np.ones(d.shape, dtype=bool)
    for t in seen:
        held[t] = False
    n_held = int(held.sum())
    if n_held == 0:
        raise SurrogateError("no held-out point: every grid point was sampled, nothing to check")
    for name, a in (("direct", d), ("predicted", p)):
        bad = held & ~np.isfinite(a)
        if bad.any():
            t = tuple(int(v) for v in np.argwhere(bad)[0])
            raise SurrogateError(f"{name} at held-out point {t} is {float(a[t])!r}: the check cannot run")
    err = np.abs(p - d)
    lim = _limit(kind, d, float(rel), float(abs_s), float(removal_s))
    ratio = np.where(held, err / lim, -np.inf)
    c = int(np.argmax(ratio.ravel()))          # first maximum in C order
    w = tuple(int(v) for v in np.unravel_index(c, d.shape))
    met = bool(np.all(err[held] <= lim[held]))
    dw = float(d[w])
    return {"met": met, "kind": kind, "held_out": n_held,
            "worst_abs_s": float(err[w]),
            "worst_rel": (float(err[w]) / abs(dw)) if dw != 0 else None,
            "worst_limit_s": float(lim[w]), "worst_index": w, "worst_ratio": float(ratio[w])}


def judge_tables(results: dict) -> dict:
    """{table name: held_out_gate result} -> {"met": every table met, "missed": names not met (in the
    dict's order), "tables": count, "worst_table": name of the largest worst_ratio, "worst_ratio"}."""
    if not isinstance(results, dict):
        raise SurrogateError("results: expected a dict of table name -> held_out_gate result, "
                             f"got {type(results).__name__}")
    if not results:
        raise SurrogateError("results is empty: no table was checked")
    missed = []
    worst_name, worst_ratio = None, -math.inf
    for name, g in results.items():
        if not isinstance(g, dict) or not isinstance(g.get("met"), bool):
            raise SurrogateError(f"table {name!r}: not a held_out_gate result (no boolean 'met')")
        if not g["met"]:
            missed.append(name)
        r = g.get("worst_ratio")
        if isinstance(r, (int, float)) and r > worst_ratio:
            worst_name, worst_ratio = name, float(r)
    return {"met": not missed, "missed": missed, "tables": len(results),
            "worst_table": worst_name, "worst_ratio": worst_ratio if worst_name is not None else None}
