import re

import numpy as np
import pytest

from benches import pulses
from model import stateye

UI = 40e-12


def near_end(bits, delay=310e-12, peaks=(0.70, 0.69, 0.70, 0.71), low=-0.35, step=0.5e-12, late=None):
    """Differential near end at the settled low level with a smooth pulse a sent bit; `late` holds one bit later."""
    times = np.arange(0, pulses.nominal_time(max(bits)) + delay + 8 * UI, step)
    volts = np.full(times.size, low)
    for bit in bits:
        centre = pulses.nominal_time(bit) + delay - 15e-12 + (UI / 2 if bit == late else 0)
        volts += peaks[bit % 4] * np.exp(-0.5 * ((times - centre) / 9e-12) ** 2)
    return times, volts


def test_slot_bits_visit_every_slot_once():
    for spacing in (pulses.SPACING, pulses.CHECK_SPACING, 5):
        assert [bit % 4 for bit in pulses.slot_bits(spacing)] == [0, 1, 2, 3]
    with pytest.raises(pulses.PulseError):
        pulses.slot_bits(8)


def test_nominal_time_counts_nibbles_and_slots():
    assert pulses.nominal_time(0) == pytest.approx(pulses.CK0_DELAY)
    assert pulses.nominal_time(7) - pulses.nominal_time(4) == pytest.approx(3 * UI)
    assert pulses.nominal_time(8) - pulses.nominal_time(4) == pytest.approx(pulses.CK_PERIOD)


def test_cut_pulses_finds_each_slot_on_its_own_bit():
    bits = pulses.slot_bits()
    times, volts = near_end(bits)
    # start-up transient of the latches, before any bit can reach the pads
    volts += 0.7 * np.exp(-0.5 * ((times - pulses.nominal_time(min(bits)) - 40e-12) / 9e-12) ** 2)
    cuts, quiet = pulses.cut_pulses(times, volts, bits)
    for slot, (start, pulse) in enumerate(cuts):
        peak_time = start + stateye.STEP * np.argmax(pulse)
        assert peak_time == pytest.approx(310e-12 - 15e-12, abs=1e-12)
        assert pulse.max() == pytest.approx((0.70, 0.69, 0.70, 0.71)[slot], abs=1e-3)
        assert abs(pulse[0]) < 1e-6 and abs(pulse[-1]) < 1e-6
    assert quiet < pulses.nominal_time(min(bits)) + 310e-12 - 15e-12 - UI


def test_cut_pulses_rejects_a_missing_pulse_and_an_unsettled_start():
    bits = pulses.slot_bits()
    times, volts = near_end(bits[:3])
    with pytest.raises(pulses.PulseError, match="3 pulses"):
        pulses.cut_pulses(times, volts, bits)
    times, volts = near_end(bits)
    volts = volts + 0.01 * np.sin(2 * np.pi * times / 50e-12) * (times < pulses.nominal_time(max(bits)))
    with pytest.raises(pulses.PulseError, match="settled"):
        pulses.cut_pulses(times, volts, bits)


def test_cut_pulses_rejects_a_slot_off_the_grid():
    bits = pulses.slot_bits()
    times, volts = near_end(bits, late=bits[2])
    with pytest.raises(pulses.PulseError, match="common bit grid"):
        pulses.cut_pulses(times, volts, bits)


def test_bit_middle_is_between_the_crossings_ahead_of_the_peak():
    times = np.arange(0, 2e-9, 0.5e-12)
    # an earlier bit, the bit of the pulse, and a later one after the peak
    edges = [(300e-12, 340e-12), (700e-12, 741e-12), (1300e-12, 1340e-12)]
    stream = np.zeros(times.size)
    for rise, fall in edges:
        stream += 0.7 * (np.clip((times - rise) / 10e-12 + 0.5, 0, 1) - np.clip((times - fall) / 10e-12 + 0.5, 0, 1))
    assert pulses.bit_middle(times, stream, 1000e-12, 0.35) == pytest.approx(720.5e-12, abs=0.01e-12)
    with pytest.raises(pulses.PulseError):
        pulses.bit_middle(times, stream, 200e-12, 0.35)
    # a bit twice as long is no single bit
    wide = np.where((times > 700e-12) & (times < 781e-12), 0.7, stream)
    with pytest.raises(pulses.PulseError):
        pulses.bit_middle(times, wide, 1000e-12, 0.35)


def test_settled_levels_give_both_legs():
    times = np.linspace(0, 1e-9, 101)
    legs = pulses.settled_levels(times, np.full(101, 0.1), np.full(101, 0.5), 0.5e-9, 0.7)
    assert legs["pd"] == pytest.approx(25.0)
    assert legs["pu"] == pytest.approx(50.0)
    with pytest.raises(pulses.PulseError):
        pulses.settled_levels(times, np.full(101, 0.5), np.full(101, 0.1), 0.5e-9, 0.7)
    with pytest.raises(pulses.PulseError):
        pulses.settled_levels(times, np.full(101, 0.1), np.full(101, 0.5), -1e-9, 0.7)


def test_lanes_carry_each_bit_in_its_nibble():
    bits = pulses.slot_bits()
    text = pulses.lane_sources(bits)
    for lane in range(4):
        line = next(line for line in text.splitlines() if line.startswith(f"vlane{lane} "))
        body = re.search(r"pwl\((.*)\)", line)[1].split()
        edges = [float(body[index]) for index in range(2, len(body), 4)]
        bit = next(bit for bit in bits if bit % 4 == lane)
        rise = pulses.CK0_DELAY + bit // 4 * pulses.CK_PERIOD + pulses.LANE_DELAY
        assert edges == [pytest.approx(rise, abs=1e-15), pytest.approx(rise + pulses.CK_PERIOD, abs=1e-15)]
        assert body[3] == "0" and body[5] == "{vdd}"
        assert f"rlane{lane} lane{lane}_src lane{lane} {pulses.LANE_OHM}" in text


def test_deck_drives_every_input_through_a_resistance():
    text = pulses.deck("* header", "* cells", 6, 6, pulses.slot_bits(), 2e-9)
    for phase in (0, 90, 180, 270):
        assert f"rck{phase} ck{phase}_src ck{phase} 100" in text
    assert "rload txp txn 100" in text
    assert re.search(r"(?m)^wrdata pulses.txt v\(txp\) v\(txn\) v\(main\)$", text)
    assert "xffe lane3 lane2 lane1 lane0 ck0 ck90 ck180 ck270 main mainb pre preb post postb" in text
    assert re.search(r"^xdrv main mainb pre preb post postb( sel\d+){32} pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn", text, re.M)
    # pu and pd at code 6 and every slice on main
    assert "v_pu2 pu2_src 0 {vdd}" in text and "v_pu0 pu0_src 0 {0}" in text
    assert all(f"v_sel{index} sel{index}_src 0 {{0}}" in text for index in range(32))
    far = pulses.deck("* header", "* cells", 6, 6, pulses.slot_bits(), 2e-9, far="/tmp/channel.sp")
    assert "xch txp txn rxp rxn channel" in far and "rrx rxp rxn 100" in far and "rload" not in far
    assert re.search(r"(?m)^wrdata pulses.txt v\(txp\) v\(txn\) v\(rxp\) v\(rxn\) v\(main\)$", far)


def test_vdd_comes_from_the_header():
    assert pulses.vdd_of(".temp 100\n.param vdd=0.665\n") == pytest.approx(0.665)
    with pytest.raises(pulses.PulseError):
        pulses.vdd_of(".temp 100\n")


def test_read_columns_rejects_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(pulses.PulseError):
        pulses.read_columns(tmp_path / "none.txt", 3)
    path = tmp_path / "short.txt"
    path.write_text("time v(txp) v(txn)\n0 0 0\n1e-12 0 0\n")
    with pytest.raises(pulses.PulseError):
        pulses.read_columns(path, 3)


def test_command_rejects_bad_codes(capsys):
    for codes in ("6", "6,16", "a,b"):
        with pytest.raises(SystemExit):
            pulses.main(["--corner", "tt", "--codes", codes])


def test_deck_loads_the_streams_as_the_top_level_does():
    top = (pulses.spice.ROOT / "blocks" / "thrisk_tx.sp").read_text()
    text = pulses.deck("* header", "* cells", 6, 6, pulses.slot_bits(), 2e-9)
    for net in ("main", "pre", "post"):
        load = re.search(rf"(?m)^c{net} {net} vss (\S+)$", top)[1]
        assert re.search(rf"(?m)^c{net} {net} 0 {re.escape(load)}$", text)
