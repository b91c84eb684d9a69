"""make model: the fitted model at every corner, and the records too long for CI (5 C steps, 300 offset draws)."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lortherm import fit as two_point

from . import model

CONFIG = "signoff/lortherm-pwm.toml"
CORNERS = ("tt", "slow", "fast")
RUNS = Path("build/signoff/lortherm-pwm.sim.model/spec/model")
OUT = Path("build/model")
SWEEP = list(range(0, 130, 5))
DRAWS = 300


def fitted(corner):
    path = OUT / "fitted" / f"{corner}.json"
    if not path.is_file():
        raise RuntimeError(f"no fitted model at {corner} ({path}): the model bench did not finish there")
    return json.loads(path.read_text())


def at(params, temp):
    """Parameters at any temperature from the fitted ones, with the model's own search."""
    return dict(model.at({int(key): value for key, value in params.items()}, temp), HOLD_CODE=-1)


def sweep(corner, params):
    """D and the locked code in 5 C steps, each with the model's own search."""
    runs = model.frontend.side_by_side(lambda t: model.simulate(at(params, t), OUT / corner / f"sweep_t{t}"), SWEEP, 4)
    duty = [run["d_pct"] for run in runs]
    worst, residuals = two_point.residual(SWEEP, duty)
    return {"temps": SWEEP, "d_pct": duty, "codes": [run["trim_code"] for run in runs],
            "residual_c": residuals, "worst_c": worst}


def draws(params, sigma, temp=27):
    """Calibration over offset draws of a fixed seed: locked code and the residual it leaves."""
    base = at(params, temp)
    offsets = np.random.default_rng(1).normal(0.0, sigma, DRAWS)

    def one(index):
        run = model.simulate(dict(base, VOS=float(offsets[index])), OUT / "draws" / f"d{index}")
        code = run["trim_code"]
        return code, abs(offsets[index] + (code - 31.5) * base["STEP"])

    results = model.frontend.side_by_side(one, range(DRAWS), 4)
    return {"sigma_v": sigma, "offsets": offsets.tolist(), "codes": [r[0] for r in results],
            "residual_v": [r[1] for r in results], "step_v": base["STEP"]}


def untrimmed_sigma(build=Path("build")):
    """Sigma of the offset before trim over the mismatch seeds of the last sign-off run."""
    logs = sorted((build / "signoff/lortherm-pwm/spec/offset").glob("tt_sample_*/run.log"))
    samples = []
    for log in logs:
        found = re.search(r"(?m)^untrimmed_mv\s*=\s*([-+0-9.eE]+)", log.read_text())
        if not found:
            raise RuntimeError(f"{log} holds no untrimmed_mv")
        samples.append(float(found[1]) * 1e-3)
    if len(samples) < 30:
        raise RuntimeError(f"{len(samples)} mismatch seeds of the offset bench under {build}, not 30: "
                           "run make test (or signoff run) first, or give --sigma-mv")
    return float(np.std(samples, ddof=1))


def table(corner, data):
    print(f"\n{corner}: model against the whole front end, parameters from block runs")
    print(f"{'T (C)':>6} {'VBE1 (V)':>9} {'dVBE (mV)':>9} {'IC1 (nA)':>8} {'CL1 (fF)':>8} {'CL2 (fF)':>8} "
          f"{'TD1 (ns)':>9} {'TD2 (ns)':>9} {'LSB (uV)':>9} {'code':>5} {'D model':>9} {'D trans.':>9} {'error pp':>9}")
    rows = [(str(t), data["params"][str(t)]) for t in model.TEMPERATURES] + [(str(model.UNFITTED), data["unfitted"])]
    for temp, params in rows:
        transistors = data["transistors"][temp]
        held = model.simulate(dict(params, HOLD_CODE=transistors["code"]), OUT / corner / f"held_t{temp}")
        run = data["runs"].get(temp)
        vbe1 = f"{run['vbe1']:9.4f}" if run else f"{'-':>9}"
        dvbe = f"{1e3 * run['dvbe']:9.3f}" if run else f"{'-':>9}"
        print(f"{temp:>6} {vbe1} {dvbe} {1e9 * params['IC1']:8.3f} {1e15 * params['CL1']:8.1f} "
              f"{1e15 * params['CL2']:8.1f} {1e9 * params['TD1']:9.1f} {1e9 * params['TD2']:9.1f} "
              f"{1e6 * params['STEP']:9.1f} {transistors['code']:5d} {held['d_pct']:9.4f} "
              f"{transistors['d_pct']:9.4f} {held['d_pct'] - transistors['d_pct']:9.4f}")


def main():
    # each signoff sim empties the bench's run folder, so the fit is kept after each corner
    if "--fitted" not in sys.argv:
        (OUT / "fitted").mkdir(parents=True, exist_ok=True)
        for corner in CORNERS:
            done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner])
            if done.returncode:
                raise RuntimeError(f"signoff sim of the model bench failed at {corner}")
            shutil.copy(RUNS / corner / "params.json", OUT / "fitted" / f"{corner}.json")
    records = {}
    for corner in CORNERS:
        data = fitted(corner)
        table(corner, data)
        records[corner] = sweep(corner, data["params"])
        print(f"{corner}: two-point residual in 5 C steps, worst {records[corner]['worst_c']:.3f} C (model)")
    given = [word.split("=", 1)[1] for word in sys.argv[1:] if word.startswith("--sigma-mv=")]
    builds = [Path(word.split("=", 1)[1]) for word in sys.argv[1:] if word.startswith("--build=")]
    sigma = float(given[0]) * 1e-3 if given else untrimmed_sigma(*builds)
    records["draws"] = draws(fitted("tt")["params"], sigma)
    residual = np.array(records["draws"]["residual_v"])
    origin = "given" if given else "from the last sign-off run's 30 seeds"
    print(f"\ntt, 27 C: {DRAWS} offset draws, sigma {1e3 * sigma:.3f} mV {origin}: "
          f"residual at most {1e3 * residual.max():.4f} mV, {np.sum(residual > 0.2e-3)} above 0.2 mV (model)")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "records.json").write_text(json.dumps(records, indent=1))
    print(f"records in {OUT / 'records.json'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, model.frontend.SimulationError) as error:
        print(f"make model: {error}", file=sys.stderr)
        sys.exit(1)
