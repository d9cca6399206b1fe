import re
import sys
from pathlib import Path

from plait.measure import MeasureError, headroom_figures, noise_figures, read_columns, read_twotone, twotone_figures

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CODES = tuple(range(8))
RUN_NAME = re.compile(r"^(?P<corner>\w+?)_trim_code_(?P<code>\d+)(\.0+)?$")
NOISE_COLUMNS = ("frequency", "inoise_spectrum")
TABLE_START = "<!-- sweep table start -->"
TABLE_END = "<!-- sweep table end -->"


# ONE POINT
def twotone_point(path):
    time, source, rfout, outs, drain, rfin = read_twotone(path)
    whole = twotone_figures(time, source, rfout, 0, 0)
    stage = twotone_figures(time, source, outs, 0, 0)
    headroom = headroom_figures(time, outs, drain, rfout, rfin)
    return {
        "i1_ma": headroom["i1_ma"],
        "stage_iip3_dbm": stage["iip3_dbm"],
        "macro_iip3_dbm": whole["iip3_dbm"],
        "gain_db": whole["gain_db"],
        "m2_vds_min_v": headroom["m2_vds_min_v"],
    }


def noise_point(path):
    return noise_figures(*read_columns(path, NOISE_COLUMNS))["nf_db"]


# RUN FOLDER
def run_folders(folder, bench):
    runs = {}
    for run in sorted(Path(folder, bench).glob("*_trim_code_*")):
        match = RUN_NAME.match(run.name)
        if not match:
            continue
        runs[(match.group("corner"), int(match.group("code")))] = run
    return runs


def collect(folder, corners=CORNERS, codes=CODES):
    twotone = run_folders(folder, "twotone")
    noise = run_folders(folder, "noise")
    if not twotone and not noise:
        raise MeasureError(f"{folder}: no twotone or noise run of a trim code")
    missing = [
        f"{bench} {corner} code {code}"
        for corner in corners
        for code in codes
        for bench, runs in (("twotone", twotone), ("noise", noise))
        if (corner, code) not in runs
    ]
    if missing:
        shown = ", ".join(missing[:4]) + (" and more" if len(missing) > 4 else "")
        raise MeasureError(f"{folder}: {len(missing)} runs missing ({shown})")
    points = {}
    for corner in corners:
        for code in codes:
            point = twotone_point(twotone[(corner, code)] / "twotone.dat")
            point["nf_db"] = noise_point(noise[(corner, code)] / "noise.dat")
            points[(corner, code)] = point
    return points


# PEAK
def stage_peak(points, corner, codes=CODES):
    values = [points[(corner, code)]["stage_iip3_dbm"] for code in codes]
    best = max(range(len(codes)), key=values.__getitem__)
    code = codes[best]
    if best == 0:
        where = f"at or below code {code}"
    elif best == len(codes) - 1:
        where = f"at or above code {code}"
    else:
        where = f"code {code}"
    return code, where


# TABLES
def point_table(points, corners=CORNERS, codes=CODES):
    lines = [
        "| Corner | Code | I1 (mA) | Stage IIP3 (dBm) | Macro IIP3 (dBm) | NF (dB) | Least VDS of M2 (V) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for code in codes:
            point = points[(corner, code)]
            lines.append(
                f"| {corner} | {code} | {point['i1_ma']:.3f} | {point['stage_iip3_dbm']:.2f} "
                f"| {point['macro_iip3_dbm']:.2f} | {point['nf_db']:.2f} | {point['m2_vds_min_v']:.3f} |"
            )
    return lines


def peak_table(points, corners=CORNERS, codes=CODES):
    lines = [
        "| Corner | Stage IIP3 peak | I1 there (mA) | Stage IIP3 there (dBm) | NF there (dB) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        code, where = stage_peak(points, corner, codes)
        point = points[(corner, code)]
        lines.append(
            f"| {corner} | {where} | {point['i1_ma']:.3f} | {point['stage_iip3_dbm']:.2f} | {point['nf_db']:.2f} |"
        )
    return lines


def replace_block(text, lines):
    if text.count(TABLE_START) != 1 or text.count(TABLE_END) != 1:
        raise MeasureError(f"the notes need one line {TABLE_START} and one line {TABLE_END}")
    head, rest = text.split(TABLE_START, 1)
    _, tail = rest.split(TABLE_END, 1)
    return head + TABLE_START + "\n" + "\n".join(lines) + "\n" + TABLE_END + tail


# PLOT
def plot(points, picture, corners=CORNERS, codes=CODES):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 6), dpi=100, sharex=True)
    panels = (
        (axes[0][0], "stage_iip3_dbm", "IIP3 (dBm), stage solid, macro dashed"),
        (axes[0][1], "nf_db", "NF at 915 MHz (dB)"),
        (axes[1][0], "i1_ma", "M1 current I1 (mA)"),
        (axes[1][1], "m2_vds_min_v", "least VDS of M2 (V)"),
    )
    for corner in corners:
        for axis, name, _ in panels:
            line = axis.plot(codes, [points[(corner, code)][name] for code in codes], "o-", ms=3, label=corner)
            if name == "stage_iip3_dbm":
                macro = [points[(corner, code)]["macro_iip3_dbm"] for code in codes]
                axis.plot(codes, macro, "s--", ms=3, color=line[0].get_color())
    for axis, _, label in panels:
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, alpha=0.3)
        axis.set_xticks(codes)
        axis.tick_params(labelsize=7)
    for axis in axes[1]:
        axis.set_xlabel("trim code", fontsize=8)
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Trim sweep of the two-tone and noise benches, cg_stage extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


# COMMAND LINE
def main(arguments, corners=CORNERS, codes=CODES):
    if len(arguments) not in (2, 3):
        print("usage: python3 -m plait.sweep RUN_FOLDER PICTURE [NOTES]", file=sys.stderr)
        return 2
    folder, picture = arguments[0], arguments[1]
    try:
        points = collect(folder, corners, codes)
        lines = [f"From `make sweep`, run folder {folder}.", ""]
        lines += point_table(points, corners, codes) + [""] + peak_table(points, corners, codes)
        if len(arguments) == 3:
            notes = Path(arguments[2])
            notes.write_text(replace_block(notes.read_text(), lines))
    except (MeasureError, OSError) as error:
        print(f"plait.sweep: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    plot(points, picture, corners, codes)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
