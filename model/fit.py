"""Fit the period model at tt from a run of the model bench: python3 -m model.fit RUN/model.json."""
import json
import sys

from model import period as pm


def main(path):
    with open(path) as fh:
        run = json.load(fh)
    if run.get("corner") != "tt":
        sys.exit(f"{path}: a run at {run.get('corner')!r}; the model is fitted at tt alone")
    kappa = pm.fit_kappa(run["params"], run["period_transistors"])
    with open(pm.FITTED, "w") as fh:
        json.dump({"corner": "tt", "kappa": round(kappa, 6), "params": run["params"]}, fh, indent=1)
        fh.write("\n")
    print(f"kappa = {kappa:.6g}, from {run['period_transistors'] * 1e12:.1f} ps on transistors at tt")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m model.fit RUN/model.json")
    main(sys.argv[1])
