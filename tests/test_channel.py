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
    assert channel.scc21_db(pair(0.5, crossed=0.5), 12.5e9) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("through, crossed", [(0.5, 0.25), (0.25, 0.5), (0.5, -0.25)])
def test_mixed_modes_of_a_pair(through, crossed):
    net = pair(through, crossed)
    assert channel.sdd21(net.s) == pytest.approx(np.full(3, through - crossed))
    assert channel.scc21(net.s) == pytest.approx(np.full(3, through + crossed))
    assert channel.scc21_db(net, 12.5e9) == pytest.approx(20 * np.log10(abs(through + crossed)), abs=1e-9)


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


def test_mixed_modes_need_four_ports():
    with pytest.raises(ValueError):
        channel.sdd21(np.zeros((3, 2, 2)))
    with pytest.raises(ValueError):
        channel.scc21(np.zeros((4, 4)))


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
    resistance += sum(item.resistance for item in channel.TRANSITION if isinstance(item, channel.Series))
    net = channel.network([0.0, 1e9])
    assert channel.sdd21(net.s)[0].real == pytest.approx(100 / (100 + resistance), rel=1e-4)


def test_channel_loss_is_in_its_window():
    assert 14.0 <= channel.sdd21_db(channel.network([12.4e9, 12.5e9, 12.6e9]), 12.5e9) <= 14.5


def test_channel_rejects_bad_frequencies():
    for freqs in ([], [-1e9], [np.nan]):
        with pytest.raises(ValueError):
            channel.network(freqs)


@pytest.mark.parametrize("mode", [channel.sdd21, channel.scc21])
def test_ladder_follows_the_network(mode):
    freqs = np.arange(1, 251) * 0.1e9
    network = mode(channel.network(freqs).s)
    ladder = mode(channel.ladder_network(freqs).s)
    assert np.abs(20 * np.log10(np.abs(ladder / network))).max() < 1.5
    assert channel.loss_db(freqs, ladder, 12.5e9) == pytest.approx(channel.loss_db(freqs, network, 12.5e9), abs=0.15)


def tline_fields(line):
    name, *nodes = line.split()[:5]
    fields = dict(item.split("=") for item in line.split()[5:])
    return name, nodes, float(fields["z0"]), float(fields["td"])


def test_written_ladder(tmp_path):
    text = channel.write_ladder(tmp_path / "channel.sp").read_text()
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt channel inp inn outp outn"
    assert lines[-1] == ".ends channel"
    tlines = [line for line in lines if line[0] == "T"]
    assert tlines and all(line.endswith("rel=10") for line in tlines)
    assert not any(line[0] in "OYP" for line in lines)
    assert len(lines) - len(tlines) - 2 == channel.ladder_elements()
    assert len(tlines) == channel.ladder_tlines()
    assert len([line for line in lines if line[0] == "K"]) == 2


def test_written_carriers_are_coupled(tmp_path):
    text = channel.write_ladder(tmp_path / "channel.sp").read_text()
    tlines = [tline_fields(line) for line in text.splitlines() if line.startswith("T")]
    assert len(tlines) % 3 == 0
    for index in range(0, len(tlines), 3):
        (p_name, p_nodes, even, delay), (n_name, n_nodes, n_even, n_delay), (x_name, x_nodes, coupling, x_delay) = \
            tlines[index:index + 3]
        assert (p_name[:2], n_name[:2], x_name[:2]) == ("Tp", "Tn", "Tx")
        assert p_nodes[1] == p_nodes[3] == n_nodes[1] == n_nodes[3] == "0"
        assert x_nodes == [p_nodes[0], n_nodes[0], p_nodes[2], n_nodes[2]]
        assert n_even == even and delay == n_delay == x_delay
        odd = 1 / (1 / even + 2 / coupling)
        assert 45 < odd < 55 and 1.05 < even / odd < 1.25


# coupled pair

def test_carrier_gives_the_odd_mode():
    assert channel.coupling_ohm(60.0, 50.0) == pytest.approx(600.0)
    assert 1 / 60.0 + 2 / channel.coupling_ohm(60.0, 50.0) == pytest.approx(1 / 50.0)
    for even, odd in ((50.0, 50.0), (50.0, 60.0), (50.0, 0.0)):
        with pytest.raises(ValueError):
            channel.coupling_ohm(even, odd)


def test_distant_strips_are_a_single_stripline():
    # with sech(x) = tanh(x) the elliptic ratio is one, so an air stripline gives 30 pi ohm
    width = 2 * np.arcsinh(1) / np.pi * 1e-3
    line = channel.Line("air", length=0.1, width=width, spacing=20e-3, planes=1e-3, thickness=1e-5,
                        dk=1.0, loss_tangent=0.0, sections=1)
    assert line.mode_ohm() == pytest.approx((30 * np.pi, 30 * np.pi), rel=1e-6)
    closer = channel.Line("air", length=0.1, width=width, spacing=0.2e-3, planes=1e-3, thickness=1e-5,
                          dk=4.0, loss_tangent=0.0, sections=1)
    even, odd = closer.mode_ohm()
    assert even > 30 * np.pi / 2 > odd


@pytest.mark.parametrize("line", channel.LINES, ids=lambda line: line.name)
def test_pairs_are_coupled_near_100_ohm(line):
    even, odd = line.mode_ohm()
    assert 98 < 2 * odd < 102
    assert even > 1.05 * odd


def test_common_mode_loses_less_than_differential():
    # conductor loss goes as R / 2Z, and the even mode has the higher impedance
    freqs = [12.4e9, 12.5e9, 12.6e9]
    for chain in ((channel.BOARD,), None):
        net = channel.network(freqs, chain=chain)
        assert channel.sdd21_db(net, 12.5e9) - (-channel.scc21_db(net, 12.5e9)) > 0.3


def crosstalk(chain):
    net = channel.network(np.arange(0, 200e9 + 1, 20e6), chain=chain)
    _, through = channel.network_pulse(net)
    time, far = channel.crosstalk_pulse(net)
    _, near = channel.crosstalk_pulse(net, far=False)
    return time, through, far, near


def test_stripline_far_end_crosstalk_follows_the_aggressor():
    # both modes travel at one speed, so only the odd mode's larger conductor loss is left
    time, through, far, near = crosstalk((channel.BOARD,))
    assert far.max() > 0.01 * through.max()
    assert far.max() > 3 * -far.min()
    assert abs(time[np.argmax(far)] - time[np.argmax(through)]) < 40e-12
    assert near.max() > 3 * abs(near.min())


def test_coupled_inductors_give_negative_far_end_crosstalk():
    time, through, far, near = crosstalk((channel.TRANSITION[1],))
    assert far.min() < -0.01 * through.max()
    assert time[np.argmin(far)] < time[np.argmax(far)]


def test_channel_far_end_crosstalk_is_not_zero():
    _, through, far, _ = crosstalk(None)
    assert np.abs(far).max() > 0.01 * through.max()


def test_ladder_carries_the_crosstalk():
    freqs = np.arange(0, 200e9 + 1, 20e6)
    time, network = channel.crosstalk_pulse(channel.network(freqs))
    _, ladder = channel.crosstalk_pulse(channel.ladder_network(freqs))
    assert ladder.max() == pytest.approx(network.max(), rel=0.15)
    assert abs(time[np.argmax(ladder)] - time[np.argmax(network)]) < 10e-12


def test_lone_line_has_no_crosstalk():
    line = channel.Line("lone", length=0.05, width=100e-6, spacing=50e-3, planes=210e-6, thickness=17e-6,
                        dk=3.8, loss_tangent=0.018, sections=1)
    _, through, far, near = crosstalk((line,))
    assert np.abs(far).max() < 1e-6 * through.max()
    assert np.abs(near).max() < 1e-6 * through.max()


# bench input

def test_bench_rejects_missing_or_garbled_output(tmp_path):
    from benches import channel_bench

    with pytest.raises(RuntimeError):
        channel_bench._columns(tmp_path / "ac.txt", 3)
    (tmp_path / "ac.txt").write_text("1e8 0.5\n2e8 0.4\n")
    with pytest.raises(RuntimeError):
        channel_bench._columns(tmp_path / "ac.txt", 3)
    (tmp_path / "ac.txt").write_text("1e8 0.5 0.1\n2e8 ngspice 0.1\n")
    with pytest.raises(RuntimeError):
        channel_bench._columns(tmp_path / "ac.txt", 3)
    (tmp_path / "ac.txt").write_text("1e8 0.5 0.1\n2e8 nan 0.1\n")
    with pytest.raises(RuntimeError):
        channel_bench._columns(tmp_path / "ac.txt", 3)
    (tmp_path / "ac.txt").write_text("1e8 0.5 0.1\n2e8 0.4 0.1\n")
    assert channel_bench._columns(tmp_path / "ac.txt", 3).shape == (2, 3)
