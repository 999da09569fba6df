# ============================================================================
# test_cancel.py  cancellation reference and its RTL replay
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from hokanmash.cancel import cancel
from hokanmash.logic_vectors import ideal_cascade
from hokanmash.measure import dc_error_pct_fs, sinc2_average
from hokanmash.rtl_run import RtlRunError, run_cancel_rtl

D1 = [1, 1, 0, 0, 1]
D2 = [0, 1, 1, 0, 0]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_mixed_decisions_at_code_0():
    assert list(cancel(D1, D2, 0)) == [-4096, 12288, 4096, -12288, -4096]


def test_mixed_decisions_at_code_15():
    assert list(cancel(D1, D2, 15)) == [-4111, 12273, 4111, -12273, -4111]


def test_d1_enters_one_edge_late():
    d1 = [0, 0, 1, 0, 0]
    assert list(cancel(d1, [0] * 5, 0)) == [-4096, -4096, -4096, 4096, -4096]


def test_d2_enters_now_and_one_edge_late():
    d2 = [0, 0, 1, 0, 0]
    assert list(cancel([0] * 5, d2, 0)) == [-4096, -4096, 4096, -12288, -4096]
    assert list(cancel([0] * 5, d2, 15)) == [-4111, -4111, 4081, -12273, -4111]


def test_all_ones_and_all_zeros():
    assert list(cancel([1] * 3, [1] * 3, 7)) == [4089, 4103, 4103]
    assert list(cancel([0] * 3, [0] * 3, 7)) == [-4103, -4103, -4103]


def test_output_fits_15_bits_at_every_code():
    rng = np.random.default_rng(3)
    d1, d2 = rng.integers(0, 2, size=(2, 2000))
    for k in range(16):
        y = cancel(d1, d2, k)
        assert np.abs(y).max() <= 12288
        assert np.abs(y).max() > 12000


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

def test_history_starts_cleared():
    # d = 0 before release, so s1[-1] = s2[-1] = -1
    assert cancel([1], [1], 15)[0] == 4081
    assert cancel([1], [0], 15)[0] == -4096 - 15


def test_reset_in_the_middle_clears_history():
    y = cancel([1] * 4, [1] * 4, 15, rst_n=[1, 1, 0, 1])
    assert list(y) == [4081, 4111, 0, 4081]


def test_leading_reset_equals_a_fresh_start():
    rng = np.random.default_rng(5)
    d1, d2 = rng.integers(0, 2, size=(2, 50))
    rst_n = np.ones(50, dtype=int)
    rst_n[:3] = 0
    y = cancel(d1, d2, 9, rst_n=rst_n)
    assert list(y[:3]) == [0, 0, 0]
    assert list(y[3:]) == list(cancel(d1[3:], d2[3:], 9))


# ----------------------------------------------------------------------------
# Modulator stream
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("x", [0.3, -0.3])
def test_ideal_cascade_averages_to_its_input(x):
    d1, d2 = ideal_cascade(x, 200)
    y_average = sinc2_average(cancel(d1, d2, 0))
    assert dc_error_pct_fs(y_average, x) < 0.1


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("d1, d2, k", [
    ([0, 1], [0], 0),
    ([0, 2], [0, 1], 0),
    ([0, 1], [0, 1], 16),
    ([0, 1], [0, 1], -1),
    ([0, 1], [0, 1], 2.5),
])
def test_bad_inputs_are_refused(d1, d2, k):
    with pytest.raises(ValueError):
        cancel(d1, d2, k)


# ----------------------------------------------------------------------------
# RTL replay
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("k", [0, 9, 15])
def test_rtl_replay_equals_reference(k, tmp_path):
    rng = np.random.default_rng(11 + k)
    d1, d2 = rng.integers(0, 2, size=(2, 300))
    d1[:40] = 1
    d2[100:140] = 0
    y = run_cancel_rtl(d1, d2, k, tmp_path)
    assert len(y) == 300
    assert list(y) == list(cancel(d1, d2, k))


def test_rtl_replay_refuses_unequal_streams(tmp_path):
    with pytest.raises(ValueError):
        run_cancel_rtl([0, 1, 1], [0, 1], 3, tmp_path)


def test_rtl_replay_fails_without_its_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("IVERILOG", str(tmp_path / "no_such_iverilog"))
    with pytest.raises(RtlRunError):
        run_cancel_rtl([0, 1], [1, 1], 3, tmp_path)


def fake_vvp(tmp_path, rows):
    script = tmp_path / "fake_vvp"
    script.write_text(
        f"#!{sys.executable}\n"
        "import sys\n"
        "path = [a for a in sys.argv if a.startswith('+output=')][0][8:]\n"
        f"open(path, 'w').write({rows!r})\n")
    script.chmod(0o755)
    return str(script)


@pytest.mark.parametrize("rows", [
    "000000000000000\n0000000000x0000\n",
    "000000000000000\n",
    "000000000000000\n000000000000000\n000000000000000\n",
])
def test_rtl_replay_refuses_unknown_or_missing_rows(rows, tmp_path, monkeypatch):
    monkeypatch.setenv("VVP", fake_vvp(tmp_path, rows))
    with pytest.raises(RtlRunError):
        run_cancel_rtl([0, 1], [1, 1], 3, tmp_path)
