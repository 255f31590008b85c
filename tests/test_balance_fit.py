"""The balance fit on samples with a known answer, and on garbled ones."""

import numpy as np
import pytest

from scripts import balance_fit

GAINS = {                       # ps of balance for each unit of each carrier
    "buffer_offset_mv_lock": 20.0,
    "up_common_step_mv_lock": 3.0,
    "dn_common_step_mv_lock": -2.0,
    "switch_width_ps_lock": -1.0,
    "current_term_ps_lock": -1.0,
    "detector_skew_ps_lock": 1.0,
}
SPREADS = {                     # rms of each carrier over the samples
    "buffer_offset_mv_lock": 2.0,
    "up_common_step_mv_lock": 1.0,
    "dn_common_step_mv_lock": 3.0,
    "switch_width_ps_lock": 4.0,
    "current_term_ps_lock": 2.0,
    "detector_skew_ps_lock": 3.0,
}


def make_rows(gains=GAINS, noise=0.0, seed=1):
    rng = np.random.default_rng(seed)
    rows = []
    for corner, base in (("tt", 5.0), ("slow", 30.0), ("fast", -10.0)):
        for _ in range(8):
            found = {name: 10.0 + rng.normal(0, SPREADS[name]) for name in GAINS}
            found["balance_lock_ps"] = base + sum(gains[name] * found[name] for name in GAINS)
            found["balance_lock_ps"] += noise * rng.normal()
            rows.append((corner, found))
    return rows


def label(figure):
    return next(name for name, value in balance_fit.CARRIERS.items() if value == figure)


def test_every_carrier_is_fitted():
    assert set(balance_fit.CARRIERS.values()) == set(GAINS)


def test_known_coefficients_and_shares():
    result = balance_fit.fit(make_rows())
    for figure, gain in GAINS.items():
        assert result["coefficients"][label(figure)] == pytest.approx(gain, abs=1e-6)
    assert sum(result["shares"].values()) == pytest.approx(result["r2"])
    assert result["r2"] == pytest.approx(1.0)
    # the offset, at 40 ps rms against at most 6 ps from any other, carries most of it
    assert result["shares"]["buffer offset (mV)"] > 0.8


def test_shares_follow_the_larger_carrier_either_way():
    gains = dict(GAINS, buffer_offset_mv_lock=0.5, detector_skew_ps_lock=10.0)
    small = balance_fit.fit(make_rows(gains))
    assert small["shares"]["detector skew (ps)"] > small["shares"]["buffer offset (mV)"]
    assert small["coefficients"]["detector skew (ps)"] == pytest.approx(10.0, abs=1e-6)


def test_corner_means_do_not_count():
    result = balance_fit.fit(make_rows())
    assert result["spread_ps"] < 60
    assert result["carrier_rms"]["buffer offset (mV)"] == pytest.approx(2.0, rel=0.4)


def test_noise_lowers_r2():
    result = balance_fit.fit(make_rows(noise=30.0))
    assert result["r2"] < 0.95


def test_too_few_or_garbled_samples_fail(tmp_path):
    with pytest.raises(balance_fit.FitError):
        balance_fit.fit(make_rows()[:8])
    rows = make_rows()
    rows[0][1]["buffer_offset_mv_lock"] = float("nan")
    with pytest.raises(balance_fit.FitError):
        balance_fit.fit(rows)
    rows = make_rows()
    del rows[3][1]["current_term_ps_lock"]
    with pytest.raises(balance_fit.FitError):
        balance_fit.fit(rows)
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    figures = {name: 1.0 for name in GAINS}
    figures["buffer_offset_mv_lock"] = "oops"
    (folder / "command.log").write_text("balance_lock_ps = 12.0\n"
                                        + "".join(f"{name} = {value}\n" for name, value in figures.items()))
    with pytest.raises(balance_fit.FitError, match="buffer_offset_mv_lock"):
        balance_fit.samples(tmp_path)


def test_samples_read_from_run_folders(tmp_path):
    for index, (corner, found) in enumerate(make_rows()[:12]):
        folder = tmp_path / f"{corner}_sample_{index}"
        folder.mkdir()
        (folder / "command.log").write_text("".join(f"{name} = {value:.6f}\n" for name, value in found.items()))
    rows = balance_fit.samples(tmp_path, exclude=["tt_sample_0"])
    assert len(rows) == 11
    assert {corner for corner, _ in rows} == {"tt", "slow"}
