import re

import pytest

from scripts import ROOT, load

layout = load("lgw_core_layout", "layout/lgw_core.py")

INNER_PIN = """MACRO cell
  SIZE 10.000 BY 20.000 ;
  PIN a
    PORT
      LAYER met2 ;
        RECT 0.000 5.000 0.500 5.300 ;
    END
  END a
  PIN b
    PORT
      LAYER met2 ;
        RECT 4.000 5.000 4.500 5.300 ;
    END
  END b
END cell
"""


def pins_off_the_edge(text):
    """Pins of a LEF macro with no shape on its boundary."""
    width, height = map(float, re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", text).groups())
    off = []
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", text, re.MULTILINE | re.DOTALL):
        rects = [tuple(map(float, found)) for found in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+)", body)]
        if not rects:
            raise ValueError(f"pin {name} has no shape")
        touching = [r for r in rects if r[0] <= 0 or r[1] <= 0 or r[2] >= width or r[3] >= height]
        if not touching:
            off.append(name)
    return off


def test_edge_check_finds_an_inner_pin():
    assert pins_off_the_edge(INNER_PIN) == ["b"]


def test_edge_check_refuses_a_pin_without_shapes():
    with pytest.raises(ValueError):
        pins_off_the_edge(INNER_PIN.replace("RECT 4.000 5.000 4.500 5.300 ;", ""))


def test_string_groups_centred_within_one_pitch():
    offsets = layout.centroids()
    assert set(offsets) == {"upper", "lower", "ladder"}
    assert all(abs(offset) < 1 for offset in offsets.values()), offsets


def test_centroid_follows_the_table():
    shifted = [layout.STRING_ROW[1], layout.STRING_ROW[0]] + layout.STRING_ROW[2:]
    assert layout.centroids(shifted) == pytest.approx(layout.centroids())
    moved = layout.STRING_ROW[:]
    moved[2], moved[3] = moved[3], moved[2]
    assert layout.centroids(moved)["upper"] == pytest.approx(layout.centroids()["upper"] + 1 / 20)


def test_overvoltage_string_groups_centred_within_one_pitch():
    offsets = layout.centroids(layout.OV_STRING_ROW, layout.OV_STRING_GROUPS)
    assert set(offsets) == {"upper", "lower", "ladder"}
    assert all(abs(offset) < 1 for offset in offsets.values()), offsets


def test_overvoltage_centroid_weighs_units_by_length():
    row = layout.OV_STRING_ROW[:]
    row[54], row[55] = row[55], row[54]
    upper = lambda table: layout.centroids(table, layout.OV_STRING_GROUPS)["upper"]
    shift = -layout.UNIT_L / (28 * layout.BIG_L + 3 * layout.UNIT_L)
    assert upper(row) - upper(layout.OV_STRING_ROW) == pytest.approx(shift)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    layout.main(folder)
    return folder


def test_every_pin_of_the_drawn_core_lies_on_its_edge(built):
    text = (built / "lef" / "lgw_core.lef").read_text()
    pins = re.findall(r"^\s*PIN (\S+)", text, re.MULTILINE)
    assert set(pins) == {"vref", "trim4", "trim3", "trim2", "trim1", "trim0", "hyst_sel", "hyst_on",
                         "preset_int", "en", "pbias", "nbias", "cmp_good", "vdd", "vss"}
    assert pins_off_the_edge(text) == []


def test_every_pin_of_the_overvoltage_core_lies_on_its_edge(built):
    text = (built / "lef" / "lgw_ovcore.lef").read_text()
    pins = re.findall(r"^\s*PIN (\S+)", text, re.MULTILINE)
    assert set(pins) == {"vref", "ovtrim4", "ovtrim3", "ovtrim2", "ovtrim1", "ovtrim0", "ov_hyst_on",
                         "preset_int", "en", "pbias", "nbias", "ov_good", "vdd", "vss"}
    assert pins_off_the_edge(text) == []
    assert "PIN ov_good\n    DIRECTION OUTPUT ;" in text
