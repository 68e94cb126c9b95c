import sys
import tkinter
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
MAP = ROOT / "design" / "reset_map.tcl"
PLOT = ROOT / "doc" / "reset_map.png"
COLOURS = {"ss": "tab:blue", "sf": "tab:orange", "fs": "tab:green"}


# The map is a Tcl file, so a Tcl interpreter reads it
def read_map(path):
    if not path.is_file():
        sys.exit(f"{path} can't be read; cedryn resetmap writes it")
    tcl = tkinter.Tcl()
    tcl.eval(f"source {{{path}}}")

    def get(*keys):
        return tcl.eval("dict get $reset_map " + " ".join(keys))

    def keys(*keys):
        return tcl.splitlist(tcl.eval("dict keys [dict get $reset_map " + " ".join(keys) + "]"))

    return tcl, get, keys


def main():
    tcl, get, keys = read_map(MAP)
    today = get("today")
    stage_ratio = (float(get("stage mrn w")) / float(get("stage mrn l"))) / (
        float(get("stage m2 w")) / float(get("stage m2 l")))
    published = float(get("published_ratio"))

    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4.2))
    for corner in keys("points"):
        widths, ratios, mrp = [], [], []
        for point in keys("points", corner):
            if point.startswith("reference"):
                continue
            base = f"points {corner} {point}"
            widths.append(float(get(base, "mrn m2_w")))
            ratios.append(float(get(base, "mrn ratio")))
            mrp.append(float(get(base, "mrp w_over_l")))
            if point == today:
                left.plot(widths[-1], ratios[-1], "o", color=COLOURS.get(corner), markersize=9,
                          markerfacecolor="none")
                right.plot(widths[-1], mrp[-1], "o", color=COLOURS.get(corner), markersize=9,
                           markerfacecolor="none")
        left.plot(widths, ratios, "-s", color=COLOURS.get(corner), label=corner)
        right.plot(widths, mrp, "-s", color=COLOURS.get(corner), label=corner)

    m2_length = get("stage m2 l")
    left.axhline(published, color="grey", linestyle="--", label=f"published {published:g}, comparison only")
    left.axhline(stage_ratio, color="black", linestyle=":", label=f"today's stage, {stage_ratio:.3g}")
    left.set_yscale("log")
    left.set_xlabel(f"M2 W (um), L = {m2_length} um")
    left.set_ylabel("least MRN W/L over M2 W/L")
    left.set_title("MRN hang boundary, 0.9 V, -40 C")
    left.legend(fontsize=8)

    mrp_own = float(get("stage mrp w")) / float(get("stage mrp l"))
    right.axhline(mrp_own, color="black", linestyle=":", label=f"today's stage, {mrp_own:.3g}")
    right.set_xlabel(f"M2 W (um), L = {m2_length} um")
    right.set_ylabel("least MRP W/L")
    right.set_title("MRP period boundary at Ictrl,max, 0.9 V, -40 C")
    right.legend(fontsize=8)

    figure.text(0.01, 0.01, "python3 tools/plot_reset_map.py, from design/reset_map.tcl (cedryn resetmap); "
                "circles mark today's M2", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(PLOT, dpi=110)
    print(f"wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
