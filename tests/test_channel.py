import numpy as np
import pytest
import skrf

from model import channel


def pair(through, crossed=0.0, freqs=(1e9, 12.5e9, 20e9)):
    """Matched 4-port, ports inp inn outp outn, with the given p-to-p and p-to-n transmissions."""
    s = np.zeros((len(freqs), 4, 4), dtype=complex)
    for near, far, other in ((0, 2, 3), (1, 3, 2)):
        s[:, far, near] = s[:, near, far] = through
        s[:, other, near] = s[:, near, other] = crossed
    return skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="Hz"), s=s, z0=50)


def trapezoid(time, width=40e-12, edge=10e-12, start=100e-12, height=1.0):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return height * (rise - fall)


# loss at a frequency

def test_attenuator_gives_its_loss():
    assert channel.sdd21_db(pair(0.5), 12.5e9) == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert channel.sdd21_db(pair(0.1), 20e9) == pytest.approx(20.0, abs=1e-9)


def test_inverting_or_crossed_pair_is_still_a_loss():
    assert channel.sdd21_db(pair(-0.5), 12.5e9) == pytest.approx(6.0206, abs=1e-4)
    assert channel.sdd21_db(pair(0.0, crossed=0.5), 12.5e9) == pytest.approx(6.0206, abs=1e-4)


def test_common_mode_path_carries_no_differential_signal():
    with pytest.raises(ValueError):
        channel.sdd21_db(pair(0.5, crossed=0.5), 12.5e9)


def test_loss_is_interpolated_in_db():
    assert channel.loss_db([10e9, 15e9], [0.1 ** 0.5, 0.1], 12.5e9) == pytest.approx(15.0)


@pytest.mark.parametrize("f", [0.5e9, 25e9])
def test_frequency_outside_the_data_raises(f):
    with pytest.raises(ValueError):
        channel.sdd21_db(pair(0.5), f)


@pytest.mark.parametrize("freqs, values", [
    ([], []),
    ([1e9, 2e9], [0.5, np.nan]),
    ([1e9, np.nan], [0.5, 0.5]),
    ([1e9, 2e9], [0.5]),
    ([2e9, 1e9], [0.5, 0.5]),
])
def test_garbled_loss_input_raises(freqs, values):
    with pytest.raises(ValueError):
        channel.loss_db(freqs, values, 1.5e9)


def test_sdd21_needs_four_ports():
    with pytest.raises(ValueError):
        channel.sdd21(np.zeros((3, 2, 2)))


# pulse comparison

def test_identical_pulses_differ_by_nothing():
    time = np.linspace(0, 1e-9, 1001)
    pulse = trapezoid(time)
    assert channel.pulse_error_pct(time, pulse, time, pulse) == 0.0


def test_scaled_pulse_differs_by_its_scale():
    time = np.linspace(0, 1e-9, 1001)
    pulse = trapezoid(time, height=0.2)
    assert channel.pulse_error_pct(time, pulse, time, 0.9 * pulse) == pytest.approx(10.0, abs=1e-9)
    assert channel.pulse_error_pct(time, pulse, time, 1.1 * pulse) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("early, late", [(0.03, -0.05), (-0.05, 0.03), (0.05, -0.03), (-0.03, 0.05)])
def test_worst_difference_is_picked_in_either_order(early, late):
    time = np.linspace(0, 1e-9, 1001)
    pulse = trapezoid(time)
    other = pulse.copy()
    other[200] += early
    other[700] += late
    assert channel.pulse_error_pct(time, pulse, time, other) == pytest.approx(5.0, abs=1e-9)


def test_error_is_taken_on_the_reference_grid():
    time = np.linspace(0, 1e-9, 1001)
    fine = np.linspace(0, 1e-9, 4001)
    assert channel.pulse_error_pct(time, trapezoid(time), fine, trapezoid(fine)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift", [-3e-12, 7.5e-12])
def test_alignment_recovers_a_shift(shift):
    time = np.linspace(0, 1e-9, 2001)
    pulse = trapezoid(time)
    moved = trapezoid(time, start=100e-12 + shift)
    assert channel.alignment(time, pulse, time, moved) == pytest.approx(-shift, abs=0.1e-12)


@pytest.mark.parametrize("time, values", [
    (np.array([]), np.array([])),
    (np.linspace(0, 1e-9, 11), np.r_[np.zeros(5), np.nan, np.zeros(5)]),
    (np.linspace(0, 1e-9, 11), np.zeros(10)),
    (np.linspace(0, 0.5e-9, 11), np.zeros(11)),
])
def test_garbled_pulse_input_raises(time, values):
    reference_time = np.linspace(0, 1e-9, 11)
    reference = trapezoid(reference_time)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(reference_time, reference, time, values)


def test_zero_reference_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, np.zeros(11), time, np.zeros(11))


# pulse of a network by FFT

def test_through_pulse_is_half_the_source():
    freqs = np.arange(0, 400e9 + 1, 50e6)
    time, volts = channel.network_pulse(pair(1.0, freqs=freqs), amplitude=1.0)
    assert volts.max() == pytest.approx(0.5, abs=0.01)
    assert np.trapezoid(volts, time) == pytest.approx(0.5 * 40e-12, rel=1e-3)
    above = time[volts > 0.25]
    assert above[-1] - above[0] == pytest.approx(40e-12, abs=3e-12)
    assert np.trapezoid(time * volts, time) / np.trapezoid(volts, time) == pytest.approx(125e-12, abs=0.5e-12)


def test_inverting_network_gives_a_negative_pulse():
    freqs = np.arange(0, 100e9 + 1, 50e6)
    _, volts = channel.network_pulse(pair(-1.0, freqs=freqs))
    assert volts.min() == pytest.approx(-0.5, abs=0.02)


def test_pulse_needs_a_grid_from_dc():
    with pytest.raises(ValueError):
        channel.network_pulse(pair(1.0, freqs=np.arange(1, 101) * 1e9))
    with pytest.raises(ValueError):
        channel.network_pulse(pair(1.0, freqs=np.array([0, 1e9, 3e9, 4e9])))


# channel and ladder

def test_channel_at_dc_is_its_resistance():
    resistance = sum(1.72e-8 / (line.width * line.thickness) * line.length for line in channel.LINES)
    net = channel.network([0.0, 1e9])
    assert channel.sdd21(net.s)[0].real == pytest.approx(100 / (100 + resistance), rel=1e-4)


def test_channel_loss_is_in_its_window():
    assert 14.0 <= channel.sdd21_db(channel.network([12.4e9, 12.5e9, 12.6e9]), 12.5e9) <= 14.5


def test_channel_rejects_bad_frequencies():
    for freqs in ([], [-1e9], [np.nan]):
        with pytest.raises(ValueError):
            channel.network(freqs)


def test_ladder_follows_the_network():
    freqs = np.arange(1, 251) * 0.1e9
    network = channel.sdd21(channel.network(freqs).s)
    ladder = channel.sdd21(channel.ladder_network(freqs).s)
    assert np.abs(20 * np.log10(np.abs(ladder / network))).max() < 1.5
    assert channel.loss_db(freqs, ladder, 12.5e9) == pytest.approx(channel.loss_db(freqs, network, 12.5e9), abs=0.15)


def test_written_ladder(tmp_path):
    text = channel.write_ladder(tmp_path / "channel.sp").read_text()
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt channel inp inn outp outn"
    assert lines[-1] == ".ends channel"
    tlines = [line for line in lines if line[0] == "T"]
    assert tlines and all(line.endswith("rel=10") for line in tlines)
    assert not any(line[0] in "OYP" for line in lines)
    assert len(lines) - len(tlines) - 2 == channel.ladder_elements()
