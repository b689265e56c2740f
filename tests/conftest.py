import pytest

from cuecell.layout import magic
from cuecell.__main__ import main


@pytest.fixture
def layout_refusal(tmp_path, monkeypatch, capsys):
    """Run the layout command with Magic replaced by a failure, and return its message."""
    def start(script, run_dir):
        raise AssertionError(f"magic was started for {script.cell}")

    monkeypatch.setattr(magic, "run", start)

    def refuse(cell, script, netlist):
        out = tmp_path / "out"
        out.mkdir(exist_ok=True)
        status = main(["layout", cell, "--script", str(script), "--netlist", str(netlist), "--out", str(out)])
        assert status == 1
        assert list(out.iterdir()) == []
        return capsys.readouterr().err

    return refuse
