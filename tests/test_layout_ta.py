# Tests of the TA's layout script: the GDS it writes, its ports, and its floorplan helpers.
import os
import re
import runpy
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')
SCRIPT = os.path.join(ROOT, 'layout', 'ta.py')


@pytest.fixture(scope='module')
def ta():
    return runpy.run_path(SCRIPT, run_name='layout_test')


def subckt_ports():
    text = open(os.path.join(ROOT, 'blocks', 'ta.sp')).read()
    return re.search(r'^\.subckt ta (.*)$', text, re.M).group(1).split()


def test_script_writes_the_gds_with_every_port_labelled_on_metal(tmp_path):
    out = tmp_path / 'ta.gds'
    subprocess.run([sys.executable, SCRIPT, str(out)], check=True, capture_output=True)
    lib = gdstk.read_gds(str(out))
    top = [c for c in lib.top_level() if c.name == 'ta']
    assert top, 'no top cell ta'
    top = top[0]
    metal = {8: 0, 10: 0, 30: 0, 50: 0, 126: 0}
    labelled = set()
    for lab in top.labels:
        assert lab.layer in metal and lab.texttype == 25, lab.text
        shapes = [p for p in top.polygons if (p.layer, p.datatype) == (lab.layer, 0)]
        assert any(p.contain(lab.origin) for p in shapes), lab.text
        labelled.add(lab.text)
    assert labelled == set(subckt_ports())


def test_no_two_nets_share_a_run(ta):
    assert ta['shorts']() == []


def test_tin_and_ckr_routes_are_equal(ta):
    assert ta['TIN_LEN'] == pytest.approx(ta['CKR_LEN'], abs=0.01)


def test_contacts_stay_inside_their_region(tmp_path, ta):
    before = len(ta['top'].polygons)
    ta['conts'](0.0, 0.0, 1.0, 0.16)
    new = ta['top'].polygons[before:]
    assert len(new) == 3
    for p in new:
        (x0, y0), (x1, y1) = p.bounding_box()
        assert x0 >= -1e-9 and x1 <= 1.0 + 1e-9 and y0 >= -1e-9 and y1 <= 0.16 + 1e-9
        assert x1 - x0 == pytest.approx(0.16)


def test_crossing_nets_take_different_bar_levels(ta):
    strips = ['tail', 'p1', 'tail', 'p2', 'tail', 'p2', 'tail', 'p1', 'tail']
    gates = ['va', 'va', 'vb', 'vb', 'vb', 'vb', 'va', 'va']
    level, glevel, _ = ta['levels'](strips, gates, None, None, None)
    assert level == {'tail': -1, 'p1': 1, 'p2': 0}
    assert glevel == {'va': 1, 'vb': -1}


def test_a_second_net_below_goes_on_metal2(ta):
    strips = ['vdd', 'f1', 'vdd', 'f2', 'vdd', 'f2', 'vdd', 'f1', 'vdd']
    level, _, _ = ta['levels'](strips, ['pbias'] * 8, {'f1'}, {'f2': -2}, None)
    assert level == {'vdd': 1, 'f1': -1, 'f2': -2}


def test_input_pair_is_one_common_centroid(ta):
    w, l, strips, gates, _ = ta['CMP_IN']
    assert strips == strips[::-1] and gates == gates[::-1]
    assert gates.count('va') == gates.count('vb') == len(gates) // 2


def test_va_and_the_output_stage_nets_run_short(ta):
    # the floorplan's reasons of this drawing: va's devices by C_A, the output stage compact
    span = lambda net, ch: max(ta['TRACKS'][(net, ch[net])]) - min(ta['TRACKS'][(net, ch[net])])
    assert span('va', ta['TF']) < 3.0
    for net in ('out', 'outb', 'd1', 'f1', 'f2'):
        assert span(net, ta['TK']) < 5.0, net


def test_i_a_and_i_b_units_share_one_centroid(ta):
    ab = ta['AB']
    a = [i for i, d in enumerate(ab) if d == 'xa']
    b = [i for i, d in enumerate(ab) if d == 'xb']
    assert (len(a), len(b)) == (24, 16)
    assert sum(a) / len(a) == pytest.approx(sum(b) / len(b))


def test_c_a_sits_at_the_centroid_of_c_b(ta):
    x = ta['CAP_X']
    assert sum(x[k] for k in ('cb1', 'cb2', 'cb3', 'cb4')) / 4 == pytest.approx(x['ca'])


def wiring_um(ta, net):
    # the net's M3 track spans and M2 runs, in um
    m3 = sum(max(ys) - min(ys) for (n, _), ys in ta['TRACKS'].items() if n == net)
    return m3 + sum(b - a for n, lay, _, a, b in ta['HW'] if n == net and lay == 'm2')


def test_switch_drives_sit_beside_their_switches(ta):
    # the reason of this drawing: each gate net of the steering switches a few um long
    for net in ('a', 'tinb', 'bon', 'pedb', 'r'):
        assert wiring_um(ta, net) < 14.0, net
    # bonb also reaches the comparator's reset switch and its nor at the bottom of the column
    assert wiring_um(ta, 'bonb') < 60.0


def test_sources_runs_cross_the_drive_cells_on_metal4(ta):
    m4 = {n for n, lay, *_ in ta['HW'] if lay == 'm4'}
    assert {'xa', 'xb', 'xr'} <= m4


def test_inputs_come_from_the_top_edge_on_tracks_apart(tmp_path, ta):
    out = tmp_path / 'ta.gds'
    subprocess.run([sys.executable, SCRIPT, str(out)], check=True, capture_output=True)
    top = [c for c in gdstk.read_gds(str(out)).top_level() if c.name == 'ta'][0]
    y_top = top.bounding_box()[1][1]
    at = {lab.text: lab.origin for lab in top.labels}
    for net in ('tin', 'ped', 'ckr', 'pre'):
        assert at[net][1] > y_top - 0.3, net
    # TIN's tracks and CKR's not side by side, so neither edge couples into the other
    tracks = lambda net: [(x, min(ys), max(ys)) for (n, x), ys in ta['TRACKS'].items() if n == net]
    for x, y0, y1 in tracks('tin'):
        for xc, yc0, yc1 in tracks('ckr'):
            if y0 < yc1 and yc0 < y1:
                assert abs(x - xc) > 2.0
