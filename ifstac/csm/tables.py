"""Regular-grid tables and their multilinear interpolation (clamped at the grid's edges)."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass
class Table:
    """values[i, j, ...] at (axes[0][i], axes[1][j], ...); names name the axes."""
    names: list[str]
    axes: list[np.ndarray]
    values: np.ndarray
    unit: str = "A"

    def __post_init__(self):
        self.axes = [np.asarray(a, float) for a in self.axes]
        self.values = np.asarray(self.values, float)
        if self.values.shape != tuple(len(a) for a in self.axes):
            raise ValueError(f"table shape {self.values.shape} does not match axes {[len(a) for a in self.axes]}")
        self._lo = np.array([a[0] for a in self.axes])
        self._step = np.array([a[1] - a[0] for a in self.axes])
        self._n = np.array([len(a) for a in self.axes])
        self._lo_l = [float(a[0]) for a in self.axes]
        self._step_l = [float(a[1] - a[0]) for a in self.axes]
        self._n_l = [len(a) for a in self.axes]
        uniform = all(np.allclose(np.diff(a), a[1] - a[0], rtol=1e-6) for a in self.axes)
        if not uniform:
            raise ValueError("table axes must be uniform")

    @property
    def _vl(self) -> list:
        """The values as nested lists, for the scalar lookup below (made on first use)."""
        if getattr(self, "_vl_", None) is None:
            self._vl_ = self.values.tolist()
        return self._vl_

    def _cell(self, k: int, x: float) -> tuple[int, float]:
        u = (x - self._lo_l[k]) / self._step_l[k]
        top = self._n_l[k] - 1
        if u <= 0.0:
            return 0, 0.0
        if u >= top:
            return top - 1, 1.0
        i = int(u)
        return i, u - i

    def __call__(self, *x: float) -> float:
        """Multilinear interpolation at one point (clamped to the grid); plain floats for speed."""
        v = self._vl
        if len(x) == 2:
            i, f = self._cell(0, x[0])
            j, g = self._cell(1, x[1])
            a, b = v[i], v[i + 1]
            return ((a[j] * (1 - g) + a[j + 1] * g) * (1 - f) + (b[j] * (1 - g) + b[j + 1] * g) * f)
        if len(x) == 3:
            i, f = self._cell(0, x[0])
            j, g = self._cell(1, x[1])
            k, h = self._cell(2, x[2])
            out = 0.0
            for ii, wi in ((i, 1 - f), (i + 1, f)):
                for jj, wj in ((j, 1 - g), (j + 1, g)):
                    r = v[ii][jj]
                    out += wi * wj * (r[k] * (1 - h) + r[k + 1] * h)
            return out
        if len(x) == 1:
            i, f = self._cell(0, x[0])
            return v[i] * (1 - f) + v[i + 1] * f
        raise ValueError(f"{len(x)}-D tables are not supported")

    def many(self, pts: np.ndarray) -> np.ndarray:
        """Interpolate at many points (rows of pts)."""
        pts = np.atleast_2d(pts)
        u = np.clip((pts - self._lo) / self._step, 0.0, self._n - 1 - 1e-9)
        i = u.astype(int)
        f = u - i
        d = pts.shape[1]
        out = np.zeros(len(pts))
        for corner in range(2 ** d):
            w = np.ones(len(pts))
            idx = []
            for k in range(d):
                bit = (corner >> k) & 1
                w *= f[:, k] if bit else (1 - f[:, k])
                idx.append(i[:, k] + bit)
            out += w * self.values[tuple(idx)]
        return out

    def to_json(self) -> dict:
        return {"names": self.names, "axes": [[round(float(x), 9) for x in a] for a in self.axes],
                "unit": self.unit, "values": np.round(self.values, 15).tolist()}

    @classmethod
    def from_json(cls, d: dict) -> "Table":
        return cls(d["names"], [np.array(a) for a in d["axes"]], np.array(d["values"]), d.get("unit", "A"))
