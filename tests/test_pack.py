import pytest

from sedge.place import SolveError
from sedge.route import pack, strip_rows


def test_two_contacts_need_their_full_height(geometry):
    g = geometry
    # two contacts, their space and two Cnt.c enclosures
    exact = 2 * g.cont + g.cont_space + 2 * g.cont_in_activ
    assert len(pack(g, 0, exact, True)) == 2
    assert len(pack(g, 0, exact - 1, True)) == 1
    assert len(pack(g, 0, exact - 1, False)) == 1


def test_rows_start_at_the_named_end(geometry):
    g = geometry
    height = 3 * (g.cont + g.cont_space)
    top_first = pack(g, 0, height, True)
    bottom_first = pack(g, 0, height, False)
    assert top_first[0][1] == height - g.cont_in_activ
    assert bottom_first[0][0] == g.cont_in_activ
    assert top_first != bottom_first


def test_keep_limits_drop_rows(geometry):
    g = geometry
    rows = pack(g, 0, 200, False)
    last_cap = rows[-1][1] + g.m1_endcap
    assert pack(g, 0, 200, False, keep_high=last_cap) == rows
    assert pack(g, 0, 200, False, keep_high=last_cap - 1) == rows[:-1]
    first_cap = rows[0][0] - g.m1_endcap
    top_rows = pack(g, 0, 200, True)
    assert pack(g, 0, 200, True, keep_low=top_rows[-1][0] - g.m1_endcap) == top_rows
    assert pack(g, 0, 200, True, keep_low=top_rows[-1][0] - g.m1_endcap + 1) == top_rows[:-1]
    assert first_cap >= 0


def test_no_room_fails(geometry):
    g = geometry
    with pytest.raises(SolveError, match="holds no contact"):
        pack(g, 0, g.cont + 2 * g.cont_in_activ - 1, True)


def test_signal_strip_keeps_off_the_rail(geometry):
    g = geometry
    for kind, width in (("n", g.n_max), ("p", g.p_max)):
        for bottom, top in strip_rows(g, kind, width, False):
            assert bottom - g.m1_endcap >= g.rail_clear
            assert top + g.m1_endcap <= g.height - g.rail_clear
