import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sar_frame.sp"

VDD = 1.8
PERIOD = 62.5e-9
FIRST_FRAME = 281.25e-9
EDGE_DELAY = 1.5e-9
STOP = 7.55e-6

WEIGHTS = [8200, 4401, 2362, 1268, 681, 366, 196, 105, 57, 30, 16, 9]
OFFSET = -40

# decisions held by the deck's cmp source, decision 1 first
FRAMES = [
    "101010101010",
    "010101010101",
    "001010100001",
    "001011000100",
    "111111111111",
    "000000000000",
    "001011000010",
    "110011001100",
]

# codes of frames 1 to 7 from the sums in Q10.4 steps
CODES = [
    717,   # 11472 / 16 = 717.0
    384,   # 6139 / 16 = 383.6875
    201,   # 3208 / 16 = 200.5, half rounds up
    212,   # 3399 / 16 = 212.4375
    1023,  # 17651 / 16 = 1103.2, saturated
    0,     # -40 / 16 = -2.5, saturated
    212,   # 3385 / 16 = 211.5625
]

LINES = [f"{side}{k}" for side in ("pa", "pb", "na", "nb") for k in range(11, 0, -1)]
CODE_BITS = [f"code{b}" for b in range(9, -1, -1)]
RAW_BITS = [f"raw{b}" for b in range(11, -1, -1)]


def cycle(frame, n):
    return FIRST_FRAME + ((frame - 1) * 16 + n) * PERIOD


def make_cosim(folder, weights, offset):
    words = " ".join(str(w) for w in weights)
    return subprocess.run(
        ["make", "-C", str(ROOT), "cosim", f"COSIM_DIR={folder}",
         f"WEIGHTS={words}", f"OFFSET={offset}"],
        capture_output=True, text=True)


def run_deck(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder,
                          capture_output=True, text=True)


class Waves:
    def __init__(self, path):
        with open(path) as handle:
            self.names = handle.readline().split()
        self.data = np.loadtxt(path, skiprows=1)
        self.time = self.data[:, 0]

    def trace(self, name):
        return self.data[:, self.names.index(name)]

    def level(self, name, t):
        value = np.interp(t, self.time, self.trace(name))
        assert value < 0.1 * VDD or value > 0.9 * VDD, \
            f"{name} at {t * 1e9:.2f} ns sits at {value:.3f} V"
        return int(value > 0.5 * VDD)

    def word(self, names, t):
        return int("".join(str(self.level(n, t)) for n in names), 2)

    def edges(self, name, rising, after=1e-9):
        high = self.trace(name) > 0.5 * VDD
        step = np.nonzero(high[1:] != high[:-1])[0]
        found = []
        for i in step:
            if bool(high[i + 1]) != rising:
                continue
            t0, t1 = self.time[i], self.time[i + 1]
            v0, v1 = self.trace(name)[i], self.trace(name)[i + 1]
            t = t0 + (0.5 * VDD - v0) * (t1 - t0) / (v1 - v0)
            if t > after:
                found.append(t)
        return found


def assert_edges(found, clocks, name):
    expected = [t for t in clocks if t < STOP - EDGE_DELAY]
    assert len(found) == len(expected), \
        f"{name}: {len(found)} edges, expected {len(expected)}"
    for t, clock in zip(found, expected):
        assert 0.0 <= t - clock <= EDGE_DELAY, \
            f"{name}: edge at {t * 1e9:.2f} ns, clock edge at {clock * 1e9:.2f} ns"


def expected_lines(frame, n):
    bits = FRAMES[frame - 1]
    state = {}
    for k in range(1, 12):
        if n >= 4 + k:
            d = int(bits[k - 1])
            state.update({f"pa{k}": d, f"pb{k}": d, f"na{k}": 1 - d, f"nb{k}": 1 - d})
        else:
            state.update({f"pa{k}": 0, f"pb{k}": 1, f"na{k}": 0, f"nb{k}": 1})
    return state


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found"
    folder = tmp_path_factory.mktemp("sar_frame")
    build = make_cosim(folder, WEIGHTS, OFFSET)
    assert build.returncode == 0, build.stdout + build.stderr
    run = run_deck(folder)
    assert run.returncode == 0, run.stdout + run.stderr
    return Waves(folder / "sar_frame.txt")


def test_phase_edges(waves):
    frames = range(1, 9)
    assert_edges(waves.edges("sample", True), [cycle(f, 0) for f in frames], "sample rise")
    assert_edges(waves.edges("sample", False), [cycle(f, 4) for f in frames], "sample fall")
    assert_edges(waves.edges("ladder_rst", False),
                 [cycle(f, 3) + PERIOD / 2 for f in frames], "ladder_rst fall")
    assert_edges(waves.edges("ladder_rst", True), [cycle(f, 0) for f in frames[1:]],
                 "ladder_rst rise")
    assert_edges(waves.edges("cmp_clk", True),
                 [cycle(f, n) + PERIOD / 2 for f in frames for n in range(4, 16)],
                 "cmp_clk rise")
    assert_edges(waves.edges("cmp_clk", False),
                 [cycle(f, n) for f in frames for n in range(5, 17)], "cmp_clk fall")


def test_hold_through_reset(waves):
    hold = (waves.time > 1e-9) & (waves.time < FIRST_FRAME)
    assert np.count_nonzero(hold) > 50
    assert np.all(waves.trace("ladder_rst")[hold] > 0.9 * VDD)
    for name in ["sample", "cmp_clk", "valid"] + CODE_BITS + RAW_BITS:
        assert np.all(waves.trace(name)[hold] < 0.1 * VDD), name
    for k in range(1, 12):
        for name, high in ((f"pa{k}", False), (f"pb{k}", True),
                           (f"na{k}", False), (f"nb{k}", True)):
            trace = waves.trace(name)[hold]
            settled = trace > 0.9 * VDD if high else trace < 0.1 * VDD
            assert np.all(settled), name


def test_dac_lines(waves):
    for frame in range(1, 8):
        for n in range(16):
            t = cycle(frame, n) + PERIOD / 4
            state = expected_lines(frame, n)
            got = {name: waves.level(name, t) for name in LINES}
            assert got == state, f"frame {frame} cycle {n}"


def test_valid_once_per_frame(waves):
    assert_edges(waves.edges("valid", True), [cycle(f, 1) for f in range(2, 9)], "valid rise")
    assert_edges(waves.edges("valid", False), [cycle(f, 2) for f in range(2, 9)], "valid fall")


def test_code_and_raw(waves):
    assert waves.word(CODE_BITS, cycle(2, 0) + PERIOD / 2) == 0
    for frame, code in enumerate(CODES, start=1):
        t = cycle(frame + 1, 1) + PERIOD / 2
        assert waves.level("valid", t) == 1
        assert waves.word(RAW_BITS, t) == int(FRAMES[frame - 1], 2), f"frame {frame}"
        assert waves.word(CODE_BITS, t) == code, f"frame {frame}"
        assert waves.word(CODE_BITS, t + 10 * PERIOD) == code, f"frame {frame} hold"


def test_build_without_weights_fails(tmp_path):
    result = subprocess.run(
        ["make", "-C", str(ROOT), "cosim", f"COSIM_DIR={tmp_path}", "WEIGHTS=", "OFFSET="],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "WEIGHT1 missing" in result.stdout + result.stderr
    assert not (tmp_path / "wl_sar_cosim.so").exists()


def test_build_with_short_or_bad_list_fails(tmp_path):
    short = make_cosim(tmp_path / "short", WEIGHTS[:11], OFFSET)
    assert short.returncode != 0
    assert "WEIGHT12 missing" in short.stdout + short.stderr
    wide = make_cosim(tmp_path / "wide", WEIGHTS, -16385)
    assert wide.returncode != 0
    assert "OFFSET missing or outside" in wide.stdout + wide.stderr


def test_deck_without_library_fails(tmp_path):
    run = run_deck(tmp_path)
    assert run.returncode != 0
    assert "cosim library did not load" in run.stdout + run.stderr
