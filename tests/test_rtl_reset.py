import shutil
import subprocess

import pytest

from nowdq import reset_test

ROOT = reset_test.ROOT


def broken_copy(tmp_path, path, old, new):
    """A copy of rtl/ with one text edit, which must match exactly once."""
    rtl = tmp_path / "rtl"
    shutil.copytree(reset_test.RTL, rtl)
    target = rtl / path
    text = target.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {path}"
    target.write_text(text.replace(old, new))
    return rtl


# RESET TEST

def test_no_unknown_outputs_after_reset(tmp_path):
    assert reset_test.unknown_outputs(folder=tmp_path) == 0
    assert "reset_unknown_outputs = 0" in (tmp_path / "reset.log").read_text()


def test_undriven_output_is_counted(tmp_path):
    rtl = broken_copy(tmp_path, "nowdq_ctrl.sv", "  assign odt_en = !oe;\n", "")
    assert reset_test.unknown_outputs(rtl) == 1


def test_flip_flop_without_reset_is_counted(tmp_path):
    # Both duty loops lose the reset of dclk, so dclk_tx and dclk_rx stay unknown.
    rtl = broken_copy(tmp_path, "nowdq_duty_loop.sv", "      dclk <= 1'b0;\n      done <= 1'b0;\n", "      done <= 1'b0;\n")
    assert reset_test.unknown_outputs(rtl) == 2


def test_phase_code_without_reset_is_counted(tmp_path):
    # pi and its copy in CODES (reg_rdata[21:14]) stay unknown.
    rtl = broken_copy(tmp_path, "nowdq_phase_loop.sv", "      code <= '0;\n", "")
    assert reset_test.unknown_outputs(rtl) == 16


def test_bench_missing_an_output_fails(tmp_path):
    rtl = broken_copy(tmp_path, "tb/nowdq_reset_tb.sv", "vref_odd, dram_pattern}", "vref_odd}")
    with pytest.raises(reset_test.ResetTestError, match="dram_pattern"):
        reset_test.unknown_outputs(rtl)


def test_bench_width_out_of_step_fails(tmp_path):
    rtl = broken_copy(tmp_path, "nowdq_ctrl.sv", "output logic [1:0]  dram_pattern", "output logic [2:0]  dram_pattern")
    with pytest.raises(reset_test.ResetTestError, match="WIDTH"):
        reset_test.unknown_outputs(rtl)


def test_syntax_error_fails(tmp_path):
    rtl = broken_copy(tmp_path, "nowdq_regs.sv", "endmodule", "endmodul")
    with pytest.raises(reset_test.ResetTestError, match="iverilog failed"):
        reset_test.unknown_outputs(rtl)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError, match="missing"):
        reset_test.unknown_outputs(tmp_path / "nothing")


def test_main_prints_the_figure(capsys):
    assert reset_test.main([]) == 0
    assert "reset_unknown_outputs = 0" in capsys.readouterr().out


def test_main_fails_when_it_cannot_run(tmp_path, capsys):
    assert reset_test.main(["--rtl", str(tmp_path)]) != 0
    assert "reset_unknown_outputs" not in capsys.readouterr().out


# READ BY ICARUS AND YOSYS

def make(*arguments):
    return subprocess.run(["make", "-s", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_rtl_check_is_clean(tmp_path):
    result = make("rtl-check", f"RTL_BUILD={tmp_path}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rtl-icarus: clean" in result.stdout
    assert "rtl-yosys: clean" in result.stdout


def test_rtl_check_fails_on_a_warning(tmp_path):
    # An implicit net is a warning in Icarus, not an error.
    rtl = broken_copy(tmp_path, "nowdq_ctrl.sv", "  assign oe = drive && !busy && !start;", "  assign oe = drive_typo && !busy && !start;")
    result = make("rtl-icarus", f"RTL_DIR={rtl}", f"RTL_BUILD={tmp_path / 'build'}")
    assert result.returncode != 0
    assert "drive_typo" in result.stdout
