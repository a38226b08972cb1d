"""The block figures that the loop model runs on, as the loop bench measures and saves them."""

from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from txpll.model import linear
from txpll.model.linear import ModelError

F_REF = 50e6
TARGET_RATIO = 20
FINE_CODES = (12, 24, 36)


def save_inputs(path, measured, sources, f_noise):
    """The block figures and fitted noise that the model runs on, so the model can be rerun alone."""
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple, np.ndarray)):
            return [plain(item) for item in value]
        return float(value) if isinstance(value, (float, np.floating)) else value

    record = {"measured": plain({key: value for key, value in measured.items() if key != "seconds"}),
              "sources": [{"name": source.name, "a": source.a, "b": source.b,
                           "pole": None if source.pole == math.inf else source.pole} for source in sources],
              "f_noise": float(f_noise)}
    Path(path).write_text(json.dumps(record, indent=1))


def load_inputs(path):
    """Block figures and noise sources as save_inputs wrote them."""
    try:
        record = json.loads(Path(path).read_text())
        found = record["measured"]
        measured = {
            "scan": np.asarray(found["scan"], dtype=float),
            "chosen": {int(ratio): int(band) for ratio, band in found["chosen"].items()},
            "target": np.asarray(found["target"], dtype=float),
            "others": {int(ratio): np.asarray(values, dtype=float) for ratio, values in found["others"].items()},
            "step": float(found["step"]),
            "temperatures": {float(t): float(f) for t, f in found["temperatures"].items()},
            "temperatures_flat_body": {float(t): float(f)
                                       for t, f in found.get("temperatures_flat_body", {}).items()},
            "detector": {name: float(value) for name, value in found["detector"].items()},
        }
        sources = tuple(linear.NoiseSource(item["name"], item["a"], item["b"],
                                           math.inf if item["pole"] is None else item["pole"])
                        for item in record["sources"])
        f_noise = float(record["f_noise"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path} holds no usable model inputs ({error})") from None
    if TARGET_RATIO not in measured["chosen"] or measured["target"].size != 5 or not sources:
        raise ModelError(f"{path} lacks the target band's figures or the noise sources")
    return measured, sources, f_noise


def by_code(windows):
    """Frequencies at fine 12, 24 and 36 from a band deck's windows, which run 24, 12, 36."""
    return (float(windows[1]), float(windows[0]), float(windows[2]))
