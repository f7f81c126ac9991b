"""Shared pytest cases of the command benches"""

import pytest


@pytest.fixture
def fails_without_signoff_inputs(monkeypatch, tmp_path, capsys):
    """Return a check that a bench's main exits non-zero with a clear message when its
    signoff settings are unset, and when its header and netlist name missing files."""

    def check(main, settings):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", *settings)
        for name in names:
            monkeypatch.delenv(name, raising=False)
        assert main([]) != 0
        assert "SIGNOFF_HEADER" in capsys.readouterr().err

        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing_header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing_cells.spice"))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        for name, value in settings.items():
            monkeypatch.setenv(name, value)
        assert main([]) != 0
        assert "missing file" in capsys.readouterr().err

    return check
