import os

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "stim_array.gds")

TAP = (65, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)


def region(layout, pair):
    shapes = layout.top_cell().begin_shapes_rec(layout.layer(*pair))
    return db.Region(shapes).merged()


def tap_tree(layout):
    """Taps with no contact up to metal1, and the metal1 pieces and via1 cuts of the taps' own tree."""
    taps = region(layout, TAP)
    contacts = region(layout, MCON) & region(layout, LI)
    floating = taps.not_interacting(contacts)
    metal = region(layout, MET1).interacting(contacts.interacting(taps))
    joins = region(layout, VIA1).interacting(metal)
    return taps.count(), floating.count(), metal.count(), joins.count()


def draw(boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for pair, (x0, y0, x1, y1) in boxes:
        top.shapes(layout.layer(*pair)).insert(db.DBox(x0, y0, x1, y1))
    return layout


def contacted_tap(x):
    return [(TAP, (x, 0, x + 0.5, 0.5)), (LI, (x + 0.085, 0.085, x + 0.415, 0.415)),
            (MCON, (x + 0.165, 0.165, x + 0.335, 0.335))]


@pytest.fixture(scope="module")
def array():
    assert os.path.exists(GDS), "build/stim_array.gds is missing, run make layout"
    layout = db.Layout()
    layout.read(GDS)
    return layout


def test_every_tap_reaches_metal1(array):
    taps, floating, _, _ = tap_tree(array)
    assert taps > 200
    assert floating == 0


def test_tap_tree_is_one_piece_joined_once(array):
    _, _, metal, joins = tap_tree(array)
    assert metal == 1
    assert joins == 1


def test_floating_tap_is_found():
    layout = draw([*contacted_tap(0), (TAP, (2, 0, 2.5, 0.5)), (LI, (2.085, 0.085, 2.415, 0.415)),
                   (MET1, (0, 0.1, 3, 0.4)), (VIA1, (0.1, 0.15, 0.36, 0.35))])
    assert tap_tree(layout) == (2, 1, 1, 1)


@pytest.mark.parametrize("strip", [[(MET1, (0, 0.1, 1.2, 0.4)), (MET1, (1.8, 0.1, 3, 0.4))], [(MET1, (0, 0.1, 3, 0.4))]])
def test_split_tree_or_second_join_is_found(strip):
    vias = [(VIA1, (0.1, 0.15, 0.36, 0.35)), (VIA1, (2.6, 0.15, 2.86, 0.35))]
    metal, joins = tap_tree(draw([*contacted_tap(0), *contacted_tap(2), *strip, *vias]))[2:]
    assert (metal, joins) != (1, 1)
    assert joins == 2
