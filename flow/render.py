import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from readpath import render  # noqa: E402


if __name__ == "__main__":
    if len(sys.argv) != 3 or not Path(sys.argv[1]).is_file():
        sys.exit("usage: render.py ROUTED_GDS PNG")
    render(sys.argv[1], sys.argv[2], 640, 640)
