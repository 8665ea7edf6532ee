# ---------------------------------------------------------------------------
# test_layout.py    Device access geometry and the channel router
# ---------------------------------------------------------------------------

import pytest

from delis import kit
from delis.layout import devices, route
from delis.layout.devices import Size


def component(name):
    return kit.activate_pdk().Component(name)


@pytest.mark.parametrize("ng", [1, 2, 3])
def test_strips_follow_fingers(ng):
    placed = devices.place(component(f"strips_{ng}"), "M", Size("sg13_hv_nmos", 1.0 * ng, 0.45, ng), 0, 0)
    assert len(placed.strips) == ng + 1
    assert placed.sources == list(range(0, ng + 1, 2))
    assert placed.drains == list(range(1, ng + 1, 2))


def test_two_nets_too_close_are_refused():
    router = route.Router(component("clash"), {"low": [1.0], "high": [5.0]})
    router.keep("A", 0.0, 0.0, 0.2, 1.0)
    with pytest.raises(route.RouteError, match="meets A"):
        router.keep("B", 0.40, 0.0, 0.6, 1.0)
    router.keep("B", 0.42, 0.0, 0.6, 1.0)


def test_same_net_may_touch():
    router = route.Router(component("touch"), {"low": [1.0], "high": [5.0]})
    router.keep("A", 0.0, 0.0, 0.2, 1.0)
    router.keep("A", 0.2, 0.0, 0.4, 1.0)


def test_track_taken_in_either_order():
    for first, second in (((0.0, 2.0), (2.5, 4.0)), ((2.5, 4.0), (0.0, 2.0))):
        router = route.Router(component(f"tracks_{first[0]}"), {"low": [1.0, 1.5]})
        assert router.track("A", router.channels["low"], *first) == 1.0
        assert router.track("B", router.channels["low"], *second) == 1.5
        assert router.track("C", router.channels["low"], 10.0, 11.0) == 1.0


def test_full_channel_is_refused():
    router = route.Router(component("full"), {"low": [1.0]})
    router.track("A", router.channels["low"], 0.0, 2.0)
    with pytest.raises(route.RouteError, match="no free track for B"):
        router.track("B", router.channels["low"], 1.0, 3.0)


def test_short_ntap_is_refused():
    from delis.layout import frame

    with pytest.raises(kit.KitError, match="breaks NBL.a"):
        frame.ntap(component("short_tap"), 0, 0, 1.0, 0.51)
    frame.ntap(component("long_tap"), 0, 0, 1.0, 0.52)


def test_flipped_device_mirrors_its_terminals():
    size = Size("sg13_hv_nmos", 2.0, 0.45, 1)
    upright = devices.place(component("upright"), "M", size, 0, 0)
    flipped = devices.place(component("flipped"), "M", size, 0, 0, flip=True)
    assert upright.source_y < 0 < size.finger < upright.drain_y
    assert flipped.drain_y < 0 < size.finger < flipped.source_y
    assert flipped.source_y == pytest.approx(size.finger - upright.source_y)
    assert flipped.gate[1] == pytest.approx(size.finger - upright.gate[1])
    assert flipped.bottom == pytest.approx(size.finger - upright.top)


def test_connect_joins_channels_through_a_feed():
    router = route.Router(component("feed"), {"low": [1.0, 1.5], "high": [5.0]})
    tracks = router.connect("N", {"low": [(0.0, 2.0)], "high": [(3.0, 4.0)]}, feeds=[(1.5, "low", "high")])
    assert tracks == {"low": 1.0, "high": 5.0}
    with pytest.raises(route.RouteError, match="meets N"):
        router.connect("M", {"low": [(1.7, 3.0), (4.0, 3.0)]})


def test_unknown_channel_is_refused():
    router = route.Router(component("nochannel"), {"low": [1.0]})
    with pytest.raises(route.RouteError, match="no channel mid"):
        router.connect("N", {"mid": [(0.0, 2.0)]})


def test_lone_channel_point_gets_no_metal3():
    from delis.layout import draw

    router = route.Router(component("lone"), {"low": [1.0], "high": [5.0]})
    router.connect("N", {"low": [(0.0, 2.0)], "high": [(0.0, 4.0)]}, feeds=[(0.0, "low", "high")])
    assert draw.region(router.component, "Metal3").is_empty()
    assert not draw.region(router.component, "Metal2").is_empty()


def test_reserved_stretch_is_passed_over():
    router = route.Router(component("reserved"), {"mid": [1.0, 1.5]})
    router.reserve("X1", 1.0, 5.0, 10.0)
    assert router.track("A", router.channels["mid"], 0.0, 6.0) == 1.5
    assert router.track("B", router.channels["mid"], 0.0, 4.0) == 1.0
