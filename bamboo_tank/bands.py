# Predicted sub-bands

from pathlib import Path

from bamboo_tank.sizing_file import ROW_FIGURES, row_lines

CODE_COLOURS = ("#1b4f72", "#2874a6", "#3498db", "#85c1e9", "#7b241c", "#a93226", "#e74c3c", "#f1948a")


def lines(document):
    """The sub-bands and row margins of each corner, and each row's worst corner."""
    out = [f"Sizing from {document['specification']}, {document['generated']}"]
    for corner in document["corners"]:
        out += ["", f"Corner {corner['name']} at {corner['temp_c']:g} C",
                f"{'code':>4} {'lower GHz':>10} {'upper GHz':>10} {'centre GHz':>10} {'Kvco MHz/V':>10} "
                f"{'swing V':>8} {'gain':>6} {'units':>5}"]
        for code in corner["codes"]:
            out.append(f"{code['code']:>4} {code['lower_ghz']:>10.4f} {code['upper_ghz']:>10.4f} "
                       f"{code['centre_ghz']:>10.4f} {code['kvco_mhz_per_v']:>10.1f} {min(code['swing_v']):>8.3f} "
                       f"{code['loop_gain']:>6.2f} {code['tuning_units']:>5}")
        out.append("row margins: " + ", ".join(f"{row} {100 * corner['margins'][row]:+.2f} %" for row in ROW_FIGURES))
    out += ["", "Rows at their worst corner"] + row_lines(document)
    out.append(f"least margin {100 * document['least_margin']:+.2f} %"
               + (f", missing {', '.join(document['misses'])}" if document["misses"] else ", every row meets"))
    return out


def plot(document, path):
    """Frequency against vtune of the eight sub-bands, one panel for each corner."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    levels = document["vtune_v"]
    corners = document["corners"]
    edges = [row["limit"] for row in document["rows"] if row["row"] in ("coverage_low", "coverage_high")]
    figure, axes = pyplot.subplots(1, len(corners), figsize=(4.2 * len(corners), 4.2), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for code in corner["codes"]:
            axis.plot(levels, code["frequency_ghz"], marker=".", color=CODE_COLOURS[code["code"] % len(CODE_COLOURS)],
                      label=f"code {code['code']}")
        for edge in edges:
            axis.axhline(edge, color="0.4", linestyle="--", linewidth=0.8)
        axis.set_title(f"{corner['name']} at {corner['temp_c']:g} C")
        axis.set_xlabel("vtune (V)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    axes[0][-1].legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.suptitle(f"Predicted sub-bands, dashed at the coverage limits. {document['generated']}", fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Fix the metadata so that a rebuild writes the same bytes
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)
    return path
