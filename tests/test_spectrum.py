from pathlib import Path

import numpy as np
import pytest

from wacon import sampler_post
from wacon.spectrum import sfdr_db

CASES = Path(__file__).parent / "cases"
LENGTH = 64
SIGNAL_BIN = 31


def tone(bin_number, amplitude, phase=0.0):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * bin_number * n / LENGTH + phase)


def write_record(folder, values):
    lines = [f" {k:.12e}  {v:.12e} " for k, v in enumerate(values)]
    (folder / "held.txt").write_text("\n".join(lines) + "\n")


def run_post(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return sampler_post.main()


# planted third harmonic, aliased to bin 29, on a large dc offset
def test_planted_harmonic():
    record = 0.5 + tone(SIGNAL_BIN, 0.963) + tone(3 * SIGNAL_BIN, 0.963 * 10 ** (-70 / 20), 0.4)
    assert sfdr_db(record, SIGNAL_BIN) == pytest.approx(70.0, abs=0.1)
    assert sfdr_db(record) == pytest.approx(70.0, abs=0.1)


def test_doubled_harmonic():
    record = tone(SIGNAL_BIN, 0.963) + tone(3 * SIGNAL_BIN, 2 * 0.963 * 10 ** (-70 / 20), 0.4)
    assert sfdr_db(record, SIGNAL_BIN) == pytest.approx(70.0 - 6.02, abs=0.1)


@pytest.mark.parametrize("larger_bin, smaller_bin", [(5, 20), (20, 5)])
def test_larger_spur_wins(larger_bin, smaller_bin):
    record = (tone(SIGNAL_BIN, 0.963)
              + tone(larger_bin, 0.963 * 10 ** (-75 / 20), 1.0)
              + tone(smaller_bin, 0.963 * 10 ** (-82 / 20), 2.0))
    assert sfdr_db(record, SIGNAL_BIN) == pytest.approx(75.0, abs=0.1)


def test_post_prints_figure(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, tone(SIGNAL_BIN, 0.963, 0.3) + tone(29, 0.963 * 10 ** (-72 / 20)))
    assert run_post(monkeypatch, tmp_path) == 0
    assert capsys.readouterr().out.strip() == "sfdr_db = 72.00"


def test_missing_file_fails(tmp_path, monkeypatch):
    assert run_post(monkeypatch, tmp_path) != 0


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sampler_post.main() != 0


def test_empty_file_fails(tmp_path, monkeypatch):
    (tmp_path / "held.txt").write_text("")
    assert run_post(monkeypatch, tmp_path) != 0


def test_truncated_record_fails(monkeypatch):
    assert run_post(monkeypatch, CASES / "sampler_truncated") != 0


def test_nonnumeric_line_fails(monkeypatch):
    assert run_post(monkeypatch, CASES / "sampler_nonnumeric") != 0


def test_long_record_fails(tmp_path, monkeypatch):
    write_record(tmp_path, np.resize(tone(SIGNAL_BIN, 0.963), LENGTH + 1))
    assert run_post(monkeypatch, tmp_path) != 0


def test_nonfinite_record_fails():
    record = tone(SIGNAL_BIN, 0.963)
    record[3] = np.nan
    with pytest.raises(ValueError):
        sfdr_db(record, SIGNAL_BIN)
