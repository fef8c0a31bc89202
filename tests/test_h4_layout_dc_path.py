# ============================================================================
# test_h4_layout_dc_path.py   rb1 to rb6 in the amp3 layout
# ============================================================================
import klayout.db as kdb
import pytest

from test_layout_sizes import read_top, resized_sizes, run_generator, write_sizes

SEGMENTS   = [f"rb{index}" for index in range(1, 7)]
POLY_RES   = (128, 0)
NWELL      = (31, 0)
SALBLOCK   = (28, 0)
ACTIV      = (1, 0)
MIM        = (36, 0)
HEAD       = 0.61     # rppd PCell bbox beyond PolyRes at each end
LEFT_EDGE  = 0.50     # leftmost rppd bbox edge when the path is not pushed right
CLEARANCE  = 1.00     # NWell to the SalBlock of the lowest segment
DBU        = 0.001


def generate(tmp_path, changes=None, remove=()):
    sizes = resized_sizes(changes or {})
    for name in remove:
        del sizes["device"][name]
    write_sizes(tmp_path / "amp3.toml", sizes)
    gds = tmp_path / "amp3.gds"
    return run_generator(tmp_path / "amp3.toml", gds), gds


def region(layout, top, layer):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def segment_boxes(gds):
    """PolyRes boxes of the DC path in um, rd left out by its width of 1 um."""
    layout, top = read_top(gds)
    boxes = [polygon.bbox().to_dtype(DBU) for polygon in region(layout, top, POLY_RES).each()]
    return layout, top, [box for box in boxes if box.height() < 0.75]


def fails(result, gds, name):
    assert result.returncode != 0
    assert name in result.stdout + result.stderr
    assert not gds.exists()


# ----------------------------------------------------------------------------
# Committed sizes
# ----------------------------------------------------------------------------
def test_six_segments_along_x(tmp_path):
    result, gds = generate(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    layout, top, boxes = segment_boxes(gds)

    assert len(boxes) == 6
    for box in boxes:
        assert box.width() == pytest.approx(95.0, abs=0.01)
        assert box.height() == pytest.approx(0.5, abs=0.01)
    assert len({round(box.right, 3) for box in boxes}) == 1
    assert min(box.left for box in boxes) == pytest.approx(LEFT_EDGE + HEAD, abs=0.01)


def test_segments_on_the_substrate(tmp_path):
    result, gds = generate(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    layout, top = read_top(gds)
    resistors = region(layout, top, POLY_RES)
    nwell = region(layout, top, NWELL)

    assert (resistors & nwell).is_empty()
    assert (resistors & region(layout, top, ACTIV)).is_empty()
    blocks = region(layout, top, SALBLOCK)
    assert blocks.separation_check(nwell, int(round(CLEARANCE / DBU))).is_empty()


def test_risers_under_cc(tmp_path):
    result, gds = generate(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    layout, top, boxes = segment_boxes(gds)
    cc = max((polygon.bbox().to_dtype(DBU) for polygon in region(layout, top, MIM).each()),
             key=lambda box: box.width())
    right = boxes[0].right
    assert cc.left < right < cc.right


# ----------------------------------------------------------------------------
# Unequal segments, longest first and longest last
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("lengths", [[95.0, 60.0, 60.0, 60.0, 60.0, 60.0],
                                     [60.0, 60.0, 60.0, 60.0, 60.0, 95.0]],
                         ids=["longest_first", "longest_last"])
def test_unequal_segments(tmp_path, lengths):
    changes = {name: {"l": length} for name, length in zip(SEGMENTS, lengths)}
    result, gds = generate(tmp_path, changes)
    assert result.returncode == 0, result.stdout + result.stderr
    layout, top, boxes = segment_boxes(gds)

    assert sorted(round(box.width(), 2) for box in boxes) == sorted(lengths)
    assert len({round(box.right, 3) for box in boxes}) == 1
    assert min(box.left for box in boxes) == pytest.approx(LEFT_EDGE + HEAD, abs=0.01)


# ----------------------------------------------------------------------------
# CC just wide enough for both risers, and just too narrow
# ----------------------------------------------------------------------------
def test_cc_at_the_riser_limit(tmp_path):
    result, gds = generate(tmp_path, {"cc": {"w": 1.6}})
    assert result.returncode == 0, result.stdout + result.stderr
    assert gds.is_file()


def test_cc_too_narrow_for_risers_fails(tmp_path):
    result, gds = generate(tmp_path, {"cc": {"w": 1.59}})
    fails(result, gds, "cc")


# ----------------------------------------------------------------------------
# Inputs the generator must refuse
# ----------------------------------------------------------------------------
def test_missing_segment_fails(tmp_path):
    result, gds = generate(tmp_path, remove=["rb4"])
    fails(result, gds, "rb4")


def test_segment_of_another_type_fails(tmp_path):
    result, gds = generate(tmp_path, {"rb2": {"type": "rhigh"}})
    fails(result, gds, "rb2")


def test_garbled_segment_length_fails(tmp_path):
    result, gds = generate(tmp_path, {"rb3": {"l": "95 um"}})
    fails(result, gds, "rb3")


def test_segment_without_length_fails(tmp_path):
    sizes = resized_sizes({})
    del sizes["device"]["rb5"]["l"]
    write_sizes(tmp_path / "amp3.toml", sizes)
    result = run_generator(tmp_path / "amp3.toml", tmp_path / "amp3.gds")
    fails(result, tmp_path / "amp3.gds", "rb5")


def test_segment_of_zero_width_fails(tmp_path):
    result, gds = generate(tmp_path, {"rb6": {"w": 0.0}})
    fails(result, gds, "rb6")
