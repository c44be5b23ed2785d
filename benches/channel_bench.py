import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model import channel

from . import plots, spice

STEP_HZ = 10e6
TOP_HZ = 200e9
PULSE = {"width": 40e-12, "edge": 10e-12, "start": 100e-12, "amplitude": 1.0}
STOP = 5e-9

DECK = """channel ladder, AC and pulse
{header}
.include "{ladder}"
Vp sp 0 dc 0 ac 0.5 pulse(0 {half} {start} {edge} {edge} {flat} 100n)
Vn sn 0 dc 0 ac 0.5 180 pulse(0 -{half} {start} {edge} {edge} {flat} 100n)
Rsp sp inp 50
Rsn sn inn 50
Xchannel inp inn outp outn channel
Rtp outp 0 50
Rtn outn 0 50
Vcp csp 0 dc 0 ac 0.5
Vcn csn 0 dc 0 ac 0.5
Rcsp csp cinp 50
Rcsn csn cinn 50
Xcommon cinp cinn coutp coutn channel
Rctp coutp 0 50
Rctn coutn 0 50
.control
ac lin 300 0.1g 30g
wrdata ac.txt v(outp)-v(outn)
wrdata common.txt v(coutp)+v(coutn)
tran 0.5p {stop} 0 1p
wrdata tran.txt v(outp)-v(outn)
.endc
.end
"""


def _columns(path, count):
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path.name} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < count or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path.name} is empty or garbled")
    return data


def run(folder, plot=None):
    folder.mkdir(parents=True, exist_ok=True)
    freqs = np.arange(0, TOP_HZ + STEP_HZ / 2, STEP_HZ)
    net = channel.network(freqs)
    loss = channel.sdd21_db(net, channel.NYQUIST_HZ)

    ladder = channel.write_ladder(folder / "channel.sp")
    header = spice.signoff_header() or spice.header(spice.corner("tt"))
    text = DECK.format(header=header, ladder=ladder.resolve(), half=PULSE["amplitude"] / 2, start=PULSE["start"],
                       edge=PULSE["edge"], flat=PULSE["width"] - PULSE["edge"], stop=STOP)
    for name in ("ac.txt", "common.txt", "tran.txt"):
        (folder / name).unlink(missing_ok=True)
    spice.run(text, folder, "channel_bench")

    ac = _columns(folder / "ac.txt", 3)
    ladder_transmission = 2 * (ac[:, 1] + 1j * ac[:, 2])
    ladder_loss = channel.loss_db(ac[:, 0], ladder_transmission, channel.NYQUIST_HZ)
    common = _columns(folder / "common.txt", 3)
    if not np.array_equal(common[:, 0], ac[:, 0]):
        raise RuntimeError("common.txt and ac.txt are on different frequency grids")
    ladder_common = 2 * (common[:, 1] + 1j * common[:, 2])

    tran = _columns(folder / "tran.txt", 2)
    time, volts = channel.network_pulse(net, **PULSE)
    window = (time >= 0.05e-9) & (time <= STOP - 0.05e-9)
    shift = channel.alignment(time[window], volts[window], tran[:, 0], tran[:, 1])
    error = channel.pulse_error_pct(time[window], volts[window], tran[:, 0] + shift, tran[:, 1])

    even, odd = channel.BOARD.mode_ohm()
    figures = {"loss_db": loss, "ladder_loss_db": ladder_loss, "pulse_error_pct": error,
               "even_ohm": even, "odd_ohm": odd,
               "scc21_db": channel.scc21_db(net, channel.NYQUIST_HZ),
               "ladder_scc21_db": -channel.loss_db(ac[:, 0], ladder_common, channel.NYQUIST_HZ)}
    if not all(np.isfinite(value) for value in figures.values()):
        raise RuntimeError(f"non-finite figure in {figures}")
    print(f"ladder of {channel.ladder_elements()} elements and {channel.ladder_tlines()} T lines, "
          f"pulse peak {1e3 * volts.max():.1f} mV at {1e9 * time[np.argmax(volts)]:.3f} ns, "
          f"ladder pulse shifted by {1e12 * shift:.1f} ps")

    band = freqs <= 30e9
    title = "Channel from python3 -m benches.channel_bench (model network, ngspice ladder)"
    network_loss = -20 * np.log10(np.abs(channel.sdd21(net.s[band])))
    common_loss = (-20 * np.log10(np.abs(channel.scc21(net.s[band]))), -20 * np.log10(np.abs(ladder_common)))
    for path in [folder / "channel_loss.png"] + ([plot] if plot else []):
        plots.plot_loss(path, freqs[band], network_loss, ac[:, 0], -20 * np.log10(np.abs(ladder_transmission)),
                          title, common=common_loss)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the ngspice channel ladder with the scikit-rf network")
    parser.add_argument("--out")
    parser.add_argument("--plot", type=Path, default=None, help="also write the loss plot here")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "channel")
    try:
        figures = run(folder, args.plot)
    except (spice.SpiceError, RuntimeError, ValueError, OSError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu(main()))
