"""The CSM model file: one JSON document per cell and corner, versioned.

Layout (all SI: V, A, F, s):
  format        "ifstac-csm"; version: FORMAT_VERSION
  cell, corner  {name, section, voltage, temperature, liberty}
  thresholds    the Liberty header's delay and slew thresholds (fractions)
  netlist_sha   sha256 of the subckt text the tables came from
  key           what the model was built from (rebuilt only when it changes)
  receivers     pin -> [{edge, state, v: [...], c: [...], cap: F}]   receiver C(V)
  arcs          [{pin, output, edge, timing_type, state, vint,
                  stages: [{node, inputs, table: {names, axes, values}, cap, miller}],
                  output_stage: {table, cap, miller, miller_v}, v0, v1, decks, fit_rms,
                  when, sdf_cond, states}]   one per arc, in its own state
  state_arcs    the same, one per other state group of an arc (ifstac.csm.states)
Each table's axes are node voltages; values are the current the cell pushes
into the table's last-named node.  `cap` is C(V) at CAP_KNOTS evenly spaced
knots from 0 to VDD (piecewise linear); `miller` maps a neighbour to its
coupling capacitance.  The output's Miller capacitance to Vint is
`miller_v`, C at the knots of V(output); `miller` is its mean.
"""
from __future__ import annotations

import hashlib
import json
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import InputError
from ..fileio import temp_beside
from .extract import ArcModel, Stage
from .tables import Table

FORMAT = "ifstac-csm"
FORMAT_VERSION = 2


@dataclass
class Receiver:
    pin: str
    edge: str                 # input edge
    state: str                # the `when` of the state it was measured in
    v: list[float]            # bin centres (V)
    c: list[float]            # C(V) (F)
    cap: float                # charge / VDD over the swing (F): Liberty's pin capacitance
    deck: str = ""


@dataclass
class CellModel:
    cell: str
    corner: dict
    thresholds: dict
    netlist_sha: str
    key: str
    receivers: list[Receiver] = field(default_factory=list)
    arcs: list[ArcModel] = field(default_factory=list)            # one per arc, in its own (quietest) state
    state_arcs: list[ArcModel] = field(default_factory=list)      # the arc's other state groups (ifstac.csm.states)

    def groups(self, pin: str, output: str, edge: str) -> list[ArcModel]:
        """The arc's models, one per state group: its own state's first."""
        return [a for a in self.arcs + self.state_arcs if (a.pin, a.output, a.edge) == (pin, output, edge)]

    def conditional(self, pin: str, output: str, edge: str) -> list[ArcModel]:
        """The arc's groups that the library writes as `when` groups (and SDF as COND IOPATHs):
        all of them where there are several and each has a condition, else none."""
        groups = self.groups(pin, output, edge)
        return groups if len(groups) > 1 and all(g.when for g in groups) else []

    def arc(self, pin: str, output: str, edge: str) -> ArcModel:
        for a in self.arcs:
            if (a.pin, a.output, a.edge) == (pin, output, edge):
                return a
        have = ", ".join(f"{a.pin}:{a.output}:{a.edge}" for a in self.arcs)
        raise InputError(f"{self.cell}: no arc {pin}:{output}:{edge} in the model (have {have})")

    def receiver(self, pin: str, edge: str, state: dict | None = None) -> Receiver:
        """The pin's receiver for this input edge, measured in `state` where there is one."""
        rs = [r for r in self.receivers if r.pin == pin and r.edge == edge]
        if not rs:
            raise InputError(f"{self.cell}: no receiver model for pin {pin} ({edge})")
        if state:
            want = "&".join(k if v else "!" + k for k, v in state.items())
            for r in rs:
                if r.state == want:
                    return r
        return rs[0]

    def pin_cap(self, pin: str, edge: str | None = None) -> float:
        rs = [r for r in self.receivers if r.pin == pin and (edge is None or r.edge == edge)]
        if not rs:
            raise InputError(f"{self.cell}: no receiver model for pin {pin}")
        return max(r.cap for r in rs)


def _arc_json(a: ArcModel) -> dict:
    return {
        "pin": a.pin, "output": a.output, "edge": a.edge, "pin_edge": a.pin_edge, "timing_type": a.timing_type,
        "vdd": a.vdd, "state": a.state, "vint": a.vint,
        "stages": [{"node": s.node, "inputs": s.inputs, "table": s.table.to_json(), "cap": s.cap,
                    "miller": s.miller, "deck": s.deck} for s in a.stages],
        "output_stage": {"table": a.out_table.to_json(), "cap": a.out_cap, "miller": a.out_miller,
                         "miller_v": a.out_miller_v},
        "v0": a.v0, "v1": a.v1, "decks": a.decks, "fit_rms": a.fit_rms, "tscale": a.tscale,
        "when": a.when, "sdf_cond": a.sdf_cond, "states": a.states,
    }


def _arc_from(cell: str, corner: str, d: dict) -> ArcModel:
    stages = [Stage(s["node"], s["inputs"], Table.from_json(s["table"]), s["cap"], s["miller"], s.get("deck", ""))
              for s in d["stages"]]
    o = d["output_stage"]
    return ArcModel(cell, corner, d["pin"], d["output"], d["edge"], d["pin_edge"], d["timing_type"], d["vdd"],
                    d["state"], d["vint"], stages, Table.from_json(o["table"]), o["cap"], o["miller"],
                    d["v0"], d["v1"], d["decks"], d.get("fit_rms", {}), o["miller_v"], d.get("tscale", 1.0),
                    d.get("when", ""), d.get("sdf_cond", ""), d.get("states", []))


def save(model: CellModel, path: Path) -> None:
    doc = {"format": FORMAT, "version": FORMAT_VERSION, "cell": model.cell, "corner": model.corner,
           "thresholds": model.thresholds, "netlist_sha": model.netlist_sha, "key": model.key,
           "units": {"voltage": "V", "current": "A", "capacitance": "F", "time": "s"},
           "receivers": [r.__dict__ for r in model.receivers],
           "arcs": [_arc_json(a) for a in model.arcs],
           "state_arcs": [_arc_json(a) for a in model.state_arcs]}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = temp_beside(path)
    tmp.write_text(json.dumps(doc, indent=None, separators=(",", ":")))
    os.replace(tmp, path)


def load(path: Path) -> CellModel:
    """The model file; its tables come from the binary copy beside it (<name>.npz, keyed on
    the JSON's sha256) when that copy is current, else from the JSON, and the copy is
    (re)written."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no model; run `ifstac build` first")
    raw = path.read_bytes()
    key = hashlib.sha256(raw).hexdigest()
    d = _load_binary(path, key)
    if d is None:
        try:
            d = json.loads(raw)
        except json.JSONDecodeError as e:
            raise InputError(f"{path}:{e.lineno}: not a model file ({e.msg})") from None
        _check_format(path, d)
        _save_binary(path, key, d)
    _check_format(path, d)
    corner = d["corner"]["name"]
    return CellModel(d["cell"], d["corner"], d["thresholds"], d["netlist_sha"], d["key"],
                     [Receiver(**r) for r in d["receivers"]], [_arc_from(d["cell"], corner, a) for a in d["arcs"]],
                     [_arc_from(d["cell"], corner, a) for a in d.get("state_arcs", [])])


def _check_format(path: Path, d: dict) -> None:
    if d.get("format") != FORMAT or d.get("version") != FORMAT_VERSION:
        raise InputError(f"{path}: model format {d.get('format')} v{d.get('version')}, expected {FORMAT} "
                         f"v{FORMAT_VERSION}; rebuild with `ifstac build`")


def binary_path(path: Path) -> Path:
    """The binary copy of a model file: the same name with .npz for .json (never committed)."""
    return path.with_name(path.name.removesuffix(".json") + ".npz")


def _tables(d: dict):
    """Every table dict of a model document, in a fixed order."""
    for a in d.get("arcs", []) + d.get("state_arcs", []):
        for s in a["stages"]:
            yield s["table"]
        yield a["output_stage"]["table"]


def _save_binary(path: Path, key: str, d: dict) -> None:
    """The document without its table values (JSON text) and the values as arrays, written to
    a temporary file and renamed.  A folder that cannot be written only loses the speed-up."""
    import copy
    doc = copy.deepcopy(d)
    arrays = {}
    for k, t in enumerate(_tables(doc)):
        arrays[f"t{k}"] = np.asarray(t.pop("values"), float)
    out = binary_path(path)
    tmp = temp_beside(out)
    try:
        with open(tmp, "wb") as fh:
            np.savez(fh, key=np.array(key), doc=np.array(json.dumps(doc)), **arrays)
        os.replace(tmp, out)
    except OSError:
        tmp.unlink(missing_ok=True)


def _load_binary(path: Path, key: str) -> dict | None:
    out = binary_path(path)
    if not out.is_file():
        return None
    try:
        with np.load(out, allow_pickle=False) as z:
            if str(z["key"]) != key:
                return None
            d = json.loads(str(z["doc"]))
            for k, t in enumerate(_tables(d)):
                t["values"] = z[f"t{k}"]
    except (OSError, ValueError, KeyError):
        return None
    return d


def model_path(build: Path, cell: str, corner: str, view=None) -> Path:
    """BUILD/models/<cell>_<corner>.csm.json; <cell>_<corner>_ext.csm.json in the extracted view."""
    return Path(build) / "models" / f"{cell}_{corner}{view.model_suffix if view else ''}.csm.json"

