"""Model at the corner's own temperature: block runs there alone, against one whole-front-end run."""

import json
import math
import os
from pathlib import Path

from . import frontend, model


def params_at(temp, run):
    """The model's parameters from one temperature's block runs; VBE1(T) is pinned to the run's VBE1."""
    kelvin = temp + 273.15
    return dict(model.local(run), TEMP_C=temp, TR=kelvin, VG0=1.17, VBE1_R=run["vbe1"], ETA=0.0,
                RATIO=math.exp(run["dvbe"] / (model.K_OVER_Q * kelvin)))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model_corner"))
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))

    def work(kind):
        if kind == "whole":
            return model.whole(temp, folder / "whole")
        return model.blocks(temp, folder / "blocks", netlist)

    transistors, run = frontend.side_by_side(work, ["whole", "blocks"])
    params = params_at(temp, run)
    (folder / "params.json").write_text(json.dumps({"run": run, "transistors": transistors, "params": params},
                                                   indent=1, default=float))
    error = model.compare(params, transistors, folder, "corner")
    print(f"d_error_pp = {abs(error):.5f}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "model_corner")
