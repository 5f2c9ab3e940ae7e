import numpy as np
import pytest

from model.lane import UI, LaneModel, nominal_params
from tb import expect
from tb.cases import eye_skews, fast_corner, lagged, quiet_echo
from tb.checks import CheckError


@pytest.fixture(scope="module")
def params():
    return nominal_params()


def test_zq_null_is_the_code_nearest_50_ohm(params):
    model = LaneModel(params)
    # 50.4 Ohm at 31 and 49.3 Ohm at 32 (up); the pull-down is 50.2 at 31
    assert expect.zq_null(model, "up") == 31
    assert expect.zq_null(model, "dn") == 31


@pytest.mark.parametrize("offset_mv, code", [(10.0, -4), (-10.0, 4), (0.5, 0), (30.0, -13)])
def test_ofs_null_cancels_the_offset_with_its_sign(params, offset_mv, code):
    model = LaneModel(params, offset_a_mv=offset_mv, offset_b_mv=-offset_mv)
    assert expect.ofs_null(model, "a") == code
    assert expect.ofs_null(model, "b") == -code


def test_bal_null_of_the_nominal_lane(params):
    model = LaneModel(params, seed=4)
    null, tried = expect.bal_null(model, 32)
    assert null == 2
    # The replica is too weak below the null: our echo passes with positive sign
    assert tried[-32] > 0.05 and tried[31] < -0.05
    assert tried[2] < 0 < tried[1] or tried[3] < 0 < tried[2]


def test_bal_null_matches_a_full_scan(params):
    model = LaneModel(quiet_echo(params, 1.5e-3), seed=5, noise_v=0.0, jitter_s=0.0)
    null, _tried = expect.bal_null(model, 20)
    scan = {code: abs(expect.echo_on_runs(model, code, 20)) for code in range(-32, 32)}
    assert null == min(scan, key=scan.get)


def test_bal_null_ignores_replica_lag_on_run_bits(params):
    model = LaneModel(lagged(params, 1.5e-12), seed=4)
    for dsk in (0, 20, 40):
        assert abs(expect.bal_null(model, dsk)[0] - 2) <= 1


def test_quiet_echo_leaves_the_asked_residual(params):
    model = LaneModel(quiet_echo(params, 1e-3), noise_v=0.0, jitter_s=0.0)
    residual = expect.echo_on_runs(model, 2, 32)
    assert 0.7e-3 < abs(residual) < 1.3e-3


def test_echo_on_runs_with_the_far_end_sending_is_not_the_echo(params):
    # Our echo is measured with the far end quiet; the same code on a lane whose far end is
    # open reads the whole reflection, many times the residual
    healthy = LaneModel(params, noise_v=0.0, jitter_s=0.0)
    opened = LaneModel(params, noise_v=0.0, jitter_s=0.0, fault="open")
    assert abs(expect.echo_on_runs(opened, 2, 32)) > 20 * abs(expect.echo_on_runs(healthy, 2, 32)) + 0.02


@pytest.mark.parametrize("code", [16, 32, 48])
def test_eye_centre_lands_where_the_skew_puts_it(params, code):
    phase = 20e-12
    skew = eye_skews(params, [phase], [code])[0]
    model = LaneModel(params, skew_s=skew, seed=2)
    centre, window, centres, _passing = expect.eye_centre(model, {"bal": 2, "ofs_a": 0, "ofs_b": 0, "dsk": 0},
                                                          phase)
    # Eyes repeat every UI, 21.5 codes at tt; the widest may be any of them
    ui_codes = UI / (params.delay(63) - params.delay(62))
    offset = (centre - code + ui_codes / 2) % ui_codes - ui_codes / 2
    assert abs(offset) <= 3
    assert window[0] < centre < window[1] and centre in centres


def test_eye_near_the_end_is_taken_one_ui_inside():
    params = fast_corner(nominal_params())
    phase = 30e-12
    skew = eye_skews(params, [phase], [1.7])[0]
    model = LaneModel(params, skew_s=skew, seed=2)
    centre, _window, _centres, _passing = expect.eye_centre(model, {"bal": 2, "ofs_a": 0, "ofs_b": 0, "dsk": 0},
                                                            phase)
    ui_codes = UI / (params.delay(63) - params.delay(62))
    assert abs(centre - (1.7 + ui_codes)) <= 3


def test_eye_scan_of_a_dead_lane_has_no_window(params):
    model = LaneModel(params, fault="short_vss")
    with pytest.raises(CheckError):
        expect.eye_centre(model, {"bal": 2, "ofs_a": 0, "ofs_b": 0, "dsk": 0}, 20e-12)


def test_eye_around_finds_the_window_of_the_code(params):
    phase = 20e-12
    skew = eye_skews(params, [phase], [32])[0]
    model = LaneModel(params, skew_s=skew, seed=2)
    codes = {"bal": 2, "ofs_a": 0, "ofs_b": 0, "dsk": 32}
    _centre, _window, _centres, passing = expect.eye_centre(model, codes, phase)
    first, last = expect.eye_around(model, codes, phase)
    assert passing[first:last + 1].all()
    assert first == 0 or not passing[first - 1]
    assert last == 63 or not passing[last + 1]
    assert first < 32 < last
    # A code in a closed part of the eye has no window
    closed = int(np.flatnonzero(~passing)[0])
    assert expect.eye_around(model, dict(codes, dsk=closed), phase) is None


@pytest.mark.parametrize("skew", [-29.3e-12, -5.9e-12, 2.0e-12, 21.5e-12])
def test_echo_lag_is_where_our_bits_agree_best(params, skew):
    model = LaneModel(params, seed=6, skew_s=skew, noise_v=0.0, jitter_s=0.0)
    lag = expect.echo_lag(model, 32)
    strong = abs(expect.echo_on_runs(model, -32, 32, offset=lag))
    for wrong in (lag - 2, lag + 2):
        assert abs(expect.echo_on_runs(model, -32, 32, offset=wrong)) < 0.7 * strong
    # with the right lag the null sits where the nominal lane's does
    assert expect.bal_null(model, 32)[0] == 2


@pytest.mark.parametrize("null", [21.7, -21.7, 3.2, 0.4])
def test_ofs_crossing_finds_the_null_between_codes(params, null):
    # The trim is 2.34 mV a code; the offset is the threshold at the null, with its sign turned
    model = LaneModel(params, offset_a_mv=-1e3 * params.threshold(null), offset_b_mv=1e3 * params.threshold(null))
    assert expect.ofs_crossing(model, "a") == pytest.approx(null, abs=1e-9)
    assert expect.ofs_crossing(model, "b") == pytest.approx(-null, abs=1e-9)


def test_ofs_crossing_beyond_the_trim_fails(params):
    model = LaneModel(params, offset_a_mv=200.0)
    with pytest.raises(CheckError):
        expect.ofs_crossing(model, "a")


def test_bal_crossing_lies_between_the_codes_around_the_null(params):
    model = LaneModel(params, noise_v=0.0, jitter_s=0.0)
    crossing = expect.bal_crossing(model, 32)
    # Echo on run bits: +1.85 mV at 1 and -0.07 mV at 2
    assert crossing == pytest.approx(1.961, abs=0.01)


def test_crossing_takes_the_first_change_of_sign_either_way():
    codes = np.array([4, 5, 6, 7])
    assert expect._crossing(codes, [3.0, 1.0, -1.0, -3.0], "x") == pytest.approx(5.5)
    assert expect._crossing(codes, [-1.0, -0.5, 1.5, 3.0], "x") == pytest.approx(5.25)
    assert expect._crossing(codes, [0.0, 1.0, 2.0, 3.0], "x") == 4.0


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [1.0, np.nan, -1.0], [1.0]])
def test_crossing_without_a_sign_change_or_with_a_gap_fails(values):
    with pytest.raises(CheckError):
        expect._crossing(np.arange(len(values)), values, "x")
