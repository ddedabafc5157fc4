"""The datasheets' plots (patap.report.datasheet), drawn with matplotlib on its Agg canvas into PNG bytes.

Each function takes plain numbers (what the datasheet read from a block's committed summary) and a footer naming
where they come from, and returns the PNG: small (DPI 100, 720 px wide, a palette of PALETTE colours: 20-30 KB
where matplotlib's full-colour file of the same plot is 60-80 KB) and the same bytes for the same numbers (no date
in the file), so that a test can regenerate a datasheet and compare it with the committed one.
"""
from __future__ import annotations

import io

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from PIL import Image

DPI = 100
WIDE = (7.2, 4.2)          # inches at DPI: a plot of one panel, 720 x 420 px
TALL = (7.2, 5.6)          # two panels sharing the x axis
# One colour a corner and one line style a temperature, the same in every plot
CORNER_COLOURS = {"tt": "#1f77b4", "ss": "#d62728", "ff": "#2ca02c"}
TEMP_STYLES = {"-40": ":", "27": "-", "125": "--"}
LIMIT_STYLE = {"color": "#555555", "linestyle": "-.", "linewidth": 0.9}
# PNG metadata: the software's name only (matplotlib writes no date into a PNG; this keeps its version out too, so a
# datasheet's bytes change with its numbers, not with a patch release of the plotting library)
METADATA = {"Software": None}
# The plot's colours reduced to a palette of this many (Pillow, median cut, no dithering): a plot has a dozen colours
# and their anti-aliased edges; 128 keep the edges smooth (64 showed no difference either) at a third of the size
PALETTE = 128


def colour(point: str) -> str:
    return CORNER_COLOURS.get(point.split("/")[0], "#7f7f7f")


def style(point: str) -> str:
    return TEMP_STYLES.get(point.split("/")[1], "-")


def _figure(size=WIDE, panels: int = 1):
    fig = Figure(figsize=size, dpi=DPI)
    FigureCanvasAgg(fig)
    axes = fig.subplots(panels, 1, sharex=True, squeeze=False)[:, 0]
    for ax in axes:
        ax.grid(True, linewidth=0.4, alpha=0.5)
        ax.tick_params(labelsize=8)
    return fig, axes


def _png(fig, footer: str) -> bytes:
    fig.text(0.995, 0.005, footer, ha="right", va="bottom", fontsize=6.5, color="#666666")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    rgba = io.BytesIO()
    fig.savefig(rgba, format="png", dpi=DPI, metadata=METADATA)
    image = Image.open(rgba).convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT,
                                                      dither=Image.Dither.NONE)
    out = io.BytesIO()
    image.save(out, format="png", optimize=True)
    return out.getvalue()


def _legend(ax, **kw):
    ax.legend(fontsize=7, ncol=kw.pop("ncol", 3), frameon=False, **kw)


def transfer(curves: dict[str, tuple], xlabel: str, ylabel: str, title: str, footer: str,
             limits: tuple | None = None, limit_label: str = "") -> bytes:
    """One line a PVT point: curves {point: (x, y)}; `limits` (low, high) drawn across as the spec's band."""
    fig, (ax,) = _figure()
    for point, (x, y) in curves.items():
        ax.plot(x, y, color=colour(point), linestyle=style(point), linewidth=1.0, label=point)
    if limits:      # a limit on the last code's value (full scale): drawn over the last fifth of the x range
        x_end = max(max(x) for x, _ in curves.values())
        x_start = min(min(x) for x, _ in curves.values())
        x_from = x_end - 0.2 * (x_end - x_start)
        for value in limits:
            ax.hlines(value, x_from, x_end, **LIMIT_STYLE)
        ax.text(x_from, limits[1], f" {limit_label}", fontsize=7, va="bottom", ha="right", color=LIMIT_STYLE["color"])
    ax.set_xlabel(xlabel, fontsize=9)
    ax.set_ylabel(ylabel, fontsize=9)
    ax.set_title(title, fontsize=10)
    _legend(ax, loc="lower right")
    return _png(fig, footer)


def linearity(x, nominal: dict[str, list], typical: str, envelope: dict | None, sigmas: dict[str, list],
              limit: float | None, ylabel: str, xlabel: str, title: str, footer: str) -> bytes:
    """INL per code or DNL per step: the nominal curve at each PVT point (the typical point bold), the Monte Carlo
    envelope shaded (envelope: {"low", "high": per code, "label"}), the spec's limit as +/- lines; below it, where
    `sigmas` ({point: per code}) has any, each point's sigma over the samples."""
    panels = 2 if sigmas else 1
    fig, axes = _figure(TALL if sigmas else WIDE, panels)
    ax = axes[0]
    if envelope is not None:
        ax.fill_between(x, envelope["low"], envelope["high"], step=None, color="#f2b233", alpha=0.35, linewidth=0,
                        label=envelope["label"])
    for point, y in nominal.items():
        bold = point == typical
        ax.plot(x, y, color="black" if bold else colour(point), linestyle="-" if bold else style(point),
                linewidth=1.6 if bold else 0.8, label=f"{point} (typ)" if bold else point, zorder=3 if bold else 2)
    # the scale of the curves (the envelope's too), so that their shape shows; the limit drawn where it falls on it,
    # else named at the top (a curve a tenth of its limit would be a flat line on the limit's scale)
    drawn = [abs(v) for y in nominal.values() for v in y]
    if envelope is not None:
        drawn += [abs(v) for v in np.concatenate([envelope["low"], envelope["high"]])]
    top = 1.3 * max(max(drawn, default=0.0), 1e-6)
    if limit is not None and limit <= top:
        top = 1.2 * limit
        for value in (-limit, limit):
            ax.axhline(value, **LIMIT_STYLE)
        ax.text(0.01, limit, f" limit +/-{limit:g}", transform=ax.get_yaxis_transform(), fontsize=7, va="bottom",
                color=LIMIT_STYLE["color"])
    elif limit is not None:
        ax.text(0.01, 0.97, f"limit +/-{limit:g}, off this scale", transform=ax.transAxes, fontsize=7, va="top",
                color=LIMIT_STYLE["color"])
    ax.set_ylim(-1.25 * top, top)      # room at the bottom for the legend
    ax.set_ylabel(ylabel, fontsize=9)
    ax.set_title(title, fontsize=10)
    _legend(ax, loc="lower center", ncol=5)
    if sigmas:
        for point, y in sigmas.items():
            bold = point == typical
            axes[1].plot(x, y, color="black" if bold else colour(point), linestyle="-" if bold else style(point),
                         linewidth=1.4 if bold else 0.8)
        axes[1].set_ylabel("sigma over the samples", fontsize=8)
        axes[1].set_ylim(bottom=0)
    axes[-1].set_xlabel(xlabel, fontsize=9)
    return _png(fig, footer)


def histogram(groups: dict[str, list], group_label: str, xlabel: str, title: str, footer: str,
              limits: tuple | None = None, outline: dict[str, list] | None = None, bins: int = 30) -> bytes:
    """Stacked bars of `groups` ({corner: values}, in the corner's colour, labelled "<corner> <group_label>") and,
    drawn as outlines over them, `outline` ({label: values}); the spec's limits as vertical lines."""
    fig, (ax,) = _figure()
    values = [v for vs in list(groups.values()) + list((outline or {}).values()) for v in vs]
    lo, hi = min(values), max(values)
    if limits:
        lo, hi = min(lo, *limits), max(hi, *limits)
    span = hi - lo or abs(hi) or 1.0
    edges = np.linspace(lo - 0.02 * span, hi + 0.02 * span, bins + 1)
    corners = list(groups)
    ax.hist([groups[k] for k in corners], bins=edges, stacked=True, label=[f"{k} {group_label}" for k in corners],
            color=[CORNER_COLOURS.get(k, "#7f7f7f") for k in corners], alpha=0.75)
    for label, vs in (outline or {}).items():
        ax.hist(vs, bins=edges, histtype="step", color="black", linewidth=1.2, label=label)
    if limits:
        for value in limits:
            ax.axvline(value, **LIMIT_STYLE)
    ax.set_xlabel(xlabel, fontsize=9)
    ax.set_ylabel("samples", fontsize=9)
    ax.set_title(title, fontsize=10)
    _legend(ax, loc="upper right", ncol=1)
    return _png(fig, footer)


SECONDARY = {"color": "#b0b0b0", "linewidth": 0.7, "linestyle": "-"}


def bode(curves: dict[str, dict], secondary: dict[str, dict], secondary_label: str, title: str, footer: str,
         margin_deg: float | None = None) -> bytes:
    """Loop gain magnitude (dB) and phase against frequency: `curves` ({point: {"f_hz", "gain", "phase_deg"}}) in
    each point's colour and style, `secondary` (the same) in light grey behind them, labelled once;
    `margin_deg`: the phase at which the loop would just meet that margin, drawn across."""
    fig, (mag, phase) = _figure(TALL, 2)
    for k, c in enumerate(secondary.values()):
        mag.semilogx(c["f_hz"], 20 * np.log10(np.asarray(c["gain"], dtype=float)),
                     label=secondary_label if k == 0 else None, **SECONDARY)
        phase.semilogx(c["f_hz"], c["phase_deg"], **SECONDARY)
    for point, c in curves.items():
        kw = {"color": colour(point), "linestyle": style(point), "linewidth": 0.9}
        mag.semilogx(c["f_hz"], 20 * np.log10(np.asarray(c["gain"], dtype=float)), label=point, **kw)
        phase.semilogx(c["f_hz"], c["phase_deg"], **kw)
    mag.axhline(0.0, **LIMIT_STYLE)
    if margin_deg is not None:
        phase.axhline(margin_deg - 180.0, **LIMIT_STYLE)
        phase.text(0.01, margin_deg - 180.0, f" {margin_deg:g} deg margin", transform=phase.get_yaxis_transform(),
                   fontsize=7, va="bottom", color=LIMIT_STYLE["color"])
    mag.set_ylabel("|T| (dB)", fontsize=9)
    phase.set_ylabel("phase of T (deg)", fontsize=9)
    phase.set_xlabel("frequency (Hz)", fontsize=9)
    mag.set_title(title, fontsize=10)
    _legend(mag, loc="lower left", ncol=3)
    return _png(fig, footer)


PART_COLOURS = {"devices": "#1f77b4", "resistors": "#d62728", "wiring": "#bcbd22", "ring": "#7f7f7f"}


def area_split(rivals: dict[str, dict], limit: float, title: str, footer: str) -> bytes:
    """One horizontal bar a rival ({name: {part: um2}}, top to bottom in the order given), its parts stacked in
    PART_COLOURS' order, and the area row's limit as a vertical line."""
    fig, (ax,) = _figure((7.2, 1.5 + 0.55 * len(rivals)))
    names = list(rivals)
    rows = np.arange(len(names))[::-1]
    left = np.zeros(len(names))
    for part, shade in PART_COLOURS.items():
        widths = np.array([rivals[n].get(part) or 0.0 for n in names])
        ax.barh(rows, widths, left=left, color=shade, label=part, height=0.6)
        left += widths
    ax.axvline(limit, **LIMIT_STYLE, label=f"limit {limit:g} um2")
    ax.set_yticks(rows, names, fontsize=9)
    ax.set_xlabel("drawn area (um2)", fontsize=9)
    ax.set_xlim(0, max(limit, float(left.max())) * 1.05)
    ax.set_title(title, fontsize=10, pad=22)        # room for the legend between
    _legend(ax, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=5)   # above the bars, under the title
    return _png(fig, footer)
