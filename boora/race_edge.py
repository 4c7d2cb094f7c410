# BOORA dips at the end of the release time

import re
import subprocess
import sys

CONFIG = "signoff/boora.toml"
CASES = (("slow_cold", -40), ("slow_cold", 105), ("sf_cold", -40), ("sf_cold", 105))
DWELL = "1.5u"
COARSE_NS = range(1000, 8001, 50)
FINE_STEP_NS = 2
FINE_SPAN_NS = 60
LOWEST_V = 1.56
FINAL_V = 1.6

LINE = re.compile(r"race \S+ after=(\d+)n .*releases=([\d.e+-]+), falls=([\d.e+-]+), "
                  r"release_v=([\d.e+-]+), end_v=([\d.e+-]+)")


def sweep(corner, temp, arrivals, folder):
    command = ["signoff", "sim", CONFIG, "race", "--corner", corner, "--at", f"temp={temp}",
               "--at", f"dwell={DWELL}", "--at", "after=" + ",".join(f"{ns}n" for ns in arrivals),
               "--out", folder]
    result = subprocess.run(command, capture_output=True, text=True)
    runs = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            arrival, releases, falls, release_v, end_v = match.groups()
            runs[int(arrival)] = (int(float(releases)), float(release_v), float(end_v))
    missing = set(arrivals) - set(runs)
    if missing:
        sys.exit(f"race-edge: {len(missing)} runs at {corner}, {temp} C gave no figures; see {folder}")
    return runs


def edges(runs):
    arrivals = sorted(runs)
    return [first for first, second in zip(arrivals, arrivals[1:]) if runs[first][0] != runs[second][0]]


def wrong(run):
    releases, release_v, end_v = run
    return release_v < LOWEST_V or end_v < FINAL_V


def main():
    misses = 0
    for corner, temp in CASES:
        # find where the count of releases changes
        print(f"race-edge: {corner}, {temp} C, arrivals every 50 ns", flush=True)
        runs = sweep(corner, temp, list(COARSE_NS), f"build/race-edge/{corner}_{temp}_coarse")

        # sweep each change in 2 ns steps
        for edge in edges(runs):
            fine = list(range(edge - FINE_SPAN_NS, edge + 50 + FINE_SPAN_NS + 1, FINE_STEP_NS))
            print(f"race-edge: {corner}, {temp} C, arrivals every 2 ns from {fine[0]} ns", flush=True)
            runs.update(sweep(corner, temp, fine, f"build/race-edge/{corner}_{temp}_{edge}"))

        # report the lowest release
        bad = sorted(arrival for arrival, run in runs.items() if wrong(run))
        lowest = min(runs, key=lambda arrival: runs[arrival][1])
        misses += len(bad)
        print(f"race-edge {corner} {temp} C: {len(runs)} runs, {len(bad)} below {LOWEST_V} V or ending low, "
              f"lowest release {runs[lowest][1]:.4f} V at {lowest} ns after 1.70 V", flush=True)
        for arrival in bad:
            releases, release_v, end_v = runs[arrival]
            print(f"race-edge   {arrival} ns: {releases} releases, lowest at {release_v:.4f} V, ends at {end_v:.3f} V")
    print(f"race-edge: {misses} runs below the release level in all")


if __name__ == "__main__":
    main()
