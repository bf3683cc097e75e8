# Predicted sub-bands

from pathlib import Path

from bamboo_tank.sizing_file import BUDGET_KEY, ROW_FIGURES, SPLIT_PARTS, check_budget, row_lines

CODE_COLOURS = ("#1b4f72", "#2874a6", "#3498db", "#85c1e9", "#7b241c", "#a93226", "#e74c3c", "#f1948a")


def lines(document):
    """The sub-bands and row margins of each corner, each row's worst corner, and the range budget."""
    check_budget(document)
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
    return out + budget_lines(document[BUDGET_KEY])


# Range budget

PART_HEADINGS = {"pair": "pair", "bank": "bank", "varactor": "varactor", "wiring": "wiring", "spiral": "spiral",
                 "buffer": "buffer", "coupling_plate": "plate", "calibration": "calib"}


def verdict(corner, needed):
    """One line that splits the range into each state's own tuning and the seam, and says which falls short.

    The range is the off state's tuning ratio times the seam factor times the on state's,
    and with codes 3 and 4 just meeting it would be the two tuning ratios alone.
    """
    tuning, seam = corner["tuning_ratio"], corner["seam_factor"]
    joined = tuning["off"] * tuning["on"]
    reached = joined * seam
    if reached >= needed and joined >= needed:
        outcome = "the range is reached"
    elif reached >= needed:
        outcome = "the range is reached only through the gap at the seam, as the states' own tuning falls short"
    elif joined >= needed:
        outcome = "the seam's overlap costs the shortfall, as the states' own tuning reaches the range"
    else:
        outcome = "the states' own tuning falls short before the seam"
    return (f"{corner['name']}: tuning {tuning['off']:.4f} off x seam {seam:.4f} x tuning {tuning['on']:.4f} on gives "
            f"a range of {reached:.4f} against {needed:.4f}, and {joined:.4f} with a seam of zero overlap, "
            f"so {outcome}")


def factor_line(corner, needed):
    """One corner's line of the tuning ratios, the seam factor and their product."""
    tuning, own, ratio = corner["tuning_ratio"], corner["state_inductance_ratio"], corner["capacitance_ratio"]
    return (f"{corner['name']:<6} {own['off']:>9.4f} {ratio['off']:>7.4f} {tuning['off']:>8.4f} "
            f"{corner['seam_factor']:>7.4f} {own['on']:>9.4f} {ratio['on']:>7.4f} {tuning['on']:>8.4f} "
            f"{tuning['off'] * tuning['on']:>8.4f} {corner['range']:>7.4f} {needed:>7.4f}")


def budget_lines(budget):
    """Tables of the range budget: each corner's ratios and seam, the factors of its range, then the split."""
    needed = budget["needed"]
    seam_off, seam_on = budget["seam_codes"]
    first, last = budget["split_codes"]
    out = ["", f"Range budget at each corner. (f_max / f_min)^2 must reach {needed:.4f}.",
           f"L is taken at the seam, code {seam_off} at the top vtune level and code {seam_on} at the lowest. Each "
           f"state's C ratio is its lowest code at the lowest level over its highest code at the top. The L x C "
           f"products are for reference and do not give the range.",
           f"{'corner':<6} {'L off nH':>9} {'L on nH':>9} {'L ratio':>8} {'C off':>7} {'C on':>7} "
           f"{'LxC off':>8} {'LxC on':>8} {'range':>7} {'needed':>7} {'seam %':>7}"]
    for corner in budget["corners"]:
        out.append(f"{corner['name']:<6} {corner['inductance_nh']['off']:>9.4f} {corner['inductance_nh']['on']:>9.4f} "
                   f"{corner['inductance_ratio']:>8.4f} {corner['capacitance_ratio']['off']:>7.4f} "
                   f"{corner['capacitance_ratio']['on']:>7.4f} {corner['product']['off']:>8.4f} "
                   f"{corner['product']['on']:>8.4f} {corner['range']:>7.4f} {needed:>7.4f} "
                   f"{corner['seam_overlap_pct']:>7.2f}")
    out += ["", f"The range is the off state's tuning times the seam times the on state's tuning. Each state's "
                f"tuning is (f at its highest code and the top level / f at its lowest code and the lowest level)^2, "
                f"its C ratio times its own L ratio over the same two points. The seam is (f of code {seam_on} at "
                f"the lowest level / f of code {seam_off} at the top)^2, below 1 where the two codes overlap.",
            f"{'corner':<6} {'own L off':>9} {'C off':>7} {'tune off':>8} {'seam':>7} {'own L on':>9} {'C on':>7} "
            f"{'tune on':>8} {'0 % seam':>8} {'range':>7} {'needed':>7}"]
    for corner in budget["corners"]:
        out.append(factor_line(corner, needed))
    out += [verdict(corner, needed) for corner in budget["corners"]]
    source = "the model's own term" if budget["calibration_source"] == "model" else "the rest of the tank capacitance"
    out += ["", f"Tank capacitance on each node in fF, code {first} at the lowest vtune level and code {last} at the "
                f"top. The calibration is {source}, and the parts sum to the total within "
                f"{budget['split_tolerance_ff']:g} fF.",
            f"{'corner':<6} {'code':>4} {'vtune V':>7} " + " ".join(f"{PART_HEADINGS[name]:>8}" for name in SPLIT_PARTS)
            + f" {'total':>8}"]
    for corner in budget["corners"]:
        for split in corner["split"]:
            out.append(f"{corner['name']:<6} {split['code']:>4} {split['vtune_v']:>7.2f} "
                       + " ".join(f"{split['parts_ff'][name]:>8.2f}" for name in SPLIT_PARTS)
                       + f" {split['total_ff']:>8.2f}")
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
