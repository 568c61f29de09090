# ----------------------------------------------------------------------------
# rsm.py: quadratic response surfaces and worst-case vectors
# ----------------------------------------------------------------------------
"""Per-figure worst-case vectors from quadratic response surfaces.

The space is four process shifts, each in sigma units: NMOS threshold, NMOS
current factor, PMOS threshold and PMOS current factor. A shift of s moves
that group of the kit's corner parameters s/3 of the way from typical to the
slow corner (s > 0) or the fast corner (s < 0), so +-3 reaches the corner in
that group alone. A figure's surface is fitted over a central composite
design; its 3-sigma vector is the point on the sphere of radius 3 where the
surface is worst.
"""

import itertools
import re
from dataclasses import dataclass

import numpy as np
from scipy import optimize

AXES = ("nmos_vth", "nmos_current", "pmos_vth", "pmos_current")
RADIUS = 3.0

# corner parameters of sg13_lv, grouped by what they mostly move
THRESHOLD_PARAMETERS = ("vfbo", "dphibo", "dphibl", "dphibw", "dphiblw")
CURRENT_PARAMETERS = ("ctl", "rsw1", "muew", "themuo", "thesatl", "thesatw", "thesatlw",
                      "toxo", "toxovo", "cjorbot", "cjorsti", "cjorgat")


# ----------------------------------------------------------------------------
# design and fit
# ----------------------------------------------------------------------------
def central_composite(factors=len(AXES), alpha=None):
    """Rotatable design: 2^k corners, 2k axial points, a centre."""
    alpha = alpha or (2 ** factors) ** 0.25
    corners = [list(point) for point in itertools.product((-1.0, 1.0), repeat=factors)]
    axial = []
    for axis in range(factors):
        for sign in (-1.0, 1.0):
            point = [0.0] * factors
            point[axis] = sign * alpha
            axial.append(point)
    return np.array(corners + axial + [[0.0] * factors])


def quadratic_terms(points):
    """Columns 1, x_i, x_i x_j (i < j), x_i^2."""
    points = np.atleast_2d(points)
    count = points.shape[1]
    columns = [np.ones(len(points))]
    columns += [points[:, i] for i in range(count)]
    columns += [points[:, i] * points[:, j] for i in range(count) for j in range(i + 1, count)]
    columns += [points[:, i] ** 2 for i in range(count)]
    return np.column_stack(columns)


@dataclass
class Surface:
    coefficients: np.ndarray
    factors: int

    @classmethod
    def fit(cls, points, values):
        points = np.atleast_2d(np.asarray(points, dtype=float))
        terms = quadratic_terms(points)
        if terms.shape[0] < terms.shape[1]:
            raise ValueError(f"{terms.shape[0]} points cannot fit {terms.shape[1]} terms")
        coefficients, _, rank, _ = np.linalg.lstsq(terms, np.asarray(values, dtype=float), rcond=None)
        if rank < terms.shape[1]:
            raise ValueError("the design does not determine every quadratic term")
        return cls(coefficients, points.shape[1])

    def __call__(self, points):
        return quadratic_terms(points) @ self.coefficients

    def worst_vector(self, sign, radius=RADIUS, starts=24, seed=1):
        """Point on the sphere of radius where sign * surface is largest."""
        count = self.factors
        chance = np.random.default_rng(seed)
        best = None
        sphere = {"type": "eq", "fun": lambda x: np.dot(x, x) - radius ** 2}
        guesses = [row * radius for row in np.vstack([np.eye(count), -np.eye(count)])]
        guesses += [radius * vector / np.linalg.norm(vector) for vector in chance.normal(size=(starts, count))]
        for guess in guesses:
            found = optimize.minimize(lambda x: -sign * self(x)[0], guess, method="SLSQP",
                                      constraints=[sphere], options={"maxiter": 200, "ftol": 1e-10})
            if found.success and (best is None or found.fun < best.fun):
                best = found
        if best is None:
            raise RuntimeError("no worst-case vector found on the sphere")
        return best.x


# ----------------------------------------------------------------------------
# kit parameters of a vector
# ----------------------------------------------------------------------------
def corner_parameters(library_text, corner):
    """The .param values of one .LIB section of the kit's cornerMOSlv.lib."""
    match = re.search(rf"^\.LIB\s+{corner}\s*$(.*?)^\.ENDL", library_text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no section {corner}")
    values = {}
    for name, value in re.findall(r"^\s*\.param\s+(sg13g2_lv_\w+)\s*=\s*([-+0-9.eE]+)", match.group(1), re.M):
        values[name] = float(value)
    return values


def parameter_lines(vector, library_text):
    """.param overrides that place the die at vector (sigma units, AXES order)."""
    typical = corner_parameters(library_text, "mos_tt")
    slow = corner_parameters(library_text, "mos_ss")
    fast = corner_parameters(library_text, "mos_ff")
    shifts = dict(zip(AXES, vector))
    lines = []
    for device in ("nmos", "pmos"):
        for group, names in (("vth", THRESHOLD_PARAMETERS), ("current", CURRENT_PARAMETERS)):
            shift = shifts[f"{device}_{group}"]
            target = slow if shift >= 0 else fast
            for name in names:
                key = f"sg13g2_lv_{device}_{name}"
                value = typical[key] + abs(shift) / RADIUS * (target[key] - typical[key])
                lines.append(f".param {key}={value:.6g}")
    return lines
