import json
import sys

import model_fit
from model_runs import config, run_folder
from runs import ROOT, RunError, fresh, main, revision, signoff_sim

OUT = "build/model/params"
TARGET = ROOT / "model" / "gentle_tank_params.svh"


def body():
    folder = fresh(OUT)
    path = config(folder, {"model_typical": ""})
    command, status, _ = signoff_sim(path, ["model_typical"], f"{OUT}/run", ["tt"], jobs=1,
                                     log=f"{OUT}/sim.log")
    if status:
        raise RunError(f"signoff sim exited with {status}, see {OUT}/sim.log")
    fit = run_folder(f"{OUT}/run", "model_typical", "tt") / "model_fit.json"
    try:
        p = json.loads(fit.read_text())
        model_fit.check_params(p)
    except (OSError, ValueError, KeyError, model_fit.FitError) as exc:
        raise RunError(f"{fit}: {exc}") from None
    model_fit.write_params(TARGET, p, f"make model-params (scripts/model_params.py) on {revision()}\n"
                           f"from the run `{command}`")
    print(f"wrote {TARGET.relative_to(ROOT)} from {fit.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(body))
