import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import layout_rules  # noqa: E402

ACTIV, CONT, METAL1, METAL2, PSD = (1, 0), (6, 0), (8, 0), (10, 0), (14, 0)
METAL3, METAL5, NWELL, TOPMETAL2 = (30, 0), (67, 0), (31, 0), (134, 0)

# a contacted substrate tie with an N+ area beside it, so every layout has LU.b met
TIE = {ACTIV: [(0, 0, 2, 2)], PSD: [(-0.2, -0.2, 2.2, 2.2)], CONT: [(0.92, 0.92, 1.08, 1.08)],
       METAL1: [(0.8, 0.8, 1.2, 1.2)]}
NEAR_N = {ACTIV: [(5, 0, 7, 2)]}


def draw(folder, *groups, name="top.gds", tie=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for group in ((TIE, NEAR_N) if tie else ()) + groups:
        for (layer, datatype), boxes in group.items():
            index = layout.layer(layer, datatype)
            for box in boxes:
                top.shapes(index).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def run(*paths):
    done = subprocess.run([sys.executable, str(SCRIPTS / "layout_rules.py"), *map(str, paths)],
                          capture_output=True, text=True)
    counts = {m[1]: int(m[2]) for m in re.finditer(r": (\S+): (\d+) violations", done.stdout)}
    return done.returncode, counts, done.stdout


def lines(layer, *boxes):
    return {layer: list(boxes)}


# LU.b

def test_lu_b_passes_within_reach(tmp_path):
    code, counts, _ = run(draw(tmp_path, {ACTIV: [(19, 0, 21.9, 2)]}))
    assert code == 0 and counts["LU.b"] == 0


def test_lu_b_fails_beyond_reach(tmp_path):
    code, counts, output = run(draw(tmp_path, {ACTIV: [(23, 0, 25, 2)]}))
    assert code == 1 and counts["LU.b"] == 1
    assert "(24.000, 1.000)" in output


def test_lu_b_flags_the_far_part_of_a_long_area(tmp_path):
    code, counts, _ = run(draw(tmp_path, {ACTIV: [(3, 0, 30, 2)]}))
    assert code == 1 and counts["LU.b"] == 1


def test_lu_b_ignores_n_plus_inside_nwell(tmp_path):
    code, counts, _ = run(draw(tmp_path, {ACTIV: [(40, 0, 42, 2)], NWELL: [(39, -1, 43, 3)]}))
    assert code == 0 and counts["LU.b"] == 0


def test_lu_b_needs_a_contact_on_the_tie(tmp_path):
    open_tie = {ACTIV: [(0, 0, 2, 2), (5, 0, 7, 2)], PSD: [(-0.2, -0.2, 2.2, 2.2)],
                METAL1: [(0.8, 0.8, 1.2, 1.2)]}
    code, counts, _ = run(draw(tmp_path, open_tie, tie=False))
    assert code == 1 and counts["LU.b"] == 1


def kit_devices(folder, tap_x):
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
    os.environ["KLAYOUT_PATH"] = str(tech)
    sys.path[:0] = [str(tech / "python"), str(tech / "python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("TOP")
    nmos = layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "0.13u", "ng": "2"})
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(tap_x, 0))))
    path = folder / "kit.gds"
    layout.write(str(path))
    return path


def test_lu_b_kit_nmos_beside_a_ptap1(tmp_path):
    code, counts, _ = run(kit_devices(tmp_path, -10))
    assert code == 0 and counts["LU.b"] == 0


def test_lu_b_kit_nmos_far_from_a_ptap1(tmp_path):
    code, counts, _ = run(kit_devices(tmp_path, -30))
    assert code == 1 and counts["LU.b"] == 1


def test_lu_b_fails_without_activ(tmp_path):
    code, _, output = run(draw(tmp_path, lines(METAL1, (0, 0, 1, 5)), tie=False))
    assert code == 1 and "LU.b: cannot check" in output


# wide metal

def test_metal1_wide_space_met(tmp_path):
    code, counts, _ = run(draw(tmp_path, lines(METAL1, (10, 0, 11, 5), (11.22, 0, 11.42, 5))))
    assert code == 0 and counts["M1.e"] == 0


def test_metal1_wide_space_short(tmp_path):
    code, counts, output = run(draw(tmp_path, lines(METAL1, (10, 0, 11, 5), (11.2, 0, 11.4, 5))))
    assert code == 1 and counts["M1.e"] == 1
    assert "(11.100, 2.500)" in output


def test_metal1_short_parallel_run_is_free(tmp_path):
    code, counts, _ = run(draw(tmp_path, lines(METAL1, (10, 0, 11, 5), (11.2, 0, 11.4, 1))))
    assert code == 0 and counts["M1.e"] == 0


def test_metal1_line_at_the_width_limit_is_not_wide(tmp_path):
    code, counts, _ = run(draw(tmp_path, lines(METAL1, (10, 0, 10.3, 5), (10.5, 0, 10.7, 5))))
    assert code == 0 and counts["M1.e"] == 0


def test_metal2_wide_space_met(tmp_path):
    code, counts, _ = run(draw(tmp_path, lines(METAL2, (10, 0, 10.5, 5), (10.74, 0, 10.94, 5))))
    assert code == 0 and counts["M2.e"] == 0


def test_metal2_wide_space_short(tmp_path):
    code, counts, _ = run(draw(tmp_path, lines(METAL2, (10, 0, 10.5, 5), (10.72, 0, 10.92, 5))))
    assert code == 1 and counts["M2.e"] == 1


def test_metal5_wide_space_short(tmp_path):
    code, counts, _ = run(draw(tmp_path, lines(METAL5, (10, 0, 10.5, 5), (10.72, 0, 10.92, 5))))
    assert code == 1 and counts["M5.e"] == 1 and counts["M2.e"] == 0


def test_metal3_ten_micron_space_met(tmp_path):
    code, counts, _ = run(draw(tmp_path, lines(METAL3, (10, 0, 22, 12), (22.6, 0, 22.8, 12))))
    assert code == 0 and counts["M3.f"] == 0 and counts["M3.e"] == 0


def test_metal3_ten_micron_space_short(tmp_path):
    code, counts, _ = run(draw(tmp_path, lines(METAL3, (10, 0, 22, 12), (22.5, 0, 22.7, 12))))
    assert code == 1 and counts["M3.f"] == 1 and counts["M3.e"] == 0


def test_metal1_ten_micron_space_short(tmp_path):
    code, counts, _ = run(draw(tmp_path, lines(METAL1, (10, 0, 22, 12), (22.5, 0, 22.7, 12))))
    assert code == 1 and counts["M1.f"] == 1 and counts["M1.e"] == 0


def test_topmetal2_wide_space_met(tmp_path):
    code, counts, _ = run(draw(tmp_path, lines(TOPMETAL2, (10, 0, 16, 60), (21, 0, 23, 60))))
    assert code == 0 and counts["TM2.bR"] == 0


def test_topmetal2_wide_space_short(tmp_path):
    code, counts, _ = run(draw(tmp_path, lines(TOPMETAL2, (10, 0, 16, 60), (20, 0, 22, 60))))
    assert code == 1 and counts["TM2.bR"] == 1


def test_topmetal2_run_of_fifty_is_free(tmp_path):
    code, counts, _ = run(draw(tmp_path, lines(TOPMETAL2, (10, 0, 16, 60), (20, 0, 22, 50))))
    assert code == 0 and counts["TM2.bR"] == 0


# files that cannot be checked

def test_missing_file_fails(tmp_path):
    code, _, output = run(tmp_path / "absent.gds")
    assert code != 0 and "cannot check" in output


def test_missing_file_fails_beside_a_good_one(tmp_path):
    code, _, _ = run(draw(tmp_path), tmp_path / "absent.gds")
    assert code != 0


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a layout")
    code, _, output = run(path)
    assert code != 0 and "cannot check" in output


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, _, output = run(path)
    assert code != 0 and "2 top cells" in output


def test_layout_without_metal_fails(tmp_path):
    bare = {ACTIV: [(0, 0, 2, 2)], PSD: [(-0.2, -0.2, 2.2, 2.2)]}
    code, _, output = run(draw(tmp_path, bare, tie=False))
    assert code != 0 and "wide-metal spacing: cannot check" in output


def test_good_layout_passes(tmp_path):
    code, counts, _ = run(draw(tmp_path))
    assert code == 0 and counts["LU.b"] == 0 and len(counts) == 1 + len(layout_rules.WIDE_RULES)


def test_layers_match_the_kit_table():
    table = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    kit = {}
    for block in re.findall(r"<properties>(.*?)</properties>", table.read_text(), re.S):
        name, source = re.search(r"<name>(.*?)</name>", block), re.search(r"<source>(.*?)</source>", block)
        if name and source and name[1]:
            kit[name[1]] = source[1]
    for name, (layer, datatype) in layout_rules.LAYERS.items():
        kit_name = name if "." in name else name + ".drawing"
        assert kit[kit_name] == f"{layer}/{datatype}", name


# layout picture

def test_png_of_a_small_layout(tmp_path):
    gds = draw(tmp_path, lines(METAL2, (10, 0, 10.5, 5)))
    png = tmp_path / "top.png"
    subprocess.run([sys.executable, str(SCRIPTS / "layout_png.py"), str(gds), str(png)], check=True)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < png.stat().st_size < 150_000
