"""autozero at three corners, kickback and noise at one, on the extracted dm_comparator that try.sh
left in build/tries/TAG."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizer import sim

ROOT = Path.cwd()
tag = sys.argv[1]
folder = ROOT / "build" / "tries" / tag
JOBS = [("autozero", "tt_27C_1v80"), ("autozero", "ss_85C_1v98"), ("autozero", "fs_85C_1v98"),
        ("kickback", "tt_27C_1v80"), ("noise", "ss_0C_1v62")]
SHOWN = {"autozero": ["trip_difference_mv", "static_offset_mv", "dynamic_offset_mv", "ia_ua"],
         "kickback": ["kick_dynamic_uv", "kick_static_uv"], "noise": ["dm_noise_uv"]}


def run(job):
    name, corner = job
    process, temp, vdd = corner.split("_")
    nets = [folder / "dm_comparator.spice"] + ([ROOT / "netlist" / "sa_ci_cell.spice"] if name == "noise" else [])
    deck = sim.assemble((ROOT / "benches" / f"{name}.sp").read_text(), nets, process, float(temp[:-1]),
                        float(vdd[0] + "." + vdd[2:]))
    try:
        out = sim.run(deck, folder / f"{name}_{corner}")
    except sim.SimError as e:
        return name, corner, f"void: {str(e)[-100:]}"
    figures = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*(-?[\d.e+-]+)", out, re.M)}
    return name, corner, " ".join(f"{k}={figures[k]:.4g}" for k in SHOWN[name])


with ThreadPoolExecutor(len(JOBS)) as pool:
    for result in pool.map(run, JOBS):
        print(tag, *result)
