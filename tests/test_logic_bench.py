from pathlib import Path

import pytest

from benches import frontend, logic

CASES = Path(__file__).resolve().parent / "cases"
FAULT_LOG = (CASES / "logic_tb_fault.log").read_text()
RESET_LOG = (CASES / "logic_reset_tb.log").read_text()


def test_known_answers():
    assert logic.figure(FAULT_LOG, "failures") == 82
    assert dict(logic.counts(FAULT_LOG))["checks_passed"] == 26739
    assert sum(line.startswith("FAIL ") for line in FAULT_LOG.splitlines()) == 82
    assert logic.figure(RESET_LOG, "unknown_outputs") == 0
    assert dict(logic.counts(RESET_LOG))["reset_points"] == 65


@pytest.mark.parametrize("line", ["failures = ", "failures = -1", "failures = 8?2", "failures = nan",
                                  "failures = 0.5", "failures"])
def test_garbled_figure_fails(line):
    with pytest.raises(ValueError):
        logic.figure(FAULT_LOG.replace("failures = 82", line), "failures")


def test_missing_or_repeated_figure_fails():
    cut = FAULT_LOG.split("calibrations =")[0] + "logic_tb: watchdog at 1 s of simulated time\n"
    with pytest.raises(ValueError):
        logic.figure(cut, "failures")
    with pytest.raises(ValueError):
        logic.figure(RESET_LOG, "failures")
    with pytest.raises(ValueError):
        logic.figure(FAULT_LOG + "failures = 0\n", "failures")


def test_a_bench_that_cannot_run_prints_no_figure(monkeypatch, capsys, tmp_path):
    def simulate(source, folder):
        if Path(source).stem == "logic_tb":
            raise frontend.SimulationError("logic_tb: iverilog failed")
        return RESET_LOG

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", simulate)
    assert logic.main() == 1
    printed = capsys.readouterr()
    assert "unknown_outputs = 0" in printed.out
    assert "failures =" not in printed.out
    assert "iverilog failed" in printed.err


def test_garbled_output_fails_the_run(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", lambda source, folder: FAULT_LOG.replace("failures = 82", "failures = x"))
    assert logic.main({"logic_tb": "failures"}) == 1
    assert "failures =" not in capsys.readouterr().out


def test_fault_log_passes_through(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", lambda source, folder: FAULT_LOG)
    assert logic.main({"logic_tb": "failures"}) == 0
    out = capsys.readouterr().out
    assert out.rstrip().endswith("failures = 82")
    assert out.count("FAIL ") == 82


def test_broken_or_unfinished_bench_fails(tmp_path):
    (tmp_path / "broken.sv").write_text("module broken;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(frontend.SimulationError):
        logic.simulate(tmp_path / "broken.sv", tmp_path / "run")

    (tmp_path / "stuck.sv").write_text("module stuck;\n  logic clk = 0;\n  always #1 clk = ~clk;\nendmodule\n")
    with pytest.raises(frontend.SimulationError):
        logic.simulate(tmp_path / "stuck.sv", tmp_path / "run", minutes=0.02)

    (tmp_path / "silent.sv").write_text("module silent;\n  initial #5 $display(\"no figure\");\nendmodule\n")
    with pytest.raises(ValueError):
        logic.figure(logic.simulate(tmp_path / "silent.sv", tmp_path / "run"), "failures")
