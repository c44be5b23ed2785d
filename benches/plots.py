from pathlib import Path

import numpy as np

from model.channel import NYQUIST_HZ

from .clocking import UI

TRACE_FIELDS = ("time_us", "pu_code", "pd_code", "cmp_trim", "pre", "post", "link_ready")
ZOUT_LOW, ZOUT_HIGH = 42.5, 57.5
DPI = 80
# a palette of 32 colours keeps the 125 translucent traces of an eye under 60 kB and looks the same
COLOURS = 32


class PlotError(RuntimeError):
    pass


def pyplot():
    # imported on first use, so that a bench that draws nothing never loads matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def shrink(path, colours=COLOURS):
    from PIL import Image

    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=colours)
    small.save(path, optimize=True)
    return path


# far-end eye
def plot_eye(times, volts, first, window, found, path, corner_name):
    plt = pyplot()

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    grid = np.linspace(0, 2 * UI, 161)
    centre = found["phase"] - UI
    for index in range(1, len(window) - 2):
        at = first + centre + index * UI + grid
        axes.plot((grid) * 1e12, np.interp(at, times, volts) * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(f"lane at {corner_name}, schematic, {len(window)} PRBS7 bits: "
                   f"{found['height'] * 1e3:.0f} mV, {found['width']:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80, pil_kwargs={"optimize": True})
    plt.close(figure)
    return Path(path)


# statistical eye
def plot_bathtub(path, eye, title):
    """The bathtub of a statistical eye of model.stateye, whose figures the title gives."""
    plt = pyplot()
    phases = eye["bathtub_phase_ui"]
    # zero rates have no place on the log axis
    rates = np.clip(eye["bathtub_rate"], 1e-30, 1)
    ber = 10.0 ** eye["ber_log10"]

    figure, axes = plt.subplots(figsize=(7.5, 5), dpi=80)
    axes.semilogy(phases, rates, color="tab:blue")
    axes.axhline(ber, color="grey", linewidth=0.8, linestyle="--")
    # rates under about 1e-14 are below the floor of the inverted densities
    axes.set_ylim(ber / 100, 1)
    axes.set_xlim(phases[0], phases[-1])
    axes.set_xlabel("sampling phase about the eye centre (UI)")
    axes.set_ylabel("estimated bit error rate, worst slot")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return Path(path)


# channel loss
def plot_loss(path, freqs, network_loss, ladder_freqs, ladder_loss, title, common=None):
    """Loss curves in dB (positive). `common` adds (network, ladder) common-mode losses on the same grids."""
    plt = pyplot()

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(np.asarray(freqs) / 1e9, -np.asarray(network_loss), label="SDD21, scikit-rf network")
    axes.plot(np.asarray(ladder_freqs) / 1e9, -np.asarray(ladder_loss), "--", label="SDD21, ngspice ladder (AC)")
    if common is not None:
        axes.plot(np.asarray(freqs) / 1e9, -np.asarray(common[0]), linewidth=0.8, label="SCC21, scikit-rf network")
        axes.plot(np.asarray(ladder_freqs) / 1e9, -np.asarray(common[1]), ":", linewidth=1.2,
                  label="SCC21, ngspice ladder (AC)")
    axes.axvline(NYQUIST_HZ / 1e9, color="grey", linewidth=0.8)
    axes.annotate("12.5 GHz", (NYQUIST_HZ / 1e9, -3), xytext=(4, 0), textcoords="offset points", fontsize=8)
    axes.set_xlim(0, 30)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("transmission (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return Path(path)


# training trace
def from_release(trace):
    """The trace from the reset release on, starting with the state in force at the release.

    The outputs before the release are those that the previous case left."""
    times = trace["time_us"]
    held = np.flatnonzero(times <= 0)
    first = int(held[-1]) if held.size else 0
    kept = dict(trace)
    for name in (*TRACE_FIELDS, "temp_c"):
        if name in trace:
            kept[name] = trace[name][first:].copy()
    kept["time_us"][0] = max(kept["time_us"][0], 0.0)
    return kept


def plot_trace(traces, path, source):
    plt = pyplot()

    figure, axes = plt.subplots(2, len(traces), figsize=(4.2 * len(traces), 5), dpi=DPI, sharex="col", squeeze=False)
    for column, trace in enumerate(traces):
        trace = from_release(trace)
        times = trace["time_us"]
        top, bottom = axes[0, column], axes[1, column]
        top.step(times, trace["pu_code"], where="post", color="tab:blue", linewidth=0.8, label="pu_code")
        top.step(times, trace["pd_code"], where="post", color="tab:orange", linewidth=0.8, label="pd_code")
        top.set_ylim(-0.5, 15.5)
        top.set_ylabel("leg code")
        trim = top.twinx()
        trim.step(times, trace["cmp_trim"], where="post", color="tab:green", linewidth=0.8, label="cmp_trim")
        trim.set_ylim(-1, 64)
        trim.set_ylabel("cmp_trim", color="tab:green")
        top.set_title(f"{trace['case']}, {trace['corner']}", fontsize=9)
        lines = top.get_lines() + trim.get_lines()
        top.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="lower right")

        bottom.step(times, trace["pre"], where="post", color="tab:purple", linewidth=0.8, label="pre slices")
        bottom.step(times, trace["post"], where="post", color="tab:red", linewidth=0.8, label="post slices")
        bottom.fill_between(times, 0, 1, where=trace["link_ready"] == 1, step="post", color="tab:green", alpha=0.15,
                            transform=bottom.get_xaxis_transform(), label="link_ready high")
        bottom.set_ylim(-0.3, 5.8)
        bottom.set_ylabel("slices")
        bottom.set_xlabel("time from reset release (µs)")
        handles = bottom.get_lines() + bottom.collections[-1:]
        if trace.get("ramp") and "temp_c" in trace:
            heat = bottom.twinx()
            heat.plot(times, trace["temp_c"], color="tab:brown", linewidth=0.8, label="die temperature")
            heat.set_ylim(-5, 105)
            heat.set_ylabel("°C", color="tab:brown")
            handles = handles + heat.get_lines()
        bottom.legend(handles, [line.get_label() for line in handles], fontsize=7, loc="upper left", ncol=2)
        bottom.set_xlim(0, times[-1])
        for axis in (top, bottom):
            axis.grid(alpha=0.3)
    figure.suptitle(f"thrisk_digital in cocotb on the model, {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return shrink(path, 128)


# impedance margins
def worst_margin(legs, low=ZOUT_LOW, high=ZOUT_HIGH):
    """(margin in ohm, key, side) of the leg nearest a limit; a negative margin is outside."""
    worst = None
    for key, (lowest, highest) in legs.items():
        for margin, side in ((lowest - low, "low"), (high - highest, "high")):
            if worst is None or margin < worst[0]:
                worst = (margin, key, side)
    if worst is None:
        raise PlotError("no impedance figures")
    return worst


def plot_zout(legs, path, source):
    plt = pyplot()

    keys = list(legs)
    margin, key, side = worst_margin(legs)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=DPI)
    for index, item in enumerate(keys):
        lowest, highest = legs[item]
        axes.plot([index, index], [lowest, highest], color="tab:blue", linewidth=6, solid_capstyle="butt")
        axes.text(index + 0.12, lowest, f"{lowest:.1f}", fontsize=7, va="center")
        axes.text(index + 0.12, highest, f"{highest:.1f}", fontsize=7, va="center")
    for limit in (ZOUT_LOW, ZOUT_HIGH):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
        axes.text(-0.4, limit + 0.3, f"limit {limit:g} Ω", fontsize=7, color="tab:red")
    axes.axhline(50, color="grey", linewidth=0.6)
    axes.set_xticks(range(len(keys)), [f"{corner}\n{temp} °C" for corner, temp in keys], fontsize=8)
    axes.set_xlim(-0.5, len(keys) - 0.3)
    axes.set_ylim(40, 60)
    axes.set_ylabel("leg impedance (Ω)")
    axes.set_title(f"lowest to highest leg over the seeds, least margin {margin:.2f} Ω ({key[0]} {key[1]} °C, {side})"
                   f"\n{source}", fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return shrink(path, 128)
