import pytest

from rodmin.layout import tree
from rodmin.layout.tree import Net, assign_tracks, balanced, centre, channel_of, child_offset, place_row


def test_cells_centred_on_their_children():
    for layer in range(2, 5):
        for index in range(2 ** (4 - layer)):
            children = (centre(layer - 1, 2 * index), centre(layer - 1, 2 * index + 1))
            assert centre(layer, index) == pytest.approx(sum(children) / 2)
            assert children[1] - children[0] == pytest.approx(2 * child_offset(layer))
    assert centre(1, 0) == pytest.approx(-3.5 * tree.PITCH)
    assert centre(4, 0) == 0.0


def test_balanced_widens_to_both_of_a_pair():
    pairs = [(-10.0, 10.0), (40.0, 60.0)]
    assert balanced((-5.0, 5.0), pairs) == (-5.0, 5.0)
    overhang = tree.OVERHANG
    assert balanced((0.0, 20.0), pairs) == (-10.0 - overhang, 20.0)
    assert balanced((-20.0, 0.0), pairs) == (-20.0, 10.0 + overhang)
    # a widening that reaches a second pair takes it in too
    assert balanced((5.0, 45.0), pairs) == (-10.0 - overhang, 60.0 + overhang)
    assert balanced((-30.0, 30.0), pairs) == (-30.0, 30.0)


def test_tracks_shared_only_where_spans_leave_a_gap():
    def net(name, low, high):
        return Net(name, [("pin", low, 0.0, None), ("pin", high, 0.0, None)])

    first, second, third = net("A", 0.0, 10.0), net("B", 11.0, 20.0), net("C", 10.5, 30.0)
    assert assign_tracks([first, second, third], []) == 2
    assert first.track == 0 and second.track == 0 and third.track == 1
    # the same spans in the other order
    first, second, third = net("A", 0.0, 10.0), net("B", 11.0, 20.0), net("C", 10.5, 30.0)
    assert assign_tracks([third, second, first], []) == 2
    assert (first.track, second.track, third.track) == (0, 0, 1)
    # just inside and just past the gap
    near, far = net("D", 0.0, 10.0), net("E", 11.0, 12.0)
    assert assign_tracks([near, far], [], gap=1.0) == 1
    near, far = net("D", 0.0, 10.0), net("E", 10.99, 12.0)
    assert assign_tracks([near, far], [], gap=1.0) == 2


def test_tracks_take_the_widened_span():
    first = Net("A", [("pin", 0.0, 0.0, None), ("pin", 15.0, 0.0, None)])
    second = Net("B", [("pin", 25.0, 0.0, None), ("pin", 30.0, 0.0, None)])
    assert assign_tracks([first, second], [(10.0, 20.0)]) == 1
    first = Net("A", [("pin", 0.0, 0.0, None), ("pin", 15.0, 0.0, None)])
    second = Net("B", [("pin", 20.5, 0.0, None), ("pin", 30.0, 0.0, None)])
    assert assign_tracks([first, second], [(10.0, 20.0)]) == 2
    assert first.extent == (0.0, 20.0 + tree.OVERHANG)


def test_row_keeps_pins_clear_of_lines():
    pins = {"A": [0.5, 1.5], "B": [0.5]}
    widths = {"A": 2.0, "B": 1.0}
    placed = place_row({"A": 0.0, "B": 1.0}, [], pins.get, widths.get)
    assert placed["A"] == -1.0
    assert placed["B"] >= placed["A"] + 2.0 + 1.0
    placed = place_row({"A": 0.0}, [-0.5], pins.get, widths.get)
    assert all(abs(placed["A"] + x + 0.5) >= tree.PIN_CLEAR for x in pins["A"])
    with pytest.raises(ValueError, match="no place"):
        place_row({"A": 0.0}, [x * 0.1 for x in range(-2000, 2000)], pins.get, widths.get)


def test_every_logic_instance_has_a_channel():
    assert channel_of("W3_2") == 1 and channel_of("U2") == 1 and channel_of("D1") == 1
    assert channel_of("G2_1") == 2 and channel_of("H3_0") == 3
    assert channel_of("E1") == 2 and channel_of("L2_0") == 3
    # the release chain of the root's reset sits in the channel below the root
    assert channel_of("E3") == 3 and channel_of("L3_0") == 3
    assert channel_of("V4_1") == 3 and channel_of("D4") == 3
    with pytest.raises(ValueError, match="no channel"):
        channel_of("Q1")


def test_columns_keep_a_line_pitch():
    from rodmin.layout.primitives import TRACK_PITCH
    from rodmin.layout.tree import columns

    close = {"A": ("Metal2", 0.72, 1.4), "Y": ("Metal2", 0.305, 2.38), "VSS": ("Metal1", 0.72, 0.0)}
    assert columns(close) == {"Y": 0.305, "A": pytest.approx(0.305 + TRACK_PITCH)}
    swapped = {"A": ("Metal2", 0.305, 1.4), "Y": ("Metal2", 0.72, 2.38)}
    assert columns(swapped) == {"A": 0.305, "Y": pytest.approx(0.305 + TRACK_PITCH)}
    apart = {"A": ("Metal2", 0.2, 1.4), "Y": ("Metal2", 0.2 + TRACK_PITCH + 0.1, 2.38)}
    assert columns(apart) == {"A": 0.2, "Y": pytest.approx(0.2 + TRACK_PITCH + 0.1)}


def test_mirrored_cells_take_mirrored_pins():
    from types import SimpleNamespace

    import klayout.db as db

    from rodmin.layout.tree import mirrors, placed_pins

    cell = SimpleNamespace(outline=db.DBox(0, 0, 1.44, 4.8), pins={"A": ("Metal2", 0.72, 2.4), "Y": ("Metal2", 0.305, 3.07)})
    assert placed_pins(cell, False) == cell.pins
    assert placed_pins(cell, True) == {"A": ("Metal2", 0.72, 2.4), "Y": ("Metal2", 1.135, 3.07)}
    assert mirrors("W1_2") and mirrors("W15_1") and not mirrors("W0_1") and not mirrors("G1_1")


def test_drawn_tree_labels_every_probed_net():
    from pathlib import Path

    import klayout.db as db

    gds = Path(__file__).resolve().parents[1] / "build" / "gds" / "tree16.gds"
    assert gds.is_file(), "build/gds/tree16.gds is missing: run make first"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("tree16")
    texts = {shape.text_string for index in layout.layer_indexes() for shape in top.shapes(index).each()
             if shape.is_text()}
    wanted = {f"IN{index}" for index in range(16)} | {f"WIN{index}" for index in range(16)}
    wanted |= {"RESET", "VDD", "VSS", "X1", "X2", "X3"} | {f"RST{layer}" for layer in range(1, 5)}
    wanted |= {f"N{layer}_{index}" for layer in range(2, 5) for index in range(2 ** (5 - layer))}
    assert wanted <= texts, sorted(wanted - texts)
