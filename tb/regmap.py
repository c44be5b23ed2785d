from cocotb.triggers import Timer

from tb.board import SER_PS, value
from tb.figures import encode_taps

CONTROL, COMMAND, STATUS, CODES, OVERRIDE, SEARCH, LOOP = range(7)
UNMAPPED = (0x07, 0x20, 0x3F)

# control fields
AUTO = 1 << 0
STEP_MODE = 1 << 1
PRBS_SHIFT = 2
HOLD = 1 << 4
FORCE_PU, FORCE_PD, FORCE_TRIM, FORCE_TAPS = (1 << bit for bit in range(5, 9))
TX_WORD, PRBS7, PRBS31 = 0, 1, 2

# status fields
READY = 1 << 0
ERR_SHIFT = 8

RESET = {CONTROL: 0x0000_0001, OVERRIDE: 0x0000_2077, CODES: 0x0000_2077, SEARCH: 0, LOOP: 0}

# status in the offset trim, where auto bring-up is a few cycles after reset
TRIMMING = 0x0000_0010
WRITABLE = {CONTROL: 0x0000_01FF, OVERRIDE: 0x0073_3FFF}


def control(prbs=TX_WORD, flags=AUTO):
    return flags | prbs << PRBS_SHIFT


def override(pu=7, pd=7, trim=32, pre=0, post=0):
    return pu | pd << 4 | trim << 8 | pre << 16 | post << 20


def codes(word):
    return {"pu_code": word & 0xF, "pd_code": word >> 4 & 0xF, "cmp_trim": word >> 8 & 0x3F,
            "pre": word >> 16 & 0x3, "post": word >> 20 & 0x7}


async def read_state(board):
    """Trim, codes and taps as the register block reads them back."""
    return codes(await board.read(CODES))


async def check_registers(board):
    failures = []

    def expect(found, wanted, text):
        if found != wanted:
            failures.append(f"{text}: read {found:#010x}, expected {wanted:#010x}")

    # reset values, before the trim has made its first decision
    for address, wanted in RESET.items():
        expect(await board.read(address), wanted, f"reset value of address {address:#04x}")
    expect(await board.read(STATUS), TRIMMING, "status in the offset trim")
    for address in (COMMAND, *UNMAPPED):
        expect(await board.read(address), 0, f"address {address:#04x}")

    # written values, with the sequencer stopped
    for address, mask in WRITABLE.items():
        for pattern in (0xFFFF_FFFF, 0xA5A5_A5A5, 0x5A5A_5A5A):
            data = pattern & mask & ~AUTO if address == CONTROL else pattern & mask
            await board.write(address, data)
            expect(await board.read(address), data, f"address {address:#04x} after writing {data:#010x}")
    await board.write(CONTROL, 0)

    # overrides act on the outputs and read back
    dut = board.dut
    forced = {"pu_code": 3, "pd_code": 12, "cmp_trim": 45, "pre": 2, "post": 3}
    await board.write(OVERRIDE, override(pu=3, pd=12, trim=45, pre=2, post=3))
    await board.write(CONTROL, FORCE_PU | FORCE_PD | FORCE_TRIM | FORCE_TAPS)
    await Timer(4 * SER_PS, "ps")
    outputs = {"pu_code": value(dut.pu_code), "pd_code": value(dut.pd_code), "cmp_trim": value(dut.cmp_trim)}
    wanted = {name: forced[name] for name in outputs}
    if outputs != wanted:
        failures.append(f"forced outputs {outputs}, expected {wanted}")
    if value(dut.slice_sel) != encode_taps(2, 3):
        failures.append(f"forced taps pre 2 post 3 give slice_sel {value(dut.slice_sel)}, expected {encode_taps(2, 3):#010x}")
    found = codes(await board.read(CODES))
    if found != forced:
        failures.append(f"codes register reads {found} under the overrides {forced}")

    # status mirrors the ports
    status = await board.read(STATUS)
    if status & READY != value(dut.link_ready) or status >> ERR_SHIFT & 0x1F != value(dut.err):
        failures.append(f"status {status:#010x} against link_ready {value(dut.link_ready)} and err {value(dut.err)}")
    return failures
