import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


@pytest.mark.parametrize("cell", ["sar_dac", "dac_switches"])
def test_committed_netlist_is_what_its_script_writes(tmp_path, cell):
    subprocess.run([sys.executable, ROOT / "scripts" / "gen_dac.py", tmp_path], check=True)
    assert (tmp_path / f"{cell}.spice").read_text() == (ROOT / "cells" / f"{cell}.spice").read_text()


def test_each_dac_line_has_its_binary_count_of_units():
    text = (ROOT / "cells" / "sar_dac.spice").read_text()
    assert re.search(r"(?m)^\.subckt sar_dac TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BD VSS$", text)
    units = re.findall(r"(?m)^XC\w+ (\w+) (\w+) sky130_fd_pr__cap_mim_m3_1 w=2\.0 l=2\.0$", text)
    counts = {plates: units.count(plates) for plates in set(units)}
    lines = {("TOP", f"B{bit}"): 2 ** bit for bit in range(10)}
    assert counts == {**lines, ("TOP", "BD"): 1, ("VSS", "VSS"): 4 * 33}
    assert not re.search(r"(?im)^x.*\bm\s*=", text)
    assert not re.search(r"(?im)^c", text)


def test_layout_plan_places_each_unit_once_and_symmetrically():
    sys.path.insert(0, str(ROOT / "scripts"))
    import dac_plan

    places = dac_plan.placement()
    assert sorted(places) == [(column, row) for column in range(32) for row in range(32)]
    for line, count in dac_plan.units_per_line().items():
        cells = [place for place, owner in places.items() if owner == line]
        assert len(cells) == count
        centre_x = sum(column for column, _ in cells) / count
        centre_y = sum(row for _, row in cells) / count
        if count >= 2:
            assert (centre_x, centre_y) == (15.5, 15.5)
        if count >= 4:
            assert {(31 - column, row) for column, row in cells} == set(cells)
            assert {(column, 31 - row) for column, row in cells} == set(cells)
    assert not set(dac_plan.dummies()) & set(places)
    assert len(dac_plan.dummies()) == 4 * 33
