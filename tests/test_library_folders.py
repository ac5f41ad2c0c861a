import subprocess

from checks import library

VIEWS = ("cpp", "cdl", "v", "toml")


def _folder(tmp_path, cells, views=VIEWS):
    for cell in cells:
        (tmp_path / cell).mkdir()
        for view in views:
            (tmp_path / cell / f"{cell}.{view}").write_text("")
    return tmp_path


def test_the_library_is_one_folder_a_cell_and_one_list():
    listed = library.cells()
    built = subprocess.run(["build/gen/ephgen", "--list"], cwd=library.ROOT, capture_output=True, text=True, check=True)
    assert library.folder_faults(listed, built.stdout.split()) == []


def test_each_disagreement_fails(tmp_path):
    folder = _folder(tmp_path, ["eph_a", "eph_b"])
    assert library.folder_faults(["eph_a", "eph_b"], ["eph_a", "eph_b"], folder) == []
    assert library.folder_faults(["eph_a"], ["eph_a"], folder) == [f"{folder / 'eph_b'} is not in the configured list of cells"]
    assert library.folder_faults(["eph_a", "eph_b", "eph_c"], ["eph_a", "eph_b", "eph_c"], folder) == [
        f"{folder / 'eph_c' / f'eph_c.{view}'}: no such file" for view in VIEWS]
    assert library.folder_faults(["eph_a", "eph_b"], ["eph_b"], folder) == ["the generator builds no eph_a"]
    assert library.folder_faults(["eph_a", "eph_b"], ["eph_a", "eph_b", "eph_c"], folder) == [
        "the generator builds eph_c, which is not in the configured list of cells"]
    assert library.folder_faults(["eph_a", "eph_b", "eph_a"], ["eph_a", "eph_b"], folder) == ["the configured list of cells names a cell twice"]


def test_a_folder_missing_one_view_fails(tmp_path):
    folder = _folder(tmp_path, ["eph_a"], views=("cpp", "cdl", "toml"))
    assert library.folder_faults(["eph_a"], ["eph_a"], folder) == [f"{folder / 'eph_a' / 'eph_a.v'}: no such file"]
    assert library.folder_faults(["eph_a"], ["eph_a"], tmp_path / "absent") == [f"{tmp_path / 'absent'}: no such folder"]
