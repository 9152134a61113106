import pytest

from wacon import logic_bench
from wacon.logic_bench import BenchError, report

GOOD = """\
activity of set bring-up: frame 0 starts at 89968.75 ns
sums below code 0: 27 (1 at -1), above code 1023: 36 (2 at 1024), on a half: 12
failures = 0
checks = 21926
"""


def test_good_report():
    assert report(GOOD) == (0, 21926)


def test_report_with_misses():
    text = "miss at 671.88 ns: offset high frame 0 cycle 5, high half\nfailures = 2772\nchecks = 21926\n"
    assert report(text) == (2772, 21926)


@pytest.mark.parametrize("dropped", ["failures", "checks"])
def test_missing_line(dropped):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(dropped))
    with pytest.raises(BenchError, match=f"no {dropped} line"):
        report(text)


@pytest.mark.parametrize("value", ["1O", "-1", "2.5", "", "0 of 12", "nan"])
def test_garbled_number(value):
    with pytest.raises(BenchError, match="unreadable failures"):
        report(GOOD.replace("failures = 0", f"failures = {value}"))


def test_repeated_line():
    with pytest.raises(BenchError, match="more than one failures"):
        report(GOOD + "failures = 0\n")


def test_no_checks_made():
    with pytest.raises(BenchError, match="no check"):
        report(GOOD.replace("checks = 21926", "checks = 0"))


def run_bench(tmp_path, monkeypatch, capsys, source):
    testbench = tmp_path / "stand_in_tb.sv"
    testbench.write_text(source)
    monkeypatch.setattr(logic_bench, "SOURCES", [str(testbench)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    status = logic_bench.main()
    return status, capsys.readouterr()


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    status, printed = run_bench(tmp_path, monkeypatch, capsys, "module stand_in_tb; initial begin oops end endmodule\n")
    assert status != 0
    assert "iverilog ended with exit status" in printed.err
    assert "failures =" not in printed.out


def test_fatal_after_report_fails(tmp_path, monkeypatch, capsys):
    source = """module stand_in_tb;
    initial begin
        $display("failures = 0");
        $display("checks = 5");
        $fatal(1, "stopped");
    end
endmodule
"""
    status, printed = run_bench(tmp_path, monkeypatch, capsys, source)
    assert status != 0
    assert "vvp ended with exit status" in printed.err
    assert "failures =" not in printed.out


def test_silent_run_fails(tmp_path, monkeypatch, capsys):
    status, printed = run_bench(tmp_path, monkeypatch, capsys, "module stand_in_tb; initial $finish; endmodule\n")
    assert status != 0
    assert "no failures line" in printed.err
    assert "failures =" not in printed.out


def test_run_without_activity_record_fails(tmp_path, monkeypatch, capsys):
    source = """module stand_in_tb;
    initial begin
        $display("failures = 0");
        $display("checks = 5");
        $finish;
    end
endmodule
"""
    status, printed = run_bench(tmp_path, monkeypatch, capsys, source)
    assert status != 0
    assert "no activity record" in printed.err
    assert "failures =" not in printed.out
