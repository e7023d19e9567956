"""Copying built views over the committed ones."""

import shutil
from pathlib import Path

import pytest

from opwor import library
from opwor.views import publish

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["opwor_tap_1", "opwor_domino_or8_1", "opwor_pseudo_nor8_1", "opwor_hit_latch_1", "opwor_count_bit_1"]
LIBS = ["lib/opwor_typ_1p20V_25C.lib", "lib/opwor_slow_1p08V_125C.lib"]
EXPECTED = sorted([f"lef/{cell}.lef" for cell in CELLS] + ["lef/opwor_sites.lef"] + LIBS
                  + [f"verilog/{cell}.v" for cell in CELLS])
STRAYS = ["build/lef/opwor_oldname_1.lef", "build/verilog/opwor_oldname_1.v", "build/lib/opwor_old.lib"]


@pytest.fixture
def root(tmp_path):
    """A project with the real signoff configuration, every listed view built and three stray ones."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "opwor.toml", tmp_path / "signoff")
    for path in EXPECTED:
        built = tmp_path / "build" / path
        built.parent.mkdir(parents=True, exist_ok=True)
        built.write_text(f"built {path}\n")
    for path in STRAYS:
        (tmp_path / path).write_text("stray\n")
    return tmp_path


def committed(root):
    return sorted(str(path.relative_to(root)) for folder in ("lef", "lib", "verilog")
                  for path in (root / folder).glob("*") if path.is_file())


def test_listed_views_only(root):
    assert library.cells(root=root) == CELLS
    publish.publish(root)
    print(f"views: {committed(root)}")
    assert committed(root) == EXPECTED
    for path in EXPECTED:
        assert (root / path).read_text() == f"built {path}\n"


def test_missing_view_copies_nothing(root):
    (root / "build" / "verilog" / "opwor_domino_or8_1.v").unlink()
    with pytest.raises(library.LibraryError) as caught:
        publish.publish(root)
    print(f"views: {caught.value}")
    assert "build/verilog/opwor_domino_or8_1.v" in str(caught.value)
    assert committed(root) == []


def test_glob_in_configuration_refused(root):
    config = root / "signoff" / "opwor.toml"
    config.write_text(config.read_text().replace('verilog = "verilog/{cell}.v"', 'verilog = "verilog/*.v"'))
    with pytest.raises(library.LibraryError):
        publish.publish(root)
    assert committed(root) == []


def test_garbled_configuration_refused(root):
    (root / "signoff" / "opwor.toml").write_text("[library\ncells = 3\n")
    with pytest.raises(library.LibraryError):
        publish.publish(root)


def test_missing_cell_source(tmp_path):
    with pytest.raises(library.LibraryError) as caught:
        library.source("opwor_tap_1", "schematic", root=tmp_path)
    assert str(caught.value) == "opwor_tap_1: schematic cells/opwor_tap_1/opwor_tap_1.spice is missing"
