import pytest

from measure import logic
from measure.waveform import MeasureError

CLEAN = """trim 0: 50 % point 1000.25 e-, sigma 119.40 e-
scurve_sigma_e = 119.40
model_enc_e = 120.00
failures = 0
unknown_outputs = 0
logic bench finished
"""

FAILED = """FAIL at 5100.000 ns: burst of 4: 3 inject pulses, expected 4
FAIL at 5100.000 ns: burst of 4: hit_count 3, expected 4
UNKNOWN at 88.000 ns: inject x busy 0 hit_count 0000000
failures = 2
unknown_outputs = 7
logic bench finished
"""


def test_clean_log():
    figures = logic.read_log(CLEAN)
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["scurve_sigma_e"] == pytest.approx(119.4)
    assert figures["model_enc_e"] == pytest.approx(120.0)


def test_failures_and_unknowns_are_counted_apart():
    figures = logic.read_log(FAILED)
    assert figures["failures"] == 2
    assert figures["unknown_outputs"] == 7


@pytest.mark.parametrize("text", [
    CLEAN.replace("logic bench finished\n", ""),
    CLEAN.replace("failures = 0\n", ""),
    CLEAN.replace("unknown_outputs = 0\n", ""),
    CLEAN.replace("failures = 0", "failures = none"),
    CLEAN.replace("failures = 0", "failures = -1"),
    CLEAN.replace("unknown_outputs = 0", "unknown_outputs = 0.5"),
    CLEAN.replace("model_enc_e = 120.00", "model_enc_e = nan"),
    CLEAN + "failures = 0\n",
    FAILED.replace("failures = 2", "failures = 1"),
    FAILED.replace("failures = 2", "failures = 0"),
    "",
])
def test_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        logic.read_log(text)


def test_missing_sources_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError, match="missing source"):
        logic.run(str(tmp_path / "run"))


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for source in logic.SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text("module broken (;\n")
    with pytest.raises(MeasureError, match="iverilog failed"):
        logic.run(str(tmp_path / "run"))


def test_main_prints_nothing_when_the_bench_cannot_run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main(["logic"]) == 1
    assert "failures" not in capsys.readouterr().out


def test_bench_that_stops_early_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    bodies = ["module test_mode; endmodule\n", "module channel_model; endmodule\n",
              "module test_mode_tb; initial begin $display(\"failures = 0\"); "
              "$display(\"unknown_outputs = 0\"); $finish; end endmodule\n"]
    for source, body in zip(logic.SOURCES, bodies):
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text(body)
    with pytest.raises(MeasureError, match="stopped before its end"):
        logic.run(str(tmp_path / "run"))
