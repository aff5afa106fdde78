#---------------------------------------------------------------
# recentre.py           line sizes of the networks, by search
#---------------------------------------------------------------
"""make recentre: a Nelder-Mead search over the networks' line lengths and DC blocks.

Each point simulates the whole LNA, with the extracted core, at the cases below and scores the gain of the slow die at 85 C
against the peak, slope, match, stability and noise targets. The search starts from the sizes in
cells/lna122_net.spice, stops after a fixed count of evaluations and prints the best sizes, which
are copied into the cell by hand."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import rfx, spicerun  # noqa: E402
from benches.corners import header, write_spiceinit  # noqa: E402
from benches.lna122_bench import fixture, levels_above_core  # noqa: E402

OUT = ROOT / "build/recentre"
EXTRACTED = ROOT / "build/extracted/lna122_core.spice"
EVALUATIONS = int(os.environ.get("RECENTRE_EVALUATIONS", "400"))
WORKERS = int(os.environ.get("RECENTRE_WORKERS", "4"))
FEED_RATIO = 4.3                  # the feed rows' 4, with a margin for the corners not searched

# cases: corner, code, temperature, supply, wide sweep for mu
CASES = [("slow", 0, 27, 2.5, True),
         ("slow", 7, 27, 2.5, False),
         ("tt", 0, 27, 2.5, True),
         ("fast", 0, 27, 2.5, True),
         ("fast", 7, 27, 2.5, False),
         ("slow", 0, 85, 2.375, False),
         ("fast", 7, -40, 2.5, False),
         ("highgain", 0, -40, 2.625, True)]

# feed cases: corner, code, temperature, supply; a stage's base impedance is highest at code 7
FEED_CASES = [("tt", 7, 27, 2.5), ("fast", 7, 85, 2.625), ("slow", 7, -40, 2.375)]

# searched sizes: instance, parameter, lower, upper; a line's lower bound is raised to its drawn
# route (layout/lna122_routes.toml, written by the drawn LNA's script)
PARAMS = [("XTesd", "deg", 30, 97), ("XTin", "deg", 5, 97), ("XCin", "w", 7, 20),
          ("XTf1", "deg", 60, 97), ("XTe1", "deg", 0.5, 12),
          ("XTl1", "deg", 5, 97), ("XCis", "w", 7, 20), ("XTis", "deg", 1, 40), ("XTis", "z0", 25, 60),
          ("XTf3", "deg", 30, 97), ("XTe3", "deg", 0.5, 12),
          ("XTl2", "deg", 5, 97), ("XTout", "deg", 5, 97)]
ROUTES = ROOT / "layout/lna122_routes.toml"


def route_bounds(path=ROUTES):
    """{instance: shortest drawable length in degrees at 122 GHz} of the drawn LNA's lines."""
    import tomllib
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SystemExit(f"recentre: no drawn routes in {path} ({exc}); run make layout-lna122")
    try:
        return {inst: float(entry["route_deg"]) for inst, entry in table.items()}
    except (KeyError, TypeError, ValueError, AttributeError) as exc:
        raise SystemExit(f"recentre: {path} is garbled ({exc!r})")


def read_sizes(text):
    sizes = []
    for inst, key, lo, hi in PARAMS:
        line = next(l for l in text.splitlines() if l.split()[:1] == [inst])
        value = re.search(rf"\b{key}=([0-9.eE+-]+)", line).group(1)
        sizes.append(float(value) * (1e6 if key == "w" else 1))
    return np.array(sizes)


def write_sizes(text, sizes):
    lines = text.splitlines()
    for (inst, key, lo, hi), value in zip(PARAMS, sizes):
        for i, line in enumerate(lines):
            if line.split()[:1] == [inst]:
                if key == "w":
                    line = re.sub(r"\bw=\S+ l=\S+", f"w={value:.1f}e-6 l={value:.1f}e-6", line)
                else:
                    line = re.sub(rf"\b{key}=\S+", f"{key}={value:.1f}", line)
                lines[i] = line
    return "\n".join(lines) + "\n"


def simulate(env, folder, case):
    corner, code, temp, vdd, wide = case
    name = f"{corner}_c{code}_{temp}"
    body = [f"sp lin 141 60e9 200e9", f"wrdata {name}_band.txt s_1_1 s_2_1 s_1_2 s_2_2"]
    if wide:
        body += ["sp lin 300 1e9 300e9", f"wrdata {name}_wide.txt s_1_1 s_2_1 s_1_2 s_2_2"]
    body += ["noise v(rfout) Vp1 lin 1 122e9 122e9", f"wrdata {name}_noise.txt inoise_spectrum"]
    levels = levels_above_core().replace(str(ROOT / "cells/lna122_net.spice"), str(folder / "lna122_net.spice"))
    deck = "\n".join([header(corner, temp, vdd), f".param code={code}",
                      f".include {EXTRACTED}", levels, fixture(),
                      "Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
                      ".control", *body, ".endc", ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    spicerun.run(folder / f"{name}.sp", folder, env=env)
    band = rfx.read_sp(folder / f"{name}_band.txt")
    s21 = rfx.db20(band.s[:, 1, 0])
    k = int(np.argmax(s21))
    i = rfx.at_frequency(band, 122e9)
    fig = {"gain": s21[i], "peak": band.f[k] / 1e9, "slope": (s21[i + 1] - s21[i - 1]) / 2,
           "s11": max(rfx.s11_db(band, 122e9), rfx.s11_db(band, 123e9))}
    f, vn2 = rfx.read_noise(folder / f"{name}_noise.txt")
    fig["nf"] = float(rfx.nf_db(vn2[0]))
    if wide:
        fig["mu"] = rfx.mu_min(rfx.read_sp(folder / f"{name}_wide.txt"))[0]
    return fig


def feed_deck(folder, case):
    """benches/feed.sp at one case, on the extracted core and the point's networks."""
    corner, code, temp, vdd = case
    local = {"cells/lna122_core.spice": str(EXTRACTED), "cells/lna122_net.spice": str(folder / "lna122_net.spice")}
    lines = [header(corner, temp, vdd), f".param code={code}"]
    for line in (ROOT / "benches/feed.sp").read_text().splitlines()[1:]:
        words = line.split()
        if words[:1] == [".param"] and "code={code}" in words:
            continue
        if words[:1] == [".include"]:
            line = f".include {local.get(words[1], ROOT / words[1])}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate_feed(env, folder, case):
    name = "feed_{}_c{}".format(*case[:2])
    (folder / f"{name}.sp").write_text(feed_deck(folder, case))
    _, figures = spicerun.run(folder / f"{name}.sp", folder, expect=["zfeed1_ratio", "zfeed3_ratio"], env=env)
    return {"feed1": figures["zfeed1_ratio"], "feed3": figures["zfeed3_ratio"]}


def prepare(folder, sizes):
    folder.mkdir(parents=True, exist_ok=True)
    net = (ROOT / "cells/lna122_net.spice").read_text()
    (folder / "lna122_net.spice").write_text(write_sizes(net, sizes))


def cost(figures):
    """Least is best: the slow die's gain at 85 C, with penalties for every missed target."""
    slow_hot = figures[("slow", 0, 85, 2.375, False)]
    total = -slow_hot["gain"]
    for case in CASES:
        fig = figures[case]
        corner, code, temp = case[:3]
        if temp == 27:
            total += 5 * max(0.0, 118.5 - fig["peak"], fig["peak"] - 129.5)
            total += 20 * max(0.0, -0.15 - fig["slope"])
        if "mu" in fig:
            total += 30 * max(0.0, 1.12 - fig["mu"])
    total += 2 * max(0.0, figures[("tt", 0, 27, 2.5, True)]["s11"] + 12.5)
    total += 2 * max(0.0, figures[("fast", 7, -40, 2.5, False)]["s11"] + 10.5)
    total += 2 * max(0.0, slow_hot["s11"] + 10.5)
    total += 0.5 * max(0.0, figures[("tt", 0, 27, 2.5, True)]["nf"] - 6.5)
    total += 3 * max(0.0, slow_hot["nf"] - 9.0)
    for case in FEED_CASES:
        for stage in ("feed1", "feed3"):
            total += 10 * max(0.0, FEED_RATIO - figures[case][stage])
    return total


def main():
    if not EXTRACTED.exists():
        raise SystemExit(f"recentre: no extracted core at {EXTRACTED}")
    OUT.mkdir(parents=True, exist_ok=True)
    env = write_spiceinit(OUT)
    net = (ROOT / "cells/lna122_net.spice").read_text()
    start = read_sizes(net)
    routes = route_bounds()
    lo = np.array([max(p[2], routes.get(p[0], 0.0)) if p[1] == "deg" else p[2] for p in PARAMS], float)
    start = np.maximum(start, lo)
    hi = np.array([p[3] for p in PARAMS], float)
    log = open(OUT / "search.log", "w")
    best = {"cost": np.inf}
    count = [0]

    def evaluate(u):
        sizes = lo + (hi - lo) * np.clip(u, 0, 1)
        count[0] += 1
        folder = OUT / f"point{count[0] % WORKERS}"
        prepare(folder, sizes)
        with ThreadPoolExecutor(WORKERS) as pool:
            figures = dict(zip(CASES, pool.map(lambda c: simulate(env, folder, c), CASES)))
            figures.update(zip(FEED_CASES, pool.map(lambda c: simulate_feed(env, folder, c), FEED_CASES)))
        if count[0] == 1:
            for case, fig in figures.items():
                print("start", case, " ".join(f"{k}={v:.3f}" for k, v in fig.items()), file=log, flush=True)
        value = cost(figures) + 10 * float(np.sum(np.clip(u - 1, 0, None) + np.clip(-u, 0, None)))
        line = f"{count[0]:4d} {value:8.3f} " + " ".join(f"{s:.1f}" for s in sizes)
        print(line, file=log, flush=True)
        if value < best["cost"]:
            best.update(cost=value, sizes=sizes, figures=figures)
            print(line, flush=True)
        return value

    # restart from the best point until the count is spent: Nelder-Mead stalls in a shrunken simplex
    u = (start - lo) / (hi - lo)
    while count[0] < EVALUATIONS:
        minimize(evaluate, u, method="Nelder-Mead",
                 options={"maxfev": EVALUATIONS - count[0], "xatol": 1e-3, "fatol": 1e-3})
        u = (best["sizes"] - lo) / (hi - lo)
    print("best sizes:")
    for (inst, key, _, _), value in zip(PARAMS, best["sizes"]):
        print(f"  {inst:6s} {key}={value:.1f}")
    for case, fig in best["figures"].items():
        print(" ", case[:4], " ".join(f"{k}={v:.3f}" for k, v in fig.items()))
    (OUT / "best.spice").write_text(write_sizes(net, best["sizes"]))


if __name__ == "__main__":
    main()
