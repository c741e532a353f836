# ==============================================================================
# plots.py  datasheet plots from tt bench reruns
# ==============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNER  = "tt"
VIEW    = "tp_core extracted (C only), other blocks schematic"
WORKERS = 3
SIZE    = (6.0, 4.5)
DPI     = 100

ROOT = Path(__file__).resolve().parent.parent

MODES = {"full": "Full mode (20 MS/s)", "low": "Low mode (5 MS/s)"}

# The settling benches' steps, in the order of their edges
STEPS = ("unit 0 refp to refn", "units 0, 1 onto vcm", "units 0, 1 vcm to refn",
         "unit 0 refn to refp")

BLUE, ORANGE, GREEN, RED, GREY = "tab:blue", "tab:orange", "tab:green", "tab:red", "0.45"

plt.rcParams.update({
    "font.size":        8,
    "axes.titlesize":   9,
    "legend.fontsize":  7,
    "axes.grid":        True,
    "grid.color":       "0.88",
    "lines.linewidth":  1.2,
})


class PlotError(Exception):
    pass


# ==============================================================================
# Lines added to signoff's decks
# ==============================================================================
# Each block goes in just before its anchor line. The settle block prints
# each step's edge, final and time from the settling measure's own vectors.
SETTLE_LINES = """\
.control
set wr_singlescale
set wr_vecnames
wrdata settle.data vd
let plot_i = 0
while plot_i < length(tedge)
  let plot_t0 = tedge[plot_i]
  let plot_fin = settle_fin[plot_i]
  let plot_ns = 1e9*settle_times[plot_i]
  echo "plot_step = $&plot_t0 $&plot_fin $&plot_ns"
  let plot_i = plot_i + 1
end
.endc
"""

LOOP_LINES = """\
if $k = 0
  set wr_singlescale
  set wr_vecnames
  wrdata loop.data loop_dm loop_cm
  echo "plot_loop = $&loop_fudm $&loop_pmdm $&loop_fucm $&loop_pmcm"
end
"""

WAKE_LINES = """\
.control
set wr_singlescale
set wr_vecnames
wrdata wake.data vpd vready vres
let plot_first_ns = 1e9*(wake_t1 - wake_rel)
let plot_later_ns = 1e9*(wake_t2 - wake_rel)
echo "plot_wake = $&wake_rel $&plot_first_ns $&wake_v1 $&plot_later_ns $&wake_v2"
.endc
"""

ADDED = {
    "settle": (".end",                        SETTLE_LINES),
    "loop":   ("destroy $pdv $pdi $pcv $pci", LOOP_LINES),
    "wake":   (".end",                        WAKE_LINES),
}



# ==============================================================================
# Reruns
# ==============================================================================
def kind(bench):
    return bench.split("_")[0]


def run_folder(sim, bench):
    return sim / "spec" / bench / CORNER


def add_lines(deck, bench):
    anchor, lines = ADDED[kind(bench)]
    text = deck.read_text().splitlines(keepends=True)
    hits = [i for i, line in enumerate(text) if line.strip() == anchor]
    if anchor == ".end":
        hits = hits[-1:]
    if len(hits) != 1:
        raise PlotError(f"{bench}: '{anchor}' found {len(hits)} times in {deck}")
    at = hits[0]
    return "".join(text[:at]) + lines + "".join(text[at:])


def rerun(sim, bench):
    folder = run_folder(sim, bench)
    deck = folder / "run.sp"
    if not deck.exists():
        raise PlotError(f"{bench}: signoff wrote no deck ({deck})")
    (folder / "plot.sp").write_text(add_lines(deck, bench))

    # Without signoff's start-up file (hsa behaviour, the kit's scale) the
    # same deck gives other figures.
    env = {**os.environ, "SPICE_USERINIT_DIR": str((sim / "spice").resolve())}
    with open(folder / "plot.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise PlotError(f"{bench}: ngspice exited with {status}, see {folder / 'plot.log'}")


# ==============================================================================
# Logs
# ==============================================================================
ASSIGN = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")


def printed(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = ASSIGN.match(line)
        if not match:
            continue
        try:
            numbers = [float(word) for word in match.group(2).split()]
        except ValueError:
            continue
        values.setdefault(match.group(1), []).append(numbers)
    return values


def close(a, b, rel=1e-4):
    return math.isclose(a, b, rel_tol=rel, abs_tol=1e-15)


# ---- Rerun against signoff's run ---------------------------------------------
def check_rerun(sim, bench):
    folder = run_folder(sim, bench)
    first = printed(folder / "run.log")
    again = printed(folder / "plot.log")
    for name, values in first.items():
        if name not in again or len(again[name]) != len(values):
            raise PlotError(f"{bench}: the rerun did not print {name} as signoff's run did")
        for a, b in zip(values, again[name]):
            if len(a) != len(b) or not all(close(x, y) for x, y in zip(a, b)):
                raise PlotError(f"{bench}: {name} is {b} in the rerun and {a} in signoff's run")
    return again


def figure(values, name, bench):
    if name not in values:
        raise PlotError(f"{bench}: no {name} printed")
    return values[name][-1][0]


def rows(values, name, count, width, bench):
    found = values.get(name, [])
    if len(found) != count or any(len(row) != width for row in found):
        raise PlotError(f"{bench}: expected {count} lines '{name}' of {width} numbers, got {found}")
    return found


def table(path, columns):
    if not path.exists():
        raise PlotError(f"no waveform file {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or len(data) < 10:
        raise PlotError(f"{path}: {data.shape} where {columns} columns were expected")
    return data


# ==============================================================================
# Stamp
# ==============================================================================
def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout.strip()


def stamp():
    commit = git("rev-parse", "--short", "HEAD")
    # The pictures are outputs, so rewriting them does not mark the tree dirty.
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc/*.png"):
        commit += " + changes"
    return f"Made by make plots at {commit}, corner {CORNER}, view: {VIEW}"


def finish(fig, footer, path):
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    fig.text(0.01, 0.008, footer, fontsize=6.5, color=GREY)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


# ==============================================================================
# Settling
# ==============================================================================
def plot_settle(sim, bench, footer, path):
    mode = bench.split("_")[1]
    values = check_rerun(sim, bench)
    t_settle = figure(values, "t_settle_ns", bench)
    steps = rows(values, "plot_step", len(STEPS), 3, bench)
    data = table(run_folder(sim, bench) / "settle.data", 2)
    time, vd = data[:, 0], data[:, 1]

    worst = max(settle for _, _, settle in steps)
    if not close(worst, t_settle):
        raise PlotError(f"{bench}: steps settle in {worst} ns, the bench printed {t_settle} ns")

    span = 3.0 * t_settle
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for (edge, final, settle), name, colour in zip(steps, STEPS, (BLUE, ORANGE, GREEN, RED)):
        window = (time >= edge - 0.1 * span) & (time <= edge + span)
        after = 1e9 * (time[window] - edge)
        top.plot(after, vd[window], color=colour, label=f"{name}, final {final:+.4f} V")
        error = np.maximum(np.abs(vd[window] - final), 1e-7)
        bottom.semilogy(after, error, color=colour, label=f"{name}, 1 mV at {settle:.2f} ns")
        bottom.axvline(settle, color=colour, linestyle=":", linewidth=1)

    bottom.axhline(1e-3, color="k", linestyle="--", linewidth=0.8)
    bottom.text(1.0, 1e-3, " 1 mV", transform=bottom.get_yaxis_transform(),
                va="center", ha="left", fontsize=7)
    top.set_ylabel("outp - outn (V)")
    top.set_ylim(-1.0, 1.0)
    top.legend(loc="center right", fontsize=6)
    top.set_title(f"{MODES[mode]}: 1.6 V output steps, t_settle = {t_settle:.2f} ns")
    bottom.set_ylabel("|error| (V)")
    bottom.set_ylim(1e-5, 3)
    bottom.set_xlim(-0.1 * span, span)
    bottom.set_xlabel("time after the closing switch's gate drive (ns)")
    bottom.legend(loc="upper right")
    finish(fig, footer, path)


# ==============================================================================
# Loop gains
# ==============================================================================
def crossing(frequency, magnitude_db):
    below = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if len(below) == 0:
        return None
    i = below[0]
    x = np.log10(frequency[i:i + 2])
    return 10 ** np.interp(0.0, magnitude_db[i:i + 2][::-1], x[::-1])


def plot_loop(sim, bench, footer, path):
    mode = bench.split("_")[1]
    values = check_rerun(sim, bench)
    f_dm, pm_dm, f_cm, pm_cm = rows(values, "plot_loop", 1, 4, bench)[0]
    data = table(run_folder(sim, bench) / "loop.data", 5)
    frequency = data[:, 0]
    loops = {
        "differential": (data[:, 1] + 1j * data[:, 2], f_dm, pm_dm, BLUE),
        "common mode":  (data[:, 3] + 1j * data[:, 4], f_cm, pm_cm, ORANGE),
    }

    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for name, (loop, f_u, pm, colour) in loops.items():
        magnitude = 20 * np.log10(np.abs(loop))
        phase = np.degrees(np.unwrap(np.angle(loop)))

        # Marks use the bench's own measures; the data must agree with them.
        f_data = crossing(frequency, magnitude)
        if f_data is None or not close(f_data, f_u, 0.02):
            raise PlotError(f"{bench}: {name} crossover {f_data} Hz in the data, {f_u} Hz measured")
        phase_u = np.interp(np.log10(f_u), np.log10(frequency), phase)
        if abs(phase_u + 180 - pm) > 1.0:
            raise PlotError(f"{bench}: {name} margin {phase_u + 180} deg in the data, {pm} deg measured")

        label = f"{name}, {f_u / 1e6:.1f} MHz, PM {pm:.1f} deg"
        top.semilogx(frequency, magnitude, color=colour, label=label)
        bottom.semilogx(frequency, phase, color=colour, label=label)
        top.plot(f_u, 0, "o", color=colour, markersize=4)
        bottom.annotate("", xy=(f_u, pm - 180), xytext=(f_u, -180),
                        arrowprops=dict(arrowstyle="<->", color=colour, linewidth=1))
        # Each margin's label goes on the side away from the other crossover.
        right = f_u >= max(f_dm, f_cm)
        bottom.text(f_u * (1.15 if right else 1 / 1.15), pm / 2 - 180, f"{pm:.1f} deg",
                    color=colour, va="center", ha="left" if right else "right", fontsize=7)
        for axis in (top, bottom):
            axis.axvline(f_u, color=colour, linestyle=":", linewidth=1)

    top.axhline(0, color="k", linewidth=0.8)
    top.set_ylim(-60, 90)
    top.set_ylabel("|T| (dB)")
    top.set_title(f"{MODES[mode]}: return ratios at the held k = 0 point")
    top.legend(loc="lower left")
    bottom.axhline(-180, color="k", linestyle="--", linewidth=0.8)
    bottom.set_ylim(-300, 30)
    bottom.set_yticks(range(-270, 1, 90))
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlim(frequency[0], frequency[-1])
    bottom.set_xlabel("frequency (Hz)")
    finish(fig, footer, path)


# ==============================================================================
# Wake-up
# ==============================================================================
def plot_wake(sim, bench, footer, path):
    values = check_rerun(sim, bench)
    t_ready = figure(values, "t_ready_ns", bench)
    err_mv = figure(values, "err_mv", bench)
    release, first_ns, v_first, later_ns, v_later = rows(values, "plot_wake", 1, 5, bench)[0]
    data = table(run_folder(sim, bench) / "wake.data", 4)

    after = 1e9 * (data[:, 0] - release)
    window = after >= -100
    after = after[window]
    pd, ready_v, vres = data[window, 1], data[window, 2], data[window, 3]

    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                      gridspec_kw={"height_ratios": [1, 1.4]})
    top.plot(after, pd, color=GREY, label="pd")
    top.plot(after, ready_v, color=BLUE, label="ready")
    top.annotate("", xy=(t_ready, 0.9), xytext=(0, 0.9),
                 arrowprops=dict(arrowstyle="<->", color="k", linewidth=0.8))
    top.text(t_ready / 2, 1.0, f"release to ready {t_ready:.1f} ns", ha="center", va="bottom")
    top.set_ylim(-0.2, 2.1)
    top.set_ylabel("V")
    top.legend(loc="center right")
    top.set_title(f"{MODES['full']}: wake-up from power-down")

    bottom.plot(after, vres, color=BLUE, label="outp - outn")
    bottom.plot([first_ns, later_ns], [v_first, v_later], "o", color=ORANGE, markersize=4,
                label=f"first and fourth conversion, {err_mv:.3f} mV apart")
    bottom.set_ylabel("outp - outn (V)")
    bottom.set_ylim(-0.3, 1.0)
    bottom.set_xlim(after[0], after[-1])
    bottom.set_xlabel("time after pd release (ns)")
    bottom.legend(loc="upper left")
    for axis in (top, bottom):
        axis.axvline(0, color="k", linestyle=":", linewidth=1)
        axis.axvline(t_ready, color=BLUE, linestyle=":", linewidth=1)
    finish(fig, footer, path)


# ==============================================================================
# Main
# ==============================================================================
DRAW = {"settle": plot_settle, "loop": plot_loop, "wake": plot_wake}


def main(sim, staging, doc, benches):
    sim, staging, doc = Path(sim), Path(staging), Path(doc)
    for bench in benches:
        if kind(bench) not in DRAW:
            raise PlotError(f"no plot is drawn for bench {bench}")
    footer = stamp()

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for job in [pool.submit(rerun, sim, bench) for bench in benches]:
            job.result()

    # Every picture is drawn before any is copied, so a failure leaves doc/ as it was.
    staging.mkdir(parents=True, exist_ok=True)
    drawn = []
    for bench in benches:
        path = staging / f"{bench}.png"
        DRAW[kind(bench)](sim, bench, footer, path)
        drawn.append(path)
    for path in drawn:
        shutil.copy(path, doc / path.name)
        print(f"plots: {doc / path.name}  {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) < 5:
        sys.exit("usage: plots.py SIGNOFF_OUT STAGING DOC BENCH...")
    try:
        main(*sys.argv[1:4], sys.argv[4:])
    except PlotError as error:
        sys.exit(f"plots: error: {error}")
