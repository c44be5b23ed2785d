import re

import pytest

from benches import spice

# times in ps
PERIOD = 160
UI = 40
VDD = spice.corner("tt")["vdd"]

STARTUP_COUNTS = ("start_cycles", "reset_cycles", "restart_cycles", "held_high_cycles", "held_low_cycles",
                  "start_edge_error")
FFEMUX_LATCHES = ("main0", "pre0", "post0", "main1", "pre1", "post1",
                  "main2", "pre2", "post2", "main3", "pre3", "post3")


def deck(name, stubs):
    """The committed deck with its cell and block includes replaced by stubs, behind the tt header."""
    lines = (spice.ROOT / "benches" / name).read_text().split("\n")
    body = [line for line in lines[1:] if not re.match(r"(?i)\s*\.include\s+\S*\.\./(cells|blocks)/", line)]
    assert not any(line.lower().startswith(".include") for line in body)

    # the stubs hold no transistor, so the models stay out
    header = [line for line in spice.header(spice.corner("tt")).splitlines() if not line.endswith(".pm")]
    return "\n".join([lines[0], *header, stubs, *body])


def run(tmp_path, name, stubs):
    log = spice.run(deck(f"{name}.sp", stubs), tmp_path, name)
    return spice.measures(log), log


CLKBUF = """
.subckt clkbuf in out vdd vss
rpass in out 200
cin in vss 1f
cout out vss 2f
.ends clkbuf
"""


# startup.sp

def startup_stub(first=9, second=9, high=9, low=9, reset=7, lag=40, clock=True):
    """ser16to4 whose div_rst falls and clk_ser rises a set number of ck0 edges after the edge that sees rst_n.

    The edges that see rst_n high follow from the deck's sources: 1120 ps at the first release, 790 ps
    after the reassert at the second, and the restart edge of ck0 in the held cases.
    """
    clk_ser = ("vstart1 sclk sclk2 pwl(0 0 {start1} 0 {start1+20p} {vdd} {start1+320p} {vdd} {start1+340p} 0)\n"
               "vstart2 sclk2 vss pwl(0 0 {start2} 0 {start2+20p} {vdd})\nrclk sclk clk_ser 200\n"
               if clock else "rclk clk_ser vss 200\n")
    return CLKBUF + f"""
.param first_edges={{{first} + held*(held_high*{high} + (1 - held_high)*{low} - {first})}}
.param seen1={{1120p + held*(ck_start + 7.5p - 1120p)}}
.param seen2={{reassert + 790p}}
.param freed1={{seen1 + {reset}*160p + 40p}}
.param freed2={{seen2 + {reset}*160p + 40p}}
.param start1={{seen1 + first_edges*160p + {lag}p}}
.param start2={{seen2 + {second}*160p + {lag}p}}
.subckt ser16to4 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ck0 rst_n clk_ser lane3 lane2 lane1 lane0 vdd vss
cck0 ck0 vss 1f
crst rst_n vss 1f
vreset sreset vss pwl(0 0 100p {{vdd}} {{freed1}} {{vdd}} {{freed1+20p}} 0 {{reassert+20p}} 0 {{reassert+40p}} {{vdd}}
+ {{freed2}} {{vdd}} {{freed2+20p}} 0)
rreset sreset div_rst 200
cdivrst div_rst vss {{cwire}}
vdiv sdiv vss pulse(0 {{vdd}} {{freed1+160p}} 15p 15p 145p 320p)
rdiv sdiv ck_div2 200
cdiv ck_div2 vss {{cwire}}
{clk_ser}rlane0 lane0 vss 200
rlane1 lane1 vss 200
rlane2 lane2 vss 200
rlane3 lane3 vss 200
.ends ser16to4
"""


def test_startup_counts_nine_edges_in_every_case(tmp_path):
    found, _ = run(tmp_path, "startup", startup_stub())
    assert [found[name] for name in STARTUP_COUNTS] == [9, 7, 9, 9, 9, 0]
    assert found["restart_reset_cycles"] == found["held_high_reset_cycles"] == found["held_low_reset_cycles"] == 7

    # clk_ser crosses 10 ps into its ramp, 40 ps after the ninth edge
    assert found["start_delay_ps"] == pytest.approx(9 * PERIOD + 50, abs=3)
    assert found["restart_delay_ps"] == pytest.approx(9 * PERIOD + 50, abs=3)


@pytest.mark.parametrize("lag", [5, 130])
def test_startup_count_holds_across_the_cycle(tmp_path, lag):
    found, _ = run(tmp_path, "startup", startup_stub(lag=lag))
    assert [found[name] for name in STARTUP_COUNTS] == [9, 7, 9, 9, 9, 0]
    assert found["start_delay_ps"] == pytest.approx(9 * PERIOD + lag + 10, abs=3)


@pytest.mark.parametrize("change, counts", [
    ({"high": 10}, [9, 9, 10, 9, 1]),
    ({"low": 8}, [9, 9, 9, 8, 1]),
    ({"second": 8}, [9, 8, 9, 9, 1]),
    ({"first": 10}, [10, 9, 9, 9, 1]),
    ({"first": 8, "low": 10}, [8, 9, 9, 10, 2]),
], ids=["held high late", "held low early", "second release early", "first release late", "both ways"])
def test_startup_error_is_the_largest_difference_from_the_first_count(tmp_path, change, counts):
    found, _ = run(tmp_path, "startup", startup_stub(**change))
    names = ("start_cycles", "restart_cycles", "held_high_cycles", "held_low_cycles", "start_edge_error")
    assert [found[name] for name in names] == counts


def test_startup_reset_count_follows_div_rst(tmp_path):
    found, _ = run(tmp_path, "startup", startup_stub(reset=5))
    assert found["reset_cycles"] == found["restart_reset_cycles"] == found["held_low_reset_cycles"] == 5
    assert found["start_edge_error"] == 0


@pytest.mark.parametrize("change", [
    {"clock": False}, {"second": 100}, {"high": 100}, {"low": 100}, {"reset": 100},
], ids=["clk_ser low", "second release", "held high", "held low", "div_rst high"])
def test_startup_fails_when_clk_ser_or_the_reset_never_moves(tmp_path, change):
    with pytest.raises(spice.SpiceError, match="failed"):
        run(tmp_path, "startup", startup_stub(**change))


def test_startup_does_not_pass_a_first_release_that_never_starts(tmp_path):
    # the count runs on to the second release's start
    found, _ = run(tmp_path, "startup", startup_stub(first=100))
    assert found["start_cycles"] != 9
    assert found["start_edge_error"] > 0


# ffemux.sp

def prbs7(count):
    """x^7 + x^6 + 1 from a register of all ones, the new bit first."""
    state = 0x7f
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7f
        bits.append(bit)
    return bits


# first ck0 edge at the source, and the one before the first clk_ser edge
CK0 = 57.5
E0 = CK0 + 10 * PERIOD

# bit 0 opens its slot 15.8 UI after the first clk_ser edge at 1726 ps, and 20 ps after a ck0 source edge
CLK_SER = 1726
BIT0 = CLK_SER + 15.8 * UI

# crossing of each stub net after the ck0 source edges
PHASES = {"m0": 60, "m1": 60, "a0": 145, "a1": 145, "a2": 145, "a3": 125, "b2": 80, "b3": 65,
          "lane0": 35, "lane1": 38, "lane2": 41, "lane3": 44}
# least setup and hold at the front of the deck's list instead of the back, and lane3 the earliest
EARLY = {**PHASES, "m0": 45, "a1": 0, "a3": 145, "b2": 65, "lane0": 44, "lane3": 35}
# closing edge of each retiming latch after the ck0 edges, and its input
CLOSES = {"c180": 0, "c270": 40, "c0": 80, "c90": 120}
LATCHES = {"main0": ("m0", "c180"), "pre0": ("m1", "c180"), "post0": ("b3", "c180"),
           "main1": ("a1", "c270"), "pre1": ("a2", "c270"), "post1": ("a0", "c270"),
           "main2": ("a2", "c0"), "pre2": ("a3", "c0"), "post2": ("a1", "c0"),
           "main3": ("b3", "c90"), "pre3": ("lane0", "c90"), "post3": ("b2", "c90")}


def pulse(net, phase):
    """A net that toggles every ck0 period, crossing mid-supply phase ps after each ck0 source edge."""
    return (f"v{net} s{net} vss pulse(0 {{vdd}} {CK0 + phase - 5}p 10p 10p {PERIOD - 10}p {2 * PERIOD}p)\n"
            f"r{net} s{net} {net} 200\nc{net} {net} vss {{cwire}}\n")


def expected_margins(phases):
    hold = {latch: (phases[net] - CLOSES[clock]) % PERIOD for latch, (net, clock) in LATCHES.items()}
    return {latch: PERIOD - value for latch, value in hold.items()}, hold


def stream(net, bits, rise=10, fall=20):
    """pwl of a stream that carries bits[k] from BIT0 + k UI, low before, with its own rise and fall times."""
    points = ["0 0"]
    level = 0
    for slot, bit in enumerate(bits):
        edge = BIT0 + slot * UI
        if bit != level:
            ramp = rise if bit else fall
            points += [f"{edge - ramp / 2:g}p {{vdd*{level}}}", f"{edge + ramp / 2:g}p {{vdd*{bit}}}"]
            level = bit
    lines = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return f"v{net} s{net} vss pwl(" + "\n+ ".join(lines) + f")\nr{net} s{net} {net} 200\n"


def streams(flips=None, shift=0):
    """main, pre and post as the retiming banks should put them out: x[k], x[k+1] and x[k-1] in slot k.

    flips inverts one slot of a stream, and shift moves main by whole slots, later if positive.
    """
    sent = prbs7(129)
    bits = {"main": sent[:128], "pre": sent[1:129], "post": [0] + sent[:127]}
    for name, slot in (flips or {}).items():
        bits[name][slot] ^= 1
    if shift > 0:
        bits["main"] = [0] * shift + bits["main"]
    if shift < 0:
        bits["main"] = bits["main"][-shift:]
    return bits


def ffemux_stubs(bits, phases=PHASES, clock=True):
    clk_ser = (f"vclk sclk vss pulse(0 {{vdd}} {CLK_SER - 10}p 20p 20p 300p 640p)\nrclk sclk clk_ser 200\n"
               if clock else "rclk clk_ser vss 200\n")
    lanes = "".join(pulse(f"lane{lane}", phases[f"lane{lane}"]) if f"lane{lane}" in phases
                    else f"rlane{lane} lane{lane} vss 200\n" for lane in range(4))
    banks = "".join(pulse(net, phases[net]) if net in phases else f"r{net} {net} vss 200\n"
                    for net in ("m0", "m1", "a0", "a1", "a2", "a3", "b2", "b3"))
    outputs = "".join(stream(name, bits[name]) for name in ("main", "pre", "post"))
    outputs += "".join(f"r{name}b {name}b vss 200\n" for name in ("main", "pre", "post"))
    return CLKBUF + f"""
.subckt ser16to4 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ck0 rst_n clk_ser lane3 lane2 lane1 lane0 vdd vss
cck0 ck0 vss 1f
rload vdd vss 10k
{clk_ser}{lanes}.ends ser16to4

.subckt ffemux lane3 lane2 lane1 lane0 ck0 ck90 ck180 ck270 main mainb pre preb post postb ck0_local vdd_mux vdd_clk vss
xcb0 ck0 c0 vdd_clk vss clkbuf
xcb90 ck90 c90 vdd_clk vss clkbuf
xcb180 ck180 c180 vdd_clk vss clkbuf
xcb270 ck270 c270 vdd_clk vss clkbuf
xcbser ck0 ck0_local vdd_clk vss clkbuf
rmux vdd_mux vss 5k
rclk vdd_clk vss 20k
{banks}{outputs}.ends ffemux
"""


@pytest.fixture(scope="module")
def replayed(tmp_path_factory):
    return run(tmp_path_factory.mktemp("replayed"), "ffemux", ffemux_stubs(streams()))


def test_ffemux_passes_streams_replayed_at_the_predicted_latency(replayed):
    found, log = replayed
    assert (found["main_errors"], found["pre_errors"], found["post_errors"]) == (0, 0, 0)
    assert found["bits_compared"] == 126
    assert "error at bit" not in log

    # supplies feed only their load resistors
    assert found["power_ser_uw"] == pytest.approx(VDD**2 / 10e3 * 1e6, rel=1e-3)
    assert found["power_mux_uw"] == pytest.approx(VDD**2 / 5e3 * 1e6, rel=1e-3)
    assert found["power_clk_uw"] == pytest.approx(VDD**2 / 20e3 * 1e6, rel=1e-3)

    # edges and slots of the stub streams, read through a clock buffer stub of about 1 ps
    assert 0 < found["clock_delay_ps"] < 2
    assert found["rise_ps"] == pytest.approx(6, abs=1)
    assert found["fall_ps"] == pytest.approx(12, abs=1)
    assert found["clk_ser_after_c0_ps"] == pytest.approx(CLK_SER - E0, abs=2)
    assert found["crossing_spread_ps"] < 2
    assert found["latency_ui"] == pytest.approx(15.8, abs=0.05)
    assert found["mux_delay_ps"] == pytest.approx(BIT0 - E0 - 16 * UI, abs=2)
    assert found["slot_min_ps"] == pytest.approx(UI, abs=1)
    assert found["slot_max_ps"] == pytest.approx(UI, abs=1)


def check_margins(found, phases):
    setup, hold = expected_margins(phases)
    for latch in FFEMUX_LATCHES:
        assert found[f"setup_{latch}_ps"] == pytest.approx(setup[latch], abs=2), latch
        assert found[f"hold_{latch}_ps"] == pytest.approx(hold[latch], abs=2), latch
    assert found["setup_min_ps"] == pytest.approx(40, abs=2)
    assert found["hold_min_ps"] == pytest.approx(45, abs=2)
    assert found["lane_early_ps"] == pytest.approx(35, abs=2)
    assert found["lane_settle_ps"] == pytest.approx(44, abs=2)


def test_ffemux_lane_edges_and_latch_margins(replayed):
    setup, hold = expected_margins(PHASES)
    assert min(setup, key=setup.get) == "post3" and min(hold, key=hold.get) == "pre2"
    check_margins(replayed[0], PHASES)


def test_ffemux_takes_the_worst_latch_and_lane_wherever_they_are(tmp_path):
    setup, hold = expected_margins(EARLY)
    assert min(setup, key=setup.get) == "main1" and min(hold, key=hold.get) == "main0"
    found, _ = run(tmp_path, "ffemux", ffemux_stubs(streams(), EARLY))
    check_margins(found, EARLY)


def test_ffemux_counts_one_flipped_main_bit_on_main(tmp_path):
    found, log = run(tmp_path, "ffemux", ffemux_stubs(streams(flips={"main": 50})))
    assert (found["main_errors"], found["pre_errors"], found["post_errors"]) == (1, 0, 0)
    assert re.findall(r"(?m)^(\w+) error at bit (\d+)", log) == [("main", "50")]


def test_ffemux_counts_flipped_pre_and_post_bits_on_their_own_streams(tmp_path):
    found, log = run(tmp_path, "ffemux", ffemux_stubs(streams(flips={"pre": 30, "post": 90})))
    assert (found["main_errors"], found["pre_errors"], found["post_errors"]) == (0, 1, 1)
    assert re.findall(r"(?m)^(\w+) error at bit (\d+)", log) == [("pre", "30"), ("post", "90")]


@pytest.mark.parametrize("slots", [1, -1])
def test_ffemux_does_not_pass_main_shifted_by_a_bit(tmp_path, slots):
    try:
        found, _ = run(tmp_path, "ffemux", ffemux_stubs(streams(shift=slots)))
    except spice.SpiceError:
        return
    assert found["main_errors"] > 20
    assert found["pre_errors"] == found["post_errors"] == 0


def test_ffemux_does_not_pass_all_streams_a_bit_late(tmp_path):
    bits = {name: [0] + values for name, values in streams().items()}
    found, _ = run(tmp_path, "ffemux", ffemux_stubs(bits))
    assert min(found["main_errors"], found["pre_errors"], found["post_errors"]) > 20


@pytest.mark.parametrize("case, message", [
    ("clk_ser", "error: clk_ser never rises"),
    ("main", r"meas tran trise .* failed!"),
    ("main pulses", "error: main barely switches"),
    ("latch input", "error: the input of pre1 barely switches"),
    ("lane", "error: lane2 never switches"),
], ids=["clk_ser", "main", "main pulses", "latch input", "lane"])
def test_ffemux_fails_on_a_signal_that_never_moves(tmp_path, case, message):
    bits = streams()
    phases = dict(PHASES)
    if case == "main":
        bits["main"] = [0] * 128
    if case == "main pulses":
        # six single bits, enough for the edge measures and too few for the slot grid
        bits["main"] = [int(slot in (4, 8, 12, 16, 20, 24)) for slot in range(128)]
    if case == "latch input":
        del phases["a2"]
    if case == "lane":
        del phases["lane2"]
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "ffemux", ffemux_stubs(bits, phases, clock=case != "clk_ser"))
    assert re.search(message, (tmp_path / "ffemux.log").read_text())
