import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from linsize import arrangement, sizing
from linsize.layout import drawing, ring, route, row

CASES = Path(__file__).parent / "cases"


def merged(shapes, layer):
    return db.Region([db.Box(*rect[1:]) for rect in shapes if rect[0] == layer]).merged()


# ROW
@pytest.fixture()
def small():
    design = sizing.load(CASES / "drawer_row.toml")
    drawn = row.Row(design.row("row"), design)
    drawn.place(1000, 5000)
    drawn.make_tracks()
    return design, drawn


def test_row_ends_on_a_dummy_at_each_side(small):
    _, drawn = small
    assert [unit.name for unit in drawn.units] == ["Drow_1", "MA_1", "MB_1", "MB_2", "MA_2", "Drow_2"]
    gates = [(net, dummy) for _, net, dummy in drawn.gates]
    assert gates[0] == gates[-1] == ("vss", True)
    assert [net for net, _ in gates[1:-1]] == ["a", "b", "b", "a"]


def test_row_draws_the_sa_and_sb_of_the_netlist(small):
    # One island: each gate's distance to the island's ends is the sa and sb the netlist writer gives that finger.
    design, drawn = small
    half = drawn.length // 2
    drawn_sa_sb = [(x - half - drawn.left, drawn.right - x - half) for x, _, _ in drawn.gates]
    written = [(round(finger.sa * 1000), round(finger.sb * 1000)) for finger in arrangement.fingers(design.row("row"), design)]
    assert drawn_sa_sb == written


def test_row_tracks_sit_over_the_diffusion_a_pitch_apart(small):
    _, drawn = small
    strips = sorted(track.y for key, track in drawn.tracks.items() if key[0] == "strip")
    assert len(strips) == len(drawn.strip_nets) == 3
    assert min(b - a for a, b in zip(strips, strips[1:])) >= row.TRACK_SPACE
    assert all(abs(y - drawn.centre) <= drawn.width // 2 for y in strips)
    gates = [track.y for key, track in drawn.tracks.items() if key[0] == "gate"]
    assert min(gates) > drawn.centre + drawn.width // 2 and max(gates) + route.TRACK == drawn.centre + drawn.top


def test_row_too_narrow_for_its_tracks_fails():
    design = sizing.load(CASES / "drawer_row.toml")
    narrow = dataclasses.replace(design, devices=tuple(dataclasses.replace(device, wf=1.0) for device in design.devices))
    with pytest.raises(drawing.LayoutError, match="too narrow for its 3 source and drain nets"):
        row.Row(narrow.row("row"), narrow).make_tracks()


# RING
def test_staircase_steps_in_and_out():
    assert ring.staircase(0, 0, [(100, 50)]) == [(0, 0), (50, 0), (50, 100), (0, 100)]
    assert ring.staircase(0, 0, [(100, 80), (200, 50)]) == [(0, 0), (80, 0), (80, 100), (50, 100), (50, 200), (0, 200)]
    assert ring.staircase(0, 0, [(100, 50), (200, 80)]) == [(0, 0), (50, 0), (50, 100), (80, 100), (80, 200), (0, 200)]
    assert ring.staircase(0, 0, [(100, 50), (200, 50)]) == [(0, 0), (50, 0), (50, 200), (0, 200)]


def test_staircase_that_does_not_climb_fails():
    with pytest.raises(drawing.LayoutError, match="not above"):
        ring.staircase(0, 0, [(100, 80), (100, 50)])
    with pytest.raises(drawing.LayoutError, match="at least one part"):
        ring.staircase(0, 0, [])


def test_stepped_ring_is_closed_around_both_parts():
    sketch = drawing.Drawing()
    outline = ring.staircase(0, 0, [(4000, 20000), (9000, 8000)])
    ring.ring(sketch, outline, "n")
    tap = merged(sketch.rects, "psd")
    assert tap.count() == 1
    holes = [db.Polygon(list(polygon.each_point_hole(0))) for polygon in tap.each() if polygon.holes() == 1]
    assert len(holes) == 1
    hole = db.Region(holes[0])
    assert (db.Region(db.Box(500, 500, 19500, 3500)) - hole).is_empty()
    assert (db.Region(db.Box(500, 4500, 7500, 8500)) - hole).is_empty()
    assert (db.Region(db.Box(9000, 4500, 10000, 8500)) & hole).is_empty()
    assert ring.outer(outline) == (-ring.RING, -ring.RING, 20000 + ring.RING, 9000 + ring.RING)
    assert merged(sketch.rects, "psc").count() == 6 and not merged(sketch.rects, "nsd").count()


def test_ring_side_too_short_for_contacts_has_none():
    sketch = drawing.Drawing()
    ring.ring(sketch, ring.staircase(0, 0, [(4000, 20000), (9000, 19500)]), "p")
    contacts = [rect for rect in sketch.rects if rect[0] == "nsc"]
    assert len(contacts) == 5 and all(x1 > x0 and y1 > y0 for _, x0, y0, x1, y1 in contacts)


def test_ring_with_a_slanted_side_fails():
    with pytest.raises(drawing.LayoutError, match="not straight"):
        ring.ring(drawing.Drawing(), [(0, 0), (100, 0), (50, 100)], "n")


# ROUTE
def track(net, y, lo, hi):
    return route.Track(net, y, lo, hi, lo, hi)


def test_strap_moves_off_an_obstacle_to_the_nearest_free_place():
    # The same obstacle a little left, then a little right, of the strap's preferred place.
    clear = route.STRAP_SPACE + route.STRAP
    for obstacle, expected in (((4600, 5100), 5100 + clear), ((4900, 5400), 4900 - clear)):
        strap = route.Strap("n1", [track("n1", 0, 0, 10000), track("n1", 5000, 0, 10000)], 0, 10000)
        assert strap.prefer == 5000
        route.place_straps([strap], [(obstacle[0], -1000, obstacle[1], 6000)])
        assert strap.x == expected


def test_fixed_strap_comes_first_and_others_keep_clear():
    fixed = route.Strap("out", [track("out", 0, 0, 10000)], 3000, 3000, 3000, (8000,))
    loose = route.Strap("n1", [track("n1", 1000, 2000, 4000), track("n1", 6000, 2000, 4000)], 2000, 4000)
    route.place_straps([loose, fixed], [])
    assert fixed.x == 3000
    assert abs(loose.x - fixed.x) >= 2 * route.STRAP + route.STRAP_SPACE


def test_strap_with_no_room_fails():
    strap = route.Strap("n1", [track("n1", 0, 0, 1000), track("n1", 5000, 0, 1000)], 0, 1000)
    with pytest.raises(drawing.LayoutError, match="no room for the n1 strap"):
        route.place_straps([strap], [(-2000, -1000, 3000, 6000)])


def test_group_straps_joins_every_track_to_the_hub():
    hub = track("tail", 0, 0, 20000)
    left, right = track("tail", 4000, 0, 5000), track("tail", 8000, 15000, 20000)
    straps = route.group_straps("tail", [left, hub, right])
    assert sorted((strap.lo, strap.hi) for strap in straps) == [(0, 5000), (15000, 20000)]
    assert all(strap.tracks[0] is hub for strap in straps)
    with pytest.raises(drawing.LayoutError, match="share no x"):
        route.group_straps("tail", [track("tail", 0, 0, 1000), track("tail", 5000, 2000, 3000)])


def test_drawn_strap_covers_its_tracks_and_reach():
    tracks = [track("n1", 0, 0, 1000), track("n1", 5000, 0, 1000)]
    strap = route.Strap("n1", tracks, 500, 500, 500, (9000,))
    sketch = drawing.Drawing()
    route.draw_straps(sketch, [strap])
    assert ("m3", 500 - route.STRAP, -route.STRAP, 500 + route.STRAP, 9000 + route.STRAP) in sketch.rects
    assert len([rect for rect in sketch.rects if rect[0] == "via2"]) == 2
    assert all(one.left <= 500 <= one.right for one in tracks)


# LABELS AND MAGIC
def test_labels_and_devices_in_the_script():
    sketch = drawing.Drawing()
    sketch.instances.append(drawing.Instance("M1_1", "nfet_01v8_lvt", 1500, 2000, {"w": 1000, "l": 500, "nf": 2}))
    sketch.rect("m2", 0, 0, 3000, 320)
    sketch.label("out", "m2", 1000, 160, ("output", "analog"))
    sketch.label("tail", "m2", 2000, 160)
    text = drawing.tcl(sketch, "cell")
    assert "tag out m2 0.900 0.060 1.100 0.260 output analog\n" in text
    assert "tag tail m2 1.900 0.060 2.100 0.260\n" in text
    assert "device M1_1 sky130_fd_pr__nfet_01v8_lvt 1.500 2.000 0 {w 1 l 0.5 nf 2 m 1 guard 0" in text
    assert text.index("rect m2") < text.index("# LABELS") < text.index("gds write cell")


def test_off_grid_size_fails():
    assert drawing.drawable(2.45, "wf") == 2450
    with pytest.raises(drawing.LayoutError, match="can't be drawn"):
        drawing.drawable(2.455, "wf")
