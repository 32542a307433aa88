"""Slice template tests."""

import pytest

from relay import template


def test_site_grid_accepts_whole_sites():
    assert template.on_site_grid(0.48)
    assert template.on_site_grid(4.80)


def test_site_grid_refuses_a_width_just_off_the_grid():
    assert not template.on_site_grid(4.805)
    assert not template.on_site_grid(4.795)
    assert not template.on_site_grid(0.0)


def test_template_widths_are_whole_sites():
    for width in (template.FULL_ADDER_WIDTH, template.SWAP2_WIDTH, template.TAP_WIDTH):
        assert template.on_site_grid(width), width


def test_bit_pitch_is_within_latchup_reach():
    pitch = template.bit_pitch()
    assert 18.0 <= pitch <= 20.0
    template.check_pitch(pitch)


def test_pitch_at_the_limit_passes():
    template.check_pitch(template.PITCH_LIMIT)


def test_pitch_just_past_the_limit_fails():
    with pytest.raises(ValueError, match="LU.a"):
        template.check_pitch(template.PITCH_LIMIT + 0.005)


@pytest.mark.parametrize("pitch", [0.0, -1.0, float("nan")])
def test_pitch_that_is_no_length_fails(pitch):
    with pytest.raises(ValueError):
        template.check_pitch(pitch)


def test_tracks_keep_the_crossover_order():
    tracks = template.tracks(2.40)
    assert [track.name for track in tracks] == ["shield", "wire1", "challenge", "wire2", "shield"]
    assert [track.x for track in tracks] == [1.56, 1.98, 2.40, 2.82, 3.24]


def test_tracks_are_mirror_images_about_the_challenge():
    tracks = template.tracks(2.40)
    for left, right in zip(tracks, reversed(tracks)):
        assert left.name.rstrip("12") == right.name.rstrip("12")
        assert left.x + right.x == pytest.approx(4.80)


def test_metal2_tracks_keep_the_kit_spacing():
    # Rule Mn.b: 0.21 um between Metal2 shapes
    assert template.TRACK_PITCH - template.TRACK_WIDTH >= 0.21


def test_tracks_stay_clear_of_the_rails():
    half = template.RAIL_WIDTH / 2
    assert template.TRACK_BOTTOM - half >= 0.21
    assert template.ROW_HEIGHT - half - template.TRACK_TOP >= 0.21


def test_long_gate_column_moves_its_neighbours_out_by_half_its_extra_length():
    from relay.layout import COLUMN_PITCH, EDGE_MARGIN, column_positions

    plain = column_positions("tgt")
    long = column_positions("tgt", {1: template.GATE_LENGTH + 0.5})
    print(plain, long)
    assert plain == pytest.approx([EDGE_MARGIN, EDGE_MARGIN + COLUMN_PITCH, EDGE_MARGIN + 2 * COLUMN_PITCH])
    assert long[1] - long[0] == pytest.approx(COLUMN_PITCH + 0.25)
    assert long[2] - long[1] == pytest.approx(COLUMN_PITCH + 0.25)

