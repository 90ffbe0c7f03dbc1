import sys
import textwrap

# matplotlib comes from Debian's python3-matplotlib, which only the system python sees
try:
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
except ImportError as error:
    raise ImportError(f"{error} under {sys.executable}: the plots need Debian's python3-matplotlib "
                      "and its python (make PLOT_PYTHON=/usr/bin/python3)") from error

WIDTH, HEIGHT, DPI = 640, 420, 100
COLOURS = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#d68910", "#17a589", "#7f8c8d", "#34495e"]


def new_plot(title, x_label, y_label):
    figure = Figure(figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.set_title("\n".join(textwrap.wrap(title, 80)), fontsize=10)
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.grid(True, color="#dddddd", linewidth=0.8)
    axes.set_axisbelow(True)
    return figure, axes


def legend(axes, place="upper left"):
    axes.legend(loc=place, frameon=False, fontsize=9, handlelength=1.5, labelspacing=0.3)


# no tight bounding box, so that every picture is exactly WIDTH by HEIGHT
def save(figure, path):
    figure.savefig(path, dpi=DPI, format="png")
