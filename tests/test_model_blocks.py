"""Level 5 (model): block parameters, DCO period, detector decision and gain, divider count."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import dco, detector, divider, params  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"


def approx(value, rel=1e-6, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any
    two values in seconds."""
    return pytest.approx(value, rel=rel, abs=abs)


@pytest.fixture
def p():
    return params.load(CASES / "params_tt.json")


def test_params_round_trip(tmp_path, p):
    path = tmp_path / "p.json"
    p.save(path)
    q = params.load(path)
    assert q == p
    assert q.dt_band_s[3] == approx(8 * 2.41e-12)
    assert p.f0_hz == approx(4e9) and p.t_out_s == approx(250e-12)


def test_params_missing_garbled_or_out_of_range_fail(tmp_path, p):
    d = p.to_dict()
    with pytest.raises(params.ParamError, match="missing"):
        params.BlockParams.from_dict({k: v for k, v in d.items() if k != "dt_fine_s"})
    with pytest.raises(params.ParamError, match="unknown"):
        params.BlockParams.from_dict(dict(d, dt_fine=1e-13))
    with pytest.raises(params.ParamError):
        params.BlockParams.from_dict(dict(d, dt_band_s=d["dt_band_s"][:6]))
    with pytest.raises(params.ParamError):
        params.BlockParams.from_dict(dict(d, dt_fine_s=-1e-13))
    with pytest.raises(params.ParamError):
        params.BlockParams.from_dict(dict(d, det_offset_s="2.7e-12"))
    with pytest.raises(params.ParamError):
        params.BlockParams.from_dict(dict(d, ref_jitter_s=float("nan")))
    with pytest.raises(params.ParamError):
        params.BlockParams.from_dict(dict(d, corner=""))
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt", "t0_s": ')
    with pytest.raises(params.ParamError, match="not JSON"):
        params.load(bad)
    with pytest.raises(params.ParamError, match="cannot read"):
        params.load(tmp_path / "absent.json")
    bad.write_text(json.dumps([1, 2]))
    with pytest.raises(params.ParamError):
        params.load(bad)


def test_period_is_linear_in_each_code(p):
    t0 = p.t0_s
    assert dco.period_s(p, 0, 0) == approx(t0)
    # band 5 = bits 0 and 2
    assert dco.period_s(p, 5, 0) - t0 == approx(p.dt_band_s[0] + p.dt_band_s[2])
    assert dco.period_s(p, 0, 7) - t0 == approx(7 * p.dt_fine_s)
    assert dco.period_s(p, 0, 0, 1) - t0 == approx(p.dt_dsm_s)
    # loaded units slow the ring: longer period, lower frequency
    assert dco.period_s(p, 47, 17) > dco.period_s(p, 47, 16) > dco.period_s(p, 46, 16)
    assert dco.frequency_hz(p, 47, 17) < dco.frequency_hz(p, 47, 16)
    assert dco.band_bits(6) == [0, 1, 1, 0, 0, 0, 0]


def test_anchored_moves_t0_to_the_measured_period(p):
    """Known answer: band 47 (bits 0 to 3 and 5: 47 band LSB of 2.41 ps) at 18 units of
    0.118 ps gives 134.8 + 113.27 + 2.124 = 250.194 ps; anchored at 250.000 ps, t0 falls by
    0.194 ps to 134.606 ps and every step stays (a shift of the wrong sign, or one scaled by
    the code, would miss)."""
    assert dco.period_s(p, 47, 18) == approx(250.194e-12)
    q = dco.anchored(p, 47, 18, 250e-12)
    assert q.t0_s == approx(134.606e-12)
    assert dco.period_s(q, 47, 18) == approx(250e-12, rel=1e-12)
    assert q.dt_band_s == p.dt_band_s and q.dt_fine_s == p.dt_fine_s
    assert q.dt_dsm_s == p.dt_dsm_s and q.source == p.source
    # every other code moves by the same 0.194 ps
    for code in ((0, 0), (127, 32), (64, 16)):
        assert dco.period_s(q, *code) - dco.period_s(p, *code) == approx(-0.194e-12, rel=1e-6)
    # a slower measured period moves t0 up
    assert dco.anchored(p, 47, 18, 251e-12).t0_s == approx(135.606e-12)
    # the lock code follows the anchor: 250 ps lies 1.64 units higher after it
    _, u_p = dco.lock_code(p)
    _, u_q = dco.lock_code(q)
    assert u_q - u_p == approx(0.194 / 0.118, rel=1e-6)


def test_at_lock_code_anchors_at_the_recorded_code(p):
    """The lock code a block bench's parameters record (band, fine, the verifying run's
    period) anchors the DCO: (47, 18) measured at 250.000 ps moves t0 to 134.606 ps; a second
    call moves nothing; parameters that record none are returned as they are."""
    assert dco.at_lock_code(p) is p                      # typed-in: no lock code recorded
    rec = dict(p.source, lock_code={"band": 47, "fine": 18, "period_s": 250e-12})
    q = dco.at_lock_code(params.BlockParams.from_dict(dict(p.to_dict(), source=rec)))
    assert q.t0_s == approx(134.606e-12)
    assert dco.period_s(q, 47, 18) == approx(250e-12, rel=1e-12)
    assert abs(dco.at_lock_code(q).t0_s - q.t0_s) < 1e-24
    for bad in ({"band": 47, "fine": 18}, [47, 18, 250e-12],
                {"band": 47, "fine": 18, "period_s": float("nan")}):
        garbled = params.BlockParams.from_dict(dict(p.to_dict(),
                                                    source=dict(p.source, lock_code=bad)))
        with pytest.raises(ValueError):
            dco.at_lock_code(garbled)

@pytest.mark.parametrize("period", [0.0, -250e-12, float("nan"), float("inf"), "250e-12",
                                    True, None])
def test_anchored_rejects_a_garbled_period(p, period):
    with pytest.raises(ValueError):
        dco.anchored(p, 47, 18, period)


def test_anchored_rejects_a_bad_code_or_a_t0_below_zero(p):
    with pytest.raises(ValueError):
        dco.anchored(p, 128, 18, 250e-12)
    with pytest.raises(ValueError):
        dco.anchored(p, 47, 33, 250e-12)
    with pytest.raises(ValueError, match="leaves t0"):
        dco.anchored(p, 127, 32, 250e-12)      # 135 + 306 ps of steps: t0 would go negative


@pytest.mark.parametrize("args", [(128, 0), (-1, 0), (1.5, 0), (0, 33), (0, -1), (0, 2.5)])
def test_period_rejects_codes_out_of_range(p, args):
    with pytest.raises(ValueError):
        dco.period_s(p, *args)
    with pytest.raises(ValueError):
        dco.period_s(p, 0, 0, 2)


def test_band_table_overlap_and_lock_code(p):
    t = dco.band_table(p)
    assert t.shape == (128, 3)
    assert np.all(np.diff(t[:, 1]) != 0)
    span = 32 * p.dt_fine_s
    ov = dco.band_overlap(p)
    # exact binary weights: every adjacent pair, the major carry 63 to 64 included, overlaps
    # by (span - LSB) / span
    assert ov[0] == approx((span - p.dt_band_s[0]) / span)
    assert ov[63] == approx((span - p.dt_band_s[0]) / span)
    q = params.BlockParams.from_dict(dict(p.to_dict(), dt_band_s=[2.41e-12 * 2 ** k * (
        1.02 if k == 6 else 1.0) for k in range(7)]))
    assert dco.band_overlap(q)[63] < ov[63] - 0.3      # a heavy MSB opens the carry
    band, units = dco.lock_code(p)
    assert band == 47
    assert dco.period_s(p, band, 0) + units * p.dt_fine_s == approx(250e-12)
    with pytest.raises(ValueError):
        dco.lock_code(p, 1e-9)


def test_decision_sign_offset_and_hysteresis(p):
    off = p.det_offset_s
    assert detector.decide(p, off + 1e-15, None) == 1       # late beyond the offset: up
    assert detector.decide(p, off - 1e-15, None) == 0
    assert detector.decide(p, 50e-12, None) == 1 and detector.decide(p, -50e-12, None) == 0
    h = p.det_hyst_s
    assert detector.offset_s(p, 0) == approx(off + h / 2)
    assert detector.offset_s(p, 1) == approx(off - h / 2)
    mid = off + h / 4
    assert detector.decide(p, mid, None, prev=1) == 1
    assert detector.decide(p, mid, None, prev=0) == 0
    with pytest.raises(ValueError):
        detector.decide(p, float("nan"), None)
    with pytest.raises(ValueError):
        detector.offset_s(p, 2)


def test_decision_noise_is_the_window_rms(p):
    rng = np.random.default_rng(5)
    n = 40000
    ups = [detector.decide(p, p.det_offset_s + p.det_window_s, rng) for _ in range(n)]
    # P(up) = Phi(1) = 0.8413; a window of half or twice the rms would give 0.977 or 0.691
    assert np.mean(ups) == approx(0.8413, abs=0.01)


def test_bang_bang_gain_is_sqrt_2_over_pi_over_sigma():
    sigma = 2e-12
    assert detector.kbb_per_s(sigma) == approx(math.sqrt(2 / math.pi) / sigma)
    # the linear regression of d = sign(e) on a Gaussian e gives the same gain
    rng = np.random.default_rng(3)
    e = sigma * rng.standard_normal(200000)
    d = np.sign(e)
    assert np.mean(d * e) / sigma ** 2 == approx(detector.kbb_per_s(sigma), rel=0.01)
    assert np.var(d - detector.kbb_per_s(sigma) * e) == approx(
        detector.QUANTISATION_VARIANCE, rel=0.02)
    with pytest.raises(ValueError):
        detector.kbb_per_s(0.0)


def test_divider_count():
    rises = [n for n in range(1, 60) if divider.is_rise(n)]
    falls = [n for n in range(1, 60) if divider.is_fall(n)]
    assert rises == [8, 24, 40, 56] and falls == [16, 32, 48]
    assert divider.first_edge_after_start_s(250e-12) == approx(125e-12)


def test_load_reads_a_bench_case_file(tmp_path, p):
    case = {"generated": "by a bench", "run": {"bench": "model (block runs)", "corner": p.corner,
                                              "from": "schematic", "date_utc": "2026-12-19 13:45"},
            "params": p.to_dict()}
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    q = params.load(path)
    assert q.t0_s == p.t0_s and q.dt_band_s == p.dt_band_s
    assert "schematic" in q.source["run"] and "13:45" in q.source["run"]
    case["params"] = {"corner": "tt"}
    path.write_text(json.dumps(case))
    with pytest.raises(params.ParamError, match="missing"):
        params.load(path)
