"""Plot the comparator's regeneration time against v2's CM from comp_regen runs, one folder a corner."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import comp_regen  # noqa: E402


PERIOD_NS = 15.625


def main(target, folders):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(6, 3.6))
    for folder in folders:
        corner = os.path.basename(os.path.normpath(folder))
        found = comp_regen.collect(folder)
        for small, style in ((True, "-o"), (False, "--s")):
            points = sorted((e["cm"], e["regen_ns"]) for e in found if (abs(e["vin"]) < comp_regen.SMALL) == small)
            worst = {}
            for cm, regen in points:
                key = round(cm, 2)
                worst[key] = max(worst.get(key, 0), regen)
            # a decision that is wrong or not held by the falling edge is drawn at the half period
            half = PERIOD_NS / 2
            axis.plot(list(worst), [min(value, half) for value in worst.values()], style, ms=3, lw=1,
                      label=f"{corner}, {'about 1 mV' if small else 'about 100 mV'}")
            missed = [cm for cm, value in worst.items() if value >= half]
            axis.plot(missed, [half] * len(missed), "kx", ms=7)
    axis.set_xlabel("v2 common mode at the CLK edge (V)")
    axis.set_ylabel("CLK rise to decision (ns)")
    axis.set_ylim(0, PERIOD_NS / 2 + 0.3)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("comp_regen, worst of both signs")
    fig.tight_layout()
    fig.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_comp_regen.py OUT.png RUN_FOLDER...")
    main(sys.argv[1], sys.argv[2:])
