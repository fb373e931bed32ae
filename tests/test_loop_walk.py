import pytest

from benches import loop


@pytest.mark.parametrize("temperature, distance, start", [(125, 25, 100), (125, 50, 75), (27, 25, 2), (-40, 25, -15)])
def test_walk_starts_nearer_room_temperature(temperature, distance, start):
    assert loop.walk_start(temperature, distance) == start


def test_walk_steps_toward_the_corner():
    assert loop.walk(100, 125)[:2] == ["dc temp 100 125 1", "option temp=125"]
    assert loop.walk(-15, -40)[:2] == ["dc temp -15 -40 -1", "option temp=-40"]


def test_each_loop_driven_alone():
    lines = loop.loop_gains("loop_ac")
    first = lines.index("ac dec 40 1 1g")
    assert lines[:first] == ["alter @vbreak[acmag] = 1", "alter @vbreakic[acmag] = 0"]
    assert lines[first + 2] == "wrdata loop_ac_clamp.data clamp_gain"
    second = lines.index("ac dec 40 1 1g", first + 1)
    assert lines[first + 3:second] == ["alter @vbreak[acmag] = 0", "alter @vbreakic[acmag] = 1"]
    assert lines[-3:] == ["op", "let vbg_after = v(vbg)", "print vbg_after"]


def test_route_choice():
    assert loop.chosen_walks([]) == loop.WALKS_C
    assert loop.chosen_walks(["--walk", "0"]) == (0,)
    assert loop.chosen_walks(["--walk", "25"]) == (25,)
    with pytest.raises(ValueError, match="distance"):
        loop.chosen_walks(["--walk"])
