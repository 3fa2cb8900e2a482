import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).parent.parent
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def draw(path):
    """An N+ area under a poly gate with a Metal1 strap, in a cell named top."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in [((1, 0), (0, 0, 2, 1)), ((5, 0), (0.9, -0.2, 1.1, 1.2)), ((8, 0), (0, 0.3, 3, 0.6))]:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def plot(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "plot_layout.py"), *map(str, arguments)],
                          cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def test_whole_cell_is_a_png(tmp_path):
    png = tmp_path / "cell.png"
    result = plot(draw(tmp_path / "case.gds"), "top", png)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes().startswith(PNG_SIGNATURE)


def test_window_is_a_png(tmp_path):
    png = tmp_path / "corner.png"
    result = plot(draw(tmp_path / "case.gds"), "top", png, "--window", 0, 0, 1, 1)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes().startswith(PNG_SIGNATURE)


def test_missing_cell_fails(tmp_path):
    png = tmp_path / "cell.png"
    result = plot(draw(tmp_path / "case.gds"), "jacora_bitcell", png)
    assert result.returncode != 0
    assert "no cell jacora_bitcell" in result.stderr
    assert not png.exists()


def test_missing_file_fails(tmp_path):
    png = tmp_path / "cell.png"
    result = plot(tmp_path / "absent.gds", "top", png)
    assert result.returncode != 0
    assert "no file" in result.stderr
    assert not png.exists()


def test_empty_window_fails(tmp_path):
    png = tmp_path / "corner.png"
    result = plot(draw(tmp_path / "case.gds"), "top", png, "--window", 50, 50, 60, 60)
    assert result.returncode != 0
    assert not png.exists()
