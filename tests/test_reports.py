import subprocess

import pytest

from sizer import reports


def _repo(tmp_path):
    run = lambda *a: subprocess.run(["git", *a], cwd=tmp_path, check=True, capture_output=True)  # noqa: E731
    run("init", "-q")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "a.sp").write_text("* a\n")
    (tmp_path / "notes.txt").write_text("x\n")
    run("add", "-A")
    run("-c", "user.name=t", "-c", "user.email=t@example.com", "commit", "-q", "-m", "a")
    return tmp_path


def test_clean_tree_names_the_commit(tmp_path):
    root = _repo(tmp_path)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    assert reports.commit(root) == f"Commit {head}"


def test_change_outside_the_watched_folders_is_not_named(tmp_path):
    root = _repo(tmp_path)
    (root / "notes.txt").write_text("y\n")
    assert "uncommitted" not in reports.commit(root)


def test_changed_folders_are_named(tmp_path):
    root = _repo(tmp_path)
    (root / "benches" / "a.sp").write_text("* b\n")
    (root / "sizing").mkdir()
    (root / "sizing" / "s.toml").write_text("")
    assert reports.commit(root).endswith("with uncommitted changes to benches/, sizing/")


def test_no_repository_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no git commit"):
        reports.commit(tmp_path)


def test_write_makes_the_folder(tmp_path, capsys):
    reports.write(tmp_path / "runs" / "r.md", ["# r", "", "a"])
    assert (tmp_path / "runs" / "r.md").read_text() == "# r\n\na\n"
    assert capsys.readouterr().out == "# r\n\na\n"
