import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pulsemeas.revision import design_revision  # noqa: E402


def git(folder, *arguments):
    return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *arguments],
                          cwd=folder, capture_output=True, text=True, check=True).stdout.strip()


def test_revision_names_the_commit_and_a_changed_design(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "tank.spice").write_text("l1 a b 1n\n")
    (tmp_path / "notes.md").write_text("first\n")
    git(tmp_path, "add", "-A")
    git(tmp_path, "commit", "-q", "-m", "first")
    commit = git(tmp_path, "rev-parse", "--short", "HEAD")
    assert design_revision(tmp_path) == f"commit {commit}"

    (tmp_path / "notes.md").write_text("second\n")
    assert design_revision(tmp_path) == f"commit {commit}"

    (tmp_path / "circuits" / "tank.spice").write_text("l1 a b 2n\n")
    assert design_revision(tmp_path) == f"commit {commit} with uncommitted changes"


def test_revision_outside_a_checkout(tmp_path):
    assert design_revision(tmp_path) == "outside a git checkout"
