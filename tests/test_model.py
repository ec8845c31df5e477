import math
import subprocess

import pytest

from coquina import model

# a short coherent record keeps each case to seconds
CYCLES, FRAMES = 127, 2048


@pytest.fixture(scope="module", autouse=True)
def built():
    subprocess.run(["make", "-s", "model"], cwd=model.ROOT, check=True)


def ideal(gain_fine=8.0):
    parameters = {"ktc_noise": 0.0, "cmp_p0": 0.0, "cmp_p1": 0.0, "cmp_p2": 0.0, "cmp_noise": 0.0}
    for gain_select, gain in ((0, 1.0), (1, gain_fine)):
        parameters |= {f"pga{gain_select}_p0": 0.9, f"pga{gain_select}_p1": gain, f"pga{gain_select}_p2": 0.0,
                       f"pga{gain_select}_p3": 0.0, f"pga{gain_select}_noise": 0.0}
        parameters |= {f"{block}{gain_select}_p{term}": 0.0 for block in ("hold", "drift") for term in range(3)}
    return parameters | {f"tap_{index}": 0.4 + index / 1024 for index in range(1024)}


def ideal_code(vs):
    return math.floor((vs - 0.4) * 1024)


# levels off code edges, both ranges
LEVELS = {1: [-0.0501, -0.0203, 0.0007, 0.0311, 0.0577], 0: [-0.4012, -0.1107, 0.0203, 0.2519, 0.4388]}
GAINS = {0: 1.0, 1: 8.0}


@pytest.mark.parametrize("gain_select", [0, 1])
def test_ideal_channel_converts_each_level_to_its_code(tmp_path, gain_select):
    codes = model.convert_levels(tmp_path, "ideal", ideal(), gain_select, LEVELS[gain_select])
    assert codes == [ideal_code(0.9 + GAINS[gain_select] * level) for level in LEVELS[gain_select]]


def test_gain_offset_and_trip_move_codes_their_way(tmp_path):
    parameters = ideal() | {"pga1_p1": 4.0, "pga1_p0": 0.9 + 10 / 1024}
    codes = model.convert_levels(tmp_path, "gain", parameters, 1, LEVELS[1])
    assert codes == [ideal_code(0.9 + 10 / 1024 + 4 * level) for level in LEVELS[1]]

    # a trip point 3 lsb above vdac needs 3 lsb more at vs
    tripped = model.convert_levels(tmp_path, "trip", ideal() | {"cmp_p0": 3 / 1024}, 1, LEVELS[1])
    assert tripped == [ideal_code(0.9 + 8 * level - 3 / 1024) for level in LEVELS[1]]

    # a pedestal of +2 lsb
    held = model.convert_levels(tmp_path, "hold", ideal() | {"hold1_p0": 2 / 1024}, 1, LEVELS[1])
    assert held == [ideal_code(0.9 + 8 * level + 2 / 1024) for level in LEVELS[1]]


def test_taps_come_from_the_table(tmp_path):
    # the tap just above a level moved below it turns that comparison over
    level = LEVELS[1][2]
    code = ideal_code(0.9 + 8 * level)
    parameters = ideal() | {f"tap_{code + 1}": 0.4 + code / 1024}
    assert model.convert_levels(tmp_path, "tap", parameters, 1, [level]) == [code + 1]


def test_inputs_beyond_full_scale_clip_to_the_end_codes(tmp_path):
    assert model.convert_levels(tmp_path, "clip", ideal(), 1, [-0.08, 0.08]) == [0, 1023]


def test_noiseless_ideal_sndr_is_that_of_a_10_bit_quantiser(tmp_path):
    sndr = model.sndr_db(tmp_path, "ideal", ideal(), 1, noise=False, cycles=CYCLES, frames=FRAMES)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.5)


def test_noise_lowers_sndr_by_its_share(tmp_path):
    # 1 lsb rms of pga noise against 0.29 lsb of quantisation: about 10.6 db lower
    parameters = ideal() | {"pga1_noise": 1 / 1024}
    sndr = model.sndr_db(tmp_path, "noisy", parameters, 1, cycles=CYCLES, frames=FRAMES)
    expected = 10 * math.log10((512 * 10 ** (-0.5 / 20)) ** 2 / 2 / (1 / 12 + 1))
    assert sndr == pytest.approx(expected, abs=0.5)


def test_gain_of_nine_clips_the_sine(tmp_path):
    sndr = model.sndr_db(tmp_path, "nine", ideal(gain_fine=9.0), 1, noise=False, cycles=CYCLES, frames=FRAMES)
    assert sndr < 45


@pytest.mark.parametrize("change", ["missing", "garbled", "repeated"])
def test_a_bad_parameter_file_fails(tmp_path, change):
    parameters = ideal()
    if change == "missing":
        del parameters["tap_700"]
    with pytest.raises((ValueError, KeyError)):
        if change == "missing":
            model.convert_levels(tmp_path, "bad", parameters, 1, [0.0])
        else:
            chosen = model.range_parameters(parameters, 1)
            path = tmp_path / "bad.params"
            model.write_parameters(path, chosen)
            text = path.read_text()
            text = text.replace("cmp_p1 0\n", "cmp_p1 zero\n") if change == "garbled" else text + "tap_3 0.5\n"
            path.write_text(text)
            levels = tmp_path / "bad.levels"
            levels.write_text("0\n")
            result = subprocess.run(["vvp", "-n", str(model.PROGRAM), f"+params={path}", f"+out={tmp_path}/bad.codes",
                                     "+range=1", f"+levels={levels}"], capture_output=True, text=True)
            if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
                raise ValueError(result.stdout)
