#!/usr/bin/env python3
"""Record-only command bench: the channel's delays over a range of overdrives at codes 0, 16 and 31.

It fills in the model bench's edges deck with more overdrives, one ngspice process a code, and
prints each code's trip points and delays as the deck names them.
"""

import importlib.util
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CODES = [0, 16, 31]
OVERDRIVES_MV = [1, 2, 5, 10, 20, 50]

specification = importlib.util.spec_from_file_location("model", ROOT / "tb" / "model.py")
model = importlib.util.module_from_spec(specification)
specification.loader.exec_module(model)


def one_code(folder, code):
    # The law's code is kept out of CODES, so every code gets OVERDRIVES.
    replacements = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT,
                    "PDK_ROOT": os.environ["PDK_ROOT"], "WINDOW": model.WINDOW, "CODES": code,
                    "LAW_CODE": model.LAW_CODE, "OVERDRIVES": " ".join(map(str, OVERDRIVES_MV)),
                    "LAW_OVERDRIVES": " ".join(map(str, OVERDRIVES_MV))}
    names = ["edges_done", f"rise_v_c{code}", f"fall_v_c{code}"]
    names += [f"tpd_{edge}_ns_{overdrive}mv_c{code}" for edge in ("rise", "fall") for overdrive in OVERDRIVES_MV]
    values = model.simulate("edges.sp", folder / f"code{code}", replacements, names)
    for name in (f"rise_v_c{code}", f"fall_v_c{code}"):
        if abs(values[name]) > 0.99 * model.WINDOW:
            raise model.ModelError(f"{name} = {values[name]} V lies at the edge of the search window")
    return values


def main():
    if model.LAW_CODE in CODES:
        raise model.ModelError(f"code {model.LAW_CODE} is the edges deck's law code")
    folder = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=len(CODES)) as pool:
        results = list(pool.map(lambda code: one_code(folder, code), CODES))
    for code, values in zip(CODES, results):
        print(f"rise_mv_c{code} = {1e3 * values[f'rise_v_c{code}']:.4f}")
        print(f"fall_mv_c{code} = {1e3 * values[f'fall_v_c{code}']:.4f}")
        for edge in ("rise", "fall"):
            for overdrive in OVERDRIVES_MV:
                name = f"tpd_{edge}_ns_{overdrive}mv_c{code}"
                print(f"{name} = {values[name]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except model.ModelError as error:
        print(f"overdrive: {error}", file=sys.stderr)
        sys.exit(1)
