# ---------------------------------------------------------------------------
# conftest.py : block run store of every test in its own folder
# ---------------------------------------------------------------------------
import pytest

from tercel import store


@pytest.fixture(autouse=True)
def own_store(tmp_path, monkeypatch):
    # runs made by tests never reach the project's build/blocks
    folder = tmp_path / "blocks"
    monkeypatch.setattr(store, "FOLDER", folder)
    return folder
