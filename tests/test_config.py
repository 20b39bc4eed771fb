"""The loader of the library's configuration: corners, rows and cells through the include (finding R32)."""
from pathlib import Path

import pytest

from imshift import characterise, cli, config, sizing

ROOT = Path(__file__).resolve().parents[1]

LIMITS = '''kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vddh = 3.3}
lib = ["build/lib/tt.lib"]

[[spec]]
name = "dvf4_static_a0"
figure = "dvf4.static_a0_na"
max = 100
cell = "imshift_dvf4"
'''

PROJECT = '''include = "{include}"

[library]
cells = ["imshift_dvf4"]

[[corner]]
name = "hot"
process = "ff"
vdd = 1.32
temp = 125
params = {{vddh = 3.6}}
lib = ["build/lib/hot.lib"]

[[spec]]
name = "dvf4_static_a1_hot"
figure = "dvf4.static_a1_na"
max = 100
corners = ["hot"]
at = {{temp = [125]}}
reason = "only in the project's file"
cell = "imshift_dvf4"
'''


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def project(tmp_path, limits=LIMITS, include=None):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(limits)
    path = tmp_path / "signoff" / "project.toml"
    path.write_text(PROJECT.format(include=include or tmp_path / "signoff" / "limits.toml"))
    return path


# what stands only in the project's file

def test_characteriser_lists_a_corner_of_the_project_alone(tmp_path):
    found = characterise.corners(project(tmp_path))
    assert [corner.name for corner in found] == ["tt", "hot"]
    assert found[1].vdd == 1.32 and found[1].vddh == 3.6 and found[1].temp == 125


def test_sizing_loop_lists_a_row_of_the_project_alone(tmp_path):
    rows = sizing.spec_rows("imshift_dvf4", project(tmp_path))
    assert sorted(row["name"] for row in rows) == ["dvf4_static_a0", "dvf4_static_a1_hot"]


def test_library_configuration_gives_the_fast_corner_and_the_cold_and_hot_rows():
    assert [corner.name for corner in characterise.corners()] == ["tt", "ss", "ff"]
    assert [corner.name for corner in cli.corners_named(["ff"])] == ["ff"]
    names = [row["name"] for row in sizing.spec_rows("imshift_dvf4")]
    assert {"dvf4_static_a0", "dvf4_vddl_min_cold", "dvf4_static_a0_hot", "dvf4_reverse_hot"} <= set(names)


def test_a_row_of_its_own_conditions_is_not_judged_at_a_corner(tmp_path):
    rows = sizing.spec_rows("imshift_dvf4", project(tmp_path))
    assert {row["name"]: sizing.judged_at_corner(row) for row in rows} == {"dvf4_static_a0": True,
                                                                            "dvf4_static_a1_hot": False}


# a broken include

def test_missing_include_fails(tmp_path):
    path = project(tmp_path, include=tmp_path / "signoff" / "none.toml")
    with pytest.raises(characterise.CharError, match="none.toml does not exist"):
        characterise.corners(path)
    with pytest.raises(sizing.SizingError, match="none.toml does not exist"):
        sizing.spec_rows("imshift_dvf4", path)


def test_garbled_include_fails(tmp_path):
    path = project(tmp_path, limits="kind = \"cells\"\n[[corner]\n")
    with pytest.raises(config.ConfigError, match="limits.toml cannot be read"):
        config.corners(path)
    with pytest.raises(config.ConfigError, match="limits.toml cannot be read"):
        config.rows(path)


def test_include_that_is_not_a_path_fails(tmp_path):
    path = tmp_path / "project.toml"
    path.write_text("include = 3\n")
    with pytest.raises(config.ConfigError, match="neither a path nor a list of paths"):
        config.rows(path)


def test_file_included_twice_fails(tmp_path):
    path = tmp_path / "project.toml"
    path.write_text(f'include = ["{tmp_path / "limits.toml"}", "{tmp_path / "limits.toml"}"]\n')
    (tmp_path / "limits.toml").write_text(LIMITS)
    with pytest.raises(config.ConfigError, match="included twice"):
        config.rows(path)


def test_row_in_both_files_fails(tmp_path):
    path = project(tmp_path, limits=LIMITS.replace('"dvf4_static_a0"', '"dvf4_static_a1_hot"'))
    with pytest.raises(config.ConfigError, match="row dvf4_static_a1_hot is given twice"):
        config.rows(path)


def test_corner_in_both_files_fails(tmp_path):
    path = project(tmp_path, limits=LIMITS.replace('name = "tt"', 'name = "hot"'))
    with pytest.raises(config.ConfigError, match="corner hot is given twice"):
        config.corners(path)


def test_corner_without_its_liberty_file_fails(tmp_path):
    path = project(tmp_path, limits=LIMITS.replace('lib = ["build/lib/tt.lib"]\n', ""))
    with pytest.raises(config.ConfigError, match="lacks or garbles 'lib'"):
        config.corners(path)
