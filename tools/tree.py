import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def described():
    """The commit a record was made at, and whether the tree held changes beyond it."""
    commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.strip()
    if changed:
        return f"on the working tree over commit {commit}, which held changes not yet committed"
    return f"at commit {commit}"


if __name__ == "__main__":
    print(described())
