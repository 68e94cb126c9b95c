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
    m2_length = float(get("stage m2 l"))
    own_m1 = (float(get("stage m1 w")), float(get("stage m1 l")))

    # Only the series at the netlist's M2 L are drawn, one line for each M1; the
    # single points at other lengths stand in the note's tables
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4.2))
    for corner in keys("points"):
        series = {}
        for point in keys("points", corner):
            if not point.startswith("main_"):
                continue
            base = f"points {corner} {point}"
            if abs(float(get(base, "mrn m2_l")) - m2_length) > 1e-9:
                continue
            m1 = (float(get(base, "mrn m1_w")), float(get(base, "mrn m1_l")))
            series.setdefault(m1, []).append((float(get(base, "mrn m2_w")), float(get(base, "mrn ratio")),
                                              float(get(base, "mrp w_over_l")), point == today))
        for m1, rows in sorted(series.items()):
            rows.sort()
            widths = [row[0] for row in rows]
            style = "-s" if m1 == own_m1 else "--^"
            label = f"{corner}, M1 {m1[0]:g}/{m1[1]:g}"
            left.plot(widths, [row[1] for row in rows], style, color=COLOURS.get(corner), label=label)
            right.plot(widths, [row[2] for row in rows], style, color=COLOURS.get(corner), label=label)
            for width, ratio, mrp, own in rows:
                if own:
                    left.plot(width, ratio, "o", color=COLOURS.get(corner), markersize=9, markerfacecolor="none")
                    right.plot(width, mrp, "o", color=COLOURS.get(corner), markersize=9, markerfacecolor="none")

    left.axhline(published, color="grey", linestyle="--", label=f"published {published:g}, comparison only")
    left.axhline(stage_ratio, color="black", linestyle=":", label=f"today's stage, {stage_ratio:.3g}")
    left.set_yscale("log")
    left.set_xlabel(f"M2 W (um), L = {m2_length:g} um")
    left.set_ylabel("least MRN W/L over M2 W/L")
    left.set_title("MRN hang boundary, 0.9 V, -40 C")
    left.legend(fontsize=7, ncol=2)

    mrp_own = float(get("stage mrp w")) / float(get("stage mrp l"))
    right.axhline(mrp_own, color="black", linestyle=":", label=f"today's stage, {mrp_own:.3g}")
    right.set_xlabel(f"M2 W (um), L = {m2_length:g} um")
    right.set_ylabel("least MRP W/L")
    right.set_title("MRP period boundary at Ictrl,max, 0.9 V, -40 C")
    bottom, top = right.get_ylim()
    right.set_ylim(bottom, top + 0.4 * (top - bottom))
    right.legend(fontsize=7, ncol=3, loc="upper left")

    figure.text(0.01, 0.01, "python3 tools/plot_reset_map.py, from design/reset_map.tcl (cedryn resetmap); "
                f"M2 at L = {m2_length:g} um only, the other lengths are in doc/reset_map.md; "
                "circles mark today's main size", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(PLOT, dpi=110)
    print(f"wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
