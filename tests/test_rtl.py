import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_BENCH = ROOT / "tb" / "reset" / "reset_tb.sv"
FAULT = ROOT / "tests" / "faults" / "logic_pd_step_sign.patch"
SYNTH_CHECK = ("synth -top thrisk_digital; check -assert; "
               "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run_reset_bench(sources, folder):
    image = folder / "reset_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), "-s", "reset_tb",
                            str(RESET_BENCH), *map(str, sources)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120)


def synthesise(sources):
    script = f"read_slang {' '.join(map(str, sources))} --top thrisk_digital; {SYNTH_CHECK}"
    return subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, timeout=300)


def test_reset_bench_passes(tmp_path):
    result = run_reset_bench(RTL, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "reset test passed" in result.stdout


def test_reset_bench_fails_on_an_output_without_reset(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    search = copy / "thrisk_tap_search.sv"
    text = search.read_text()
    line = "            scan_thr     <= '0;\n            done         <= 1'b0;\n"
    assert text.count(line) == 1
    search.write_text(text.replace(line, "            done         <= 1'b0;\n"))
    result = run_reset_bench(sorted(copy.glob("*.sv")), tmp_path)
    assert result.returncode != 0
    assert "reset test failed: unknown output" in result.stdout + result.stderr


def test_synthesis_has_no_latch_and_no_multiple_driver():
    result = synthesise(RTL)
    assert result.returncode == 0, result.stdout + result.stderr


def test_synthesis_check_fails_on_a_latch(tmp_path):
    source = tmp_path / "latch.sv"
    source.write_text("module thrisk_digital (input logic d, en, output logic q);\n"
                      "    always_latch if (en) q = d;\nendmodule\n")
    assert synthesise([source]).returncode != 0


def test_synthesis_check_fails_on_two_drivers(tmp_path):
    source = tmp_path / "drivers.sv"
    source.write_text("module thrisk_digital (input logic a, b, output logic q);\n"
                      "    assign q = a;\n    assign q = b;\nendmodule\n")
    assert synthesise([source]).returncode != 0


def test_logic_fault_is_marked_and_applies_to_a_copy(tmp_path):
    lines = FAULT.read_text().splitlines()
    assert lines[0].lower().startswith("deliberate test bug")
    touched = [line.split()[1] for line in lines if line.startswith(("--- ", "+++ "))]
    assert touched and all(path.split("/", 1)[1].startswith("rtl/") for path in touched)
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    with FAULT.open() as patch_file:
        result = subprocess.run([tool("patch"), "-p1"], stdin=patch_file, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "rtl" / "thrisk_zcal_loop.sv").read_text() != (ROOT / "rtl" / "thrisk_zcal_loop.sv").read_text()
