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
        uniform = all(np.allclose(np.diff(a), a[1] - a[0], rtol=1e-6) for a in self.axes)
        if not uniform:
            raise ValueError("table axes must be uniform")

    def __call__(self, *x: float) -> float:
        """Multilinear interpolation at one point (clamped to the grid)."""
        u = (np.asarray(x, float) - self._lo) / self._step
        u = np.clip(u, 0.0, self._n - 1 - 1e-9)
        i = u.astype(int)
        f = u - i
        v = self.values
        d = len(x)
        if d == 2:
            a = v[i[0], i[1]] * (1 - f[1]) + v[i[0], i[1] + 1] * f[1]
            b = v[i[0] + 1, i[1]] * (1 - f[1]) + v[i[0] + 1, i[1] + 1] * f[1]
            return float(a * (1 - f[0]) + b * f[0])
        if d == 3:
            c = v[i[0]:i[0] + 2, i[1]:i[1] + 2, i[2]:i[2] + 2]
            c = c[0] * (1 - f[0]) + c[1] * f[0]
            c = c[0] * (1 - f[1]) + c[1] * f[1]
            return float(c[0] * (1 - f[2]) + c[1] * f[2])
        if d == 1:
            return float(v[i[0]] * (1 - f[0]) + v[i[0] + 1] * f[0])
        raise ValueError(f"{d}-D tables are not supported")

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
