import numpy as np
import pytest

from model import eye, lane, params_file
from model.fit import HELD_EDGE_TAPS, characterisation_from_params, params_from_characterisation, pulse_from_prbs
from model.lane import LaneBank, LaneModel, ModelError, far_offset, nominal_params
from model.prbs import prbs7
from tb.cases import CHARACTERISED_TT
from tb.link import AHEAD, HISTORY

UI = 62.5e-12
COUNT = 400
CODES = {"bal": 2, "ofs_a": 0, "ofs_b": 0, "dsk": 35}


def vars_of(params):
    return {name: getattr(params, name) for name in params.__dataclass_fields__ if not name.startswith("_")}


def bump(params, size, width=120e-12):
    time = np.arange(params.echo_base.size) * params.step_s
    return size * np.where(time < width, np.sin(np.pi * time / width) ** 2, 0.0)


def held(params, low=20e-3, high=-8e-3, edges=None, pad_edge_s=0.0, far_edge_s=0.0):
    """Nominal figures with a held echo, optionally an edge response for each far bit, and the
    spans over which the pad states move."""
    total = float(np.mean(params.far_sums()))
    rows = np.vstack([bump(params, low), bump(params, high)])
    extra = {} if edges is None else {"far_echo_edge": np.vstack([bump(params, edges[0], 90e-12),
                                                                   bump(params, edges[1], 90e-12)])}
    return lane.LaneParams(**{**vars_of(params), "far_echo": rows, "far_echo_level": (-total / 2, total / 2),
                              "far_delay_s": 27e-12, "pad_edge_s": pad_edge_s, "far_edge_s": far_edge_s, **extra})


@pytest.fixture(scope="module")
def params():
    return nominal_params()


# STATES THROUGH THEIR EDGES

def test_edge_weights_known_answer():
    times = np.array([-10e-12, -5e-12, 0.0, 5e-12, 10e-12, 30e-12]) + 2 * UI + 20e-12
    index, ratio = lane.edge_weights(times, 20e-12, 20e-12, UI)
    assert index.tolist() == [2] * 6
    assert ratio == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0, 1.0])
    # A step at mid-swing without a span, as floor() gave
    index, ratio = lane.edge_weights(times, 20e-12, 0.0, UI)
    assert ratio.tolist() == [0.0, 0.0, 1.0, 1.0, 1.0, 1.0]


@pytest.mark.parametrize("bits", [(0, 1), (1, 0)])
def test_pad_state_moves_on_a_straight_line_through_each_edge(params, bits):
    shaped = lane.LaneParams(**{**vars_of(params), "pad_edge_s": 20e-12})
    ours = np.array([bits[0]] * 3 + [bits[1]] * 3, dtype=np.uint8)
    edge = 3 * UI + shaped.pad_delay_s
    times = edge + np.array([-15e-12, -5e-12, 0.0, 5e-12, 15e-12])
    state = lane.pad_state(shaped, times, ours)
    rise = np.array([0.0, 0.25, 0.5, 0.75, 1.0])
    assert state == pytest.approx(rise if bits == (0, 1) else 1 - rise)
    stepped = lane.pad_state(params, times, ours)
    assert stepped.tolist() == [float(bits[0])] * 2 + [float(bits[1])] * 3


def test_states_outside_the_bits_sit_at_mid_rail(params):
    shaped = lane.LaneParams(**{**vars_of(params), "pad_edge_s": 20e-12, "far_edge_s": 30e-12})
    times = np.array([-UI, 100 * UI])
    assert lane.pad_state(shaped, times, np.ones(10, dtype=np.uint8)).tolist() == [0.5, 0.5]
    assert lane.far_pad_state(shaped, times, np.ones(10, dtype=np.uint8), 7e-12).tolist() == [0.5, 0.5]
    assert lane.pad_state(shaped, times, None).tolist() == [0.5, 0.5]


@pytest.mark.parametrize("name", ["pad_edge_s", "far_edge_s"])
@pytest.mark.parametrize("value", [-1e-12, 70e-12, "wide"])
def test_edge_spans_must_lie_within_one_ui(params, name, value):
    with pytest.raises(ModelError):
        lane.LaneParams(**{**vars_of(params), name: value})


def test_far_bit_edge_moves_the_held_echo_without_a_jump(params):
    """Across the far bit's edge at our pad the slicer input moves by the held change. With a
    span it follows a straight line; without one it jumps by the whole change in one step."""
    our = np.ones(COUNT, dtype=np.uint8)
    our[::3] = 0
    far = np.zeros(COUNT, dtype=np.uint8)
    far[200:] = 1
    edge = 200 * UI + 7e-12 + 27e-12
    times = edge + np.arange(-20e-12, 20e-12, 0.1e-12)
    jumps = {}
    for span in (0.0, 30e-12):
        shaped = held(params, 40e-3, -40e-3, far_edge_s=span)
        volts = lane.hybrid_output(shaped, times, our, far, 2, 7e-12)
        jumps[span] = np.max(np.abs(np.diff(volts)))
    assert jumps[0.0] > 20e-3
    assert jumps[30e-12] < 0.2 * jumps[0.0]


# OUR RISING AND FALLING EDGES

def test_edge_symbols_known_answer():
    assert lane.edge_symbols([1, 1, 0, 1, 1]).tolist() == [0.5, 0.0, 1.0, 1.0, 0.0]


@pytest.mark.parametrize("far_bit", [0, 1])
@pytest.mark.parametrize("edges", [(6e-3, -3e-3), (-3e-3, 6e-3)])
def test_rising_and_falling_edges_share_the_edge_response(params, far_bit, edges):
    """Under a held far bit a rising edge adds the edge response and a falling edge adds it
    too: the two differ from their mirror images by twice the response, with the right row."""
    shaped = held(params, edges=edges)
    plain = held(params)
    far = np.full(COUNT, far_bit, dtype=np.uint8)
    rising = np.zeros(COUNT, dtype=np.uint8)
    rising[200:] = 1
    falling = 1 - rising
    times = 200 * UI + np.arange(0.0, 200e-12, 1e-12)
    response = lane.lookup(shaped.far_echo_edge[far_bit], shaped.step_s, times - 200 * UI)
    for ours in (rising, falling):
        change = lane.hybrid_output(shaped, times, ours, far, 2, 7e-12) - lane.hybrid_output(plain, times, ours, far, 2, 7e-12)
        assert change == pytest.approx(response, abs=1e-9)
    rise = lane.hybrid_output(shaped, times, rising, far, 2, 7e-12)
    fall = lane.hybrid_output(shaped, times, falling, far, 2, 7e-12)
    middle = lane.hybrid_output(shaped, times, np.full(COUNT, 1, dtype=np.uint8), far, 2, 7e-12)
    middle += lane.hybrid_output(shaped, times, np.zeros(COUNT, dtype=np.uint8), far, 2, 7e-12)
    assert rise + fall - middle == pytest.approx(2 * response, abs=1e-9)
    assert np.max(np.abs(response)) > 0.9 * abs(edges[far_bit])


def test_edge_response_needs_the_held_echo(params):
    with pytest.raises(ModelError):
        lane.LaneParams(**{**vars_of(params), "far_echo_edge": np.zeros((2, params.echo_base.size))})
    short = held(params)
    with pytest.raises(ModelError):
        lane.LaneParams(**{**vars_of(short), "far_echo_edge": np.zeros((2, 10))})


# THE LANE'S PATHS AGREE

def shaped_params(params):
    return held(params, 30e-3, -12e-3, edges=(8e-3, -5e-3), pad_edge_s=18e-12, far_edge_s=40e-12)


@pytest.mark.parametrize("phase", [7e-12, 30e-12, 55e-12])
def test_lane_model_and_bank_follow_the_slicer_input(params, phase):
    shaped = shaped_params(params)
    ours, far = prbs7(COUNT, side="a"), prbs7(COUNT, side="b")
    times = lane.sample_times(shaped, COUNT, CODES["dsk"], phase)
    exact = lane.hybrid_output(shaped, times, ours, far, CODES["bal"], phase)
    model = LaneModel(shaped, noise_v=0.0, jitter_s=0.0)
    assert model.slicer_input(ours, far, CODES["bal"], CODES["dsk"], phase) == pytest.approx(exact, abs=1e-9)
    bank = LaneBank(shaped, 2, noise_v=0.0, jitter_s=0.0)
    decided = bank.slicer_bits(np.vstack([ours, ours]), np.vstack([far, far]), [CODES, CODES], phase)
    threshold = shaped.threshold(0)
    assert np.array_equal(decided[0], (exact > threshold).astype(np.uint8))
    assert np.array_equal(decided[1], decided[0])


@pytest.mark.parametrize("shift", [-4.5e-12, 4.5e-12])
def test_jitter_is_not_amplified_by_scatter_in_the_tables(params, shift):
    """A table that scatters by 1 mV from one grid point to the next (as a fit per phase does)
    must move a sample jittered by 3 sigma by about that much, not by its grid curvature."""
    shaped = shaped_params(params)
    scatter = np.where(np.arange(shaped.echo_base.size) % 2, 1e-3, -1e-3)
    scattered = lane.LaneParams(**{**vars_of(shaped), "far_echo": shaped.far_echo + scatter})
    ours, far = prbs7(COUNT, side="a"), prbs7(COUNT, side="b")
    times = lane.sample_times(scattered, COUNT, CODES["dsk"], 30e-12)
    exact = lane.hybrid_output(scattered, times + shift, ours, far, CODES["bal"], 30e-12)
    plan = LaneModel(scattered).plan(COUNT, CODES["bal"], CODES["dsk"], 30e-12)
    jittered = plan.volts(ours, far, np.full(COUNT, shift))
    assert np.max(np.abs(jittered - exact)[40:-20]) < 6e-3
    # and a smooth table's jitter terms follow the true slope of the input within 2 mV
    smooth = LaneModel(shaped).plan(COUNT, CODES["bal"], CODES["dsk"], 30e-12)
    exact = lane.hybrid_output(shaped, times + shift, ours, far, CODES["bal"], 30e-12)
    assert np.max(np.abs(smooth.volts(ours, far, np.full(COUNT, shift)) - exact)[40:-20]) < 2e-3


# THE EYE WITH EDGES

@pytest.mark.parametrize("phase", [7e-12, 30e-12, 55e-12])
def test_worst_case_with_edges_matches_every_pattern(params, phase):
    shaped = shaped_params(params)
    height, _, _ = eye.peak_distortion(shaped, CODES, phase)
    ours, far = prbs7(3 * 127, side="a"), prbs7(3 * 127, side="b")
    # PRBS7 over three periods holds every pattern of the few bits the cursors hang on
    assert eye.eye_at(shaped, CODES, ours, far, phase) >= height - 1e-9
    statistical = eye.statistical_eye(shaped, CODES, phase, jitter_s=0.0)
    assert height - 20e-3 < statistical < height


def test_statistical_eye_sees_the_edge_response(params):
    plain = held(params, 30e-3, -12e-3, pad_edge_s=18e-12, far_edge_s=40e-12)
    shaped = shaped_params(params)
    larger = held(params, 30e-3, -12e-3, edges=(16e-3, -10e-3), pad_edge_s=18e-12, far_edge_s=40e-12)
    heights = [eye.statistical_eye(item, CODES, 30e-12) for item in (plain, shaped, larger)]
    assert abs(heights[1] - heights[0]) > 1e-3
    assert abs(heights[2] - heights[0]) > 1.5 * abs(heights[1] - heights[0])


# FIT OF THE EDGE RESPONSE

@pytest.mark.parametrize("sign", [1, -1])
def test_fit_recovers_the_edge_response(params, sign):
    shaped = held(params, 20e-3, -8e-3, edges=(sign * 6e-3, -sign * 4e-3), pad_edge_s=18e-12, far_edge_s=40e-12)
    char = characterisation_from_params(shaped)
    char["pad_edge_s"], char["far_edge_s"] = shaped.pad_edge_s, shaped.far_edge_s
    fitted = params_from_characterisation(char, taps=16)
    size = HELD_EDGE_TAPS * int(round(UI / shaped.step_s))
    for far_bit in (0, 1):
        found = fitted.far_echo_edge[far_bit][:size]
        assert np.max(np.abs(found - shaped.far_echo_edge[far_bit][:size])) < 1e-3
    assert fitted.pad_edge_s == shaped.pad_edge_s and fitted.far_edge_s == shaped.far_edge_s


def test_fit_without_edges_finds_none(params):
    char = characterisation_from_params(held(params))
    fitted = params_from_characterisation(char, taps=16)
    assert np.max(np.abs(fitted.far_echo_edge)) < 1e-3


def test_edge_taps_beyond_the_pattern_fail():
    """The held runs' 12 bits behind their history separate two edge taps beside four pulse
    taps, and not three."""
    bits = np.concatenate([np.zeros(16), [0, 1, 1, 1, 0, 1, 1, 1, 0, 0, 1, 1]]).astype(np.uint8)
    time = np.arange(0.0, bits.size * UI, 0.25e-12)
    wave = bits[np.minimum((time / UI).astype(int), bits.size - 1)].astype(float)
    fit = pulse_from_prbs(time, wave, bits, UI, 0.0, 4, max_tail_v=1.0, edge_taps=2)
    assert fit.edge_v.size == 2 * int(round(UI / 0.25e-12))
    with pytest.raises(ModelError):
        pulse_from_prbs(time, wave, bits, UI, 0.0, 4, edge_taps=-1)
    with pytest.raises(ModelError, match="rank"):
        pulse_from_prbs(time, wave, bits, UI, 0.0, 4, edge_taps=3)


# CHARACTERISED TT FIGURES

@pytest.fixture(scope="module")
def characterised():
    return params_file.read(CHARACTERISED_TT)


def test_characterised_figures_say_what_wrote_them(characterised):
    text = CHARACTERISED_TT.read_text()
    assert "written by benches/lane_params.py" in text
    assert characterised.corner == "tt" and characterised.source == "characterised"
    assert characterised.far_echo is not None and characterised.far_echo_edge is not None
    assert 5e-12 < characterised.pad_edge_s < 40e-12 and 5e-12 < characterised.far_edge_s < 60e-12


def test_params_file_round_trip(characterised, tmp_path):
    text = params_file.to_text(characterised, "written by a test")
    again = params_file.from_text(text)
    assert again.step_s == characterised.step_s
    assert np.max(np.abs(again.far_echo_edge - characterised.far_echo_edge)) < 1e-9
    assert np.max(np.abs(params_file.from_text(params_file.to_text(nominal_params(), "x")).far_pulse
                         - nominal_params().far_pulse)) <= 0.5e-6
    assert again.far_level == pytest.approx(characterised.far_level)
    assert np.array_equal(again.dsk_codes, characterised.dsk_codes)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"corner": "tt"}', '{"generated": "x", "colour": 1}'])
def test_params_file_refuses_garbled_text(text):
    with pytest.raises(ModelError):
        params_file.from_text(text)


def test_params_file_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError):
        params_file.read(tmp_path / "absent.json")


# DECISIONS AGAINST THE STATISTICAL EYE AT THE FAR PHASE THAT FAILED

FAR_PHASE = 7.5 * UI / 8
# Lanes of die A as the far clock sweep trained them at tt: (skew, dsk); lane 2's eye was
# 121.6 mV at 1e-12 while it decided about 1e-3 of bits wrong
LANES = ((0.0, 34), (-1.55e-12, 34), (-4.74e-12, 36), (-3.80e-12, 35), (-4.74e-12, 12))


def link_decisions(params, codes, skew, count, seed):
    """Wrong decisions over count bits of random data, decided in windows as the logic bench's
    link asks for them: HISTORY bits before, AHEAD after, a block of 64 fresh samples each."""
    model = LaneModel(params, seed=seed, skew_s=skew)
    random = np.random.default_rng(seed)
    fresh, width = 64, HISTORY + 64 + AHEAD
    total = count + width
    ours = random.integers(0, 2, total).astype(np.uint8)
    far = random.integers(0, 2, total).astype(np.uint8)
    offset = far_offset(params, codes["dsk"], FAR_PHASE, skew)
    wrong = compared = 0
    for start in range(0, total - width + 1, fresh):
        window = slice(start, start + width)
        decided = model.slicer_bits(ours[window], far[window], codes, FAR_PHASE, count=width, first_index=start)
        samples = np.arange(start + HISTORY, start + HISTORY + fresh)
        keep = samples + offset < total
        truth = far[samples[keep] + offset]
        wrong += int(np.count_nonzero(decided[HISTORY:HISTORY + fresh][keep] != truth))
        compared += int(np.count_nonzero(keep))
    return wrong, compared


@pytest.mark.parametrize("skew, dsk", LANES)
def test_decisions_agree_with_the_statistical_eye_at_the_failing_phase(characterised, skew, dsk):
    from tb import expect

    null, _ = expect.bal_null(LaneModel(characterised, noise_v=0.0, jitter_s=0.0), 32, FAR_PHASE)
    codes = {"bal": int(null), "ofs_a": 0, "ofs_b": 0, "dsk": dsk}
    height = eye.statistical_eye(characterised, codes, FAR_PHASE, skew_s=skew)
    assert height > 50e-3
    wrong, compared = link_decisions(characterised, codes, skew, 10000, seed=dsk)
    assert compared >= 10000
    assert wrong == 0


def test_decisions_see_a_shut_eye_at_the_failing_phase(characterised):
    """The same count finds errors where the statistical eye is shut, so it can fail."""
    codes = {"bal": 10, "ofs_a": 0, "ofs_b": 0, "dsk": 20}
    assert eye.statistical_eye(characterised, codes, FAR_PHASE) < 0
    wrong, _ = link_decisions(characterised, codes, 0.0, 2000, seed=1)
    assert wrong > 10
