import importlib.util
import re
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = {"a", "b", "g", "y", "pwell", "vin", "gnd"}


def load_script():
    spec = importlib.util.spec_from_file_location("arosc_seg_mid", ROOT / "layout" / "arosc_seg_mid.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


segment = load_script()


def test_sheet_resistance_of_a_known_strap():
    # 100 um of 10 um met3 at 47 mohm/sq
    assert segment.sheet_ohm(0.047, 100.0, 10.0) == pytest.approx(0.47)
    assert segment.collected_ohm(0.047, 100.0, 10.0) == pytest.approx(0.47 / 3)


def test_strap_scales_with_its_shape():
    base = segment.sheet_ohm(0.125, 40.0, 2.0)
    assert segment.sheet_ohm(0.125, 40.0, 4.0) == pytest.approx(base / 2)
    assert segment.sheet_ohm(0.125, 80.0, 2.0) == pytest.approx(base * 2)


def test_kit_resistances_from_the_tech_file():
    kit = segment.kit_resistances()
    assert kit["met1"] == pytest.approx(0.125)
    assert kit["met3"] == pytest.approx(0.047)
    assert kit["li"] == pytest.approx(12.8)
    assert kit["mcon"] == pytest.approx(9.3)
    assert kit["licon"] == pytest.approx(185.0)


def test_kit_resistances_missing_or_garbled(tmp_path):
    with pytest.raises(OSError):
        segment.kit_resistances(tmp_path / "nokit.tech")
    garbled = tmp_path / "garbled.tech"
    garbled.write_text("tech\n  format 35\nend\nextract\n style ngspice\nend\n")
    with pytest.raises((ValueError, KeyError)):
        segment.kit_resistances(garbled)


def test_strap_sides_are_close_and_plausible():
    _, geometry = segment.draw()
    kit = segment.kit_resistances()
    a, parts_a = segment.strap_ohm(geometry, "a", kit)
    b, parts_b = segment.strap_ohm(geometry, "b", kit)
    assert a == pytest.approx(sum(parts_a.values()))
    # both sides have the same stack, so neither is twice the other
    assert 0.8 < a / b < 1.25
    assert 0.01 < a < 0.1
    # half the contacts would double the contact term
    halved = dict(geometry, counts={key: value / 2 for key, value in geometry["counts"].items()})
    assert segment.strap_ohm(halved, "a", kit)[1]["licon"] == pytest.approx(2 * parts_a["licon"])


def test_gds_holds_the_seven_ports_on_metal(tmp_path):
    gds = tmp_path / "segment.gds"
    assert segment.main([str(gds)]) == 0
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == PORTS
    for label in labels.values():
        assert label.texttype == 5
        metal = [polygon for polygon in cell.polygons if polygon.layer == label.layer and polygon.datatype == 20]
        assert any(polygon.contain(label.origin) for polygon in metal), label.text


def test_fingers_match_the_schematic():
    _, geometry = segment.draw()
    strips = [net for _, net in geometry["strips"]]
    assert len(strips) - segment.ROWS == 736
    assert strips.count("a") == strips.count("b") + segment.ROWS


def test_current_limits_from_the_technology_lef(tmp_path):
    limits = segment.current_limits()
    assert limits["met1"] == (2.8, 6.1)
    assert limits["met3"] == (6.8, 14.9)
    assert limits["via1"][0] == pytest.approx(0.29)
    with pytest.raises(OSError):
        segment.current_limits(tmp_path / "nokit.tlef")
    garbled = tmp_path / "garbled.tlef"
    garbled.write_text("LAYER met1\n  TYPE ROUTING ;\nEND met1\n")
    with pytest.raises(ValueError):
        segment.current_limits(garbled)


def test_current_load_follows_the_current():
    _, geometry = segment.draw()
    single = segment.current_load(geometry, "a", 0.1)
    double = segment.current_load(geometry, "a", 0.2)
    assert all(double[layer] == pytest.approx(2 * single[layer]) for layer in single)
    # 100 mA over 372 strips of 0.4 um of met1
    assert single["met1"] == pytest.approx(100 / 372 / 0.4)


def test_plot_of_the_cell(tmp_path):
    spec = importlib.util.spec_from_file_location("layout_plot", ROOT / "layout" / "plot.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    with pytest.raises(FileNotFoundError):
        plot.render(tmp_path / "missing.gds", tmp_path / "missing.png")
    gds = tmp_path / "segment.gds"
    segment.main([str(gds)])
    area = plot.render(gds, tmp_path / "segment.png", width=200)
    box = gdstk.read_gds(str(gds)).top_level()[0].bounding_box()
    assert area == pytest.approx((box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    assert (tmp_path / "segment.png").read_bytes()[:4] == b"\x89PNG"


def test_slice_straps_carry_the_layout_figures():
    _, geometry = segment.draw()
    kit = segment.kit_resistances()
    drawn = {net: segment.strap_ohm(geometry, net, kit)[0] for net in ("a", "b")}
    slice_text = (ROOT / "spice" / "arosc_slice.spice").read_text()
    for side in ("a", "b"):
        for switch in (2, 3):
            match = re.search(rf"^rs{side}{switch} .* sky130_fd_pr__res_generic_m4 w=(\S+) l=(\S+)$", slice_text,
                              re.MULTILINE)
            assert match, f"rs{side}{switch}"
            ohm = 0.047 * float(match.group(2)) / float(match.group(1))
            assert ohm == pytest.approx(drawn[side], rel=0.02)
