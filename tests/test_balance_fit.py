"""The balance fit on samples with a known answer, and on garbled ones."""

import numpy as np
import pytest

from scripts import balance_fit


def make_rows(offset_ps_per_mv=20.0, skew_gain=1.0, noise=0.0, seed=1):
    rng = np.random.default_rng(seed)
    rows = []
    for corner, base in (("tt", 5.0), ("slow", 30.0), ("fast", -10.0)):
        for _ in range(8):
            offset = rng.normal(0, 2.0)
            mismatch = rng.normal(0, 1.0)
            overlap = 0.31
            skew = rng.normal(0, 3.0)
            balance = base + offset_ps_per_mv * offset + skew_gain * skew
            # what the samples do not read (the currents' mismatch over the overlap) stays unexplained
            balance += mismatch / 100 * overlap * 1e3 + noise * rng.normal()
            rows.append((corner, {
                "balance_lock_ps": balance, "buffer_offset_mv_lock": offset,
                "current_mismatch_pct_lock": mismatch, "overlap_ns_lock": overlap,
                "detector_skew_ps_lock": skew,
            }))
    return rows


def test_known_coefficients_and_shares():
    result = balance_fit.fit(make_rows())
    assert result["coefficients"]["buffer offset (mV)"] == pytest.approx(20.0, rel=0.05)
    assert result["coefficients"]["detector skew (ps)"] == pytest.approx(1.0, rel=0.2)
    assert sum(result["shares"].values()) == pytest.approx(result["r2"])
    assert 0.95 < result["r2"] < 1.0
    # the offset, at 40 ps rms against 3 ps of skew, carries nearly all of it
    assert result["shares"]["buffer offset (mV)"] > 0.9


def test_shares_follow_the_larger_carrier_either_way():
    small = balance_fit.fit(make_rows(offset_ps_per_mv=0.5, skew_gain=10.0))
    assert small["shares"]["detector skew (ps)"] > small["shares"]["buffer offset (mV)"]


def test_noise_lowers_r2():
    result = balance_fit.fit(make_rows(noise=20.0))
    assert result["r2"] < 0.95


def test_too_few_or_garbled_samples_fail(tmp_path):
    with pytest.raises(balance_fit.FitError):
        balance_fit.fit(make_rows()[:4])
    rows = make_rows()
    rows[0][1]["buffer_offset_mv_lock"] = float("nan")
    with pytest.raises(balance_fit.FitError):
        balance_fit.fit(rows)
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "command.log").write_text("balance_lock_ps = 12.0\nbuffer_offset_mv_lock = oops\n")
    with pytest.raises(balance_fit.FitError):
        balance_fit.samples(tmp_path)
