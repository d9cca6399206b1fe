from pathlib import Path

from plait.measure import MeasureError


def replace_section(text, name, lines):
    begin, end = f"<!-- {name}:begin -->", f"<!-- {name}:end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasureError(f"the document needs one line {begin} followed by one line {end}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def write_sections(path, sections):
    """Replace each named block of the document, or none when one lacks its markers."""
    path = Path(path)
    text = path.read_text()
    for name, lines in sections.items():
        text = replace_section(text, name, lines)
    path.write_text(text)


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def subplots(*arguments, **options):
    return pyplot().subplots(*arguments, **options)


def style(axis, xlabel="", ylabel=""):
    """Labels, grid and ticks of a report's plot."""
    if xlabel:
        axis.set_xlabel(xlabel, fontsize=8)
    if ylabel:
        axis.set_ylabel(ylabel, fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.tick_params(labelsize=7)


def save(figure, picture, title=None):
    """Title, lay out, write and close a report's figure."""
    if title:
        figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    pyplot().close(figure)
